import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

F1, F2, FLO = 880e6, 920e6, 900e6
TWOTONE_LEVEL = ["--pin-dbm", -20]
RIN = 100.0


# data files and runs

def write_wrdata(path, columns):
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(values):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = measure.main([str(word) for word in argv])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    results = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return results


def fails(capsys, message, *argv):
    code = measure.main([str(word) for word in argv])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert re.search(message, captured.err), captured.err


def dbm(peak, rin=RIN):
    return 10 * math.log10(peak**2 / (2 * rin) / 1e-3)


def peak_for(power_dbm, rin=RIN):
    return math.sqrt(2 * rin * 1e-3 * 10 ** (power_dbm / 10))


def uneven_time(stop, mean_step, seed=7):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# wrdata reader

def test_reader_pairs_complex_columns(tmp_path):
    frequency = np.array([1e3, 1e4])
    path = write_wrdata(tmp_path / "ac.dat", {"frequency": frequency, "v(b)": [1 + 2j, 3 - 4j], "mag": [5.0, 6.0]})
    record = measure.read_wrdata(path)
    assert np.allclose(record.complex("V(B)"), [1 + 2j, 3 - 4j])
    assert np.allclose(record.real("mag"), [5, 6])


def test_reader_needs_vecnames_and_singlescale(tmp_path):
    bare = tmp_path / "bare.dat"
    bare.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(measure.MeasureError, match="wr_vecnames"):
        measure.read_wrdata(bare)
    split = tmp_path / "split.dat"
    split.write_text(" time v(a) time v(b)\n 0 1 0 2\n")
    with pytest.raises(measure.MeasureError, match="wr_singlescale"):
        measure.read_wrdata(split)


# twotone and conv

def two_tone_file(path, a1, a3, amp1, amp2):
    time = uneven_time(250e-9, 8e-12)
    vrf = amp1 * np.cos(2 * np.pi * F1 * time + 0.3) + amp2 * np.cos(2 * np.pi * F2 * time - 1.1)
    current = a1 * vrf + a3 * vrf**3
    baseband = 2 * current * np.exp(-2j * np.pi * FLO * time)
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


def phasor_file(path, rf_tones, baseband_tones, stop=250e-9, mean_step=8e-12):
    time = uneven_time(stop, mean_step)
    vrf = sum(amp * np.cos(2 * np.pi * freq * time + 0.5) for freq, amp in rf_tones.items())
    baseband = sum(amp * np.exp(2j * np.pi * freq * time + 0.2j) for freq, amp in baseband_tones.items())
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


@pytest.mark.parametrize("ratio", [1.0, 2.0])
def test_twotone_cubic(tmp_path, capsys, ratio):
    a1 = 0.02
    a3 = -4 / 3 * a1 / peak_for(10.0) ** 2
    amp = peak_for(-20.0)
    path = two_tone_file(tmp_path / "twotone.dat", a1, a3, amp * ratio, amp / ratio)
    results = run(capsys, "twotone", path, "--pin-dbm", -20)
    assert results["piip3_dbm"] == pytest.approx(10.0, abs=0.2)
    assert results["pin_dbm"] == pytest.approx(-20.0, abs=0.05)
    assert results["gc_ms"] == pytest.approx(20.0, rel=0.01)
    assert results["im3_dbc"] == pytest.approx(-60.0, abs=0.4)


@pytest.mark.parametrize("worse", [-1, 1])
def test_twotone_takes_worst_side(tmp_path, capsys, worse):
    amp = peak_for(-20.0)
    fundamental = 0.02 * amp
    products = {-1: fundamental * 1e-4, 1: fundamental * 1e-4}
    products[worse] = fundamental * 1e-3
    baseband = {-20e6: fundamental, 20e6: fundamental, -60e6: products[-1], 60e6: products[1]}
    path = phasor_file(tmp_path / "twotone.dat", {F1: amp, F2: amp}, baseband)
    results = run(capsys, "twotone", path, "--pin-dbm", -20)
    assert results["im3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert results["piip3_dbm"] == pytest.approx(-20.0 + 30.0, abs=0.05)


@pytest.mark.parametrize("wanted", [-20e6, 20e6])
def test_conv_gain_and_image(tmp_path, capsys, wanted):
    amp = peak_for(-30.0)
    baseband = {wanted: 0.013 * amp, -wanted: 0.013 * amp * 10 ** (-25 / 20)}
    path = phasor_file(tmp_path / "conv.dat", {920e6: amp}, baseband)
    results = run(capsys, "conv", path, "--frf", 920e6, "--flo", FLO, "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=0.002)
    assert results["image_dbc"] == pytest.approx(-25.0, abs=0.05)
    assert results["pin_dbm"] == pytest.approx(-30.0, abs=0.05)


@pytest.fixture
def good_twotone(tmp_path):
    return two_tone_file(tmp_path / "twotone.dat", 0.02, -0.0133, peak_for(-20), peak_for(-20))


def test_twotone_fails_on_missing_or_garbled_input(tmp_path, capsys, good_twotone):
    fails(capsys, "cannot read", "twotone", tmp_path / "absent.dat", *TWOTONE_LEVEL)

    lines = good_twotone.read_text().splitlines()
    no_iq = tmp_path / "no_iq.dat"
    no_iq.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    fails(capsys, "no column 'iq'", "twotone", no_iq, *TWOTONE_LEVEL)

    with_nan = tmp_path / "nan.dat"
    with_nan.write_text("\n".join(lines[:500] + [lines[500].replace(lines[500].split()[2], "nan")] + lines[501:]))
    fails(capsys, "not finite", "twotone", with_nan, *TWOTONE_LEVEL)

    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    fails(capsys, "fields", "twotone", cut, *TWOTONE_LEVEL)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:800] + ["Warning: timestep too small"] + lines[801:]))
    fails(capsys, "unparsable", "twotone", garbled, *TWOTONE_LEVEL)


def test_twotone_fails_on_short_record_or_bad_window(tmp_path, capsys, good_twotone):
    lines = good_twotone.read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    fails(capsys, "shorter than the window", "twotone", short, "--window", 100e-9, *TWOTONE_LEVEL)
    fails(capsys, "whole number of periods", "twotone", good_twotone, "--window", 95e-9, *TWOTONE_LEVEL)

    coarse = phasor_file(tmp_path / "coarse.dat", {F1: 0.03, F2: 0.03}, {-20e6: 1e-3, 20e6: 1e-3, -60e6: 1e-6, 60e6: 1e-6}, mean_step=100e-12)
    fails(capsys, "too coarse", "twotone", coarse, *TWOTONE_LEVEL)

    linear = phasor_file(tmp_path / "linear.dat", {F1: 0.03, F2: 0.03}, {-20e6: 1e-3, 20e6: 1e-3})
    lines = linear.read_text().splitlines()
    noise = np.random.default_rng(3).normal(0, 1e-8, (len(lines) - 1, 2))
    rows = [np.array(line.split(), dtype=float) + [0, 0, *extra] for line, extra in zip(lines[1:], noise)]
    linear.write_text("\n".join([lines[0]] + ["".join(f"{value: .8e} " for value in row) for row in rows]) + "\n")
    fails(capsys, "spectrum floor", "twotone", linear, "--pin-dbm", dbm(0.03))


# tone placement, level, floor beside the lines and settling

WINDOW = 100e-9
STOP = 250e-9


def stepped_file(path, rf_tones, baseband_tones, stop=STOP, window=WINDOW, mean_step=8e-12):
    """A record whose baseband lines change amplitude where the last window starts. Each baseband
    tone is given as a number or as (amplitude in the window before the last, in the last)."""
    time = uneven_time(stop, mean_step)
    last = time >= stop - window
    vrf = sum(amp * np.cos(2 * np.pi * freq * time + 0.5) for freq, amp in rf_tones.items())
    baseband = np.zeros(len(time), dtype=complex)
    for freq, amp in baseband_tones.items():
        early, late = amp if isinstance(amp, tuple) else (amp, amp)
        baseband += np.where(last, late, early) * np.exp(2j * np.pi * freq * time + 0.2j)
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


def decaying_file(path, rf_tones, baseband_tones, decaying, depth, tau, stop=STOP):
    """The line at `decaying` starts depth times above its final amplitude and settles with time constant tau."""
    time = uneven_time(stop, 8e-12)
    vrf = sum(amp * np.cos(2 * np.pi * freq * time + 0.5) for freq, amp in rf_tones.items())
    baseband = np.zeros(len(time), dtype=complex)
    for freq, amp in baseband_tones.items():
        envelope = 1 + depth * np.exp(-time / tau) if freq == decaying else 1
        baseband += amp * envelope * np.exp(2j * np.pi * freq * time + 0.2j)
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


AMP = peak_for(-20.0)
FUNDAMENTAL = 0.02 * AMP
TONES = {F1: AMP, F2: AMP}


def products_for(piip3_dbm, pin_dbm=-20.0):
    return FUNDAMENTAL * 10 ** ((pin_dbm - piip3_dbm) / 10)


def two_tone_lines(product, **extra):
    lines = {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: product, 60e6: product}
    lines.update({float(freq): amp for freq, amp in extra.items()})
    return lines


def test_twotone_passes_a_settled_record(tmp_path, capsys):
    path = stepped_file(tmp_path / "settled.dat", TONES, two_tone_lines(products_for(15.0)))
    results = run(capsys, "twotone", path, *TWOTONE_LEVEL)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)
    assert results["piip3_early_dbm"] == pytest.approx(15.0, abs=0.01)
    assert results["gc_ms"] == pytest.approx(20.0, rel=1e-3)
    assert results["gc_early_ms"] == pytest.approx(20.0, rel=1e-3)
    assert results["piip3_settle_tolerance_db"] == pytest.approx(0.1, abs=1e-3)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("early_higher", [True, False])
@pytest.mark.parametrize("change_db, settled", [(0.06, True), (0.15, False)])
def test_twotone_compares_the_last_two_windows(tmp_path, capsys, early_higher, change_db, settled):
    # Both products step where the last window starts, so that PIIP3 moves by change_db.
    product = products_for(15.0)
    early = product * 10 ** ((1 if early_higher else -1) * 2 * change_db / 20)
    lines = two_tone_lines(product)
    lines.update({-60e6: (early, product), 60e6: (early, product)})
    path = stepped_file(tmp_path / "drift.dat", TONES, lines)
    if not settled:
        fails(capsys, "not settled: piip3_dbm", "twotone", path, *TWOTONE_LEVEL)
        return
    results = run(capsys, "twotone", path, *TWOTONE_LEVEL)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.005)
    assert results["piip3_early_dbm"] == pytest.approx(15.0 + (-change_db if early_higher else change_db), abs=0.005)


@pytest.mark.parametrize("early_higher", [True, False])
@pytest.mark.parametrize("change_db, settled", [(0.06, True), (0.15, False)])
def test_gain_compares_the_last_two_windows(tmp_path, capsys, early_higher, change_db, settled):
    scale = 10 ** ((1 if early_higher else -1) * change_db / 20)
    product = products_for(15.0)
    lines = {-20e6: (FUNDAMENTAL * scale, FUNDAMENTAL), 20e6: (FUNDAMENTAL * scale, FUNDAMENTAL),
             -60e6: (product * scale, product), 60e6: (product * scale, product)}
    twotone_path = stepped_file(tmp_path / "twotone.dat", TONES, lines)
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: peak_for(-30)}, {20e6: (13e-3 * peak_for(-30) * scale, 13e-3 * peak_for(-30)),
                                                                               -20e6: 1e-3 * peak_for(-30)})
    if not settled:
        fails(capsys, "not settled: gc_ms", "twotone", twotone_path, *TWOTONE_LEVEL)
        fails(capsys, "not settled: gc_ms", "conv", conv_path, "--pin-dbm", -30)
        return
    results = run(capsys, "twotone", twotone_path, *TWOTONE_LEVEL)
    assert results["gc_ms"] == pytest.approx(20.0, rel=1e-3)
    assert results["gc_early_ms"] == pytest.approx(20.0 * scale, rel=1e-3)
    results = run(capsys, "conv", conv_path, "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=1e-3)
    assert results["gc_early_ms"] == pytest.approx(13.0 * scale, rel=1e-3)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.1, abs=1e-3)


def test_decaying_records_are_refused(tmp_path, capsys):
    # The products start twice their final size and settle with 50 ns, 0.6 dB of PIIP3 apart
    # between the two windows against a tolerance near 0.3 dB.
    path = decaying_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)), 60e6, 1.0, 50e-9)
    fails(capsys, "not settled: piip3_dbm", "twotone", path, *TWOTONE_LEVEL)

    amp = peak_for(-30)
    path = decaying_file(tmp_path / "conv.dat", {920e6: amp}, {20e6: 13e-3 * amp, -20e6: 1e-3 * amp}, 20e6, 0.5, 50e-9)
    fails(capsys, "not settled: gc_ms", "conv", path, "--pin-dbm", -30)


@pytest.mark.parametrize("worse", [-1, 1])
@pytest.mark.parametrize("early_floor, last_floor", [(0.05, 0.02), (0.02, 0.05)])
def test_settle_tolerance_follows_each_window_floor(tmp_path, capsys, worse, early_floor, last_floor):
    # A line on a free bin beside one product, at early_floor and last_floor of that product in
    # the two windows, and a smaller one beside the other. A line at 10 MHz, -40 dB from the
    # fundamentals, lies beside both of them.
    product = products_for(15.0)
    lines = two_tone_lines(product)
    lines[worse * 70e6] = (early_floor * product, last_floor * product)
    lines[-worse * 70e6] = 0.01 * product
    lines[10e6] = 0.01 * FUNDAMENTAL
    results = run(capsys, "twotone", stepped_file(tmp_path / "floor.dat", TONES, lines), *TWOTONE_LEVEL)
    expected = 0.1 + (20 * math.log10(1 + early_floor) + 20 * math.log10(1 + last_floor)) / 2
    assert results["piip3_settle_tolerance_db"] == pytest.approx(expected, abs=0.002)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.1 + 2 * 20 * math.log10(1.01), abs=0.002)
    assert results["floor_margin_db"] == pytest.approx(-20 * math.log10(last_floor), abs=0.02)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)


def test_refuses_lines_beside_a_product(tmp_path, capsys):
    # the record cut before it settles: the bins beside the product are 7 dB below it
    product = products_for(15.0)
    lines = two_tone_lines(product, **{str(freq): product * 10 ** (-7 / 20) for freq in (-70e6, -50e6, 50e6, 70e6)})
    fails(capsys, "product at -60 MHz is within 20 dB of the spectrum floor beside it", "twotone",
          stepped_file(tmp_path / "cut.dat", TONES, lines), *TWOTONE_LEVEL)


@pytest.mark.parametrize("command, rf, baseband, argv, message", [
    ("conv", {910e6: peak_for(-30)}, {10e6: 13e-3 * peak_for(-30)}, ["--frf", 920e6, "--pin-dbm", -30], "carry .*% of the power of vrf"),
    ("conv", {930e6: peak_for(-30)}, {30e6: 13e-3 * peak_for(-30)}, ["--frf", 920e6, "--pin-dbm", -30], "carry .*% of the power of vrf"),
    ("twotone", {870e6: AMP, 910e6: AMP}, {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: products_for(15.0), 60e6: products_for(15.0)},
     TWOTONE_LEVEL, "carry .*% of the power of vrf"),
    ("twotone", {F1: AMP, 910e6: AMP}, {-20e6: FUNDAMENTAL, 10e6: FUNDAMENTAL, -50e6: products_for(15.0), 40e6: products_for(15.0)},
     TWOTONE_LEVEL, "vrf at 920 MHz stands .* below the deck's level"),
    ("twotone", {F1: peak_for(3.0), F2: peak_for(-45.0)}, {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: products_for(15.0),
                                                          60e6: products_for(15.0)},
     TWOTONE_LEVEL, "vrf at 920 MHz stands 25.0 dB below the deck's level"),
])
def test_refuses_a_tone_away_from_where_told(tmp_path, capsys, command, rf, baseband, argv, message):
    fails(capsys, message, command, stepped_file(tmp_path / "away.dat", rf, baseband), *argv)


def test_conv_reads_the_same_tone_where_it_is(tmp_path, capsys):
    amp = peak_for(-30)
    path = stepped_file(tmp_path / "away.dat", {910e6: amp}, {10e6: 13e-3 * amp, -10e6: 13e-3 * amp / 100})
    results = run(capsys, "conv", path, "--frf", 910e6, "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=1e-3)
    assert results["image_dbc"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("command, rf, baseband, argv", [
    ("conv", {920e6: peak_for(-30)}, {30e6: 13e-3 * peak_for(-30)}, ["--pin-dbm", -30]),
    ("twotone", TONES, {-30e6: FUNDAMENTAL, 10e6: FUNDAMENTAL, -90e6: products_for(15.0), 50e6: products_for(15.0)}, TWOTONE_LEVEL),
    ("twotone", TONES, {-10e6: FUNDAMENTAL, 30e6: FUNDAMENTAL, -50e6: products_for(15.0), 90e6: products_for(15.0)}, TWOTONE_LEVEL),
])
def test_refuses_an_lo_away_from_where_told(tmp_path, capsys, command, rf, baseband, argv):
    # the tones are where they were told, but the baseband stands 10 MHz off, as from an LO 10 MHz away
    fails(capsys, "not where it was told", command, stepped_file(tmp_path / "lo.dat", rf, baseband), *argv)


@pytest.mark.parametrize("off_db, passes", [(-4, False), (4, False), (-2, True), (2, True)])
def test_refuses_a_level_away_from_the_deck(tmp_path, capsys, off_db, passes):
    amp = peak_for(-30 + off_db)
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: amp}, {20e6: 13e-3 * amp, -20e6: 1e-4 * amp})
    amp = peak_for(-20 + off_db)
    product = products_for(15.0, -20 + off_db) * amp / AMP
    twotone_path = stepped_file(tmp_path / "twotone.dat", {F1: amp, F2: amp}, {-20e6: 0.02 * amp, 20e6: 0.02 * amp, -60e6: product, 60e6: product})
    if not passes:
        fails(capsys, "more than 3 dB from the deck's -30 dBm", "conv", conv_path, "--pin-dbm", -30)
        fails(capsys, "more than 3 dB from the deck's -20 dBm", "twotone", twotone_path, *TWOTONE_LEVEL)
        return
    assert run(capsys, "conv", conv_path, "--pin-dbm", -30)["pin_dbm"] == pytest.approx(-30 + off_db, abs=0.01)
    results = run(capsys, "twotone", twotone_path, *TWOTONE_LEVEL)
    assert results["pin_dbm"] == pytest.approx(-20 + off_db, abs=0.01)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)


BLOCKER = 1030e6


def blocker_record(path, piip3_dbm, blockers=(BLOCKER,), noise=1e-12):
    # Two -20 dBm tones and 0 dBm blockers. Each blocker leaves its own line and its mixing
    # products with the tones on the baseband bins they fall on, 27 dB below the tones' IM3.
    product = products_for(piip3_dbm)
    lines = two_tone_lines(product)
    rf = dict(TONES)
    for blocker in blockers:
        rf[blocker] = peak_for(0.0)
        lines[blocker - FLO] = 0.02 * peak_for(0.0)
        for orders in ((1, -1, 1), (-1, 1, 1), (2, -2, 1), (-2, 2, 1), (1, 1, -1)):
            line = orders[0] * F1 + orders[1] * F2 + orders[2] * blocker - FLO
            lines[line] = lines.get(line, 0) + product * 10 ** (-27 / 20)
            lines[-line] = lines.get(-line, 0) + product * 10 ** (-27 / 20)
    path = stepped_file(path, rf, lines)
    if noise:
        rows = path.read_text().splitlines()
        extra = np.random.default_rng(11).normal(0, noise, (len(rows) - 1, 2))
        body = [np.array(row.split(), dtype=float) + [0, 0, *shift] for row, shift in zip(rows[1:], extra)]
        path.write_text("\n".join([rows[0]] + ["".join(f"{value: .8e} " for value in row) for row in body]) + "\n")
    return path


@pytest.mark.parametrize("piip3", [15.7, 16.2])
def test_twotone_with_a_cw_blocker(tmp_path, capsys, piip3):
    # the blocker's products at +-50 and +-90 MHz lie beside the products at +-60 MHz
    path = blocker_record(tmp_path / "blocker.dat", piip3)
    results = run(capsys, "twotone", path, *TWOTONE_LEVEL, "--blocker", BLOCKER)
    assert results["piip3_dbm"] == pytest.approx(piip3, abs=0.1)
    assert results["piip3_early_dbm"] == pytest.approx(piip3, abs=0.1)
    fails(capsys, "power of vrf", "twotone", path, *TWOTONE_LEVEL)


def test_twotone_refuses_a_product_with_no_free_bin_beside_it(tmp_path, capsys):
    # With blockers at 680 and 1030 MHz every bin from 30 to 90 MHz carries a known line, and the
    # fundamentals keep the bins at +-10 MHz.
    path = blocker_record(tmp_path / "full.dat", 15.7, blockers=(680e6, BLOCKER))
    fails(capsys, "no free bin within 3 bins of -?60 MHz", "twotone", path, *TWOTONE_LEVEL, "--blocker", 680e6, "--blocker", BLOCKER)


def test_known_lines_of_the_bench_tones():
    # 10 MHz bins: tones at 88 and 92, LO at 90, products at odd multiples of 20 MHz only
    known = measure.known_lines([88, 92], 90, 12)
    assert sorted(k for k in known if abs(k) <= 12) == [-10, -6, -2, 0, 2, 6, 10]
    with_blocker = measure.known_lines([88, 92, 103], 90, 12)
    assert sorted(k for k in with_blocker if abs(k) <= 12) == [-10, -9, -6, -5, -2, 0, 2, 5, 6, 9, 10]


@pytest.mark.parametrize("argv", [
    ["twotone", "{path}"],
    ["twotone", "{path}", "--pin-dbm", "loud"],
    ["twotone", "{path}", "--pin-dbm", "nan"],
    ["twotone", "{path}", "--pin-dbm", -20, "--blocker", -1030e6],
    ["conv", "{path}"],
    ["closein", "{path}", "--pin-dbm"],
])
def test_command_line_needs_the_deck_level(tmp_path, argv):
    path = stepped_file(tmp_path / "settled.dat", TONES, two_tone_lines(products_for(15.0)))
    words = [str(word).replace("{path}", str(path)) for word in argv]
    completed = subprocess.run(["python3", str(ROOT / "benches" / "measure.py"), *words], capture_output=True, text=True)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "--pin-dbm" in completed.stderr or "--blocker" in completed.stderr



# closein

# The offsets and window are the bench's. The LO is scaled down to 30 MHz, so that a record of
# 10 us needs ten times fewer points.
CLOSE_LO = 30e6
CLOSE_WINDOW = 10e-6
CLOSE_STOP = 20.2e-6
NEAR, FAR = CLOSE_LO + 0.5e6, CLOSE_LO + 0.7e6


def close_cubic_file(path, a1, a3, tones, flo=CLOSE_LO, mirrored=False):
    # in-band output of y = a1 x + a3 x^3, with x the real part of z, taken down by an image-free mixer
    time = uneven_time(CLOSE_STOP, 1 / (40 * max(tones)))
    z = sum(amp * np.exp(1j * (2 * np.pi * freq * time + phase)) for (freq, amp), phase in zip(tones.items(), (0.3, -1.1)))
    baseband = (a1 * z + 0.75 * a3 * np.abs(z) ** 2 * z) * np.exp(-2j * np.pi * flo * time)
    if mirrored:
        baseband = np.conj(baseband)
    return write_wrdata(path, {"time": time, "vrf": z.real, "ii": baseband.real, "iq": baseband.imag})


def close_phasor_file(path, baseband_tones, noise=0.0):
    amp = peak_for(-20.0)
    path = phasor_file(path, {NEAR: amp, FAR: amp}, baseband_tones, stop=CLOSE_STOP, mean_step=1 / (40 * FAR))
    if noise:
        lines = path.read_text().splitlines()
        extra = np.random.default_rng(3).normal(0, noise, (len(lines) - 1, 2))
        rows = [np.array(line.split(), dtype=float) + [0, 0, *row] for line, row in zip(lines[1:], extra)]
        path.write_text("\n".join([lines[0]] + ["".join(f"{value: .8e} " for value in row) for row in rows]) + "\n")
    return path


def close_args(f1=NEAR, f2=FAR, window=CLOSE_WINDOW):
    return ["--f1", f1, "--f2", f2, "--flo", CLOSE_LO, "--window", window, "--pin-dbm", -20]


def cubic_for(piip3_dbm, a1=0.02):
    return a1, -4 / 3 * a1 / peak_for(piip3_dbm) ** 2


def cubic_answer(a1, a3, amp1, amp2):
    # each product against its own tone, the tone compressed by itself and by the other
    sides, fundamentals = [], 0.0
    for mine, other in ((amp1, amp2), (amp2, amp1)):
        fundamental = a1 * mine + 0.75 * a3 * mine**3 + 1.5 * a3 * mine * other**2
        sides.append(20 * math.log10(abs(0.75 * a3 * mine**2 * other / fundamental)))
        fundamentals += abs(fundamental)
    return max(sides), 1e3 * fundamentals / (amp1 + amp2)


def test_mean_square_of_a_tone_and_an_offset():
    time = uneven_time(1e-6, 1e-9)
    values = 0.3 + 0.2 * np.cos(2 * np.pi * 7e6 * time)
    assert measure.mean_square(time, values, 1e-6) == pytest.approx(0.3**2 + 0.2**2 / 2, rel=1e-3)


def test_closein_cubic_at_the_bench_frequencies(tmp_path, capsys):
    a1, a3 = cubic_for(10.0)
    amp = peak_for(-20.0)
    path = close_cubic_file(tmp_path / "closein.dat", a1, a3, {300.5e6: amp, 300.7e6: amp}, flo=300e6)
    results = run(capsys, "closein", path, "--pin-dbm", -20)
    im3, gc = cubic_answer(a1, a3, amp, amp)
    assert im3 == pytest.approx(-60.0, abs=0.15)
    assert results["im3_dbc"] == pytest.approx(im3, abs=0.02)
    assert results["pin_dbm"] == pytest.approx(-20.0, abs=0.05)
    assert results["piip3_dbm"] == pytest.approx(results["pin_dbm"] - im3 / 2, abs=0.005)
    assert results["gc_ms"] == pytest.approx(gc, rel=0.005)
    assert gc == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("piip3", [10.0, 4.0])
@pytest.mark.parametrize("tones, argv, mirrored", [
    ({NEAR: 1.0, FAR: 1.0}, close_args(), False),
    ({NEAR: 2.0, FAR: 0.5}, close_args(), False),
    ({NEAR: 0.5, FAR: 2.0}, close_args(FAR, NEAR), False),
    ({NEAR: 1.0, FAR: 1.0}, close_args(), True),
    ({CLOSE_LO - 0.5e6: 1.0, CLOSE_LO - 0.7e6: 1.0}, close_args(CLOSE_LO - 0.5e6, CLOSE_LO - 0.7e6), False),
])
def test_closein_cubic(tmp_path, capsys, piip3, tones, argv, mirrored):
    a1, a3 = cubic_for(piip3)
    amp = peak_for(-20.0)
    path = close_cubic_file(tmp_path / "closein.dat", a1, a3, {freq: amp * scale for freq, scale in tones.items()}, mirrored=mirrored)
    results = run(capsys, "closein", path, *argv)
    im3, gc = cubic_answer(a1, a3, *(amp * scale for scale in tones.values()))
    assert im3 == pytest.approx(2 * (-20.0 - piip3), abs=0.6)
    assert results["im3_dbc"] == pytest.approx(im3, abs=0.02)
    assert results["pin_dbm"] == pytest.approx(-20.0, abs=0.05)
    assert results["piip3_dbm"] == pytest.approx(results["pin_dbm"] - im3 / 2, abs=0.005)
    assert results["gc_ms"] == pytest.approx(gc, rel=0.005)
    assert gc == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("worse", ["near", "far"])
@pytest.mark.parametrize("argv", [close_args(), close_args(FAR, NEAR)])
def test_closein_pairs_each_product_with_its_tone(tmp_path, capsys, worse, argv):
    # The fundamentals differ by 6 dB, so a product paired with the other tone reads 6 dB off.
    fundamental = 0.02 * peak_for(-20.0)
    near, far = fundamental, fundamental / 2
    products = {"near": near * 1e-4, "far": far * 1e-4}
    products[worse] *= 10
    baseband = {0.5e6: near, 0.7e6: far, 0.3e6: products["near"], 0.9e6: products["far"]}
    results = run(capsys, "closein", close_phasor_file(tmp_path / "closein.dat", baseband), *argv)
    assert results["im3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert results["piip3_dbm"] == pytest.approx(-20.0 + 30.0, abs=0.05)
    assert results["gc_ms"] == pytest.approx(15.0, rel=0.01)


def test_closein_fails_on_products_or_tones_on_the_wrong_side(tmp_path, capsys):
    fundamental = 0.02 * peak_for(-20.0)
    wrong = {0.5e6: fundamental, 0.7e6: fundamental, -0.3e6: fundamental * 1e-3, -0.9e6: fundamental * 1e-3}
    path = close_phasor_file(tmp_path / "wrong.dat", wrong, noise=1e-9)
    fails(capsys, "spectrum floor", "closein", path, *close_args())

    both = {0.5e6: fundamental, 0.7e6: fundamental, -0.5e6: fundamental, -0.7e6: fundamental}
    fails(capsys, "images", "closein", close_phasor_file(tmp_path / "both.dat", both), *close_args())

    below = close_cubic_file(tmp_path / "below.dat", *cubic_for(10.0), {CLOSE_LO - 0.5e6: 0.03, CLOSE_LO - 0.7e6: 0.03})
    fails(capsys, "power of vrf", "closein", below, *close_args())

    fails(capsys, "same side", "closein", path, *close_args(CLOSE_LO - 0.5e6, FAR))
    fails(capsys, "same side", "closein", path, *close_args(CLOSE_LO, FAR))
    fails(capsys, "same frequency", "closein", path, *close_args(NEAR, NEAR))
    fails(capsys, "twice", "closein", path, *close_args(NEAR, CLOSE_LO + 1.0e6))


@pytest.fixture
def good_closein(tmp_path):
    return close_cubic_file(tmp_path / "closein.dat", *cubic_for(10.0), {NEAR: peak_for(-20), FAR: peak_for(-20)})


def test_closein_fails_on_missing_or_garbled_input(tmp_path, capsys, good_closein):
    fails(capsys, "cannot read", "closein", tmp_path / "absent.dat", *close_args())

    lines = good_closein.read_text().splitlines()
    no_iq = tmp_path / "no_iq.dat"
    no_iq.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    fails(capsys, "no column 'iq'", "closein", no_iq, *close_args())

    with_nan = tmp_path / "nan.dat"
    with_nan.write_text("\n".join(lines[:500] + [lines[500].replace(lines[500].split()[3], "nan")] + lines[501:]))
    fails(capsys, "not finite", "closein", with_nan, *close_args())

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:800] + ["Warning: timestep too small"] + lines[801:]))
    fails(capsys, "unparsable", "closein", garbled, *close_args())

    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    fails(capsys, "fields", "closein", cut, *close_args())


def test_closein_fails_on_short_record_or_bad_window(tmp_path, capsys, good_closein):
    lines = good_closein.read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    fails(capsys, "shorter than the window", "closein", short, *close_args())
    fails(capsys, "whole number of periods", "closein", good_closein, *close_args(window=9.95e-6))

    sparse = tmp_path / "sparse.dat"
    sparse.write_text("\n".join(lines[:1] + lines[1::2]) + "\n")
    fails(capsys, "too coarse", "closein", sparse, *close_args())


def test_closein_refuses_a_tone_or_level_away_and_a_drift(tmp_path, capsys):
    fundamental = 0.02 * peak_for(-20.0)
    product = fundamental * 1e-3
    lines = {0.5e6: fundamental, 0.7e6: fundamental, 0.3e6: product, 0.9e6: product}

    def record(name, tones, baseband):
        return stepped_file(tmp_path / name, tones, baseband, stop=CLOSE_STOP, window=CLOSE_WINDOW, mean_step=1 / (40 * FAR))

    settled = run(capsys, "closein", record("settled.dat", {NEAR: peak_for(-20), FAR: peak_for(-20)}, lines), *close_args())
    assert settled["pin_dbm"] == pytest.approx(-20.0, abs=0.05)
    assert settled["piip3_dbm"] == pytest.approx(settled["pin_dbm"] + 30.0, abs=0.005)
    assert settled["piip3_early_dbm"] == pytest.approx(settled["pin_dbm"] + 30.0, abs=0.005)
    assert settled["piip3_settle_tolerance_db"] == pytest.approx(0.1, abs=1e-3)

    # one tone of two away still leaves half the power on the named lines
    fails(capsys, "vrf at 30.8 MHz stands .* below the deck's level, so the tone is not where it was told", "closein",
          record("away.dat", {NEAR: peak_for(-20), FAR: peak_for(-20)}, lines), *close_args(NEAR, FAR + 0.1e6))
    fails(capsys, "more than 3 dB", "closein", record("loud.dat", {NEAR: peak_for(-16), FAR: peak_for(-16)}, lines), *close_args())
    drift = dict(lines)
    drift[0.3e6] = drift[0.9e6] = (product * 10 ** (0.3 / 20), product)
    fails(capsys, "not settled: piip3_dbm", "closein", record("drift.dat", {NEAR: peak_for(-20), FAR: peak_for(-20)}, drift),
          *close_args())


# dciip3

def cubic_sweep(path, a1, a3, span=0.4, points=41, low=None):
    vd = np.linspace(-span if low is None else low, span, points)
    current = 1e-4 + a1 * vd + 0.002 * vd**2 + a3 * vd**3 - 0.004 * vd**4 + 0.01 * vd**5
    return write_wrdata(path, {"v-sweep": vd, "vd": vd, "id": current})


def analytic_piip3(a1, a3):
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


@pytest.mark.parametrize("a3", [-0.08, 0.08, -0.16])
def test_dciip3_known_cubic(tmp_path, capsys, a3):
    path = cubic_sweep(tmp_path / "dciip3.dat", 0.034, a3)
    results = run(capsys, "dciip3", path)
    assert results["piip3_dbm"] == pytest.approx(analytic_piip3(0.034, a3), abs=0.1)
    assert analytic_piip3(0.034, -0.08) == pytest.approx(4.523, abs=0.001)
    assert set(results) == {"piip3_dbm", "a3_order5", "piip3_order5_dbm", "a3_order7", "piip3_order7_dbm"}


def test_dciip3_fails_on_bad_sweeps(tmp_path, capsys):
    fails(capsys, "not symmetric", "dciip3", cubic_sweep(tmp_path / "a.dat", 0.034, -0.08, low=-0.3))
    fails(capsys, "at least 21", "dciip3", cubic_sweep(tmp_path / "b.dat", 0.034, -0.08, points=11))
    fails(capsys, "cannot read", "dciip3", tmp_path / "absent.dat")

    lines = cubic_sweep(tmp_path / "c.dat", 0.034, -0.08).read_text().splitlines()
    no_id = tmp_path / "no_id.dat"
    no_id.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    fails(capsys, "no column 'id'", "dciip3", no_id)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:20] + ["Error: vector missing"] + lines[21:]) + "\n")
    fails(capsys, "unparsable", "dciip3", garbled)

    vd = np.linspace(-0.1, 0.1, 21)
    linear = write_wrdata(tmp_path / "linear.dat", {"vd": vd, "id": 0.034 * vd})
    fails(capsys, "cubic (coefficient is zero|term)", "dciip3", linear)
    noise = np.random.default_rng(5).normal(0, 3e-9, len(vd))
    noisy = write_wrdata(tmp_path / "noisy.dat", {"vd": vd, "id": 0.034 * vd + 1e-5 * vd**3 + noise})
    fails(capsys, "within 10 times the fit residual", "dciip3", noisy)


def seventh_order_sweep(path, a3, a7, span=0.2, points=41, low=None):
    vd = np.linspace(-span if low is None else low, span, points)
    current = 1e-4 + 0.034 * vd + 0.002 * vd**2 + a3 * vd**3 - 0.004 * vd**4 - 0.05 * vd**5 + 0.01 * vd**6 + a7 * vd**7
    return write_wrdata(path, {"v-sweep": vd, "vd": vd, "id": current})


def test_seventh_order_fit_gives_back_its_cubic():
    # with this seventh-order term a fifth-order fit reads the cubic 9 % low
    vd = np.linspace(-0.2, 0.2, 41)
    current = 1e-4 + 0.034 * vd + 0.002 * vd**2 + 0.0029 * vd**3 - 0.004 * vd**4 - 0.05 * vd**5 + 0.01 * vd**6 + 0.2 * vd**7
    seventh, residual = measure.polynomial_fit(vd, current, 0.2, 7)
    assert seventh[3] == pytest.approx(0.0029, rel=1e-8)
    assert seventh[1] == pytest.approx(0.034, rel=1e-10)
    assert seventh[7] == pytest.approx(0.2, rel=1e-6)
    assert residual < 1e-15
    fifth, _ = measure.polynomial_fit(vd, current, 0.2, 5)
    assert fifth[3] == pytest.approx(0.0029 * 0.912, rel=0.01)


def test_dciip3_prints_both_orders(tmp_path, capsys):
    results = run(capsys, "dciip3", seventh_order_sweep(tmp_path / "dciip3.dat", 0.0029, 0.02))
    assert results["a3_order7"] == pytest.approx(0.0029, rel=2e-5)
    assert results["piip3_order7_dbm"] == pytest.approx(analytic_piip3(0.034, 0.0029), abs=1e-4)
    assert results["piip3_dbm"] == results["piip3_order7_dbm"]
    assert analytic_piip3(0.034, 0.0029) == pytest.approx(18.930, abs=0.001)
    assert results["a3_order5"] == pytest.approx(0.0029 * 0.991, rel=0.002)
    assert results["piip3_order5_dbm"] - results["piip3_order7_dbm"] == pytest.approx(0.039, abs=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_dciip3_cubic_twice_as_strong_is_3_db_lower(tmp_path, capsys, sign):
    weak = run(capsys, "dciip3", seventh_order_sweep(tmp_path / "weak.dat", sign * 0.0029, 0.02))
    strong = run(capsys, "dciip3", seventh_order_sweep(tmp_path / "strong.dat", sign * 0.0058, 0.02))
    assert weak["piip3_dbm"] - strong["piip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.005)
    assert strong["a3_order7"] == pytest.approx(sign * 0.0058, rel=2e-5)


@pytest.mark.parametrize("a7", [0.2, -0.2, 0.07])
def test_dciip3_refuses_orders_that_disagree(tmp_path, capsys, a7):
    # the fifth-order cubic is 9 % off at 0.2, 0.4 dB of PIIP3, and 0.14 dB off at 0.07
    fails(capsys, "orders disagree by more than 0.1 dB", "dciip3", seventh_order_sweep(tmp_path / "dciip3.dat", 0.0029, a7))


def test_dciip3_fails_on_bad_seventh_order_sweeps(tmp_path, capsys):
    fails(capsys, "at least 21", "dciip3", seventh_order_sweep(tmp_path / "few.dat", 0.0029, 0.02, points=20))
    fails(capsys, "not symmetric", "dciip3", seventh_order_sweep(tmp_path / "lopsided.dat", 0.0029, 0.02, low=-0.15))
    lines = seventh_order_sweep(tmp_path / "good.dat", 0.0029, 0.02).read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:30] + [lines[30].replace(lines[30].split()[2], "1.2e-3x")] + lines[31:]) + "\n")
    fails(capsys, "unparsable", "dciip3", garbled)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    fails(capsys, "empty file", "dciip3", empty)
    completed = subprocess.run(["python3", str(ROOT / "benches" / "measure.py"), "dciip3"], capture_output=True, text=True)
    assert completed.returncode != 0 and completed.stdout == ""


# dciip3 deck on a stand-in circuit

def stand_in(errors, a1, a3, fail_code=None, fail_above=None):
    # The halves differ by 40 mV at SP and 20 mV at SN, and the nets SP and SN sit 20 mV inside
    # the halves' means, so that only the means read the error. The cubic grows with the code,
    # so that the fitted PIIP3 tells which code was swept.
    table = ", ".join(f"{code}, {error}" for code, error in enumerate(errors))
    lines = [
        ".subckt sky130_fd_pr__res_high_po A B SUB w=1 l=1",
        "r A B {320*l/w}",
        ".ends",
        ".subckt tarpon_wire A B VSS",
        "r A B 5",
        ".ends",
        ".subckt tarpon_lnta_loops VDD VSS RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0",
        "+ EAOUT MPGATE NDRV VBN PDRV VBP VBNA VBPA VBNB VBPB SPA SNA",
        "riref IREF VSS 10k",
        "vndrv NDRV VSS 0.6",
        "vpdrv PDRV VSS 1.0",
        "veaout EAOUT VSS 0.9",
        "bcode CODE VSS V = 4*u(V(T2) - 0.9) + 2*u(V(T1) - 0.9) + u(V(T0) - 0.9)",
        f"bspa SPA VSS V = 1.82 + 1e-3*pwl(V(CODE), {table})",
        "bspb SPB VSS V = V(SPA) - 0.04",
        "vsna SNA VSS 0.21",
        "vsnb SNB VSS 0.19",
        "vsp SPA SP 0.04",
        "vsn SN SNA 0.01",
        "vspr SPR VSS 1.7",
        "vsnr SNR VSS 0.1",
        f"bbip VSS BBIP I = 0.5*({a1}*V(VD) + {a3}*(1 + V(CODE))*V(VD)*V(VD)*V(VD))",
        f"bbin VSS BBIN I = -0.5*({a1}*V(VD) + {a3}*(1 + V(CODE))*V(VD)*V(VD)*V(VD))",
        "evd VD VSS VBNA VBNB 1",
    ]
    if fail_code is not None:
        # At fail_code the node holds only a capacitor fed by a current, which a transient op would hide.
        lines.append(f"bselect SELECT VSS V = u(V(CODE) - {fail_code - 0.5})*u({fail_code + 0.5} - V(CODE))")
        lines.append("bfail VSS FAIL I = 1e-6*V(SELECT) - 1e-3*(1 - V(SELECT))*V(FAIL)")
        lines.append("cfail FAIL VSS 1p")
    if fail_above is not None:
        lines.append(f"bfail FAIL VSS V = sqrt(-u(V(VD) - {fail_above}))")
    return lines + [".ends tarpon_lnta_loops"]


def dciip3_deck(tmp_path, errors, a1=0.034, a3=-0.8, **failure):
    bench = (ROOT / "benches" / "dciip3.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in bench[1:] if "cells/tarpon_lnta.spice" not in line]
    deck = tmp_path / "dciip3.sp"
    deck.write_text("\n".join([bench[0], ".param vdd=1.8", *stand_in(errors, a1, a3, **failure), *body]) + "\n")
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(trim_\w+) = (\S+)$", completed.stdout, re.M)}
    return completed, figures


FALLING = [9.0, 6.1, 3.3, 0.6, -2.4, -5.2, -8.1, -11.0]
OFFSET = [-4.0, -6.9, -9.7, -12.4, -15.4, -18.2, -21.1, -24.0]


@pytest.mark.parametrize("errors, code, room", [
    (FALLING, 3, 9.0),
    (FALLING[::-1], 4, 9.0),
    ([5.0, 2.2, -0.7, -3.6, -6.4, -9.3, -12.1, -15.0], 2, 5.0),
    (OFFSET, 0, -4.0),
    (OFFSET[::-1], 7, -4.0),
    ([-error for error in OFFSET], 0, -4.0),
])
def test_dciip3_deck_trims_then_sweeps(tmp_path, capsys, errors, code, room):
    completed, figures = dciip3_deck(tmp_path, errors)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert figures["trim_code"] == code
    assert figures["trim_error_mv"] == pytest.approx(errors[code], abs=1e-3)
    assert figures["trim_error_lo_mv"] == pytest.approx(errors[0], abs=1e-3)
    assert figures["trim_error_hi_mv"] == pytest.approx(errors[7], abs=1e-3)
    assert figures["trim_room_mv"] == pytest.approx(room, abs=1e-3)

    results = run(capsys, "dciip3", tmp_path / "dciip3.dat")
    assert results["piip3_dbm"] == pytest.approx(analytic_piip3(0.034, -0.8 * (1 + code)), abs=0.02)


@pytest.mark.parametrize("fail_code", [0, 5])
def test_dciip3_deck_fails_when_an_op_fails(tmp_path, fail_code):
    completed, figures = dciip3_deck(tmp_path, FALLING, fail_code=fail_code)
    assert completed.returncode != 0
    assert "battery error is missing" in completed.stdout
    assert figures == {}
    assert not (tmp_path / "dciip3.dat").exists()


def test_dciip3_deck_fails_when_the_sweep_fails(tmp_path, capsys):
    completed, figures = dciip3_deck(tmp_path, FALLING, fail_above=0.045)
    assert completed.returncode != 0
    assert "sweep stopped" in completed.stdout
    assert figures["trim_code"] == 3
    assert not (tmp_path / "dciip3.dat").exists()
    fails(capsys, "cannot read", "dciip3", tmp_path / "dciip3.dat")


# pm

def probe_runs(admittances):
    # Solve the probe network at each frequency: vprobe from A (-) to B (+), iprobe into B,
    # network currents into B and A are y11 vB + y12 vA and y21 vB + y22 vA.
    y11, y12, y21, y22 = admittances
    runs = []
    for source_v, source_i in ((1, 0), (0, 1)):
        v_b, i_probe = [], []
        for k in range(len(y11)):
            matrix = np.array([[-1, 1, 0], [-y22[k], -y21[k], 1], [y12[k], y11[k], 1]], dtype=complex)
            v_a, vb, ip = np.linalg.solve(matrix, [source_v, 0, source_i])
            v_b.append(vb)
            i_probe.append(ip)
        runs.append((np.array(v_b), np.array(i_probe)))
    return runs


def tian_file(path, frequency, loop_gain, z_in=2e3, z_out=500.0):
    y11 = np.full(len(frequency), 1 / z_in, dtype=complex)
    y22 = np.full(len(frequency), 1 / z_out, dtype=complex)
    y21 = loop_gain * (y11 + y22)
    (v_vinj, i_vinj), (v_iinj, i_iinj) = probe_runs((y11, np.zeros_like(y11), y21, y22))
    columns = {"frequency": frequency, "v_vinj": v_vinj, "i_vinj": i_vinj, "v_iinj": v_iinj, "i_iinj": i_iinj}
    return write_wrdata(path, columns)


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return margin, crossover


def sweep(start=10.0, stop=1e9, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def test_pm_two_pole_loop(tmp_path, capsys):
    frequency = sweep()
    path = tian_file(tmp_path / "loop_core.dat", frequency, two_pole(frequency, 300.0, 1e3, 400e3))
    margin, crossover = two_pole_margin(300.0, 1e3, 400e3)
    results = run(capsys, "pm", path)
    assert results["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert results["pm_deg_loop_core"] == results["pm_deg"]
    assert results["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_pm_takes_worst_loop(tmp_path, capsys, reverse):
    frequency = sweep()
    steady = tian_file(tmp_path / "loop_vbn.dat", frequency, two_pole(frequency, 100.0, 1e3, 1e6))
    shaky = tian_file(tmp_path / "loop_vbp.dat", frequency, two_pole(frequency, 1000.0, 1e3, 300e3))
    results = run(capsys, "pm", *([shaky, steady] if reverse else [steady, shaky]))
    worst, crossover = two_pole_margin(1000.0, 1e3, 300e3)
    assert results["pm_deg"] == pytest.approx(worst, abs=0.5)
    assert results["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert results["pm_deg_loop_vbn"] == pytest.approx(two_pole_margin(100.0, 1e3, 1e6)[0], abs=0.5)


def test_pm_ignores_a_notch_far_above_the_crossover(tmp_path, capsys):
    # a sharp notch at 300 MHz where |T| is about 1e-6, which a 50-point sweep steps over
    frequency = sweep()
    notch = (1 - (frequency / 300e6) ** 2 + 1j * frequency / (1e4 * 300e6)) / (1 + 1j * frequency / 600e6) ** 2
    path = tian_file(tmp_path / "loop_core.dat", frequency, two_pole(frequency, 300.0, 1e3, 400e3) * notch)
    margin, crossover = two_pole_margin(300.0, 1e3, 400e3)
    results = run(capsys, "pm", path)
    assert results["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert results["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_pm_fails_on_a_fast_phase_turn_below_the_crossover(tmp_path, capsys):
    frequency = sweep(per_decade=10)
    notch = (1 - (frequency / 2e3) ** 2 + 1j * frequency / (1e3 * 2e3)) / (1 + 1j * frequency / 4e3) ** 2
    path = tian_file(tmp_path / "loop_core.dat", frequency, two_pole(frequency, 3e4, 1e3, 400e3) * notch)
    fails(capsys, "sweep more finely", "pm", path)


def test_pm_fails_on_bad_loops(tmp_path, capsys):
    frequency = sweep()
    fails(capsys, "below 1", "pm", tian_file(tmp_path / "weak.dat", frequency, two_pole(frequency, 0.5, 1e3, 1e6)))
    fails(capsys, "never crosses", "pm", tian_file(tmp_path / "high.dat", frequency, two_pole(frequency, 1e9, 1e3, 1e9)))
    fails(capsys, "negative-feedback", "pm", tian_file(tmp_path / "positive.dat", frequency, -two_pole(frequency, 100.0, 1e3, 1e6)))

    fine = sweep(per_decade=400)
    resonance = 1 / (1 - (fine / 500e3) ** 2 + 1j * fine / (10 * 500e3))
    peaked = tian_file(tmp_path / "peaked.dat", fine, 100 / (1 + 1j * fine / 1e3) * resonance)
    fails(capsys, "crosses 1 3 times", "pm", peaked)

    path = tian_file(tmp_path / "loop_a.dat", frequency, two_pole(frequency, 100.0, 1e3, 1e6))
    lines = path.read_text().splitlines()
    no_probe = tmp_path / "loop_b.dat"
    no_probe.write_text("\n".join(" ".join(line.split()[:7]) for line in lines) + "\n")
    fails(capsys, "no column 'i_iinj'", "pm", no_probe)
    fails(capsys, "cannot read", "pm", path, tmp_path / "loop_c.dat")


def test_pm_through_ngspice_probe(tmp_path, capsys):
    deck = CASES / "tian_loop.sp"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([\d.e+-]+)", deck.read_text().split(".param")[1].splitlines()[0])}
    completed = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stdout + completed.stderr

    def loop_gain(frequency):
        s = 2j * np.pi * frequency
        z_in = values["rin"] / (1 + s * values["rin"] * values["cin"])
        forward = values["gm"] * values["r1"] / ((1 + s * values["r1"] * values["c1"]) * (1 + s * values["r2"] * values["c2"]))
        return forward * z_in / (z_in + values["rout"])

    low, high = 1e3, 10e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(np.angle(loop_gain(low)))

    results = run(capsys, "pm", tmp_path / "loop_ideal.dat")
    assert 30 < margin < 70
    assert results["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert results["ugf_mhz"] == pytest.approx(low / 1e6, rel=0.01)


# settle

RAMP_END = 1e-6


def first_order(time, final, tau, start=RAMP_END):
    after = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-after / tau))


def startup_files(tmp_path, signals, stop=20e-6, targets=None):
    time = np.linspace(0, stop, int(stop / 5e-9) + 1)
    transient = write_wrdata(tmp_path / "startup.dat", {"time": time, **{name: make(time) for name, make in signals.items()}})
    finals = targets or {"vbat": [1.5], "imp": [6e-4]}
    operating = write_wrdata(tmp_path / "startup_op.dat", {"vdd": [1.8] * len(finals["vbat"]), **finals})
    return transient, operating


def settle(capsys, transient, operating, *extra):
    return run(capsys, "settle", transient, "--ramp-end", RAMP_END, "--targets", operating,
               "--band", "vbat=1.5e-3", "--band", "imp=6e-6", *extra)


@pytest.mark.parametrize("slower", ["vbat", "imp"])
def test_settle_first_order(tmp_path, capsys, slower):
    taus = {"vbat": 0.5e-6, "imp": 0.5e-6}
    taus[slower] = 1e-6
    signals = {
        "vbat": lambda time: first_order(time, 1.5, taus["vbat"]),
        "imp": lambda time: first_order(time, 6e-4, taus["imp"]),
    }
    results = settle(capsys, *startup_files(tmp_path, signals))
    expected = {name: tau * math.log(1000) * 1e6 if name == "vbat" else tau * math.log(100) * 1e6 for name, tau in taus.items()}
    assert results["settle_us_vbat"] == pytest.approx(expected["vbat"], abs=0.01)
    assert results["settle_us_imp"] == pytest.approx(expected["imp"], abs=0.01)
    assert results["settle_us"] == pytest.approx(max(expected.values()), abs=0.01)


def test_settle_counts_last_exit(tmp_path, capsys):
    def glitch(time):
        return first_order(time, 1.5, 0.2e-6) + 0.01 * ((time > 8e-6) & (time < 8.1e-6))

    signals = {"vbat": glitch, "imp": lambda time: first_order(time, 6e-4, 0.2e-6)}
    results = settle(capsys, *startup_files(tmp_path, signals))
    assert results["settle_us"] == pytest.approx(7.1, abs=0.01)


def test_settle_fails_when_never_settled(tmp_path, capsys):
    dead = {"vbat": lambda time: 0 * time, "imp": lambda time: 0 * time}
    transient, operating = startup_files(tmp_path, dead)
    fails(capsys, "never settled", "settle", transient, "--targets", operating, "--band", "vbat=1.5e-3")

    late = {"vbat": lambda time: first_order(time, 1.5, 2.6e-6), "imp": lambda time: first_order(time, 6e-4, 0.2e-6)}
    transient, operating = startup_files(tmp_path, late)
    code = measure.main(["settle", str(transient), "--targets", str(operating), "--band", "vbat=1.5e-3"])
    assert code != 0
    assert "never settled" in capsys.readouterr().err


def test_settle_needs_a_working_point(tmp_path, capsys):
    signals = {"vbat": lambda time: first_order(time, 1.5, 0.2e-6), "imp": lambda time: first_order(time, 6e-4, 0.2e-6)}
    transient, operating = startup_files(tmp_path, signals)
    results = settle(capsys, transient, operating, "--least", "imp=3e-4")
    assert results["settle_us"] == pytest.approx(0.2 * math.log(1000), abs=0.01)

    dead = {"vbat": lambda time: 0 * time, "imp": lambda time: 0 * time}
    transient, operating = startup_files(tmp_path, dead, targets={"vbat": [0.0], "imp": [0.0]})
    fails(capsys, "not the working state", "settle", transient, "--ramp-end", RAMP_END, "--targets", operating,
          "--band", "vbat=1.5e-3", "--least", "imp=3e-4")
    fails(capsys, "no column", "settle", transient, "--targets", operating, "--band", "vbat=1.5e-3", "--least", "mp=3e-4")


def test_settle_fails_on_bad_targets(tmp_path, capsys):
    signals = {"vbat": lambda time: first_order(time, 1.5, 0.2e-6), "imp": lambda time: first_order(time, 6e-4, 0.2e-6)}
    transient, operating = startup_files(tmp_path, signals)
    fails(capsys, "no column 'vsp'", "settle", transient, "--targets", operating, "--band", "vsp=1e-3")
    fails(capsys, "cannot read", "settle", transient, "--targets", tmp_path / "absent.dat", "--band", "vbat=1e-3")
    transient, operating = startup_files(tmp_path, signals, targets={"vbat": [1.5, 1.4], "imp": [6e-4, 6e-4]})
    fails(capsys, "exactly one", "settle", transient, "--targets", operating, "--band", "vbat=1e-3")
    with pytest.raises(SystemExit):
        measure.main(["settle", str(transient), "--targets", str(operating), "--band", "vbat"])


# noise

def noise_files(tmp_path, parts, inoise=1.5e-9, hpin=0.9):
    output = math.sqrt(sum(value**2 for value in parts.values()))
    columns = {"frequency": [900e6], "inoise_spectrum": [inoise], "onoise_spectrum": [output]}
    for name, value in parts.items():
        columns[name] = [value]
        columns[name + "_thermal"] = [value]
        columns[name + "_1overf"] = [0.0]
    # names longer than the helper's 16-character columns, as ngspice writes them
    noise_file = tmp_path / "noise_parts.dat"
    noise_file.write_text(" ".join(columns) + "\n" + " ".join(f"{value[0]:.8e}" for value in columns.values()) + "\n")
    gain_file = write_wrdata(tmp_path / "noise_gain.dat", {"frequency": [900e6], "hpin": [hpin]})
    return noise_file, gain_file


def test_noise_share(tmp_path, capsys):
    parts = {"onoise_r.xnsip.xr.rbody": 3e-12, "onoise_r.xnsin.xr.rbody": 4e-12, "onoise.m.xdut.xcore.xmna0": 12e-12}
    noise_file, gain_file = noise_files(tmp_path, parts)
    results = run(capsys, "noise", noise_file, "--gain", gain_file, "--part", "xns", "--label", "next")
    assert results["vn_nv"] == pytest.approx(1.5 * 0.9, rel=1e-6)
    assert results["vn_next_nv"] == pytest.approx(1.5 * 0.9 * 5 / 13, rel=1e-6)


def test_noise_fails_on_bad_input(tmp_path, capsys):
    noise_file, gain_file = noise_files(tmp_path, {"onoise_r.xnsip.xr.rbody": 3e-12})
    fails(capsys, "no noise source matches", "noise", noise_file, "--gain", gain_file, "--part", "xmixer")
    fails(capsys, "cannot read", "noise", tmp_path / "absent.dat", "--gain", gain_file, "--part", "xns")
    fails(capsys, "no column 'hpin'", "noise", noise_file, "--gain", noise_file, "--part", "xns")
    noise_file, gain_file = noise_files(tmp_path, {"onoise_r.xnsip.xr.rbody": 3e-12}, hpin=0.0)
    fails(capsys, "zero", "noise", noise_file, "--gain", gain_file, "--part", "xns")


# window coefficients

@pytest.mark.parametrize("frequency", [-60e6, 20e6, 900e6])
def test_line_coefficients_of_a_known_phasor(frequency):
    time = uneven_time(100e-9, 4e-12)
    values = 3e-4 * np.exp(2j * np.pi * frequency * time + 0.7j)
    bin_index = round(frequency * 100e-9)
    coefficients = measure.line_coefficients(time, values, 100e-9, [bin_index, -bin_index, 0])
    assert abs(coefficients[bin_index]) == pytest.approx(3e-4, rel=1e-4)
    assert np.angle(coefficients[bin_index]) == pytest.approx(0.7, abs=1e-3)
    assert abs(coefficients[-bin_index]) < 3e-8
    assert abs(coefficients[0]) < 3e-8


def test_line_coefficients_keep_a_repeated_time_point():
    time = np.concatenate((np.linspace(0, 50e-9, 5001), np.linspace(50e-9, 100e-9, 5001)))
    values = np.cos(2 * np.pi * 20e6 * time)
    coefficients = measure.line_coefficients(time, values, 100e-9, [2])
    assert abs(coefficients[2]) == pytest.approx(0.5, rel=1e-5)


def test_twotone_ignores_switching_harmonics(tmp_path, capsys):
    # A harmonic of the LO at 71 x 900 MHz + 40 MHz, well resolved by 2 ps steps, sits on
    # -60 MHz when the record is sampled at 64 GS/s. The products here are 80 dB down.
    time = np.arange(0, 250e-9 + 1e-15, 2e-12)
    amp = peak_for(-20.0)
    fundamental = 0.02 * amp
    vrf = amp * np.cos(2 * np.pi * F1 * time) + amp * np.cos(2 * np.pi * F2 * time)
    baseband = fundamental * (np.exp(2j * np.pi * 20e6 * time) + np.exp(-2j * np.pi * 20e6 * time))
    baseband += 1e-4 * fundamental * (np.exp(2j * np.pi * 60e6 * time) + np.exp(-2j * np.pi * 60e6 * time))
    baseband += 0.3 * fundamental * np.cos(2 * np.pi * (71 * FLO + 40e6) * time)
    path = write_wrdata(tmp_path / "twotone.dat", {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})
    results = run(capsys, "twotone", path, "--pin-dbm", -20)
    assert results["im3_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert results["piip3_dbm"] == pytest.approx(20.0, abs=0.3)

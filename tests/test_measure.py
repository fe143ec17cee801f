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

# Records end at STOP, which leaves the bias record three whole windows.
WINDOW = 100e-9
STOP = 300e-9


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
    row_format = "% .8e " * len(values)
    lines += [row_format % tuple(row) for row in np.column_stack(values).tolist()]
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


# bias records

BIAS_FINAL = {"mpa": 0.80e-3, "mpb": 0.76e-3, "batta": 1.52, "battb": 1.50, "vbn": 0.88, "vbp": 0.85, "eaout": 0.93,
              "idd": 6.1e-3, "vsupply": 1.8}


def bias_file(path, stop=STOP, mean_step=20e-12, **changes):
    """Every bias quantity settling from 2 % off with 40 ns, with 0.5 % of ripple at the LO's first
    two harmonics, as the present records settle. Changes replace a column by a function of time."""
    time = uneven_time(stop, mean_step, seed=5)
    columns = {"time": time}
    for index, (name, final) in enumerate(BIAS_FINAL.items()):
        ripple = np.sin(2 * np.pi * FLO * time + index) + 0.5 * np.sin(4 * np.pi * FLO * time + 2 * index)
        columns[name] = final * (1 - 0.02 * np.exp(-time / 40e-9) + 0.005 * ripple)
    for name, make in changes.items():
        columns[name] = make(time)
    return write_wrdata(path, columns)


SETTLED_BIAS = {}


def records(path, stop=STOP):
    """Command-line arguments for an rf record that ends at stop, with a settled bias record of
    the same run."""
    bias = path.parent / f"{path.stem}_bias.dat"
    if stop not in SETTLED_BIAS:
        SETTLED_BIAS[stop] = bias_file(bias, stop).read_text()
    bias.write_text(SETTLED_BIAS[stop])
    return [path, "--bias", bias, "--record-end", stop]


# wrdata reader

def test_reader_pairs_complex_columns(tmp_path):
    frequency = np.array([1e3, 1e4])
    path = write_wrdata(tmp_path / "ac.dat", {"frequency": frequency, "v(b)": [1 + 2j, 3 - 4j], "mag": [5.0, 6.0]})
    record = measure.read_wrdata(path)
    assert np.allclose(record.complex("V(B)"), [1 + 2j, 3 - 4j])
    assert np.allclose(record.real("mag"), [5, 6])


def test_reader_reads_a_clean_record_and_one_with_a_blank_line_alike(tmp_path):
    values = {"time": [0.0, 1e-12, 3e-12], "v(a)": [0.5, -1.25, 2e-9]}
    clean = write_wrdata(tmp_path / "clean.dat", values)
    lines = clean.read_text().splitlines()
    spaced = tmp_path / "spaced.dat"
    spaced.write_text("\n".join(lines[:2] + [""] + lines[2:]) + "\n")
    for path in (clean, spaced):
        record = measure.read_wrdata(path)
        assert np.array_equal(record.real("time"), values["time"])
        assert np.array_equal(record.real("v(a)"), values["v(a)"])


def test_reader_names_the_line_of_a_short_row_or_an_infinite_value(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1\n 1e-12\n 2e-12 3\n")
    with pytest.raises(measure.MeasureError, match=r"short.dat:3: 1 fields"):
        measure.read_wrdata(short)
    infinite = tmp_path / "infinite.dat"
    infinite.write_text(" time v(a)\n 0 1\n 1e-12 inf\n")
    with pytest.raises(measure.MeasureError, match=r"infinite.dat:3: value is not finite"):
        measure.read_wrdata(infinite)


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

def two_tone_file(path, a1, a3, amp1, amp2, stop=STOP):
    # the mixer's I + jQ is the RF current times exp(+j wLO t)
    time = uneven_time(stop, 8e-12)
    vrf = amp1 * np.cos(2 * np.pi * F1 * time + 0.3) + amp2 * np.cos(2 * np.pi * F2 * time - 1.1)
    current = a1 * vrf + a3 * vrf**3
    baseband = 2 * current * np.exp(2j * np.pi * FLO * time)
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


def phasor_file(path, rf_tones, baseband_tones, stop=STOP, mean_step=8e-12):
    time = uneven_time(stop, mean_step)
    vrf = sum(amp * np.cos(2 * np.pi * freq * time + 0.5) for freq, amp in rf_tones.items())
    baseband = sum(amp * np.exp(2j * np.pi * freq * time + 0.2j) for freq, amp in baseband_tones.items())
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


@pytest.mark.parametrize("ratio", [1.0, 1.3])
def test_twotone_cubic(tmp_path, capsys, ratio):
    a1 = 0.02
    a3 = -4 / 3 * a1 / peak_for(10.0) ** 2
    amp = peak_for(-20.0)
    path = two_tone_file(tmp_path / "twotone.dat", a1, a3, amp * ratio, amp / ratio)
    results = run(capsys, "twotone", *records(path), "--pin-dbm", -20)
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
    results = run(capsys, "twotone", *records(path), "--pin-dbm", -20)
    assert results["im3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert results["piip3_dbm"] == pytest.approx(-20.0 + 30.0, abs=0.05)


@pytest.mark.parametrize("frf, wanted", [(920e6, -20e6), (880e6, 20e6)])
def test_conv_gain_and_image(tmp_path, capsys, frf, wanted):
    amp = peak_for(-30.0)
    baseband = {wanted: 0.013 * amp, -wanted: 0.013 * amp * 10 ** (-25 / 20)}
    path = phasor_file(tmp_path / "conv.dat", {frf: amp}, baseband)
    results = run(capsys, "conv", *records(path), "--frf", frf, "--flo", FLO, "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=0.002)
    assert results["image_dbc"] == pytest.approx(-25.0, abs=0.05)
    assert results["pin_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert results["mp_a_ma"] == pytest.approx(0.80, rel=1e-3)


@pytest.fixture
def good_twotone(tmp_path):
    return two_tone_file(tmp_path / "twotone.dat", 0.02, -0.0133, peak_for(-20), peak_for(-20))


def test_twotone_fails_on_missing_or_garbled_input(tmp_path, capsys, good_twotone):
    fails(capsys, "cannot read", "twotone", *records(tmp_path / "absent.dat"), *TWOTONE_LEVEL)

    lines = good_twotone.read_text().splitlines()
    no_iq = tmp_path / "no_iq.dat"
    no_iq.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    fails(capsys, "no column 'iq'", "twotone", *records(no_iq), *TWOTONE_LEVEL)

    with_nan = tmp_path / "nan.dat"
    with_nan.write_text("\n".join(lines[:500] + [lines[500].replace(lines[500].split()[2], "nan")] + lines[501:]))
    fails(capsys, "not finite", "twotone", *records(with_nan), *TWOTONE_LEVEL)

    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    fails(capsys, "fields", "twotone", *records(cut), *TWOTONE_LEVEL)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:800] + ["Warning: timestep too small"] + lines[801:]))
    fails(capsys, "unparsable", "twotone", *records(garbled), *TWOTONE_LEVEL)


def test_twotone_fails_on_short_record_or_bad_window(tmp_path, capsys, good_twotone):
    # the half record is told its own end, so that the windows are what fails
    lines = good_twotone.read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    end = float(lines[len(lines) // 2 - 1].split()[0])
    argv = [short, "--bias", records(good_twotone)[2], "--record-end", end]
    fails(capsys, "shorter than the window", "twotone", *argv, "--window", 100e-9, *TWOTONE_LEVEL)
    fails(capsys, "whole number of periods", "twotone", *records(good_twotone), "--window", 95e-9, *TWOTONE_LEVEL)

    coarse = phasor_file(tmp_path / "coarse.dat", {F1: 0.03, F2: 0.03}, {-20e6: 1e-3, 20e6: 1e-3, -60e6: 1e-6, 60e6: 1e-6}, mean_step=100e-12)
    fails(capsys, "too coarse", "twotone", *records(coarse), "--pin-dbm", dbm(0.03))

    linear = phasor_file(tmp_path / "linear.dat", {F1: 0.03, F2: 0.03}, {-20e6: 1e-3, 20e6: 1e-3})
    lines = linear.read_text().splitlines()
    noise = np.random.default_rng(3).normal(0, 1e-8, (len(lines) - 1, 2))
    rows = [np.array(line.split(), dtype=float) + [0, 0, *extra] for line, extra in zip(lines[1:], noise)]
    linear.write_text("\n".join([lines[0]] + ["".join(f"{value: .8e} " for value in row) for row in rows]) + "\n")
    fails(capsys, "spectrum floor", "twotone", *records(linear), "--pin-dbm", dbm(0.03))


# tone placement, level, floor beside the lines and settling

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
    """The line at `decaying` stands depth times above its final amplitude until 250 ns before the
    record ends, and then settles with time constant tau."""
    time = uneven_time(stop, 8e-12)
    vrf = sum(amp * np.cos(2 * np.pi * freq * time + 0.5) for freq, amp in rf_tones.items())
    baseband = np.zeros(len(time), dtype=complex)
    since = np.clip(time - (stop - 250e-9), 0, None)
    for freq, amp in baseband_tones.items():
        envelope = 1 + depth * np.exp(-since / tau) if freq == decaying else 1
        baseband += amp * envelope * np.exp(2j * np.pi * freq * time + 0.2j)
    return write_wrdata(path, {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})


AMP = peak_for(-20.0)
FUNDAMENTAL = 0.02 * AMP
TONES = {F1: AMP, F2: AMP}
CONV_AMP = peak_for(-30.0)


def products_for(piip3_dbm, pin_dbm=-20.0):
    return FUNDAMENTAL * 10 ** ((pin_dbm - piip3_dbm) / 10)


def two_tone_lines(product, **extra):
    lines = {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: product, 60e6: product}
    lines.update({float(freq): amp for freq, amp in extra.items()})
    return lines


def test_twotone_passes_a_settled_record(tmp_path, capsys):
    path = stepped_file(tmp_path / "settled.dat", TONES, two_tone_lines(products_for(15.0)))
    results = run(capsys, "twotone", *records(path), *TWOTONE_LEVEL)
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
        fails(capsys, "not settled: piip3_dbm", "twotone", *records(path), *TWOTONE_LEVEL)
        return
    results = run(capsys, "twotone", *records(path), *TWOTONE_LEVEL)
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
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: CONV_AMP}, {-20e6: (13e-3 * CONV_AMP * scale, 13e-3 * CONV_AMP),
                                                                       20e6: 1e-3 * CONV_AMP})
    if not settled:
        fails(capsys, "not settled: gc_ms", "twotone", *records(twotone_path), *TWOTONE_LEVEL)
        fails(capsys, "not settled: gc_ms", "conv", *records(conv_path), "--pin-dbm", -30)
        return
    results = run(capsys, "twotone", *records(twotone_path), *TWOTONE_LEVEL)
    assert results["gc_ms"] == pytest.approx(20.0, rel=1e-3)
    assert results["gc_early_ms"] == pytest.approx(20.0 * scale, rel=1e-3)
    results = run(capsys, "conv", *records(conv_path), "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=1e-3)
    assert results["gc_early_ms"] == pytest.approx(13.0 * scale, rel=1e-3)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.1, abs=1e-3)


def test_decaying_records_are_refused(tmp_path, capsys):
    # The products start twice their final size and settle with 50 ns, 0.6 dB of PIIP3 apart
    # between the two windows against a tolerance near 0.3 dB.
    path = decaying_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)), 60e6, 1.0, 50e-9)
    fails(capsys, "not settled: piip3_dbm", "twotone", *records(path), *TWOTONE_LEVEL)

    path = decaying_file(tmp_path / "conv.dat", {920e6: CONV_AMP}, {-20e6: 13e-3 * CONV_AMP, 20e6: 1e-3 * CONV_AMP}, -20e6, 0.5, 50e-9)
    fails(capsys, "not settled: gc_ms", "conv", *records(path), "--pin-dbm", -30)


@pytest.mark.parametrize("worse", [-1, 1])
@pytest.mark.parametrize("early_floor, last_floor", [(0.04, 0.02), (0.02, 0.04)])
def test_settle_tolerance_follows_each_window_floor(tmp_path, capsys, worse, early_floor, last_floor):
    # A line on a free bin beside one product, at early_floor and last_floor of that product in
    # the two windows, and a smaller one beside the other. A line at 10 MHz, -40 dB from the
    # fundamentals, lies beside both of them.
    product = products_for(15.0)
    lines = two_tone_lines(product)
    lines[worse * 70e6] = (early_floor * product, last_floor * product)
    lines[-worse * 70e6] = 0.01 * product
    lines[10e6] = 0.01 * FUNDAMENTAL
    results = run(capsys, "twotone", *records(stepped_file(tmp_path / "floor.dat", TONES, lines)), *TWOTONE_LEVEL)
    expected = 0.1 + (20 * math.log10(1 + early_floor) + 20 * math.log10(1 + last_floor)) / 2
    assert results["piip3_settle_tolerance_db"] == pytest.approx(expected, abs=0.002)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.1 + 2 * 20 * math.log10(1.01), abs=0.002)
    assert results["floor_margin_db"] == pytest.approx(-20 * math.log10(last_floor), abs=0.02)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("early_higher", [True, False])
def test_floor_allowance_is_capped(tmp_path, capsys, early_higher):
    # Lines at 8 % of the products beside them, and at 8 % of the fundamentals at 10 MHz, would
    # allow about 0.35 dB a window for PIIP3 and 0.67 dB for gc. Capped at 0.2 dB, the tolerance
    # is 0.5 dB, so a step of 0.6 dB in PIIP3 or in gain is refused and one of 0.45 dB passes.
    sign = 1 if early_higher else -1
    product = products_for(15.0)
    lines = two_tone_lines(product, **{"-70e6": 0.08 * product, "70e6": 0.08 * product, "10e6": 0.01 * FUNDAMENTAL})
    early = product * 10 ** (sign * 1.2 / 20)
    lines.update({-60e6: (early, product), 60e6: (early, product)})
    fails(capsys, r"not settled: piip3_dbm .* 0\.600 dB apart where 0\.500 dB is allowed", "twotone",
          *records(stepped_file(tmp_path / "twotone.dat", TONES, lines)), *TWOTONE_LEVEL)

    lines = two_tone_lines(product, **{"-70e6": 0.01 * product, "70e6": 0.01 * product, "10e6": 0.08 * FUNDAMENTAL})
    scale = 10 ** (sign * 0.6 / 20)
    lines.update({freq: (amp * scale, amp) for freq, amp in lines.items() if abs(freq) in (20e6, 60e6)})
    fails(capsys, r"not settled: gc_ms .* 0\.600 dB apart where 0\.500 dB is allowed", "twotone",
          *records(stepped_file(tmp_path / "gain.dat", TONES, lines)), *TWOTONE_LEVEL)

    conv_lines = {-20e6: (13e-3 * CONV_AMP * scale, 13e-3 * CONV_AMP), 20e6: 1e-3 * CONV_AMP, -10e6: 0.08 * 13e-3 * CONV_AMP}
    fails(capsys, r"not settled: gc_ms .* 0\.600 dB apart where 0\.500 dB is allowed", "conv",
          *records(stepped_file(tmp_path / "conv.dat", {920e6: CONV_AMP}, conv_lines)), "--pin-dbm", -30)

    # the same floors with a step inside the capped tolerance
    lines = two_tone_lines(product, **{"-70e6": 0.08 * product, "70e6": 0.08 * product, "10e6": 0.08 * FUNDAMENTAL})
    early = product * 10 ** (sign * 0.9 / 20)
    lines.update({-60e6: (early, product), 60e6: (early, product)})
    results = run(capsys, "twotone", *records(stepped_file(tmp_path / "within.dat", TONES, lines)), *TWOTONE_LEVEL)
    assert results["piip3_early_dbm"] == pytest.approx(15.0 - sign * 0.45, abs=0.005)
    assert results["piip3_settle_tolerance_db"] == pytest.approx(0.5, abs=1e-6)
    assert results["gc_settle_tolerance_db"] == pytest.approx(0.5, abs=1e-6)


def test_refuses_lines_beside_a_product(tmp_path, capsys):
    # the record cut before it settles: the bins beside the product are 7 dB below it
    product = products_for(15.0)
    lines = two_tone_lines(product, **{str(freq): product * 10 ** (-7 / 20) for freq in (-70e6, -50e6, 50e6, 70e6)})
    fails(capsys, "product at -60 MHz is within 20 dB of the spectrum floor beside it", "twotone",
          *records(stepped_file(tmp_path / "cut.dat", TONES, lines)), *TWOTONE_LEVEL)


@pytest.mark.parametrize("command, rf, baseband, argv, message", [
    ("conv", {910e6: CONV_AMP}, {-10e6: 13e-3 * CONV_AMP}, ["--frf", 920e6, "--pin-dbm", -30], "carry .*% of the power of vrf"),
    ("conv", {930e6: CONV_AMP}, {-30e6: 13e-3 * CONV_AMP}, ["--frf", 920e6, "--pin-dbm", -30], "carry .*% of the power of vrf"),
    ("twotone", {870e6: AMP, 910e6: AMP}, {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: products_for(15.0), 60e6: products_for(15.0)},
     TWOTONE_LEVEL, "carry .*% of the power of vrf"),
    ("twotone", {F1: AMP, 910e6: AMP}, {-20e6: FUNDAMENTAL, 10e6: FUNDAMENTAL, -50e6: products_for(15.0), 40e6: products_for(15.0)},
     TWOTONE_LEVEL, "vrf at 920 MHz stands .* below the deck's level"),
    ("twotone", {F1: peak_for(3.0), F2: peak_for(-45.0)}, {-20e6: FUNDAMENTAL, 20e6: FUNDAMENTAL, -60e6: products_for(15.0),
                                                          60e6: products_for(15.0)},
     TWOTONE_LEVEL, "vrf at 920 MHz stands 25.0 dB below the deck's level"),
])
def test_refuses_a_tone_away_from_where_told(tmp_path, capsys, command, rf, baseband, argv, message):
    fails(capsys, message, command, *records(stepped_file(tmp_path / "away.dat", rf, baseband)), *argv)


def test_conv_reads_the_same_tone_where_it_is(tmp_path, capsys):
    path = stepped_file(tmp_path / "away.dat", {910e6: CONV_AMP}, {-10e6: 13e-3 * CONV_AMP, 10e6: 13e-3 * CONV_AMP / 100})
    results = run(capsys, "conv", *records(path), "--frf", 910e6, "--pin-dbm", -30)
    assert results["gc_ms"] == pytest.approx(13.0, rel=1e-3)
    assert results["image_dbc"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("command, rf, baseband, argv", [
    ("conv", {920e6: CONV_AMP}, {-30e6: 13e-3 * CONV_AMP}, ["--pin-dbm", -30]),
    ("twotone", TONES, {-30e6: FUNDAMENTAL, 10e6: FUNDAMENTAL, -90e6: products_for(15.0), 50e6: products_for(15.0)}, TWOTONE_LEVEL),
    ("twotone", TONES, {-10e6: FUNDAMENTAL, 30e6: FUNDAMENTAL, -50e6: products_for(15.0), 90e6: products_for(15.0)}, TWOTONE_LEVEL),
])
def test_refuses_an_lo_away_from_where_told(tmp_path, capsys, command, rf, baseband, argv):
    # the tones are where they were told, but the baseband stands 10 MHz off, as from an LO 10 MHz away
    fails(capsys, "not where it was told", command, *records(stepped_file(tmp_path / "lo.dat", rf, baseband)), *argv)


@pytest.mark.parametrize("off_db, passes", [(-4, False), (4, False), (-2, True), (2, True)])
def test_refuses_a_level_away_from_the_deck(tmp_path, capsys, off_db, passes):
    amp = peak_for(-30 + off_db)
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: amp}, {-20e6: 13e-3 * amp, 20e6: 1e-4 * amp})
    amp = peak_for(-20 + off_db)
    product = products_for(15.0, -20 + off_db) * amp / AMP
    twotone_path = stepped_file(tmp_path / "twotone.dat", {F1: amp, F2: amp}, {-20e6: 0.02 * amp, 20e6: 0.02 * amp, -60e6: product, 60e6: product})
    if not passes:
        fails(capsys, "more than 3 dB from the deck's -30 dBm", "conv", *records(conv_path), "--pin-dbm", -30)
        fails(capsys, "more than 3 dB from the deck's -20 dBm", "twotone", *records(twotone_path), *TWOTONE_LEVEL)
        return
    assert run(capsys, "conv", *records(conv_path), "--pin-dbm", -30)["pin_dbm"] == pytest.approx(-30 + off_db, abs=0.01)
    results = run(capsys, "twotone", *records(twotone_path), *TWOTONE_LEVEL)
    assert results["pin_dbm"] == pytest.approx(-20 + off_db, abs=0.01)
    assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("levels", [(-14.1, -20.0), (-20.0, -14.1), (-8.0, -32.0), (-32.0, -8.0)])
def test_refuses_one_tone_away_from_the_deck(tmp_path, capsys, levels):
    # The dB mean of the tones stands within 3 dB of the deck's level, but one tone does not.
    amps = [peak_for(level) for level in levels]
    lines = {-20e6: 0.02 * amps[1], 20e6: 0.02 * amps[0], -60e6: products_for(15.0), 60e6: products_for(15.0)}
    path = stepped_file(tmp_path / "uneven.dat", dict(zip((F1, F2), amps)), lines)
    off = max(levels, key=lambda level: abs(level + 20))
    frequency = (F1, F2)[levels.index(off)]
    fails(capsys, f"vrf at {frequency / 1e6:g} MHz, a tone, stands at {off:.2f} dBm at the pins, more than 3 dB from the deck's -20 dBm",
          "twotone", *records(path), *TWOTONE_LEVEL)


# blockers

BLOCKER = 1030e6


def blocker_record(path, piip3_dbm, blockers=(BLOCKER,), noise=1e-12, beside_db=-27, extra=None):
    # Two -20 dBm tones and 0 dBm blockers. Each blocker leaves its own line and its mixing
    # products with the tones on the baseband bins they fall on, beside_db from the tones' IM3.
    product = products_for(piip3_dbm)
    lines = two_tone_lines(product)
    rf = dict(TONES)
    for blocker in blockers:
        rf[blocker] = peak_for(0.0)
        lines[FLO - blocker] = 0.02 * peak_for(0.0)
        for orders in ((1, -1, 1), (-1, 1, 1), (2, -2, 1), (-2, 2, 1), (1, 1, -1)):
            line = FLO - (orders[0] * F1 + orders[1] * F2 + orders[2] * blocker)
            lines[line] = lines.get(line, 0) + product * 10 ** (beside_db / 20)
            lines[-line] = lines.get(-line, 0) + product * 10 ** (beside_db / 20)
    lines.update(extra or {})
    path = stepped_file(path, rf, lines)
    if noise:
        rows = path.read_text().splitlines()
        shift = np.random.default_rng(11).normal(0, noise, (len(rows) - 1, 2))
        body = [np.array(row.split(), dtype=float) + [0, 0, *each] for row, each in zip(rows[1:], shift)]
        path.write_text("\n".join([rows[0]] + ["".join(f"{value: .8e} " for value in row) for row in body]) + "\n")
    return path


def blocker_args(*blockers, level=0.0):
    return [word for blocker in blockers for word in ("--blocker", blocker, "--blocker-dbm", level)]


@pytest.mark.parametrize("piip3", [15.7, 16.2])
def test_twotone_with_a_cw_blocker(tmp_path, capsys, piip3):
    # The blocker's products at +-50 and +-90 MHz lie beside the products at +-60 MHz and stand
    # 6 dB above them. A floor that took every bin beside a product would read them and refuse
    # the record, and so would the median of the bins up to 60 MHz, half of which carry a line.
    path = blocker_record(tmp_path / "blocker.dat", piip3, beside_db=6)
    results = run(capsys, "twotone", *records(path), *TWOTONE_LEVEL, *blocker_args(BLOCKER))
    assert results["piip3_dbm"] == pytest.approx(piip3, abs=0.02)
    assert results["piip3_early_dbm"] == pytest.approx(piip3, abs=0.02)
    assert results["floor_margin_db"] > 40
    fails(capsys, "power of vrf", "twotone", *records(path), *TWOTONE_LEVEL)


@pytest.mark.parametrize("side", [-1, 1])
def test_twotone_with_a_cw_blocker_reads_the_free_bins(tmp_path, capsys, side):
    # A line on the free bin at 40 MHz, 15 dB below the product beside it, is still read as the
    # floor among the blocker products that carry the bins at 50 and 90 MHz.
    extra = {side * 40e6: products_for(15.7) * 10 ** (-15 / 20)}
    path = blocker_record(tmp_path / "blocker.dat", 15.7, beside_db=6, extra=extra)
    fails(capsys, f"product at {side * 60:g} MHz is within 20 dB of the spectrum floor beside it", "twotone",
          *records(path), *TWOTONE_LEVEL, *blocker_args(BLOCKER))


def test_twotone_refuses_a_product_with_no_free_bin_beside_it(tmp_path, capsys):
    # With blockers at 1030 and 1310 MHz every bin from 30 to 90 MHz but the fundamentals' carries
    # a known line, and none of their products lands on a measured line.
    path = blocker_record(tmp_path / "full.dat", 15.7, blockers=(BLOCKER, 1310e6))
    fails(capsys, "no free bin within 3 bins of -?60 MHz", "twotone", *records(path), *TWOTONE_LEVEL,
          *blocker_args(BLOCKER, 1310e6))


def test_known_lines_of_the_bench_tones():
    # 10 MHz bins: tones at 88 and 92, LO at 90, products at odd multiples of 20 MHz only
    known = measure.known_lines([88, 92], 90, 12)
    assert sorted(k for k in known if abs(k) <= 12) == [-10, -6, -2, 0, 2, 6, 10]
    with_blocker = measure.known_lines([88, 92, 103], 90, 12)
    assert sorted(k for k in with_blocker if abs(k) <= 12) == [-10, -9, -6, -5, -2, 0, 2, 5, 6, 9, 10]


def test_blocker_products_on_the_measured_lines():
    # 10 MHz bins. At 1030 MHz no product up to ninth order meets a measured line, since 1030 MHz
    # lies 130 MHz, an odd number of bins, from the LO.
    measured = [-6, -2, 2, 6]
    assert measure.blocker_products(measured, [88, 92], [103], 90, order=9) == []
    assert measure.blocker_products(measured, [88, 92], [103, 131], 90) == []
    assert ((1, -1, 1), 1, 6) in measure.blocker_products(measured, [88, 92], [100], 90, order=3)
    assert ((0, -1, 2), 1, 6) in measure.blocker_products(measured, [88, 92], [94], 90, order=3)
    assert measure.blocker_products(measured, [88, 92], [100], 90, order=2) == []
    # a blocker on its own at 960 MHz, and the fourth harmonic of 680 MHz beside 3 x LO
    assert ((0, 0, 1), 1, 6) in measure.blocker_products(measured, [88, 92], [96], 90, order=1)
    assert ((0, 0, 4), 3, 2) in measure.blocker_products(measured, [88, 92], [68], 90)


def cubic_mixer_file(path, rf_tones, a1, a3, stop=STOP):
    """A memoryless cubic, i = a1 v + a3 v^3, and an ideal mixer that keeps the current's lines
    near -fLO and moves them up by fLO, as I + jQ is the RF current times exp(+j wLO t)."""
    time = uneven_time(stop, 8e-12)
    phases = (0.3, -1.1, 0.7, 2.0)
    half = sum(amp / 2 * np.exp(1j * (2 * np.pi * freq * time + phase)) for (freq, amp), phase in zip(rf_tones.items(), phases))
    near = a1 * np.conj(half) + 3 * a3 * half * np.conj(half) ** 2
    baseband = 2 * near * np.exp(2j * np.pi * FLO * time)
    return write_wrdata(path, {"time": time, "vrf": 2 * half.real, "ii": baseband.real, "iq": baseband.imag})


def cubic_piip3_with_blocker(a1, a3, amp, blocker_amp):
    # The product (3/4) a3 A^3 against the fundamental a1 A + (3/4) a3 A (A^2 + 2 A^2 + 2 B^2),
    # which the blocker compresses.
    fundamental = abs(a1 * amp + 0.75 * a3 * amp * (3 * amp**2 + 2 * blocker_amp**2))
    im3 = 20 * math.log10(0.75 * abs(a3) * amp**3 / fundamental)
    return dbm(amp) - im3 / 2


@pytest.mark.parametrize("blocker, passes", [(1030e6, True), (1000e6, False), (940e6, False)])
def test_twotone_refuses_a_blocker_product_on_a_measured_line(tmp_path, capsys, blocker, passes):
    # A cubic of PIIP3 17.5 dBm. At 1000 MHz, blocker + f1 - f2 lies on 2 f2 - f1, and at 940 MHz
    # so does 2 x blocker - f2. Read as the tones' IM3, they give a PIIP3 of 4.35 and -2.67 dBm.
    a1 = 0.02
    a3 = -4 / 3 * a1 / peak_for(17.5) ** 2
    path = cubic_mixer_file(tmp_path / "cubic.dat", {F1: AMP, F2: AMP, blocker: peak_for(0.0)}, a1, a3)
    if not passes:
        fails(capsys, "the blocker's product .* = 960 MHz lies 60 MHz from 1 x LO, on a measured line", "twotone",
              *records(path), *TWOTONE_LEVEL, *blocker_args(blocker))
        return
    results = run(capsys, "twotone", *records(path), *TWOTONE_LEVEL, *blocker_args(blocker))
    # the blocker compresses the fundamentals by 0.3 dB, which takes 0.16 dB off PIIP3
    expected = cubic_piip3_with_blocker(a1, a3, AMP, peak_for(0.0))
    assert expected == pytest.approx(17.34, abs=0.01)
    assert results["piip3_dbm"] == pytest.approx(expected, abs=0.02)


def test_conv_refuses_a_blocker_product_on_a_measured_line(tmp_path, capsys):
    # 2 x 920 - 960 MHz lies on 880 MHz, the image of the tone
    lines = {-20e6: 13e-3 * CONV_AMP, 20e6: 1e-3 * CONV_AMP, -60e6: 0.02 * peak_for(0.0)}
    path = stepped_file(tmp_path / "conv.dat", {920e6: CONV_AMP, 960e6: peak_for(0.0)}, lines)
    fails(capsys, "the blocker's product 2 x 920 - 960 MHz = 880 MHz lies 20 MHz from 1 x LO, on a measured line", "conv",
          *records(path), "--pin-dbm", -30, *blocker_args(960e6))


@pytest.mark.parametrize("rf, argv, message", [
    ({}, blocker_args(BLOCKER), "vrf at 1030 MHz stands .* below the deck's level, so the blocker is not where it was told"),
    ({1040e6: peak_for(0.0)}, blocker_args(BLOCKER), "carry .*% of the power of vrf"),
    ({BLOCKER: peak_for(-6.0)}, blocker_args(BLOCKER), "vrf at 1030 MHz, a blocker, stands at -6.00 dBm at the pins, more than 3 dB"),
    ({BLOCKER: peak_for(0.0)}, blocker_args(BLOCKER, level=-10.0), "a blocker, stands at -?0.00 dBm .* from the deck's -10 dBm"),
])
def test_twotone_refuses_a_blocker_away_from_where_told(tmp_path, capsys, rf, argv, message):
    lines = two_tone_lines(products_for(15.7))
    path = stepped_file(tmp_path / "away.dat", {**TONES, **rf}, lines)
    fails(capsys, message, "twotone", *records(path), *TWOTONE_LEVEL, *argv)


def test_a_blocker_needs_its_level(tmp_path, capsys):
    path = blocker_record(tmp_path / "blocker.dat", 15.7)
    fails(capsys, "1 --blocker and 0 --blocker-dbm", "twotone", *records(path), *TWOTONE_LEVEL, "--blocker", BLOCKER)
    fails(capsys, "1 --blocker and 2 --blocker-dbm", "twotone", *records(path), *TWOTONE_LEVEL, *blocker_args(BLOCKER),
          "--blocker-dbm", 0)
    record = measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError, match="every blocker needs the level"):
        measure.twotone(record, F1, F2, FLO, WINDOW, RIN, -20, record_end=STOP, blockers=[BLOCKER])
    assert measure.twotone(record, F1, F2, FLO, WINDOW, RIN, -20, record_end=STOP, blockers=[BLOCKER],
                           blocker_dbm=[0.0])["piip3_dbm"] == pytest.approx(15.7, abs=0.02)


# sidebands

def test_baseband_side_follows_the_mixer_phase_order():
    # 10 MHz bins: 920 MHz comes out at -20 MHz of I + jQ, 880 MHz at +20 MHz
    assert measure.baseband_bin(92, 90) == -2
    assert measure.baseband_bin(88, 90) == 2


@pytest.mark.parametrize("lower_ms, upper_ms", [(13.27, 11.75), (11.75, 13.27)])
@pytest.mark.parametrize("argv", [[], ["--f1", F2, "--f2", F1]])
def test_twotone_gain_of_each_sideband(tmp_path, capsys, lower_ms, upper_ms, argv):
    # The tones stand at -19 and -21 dBm, so that a gain taken over the other tone reads 2 dB off.
    lower_amp, upper_amp = peak_for(-19.0), peak_for(-21.0)
    lines = {20e6: lower_ms * 1e-3 * lower_amp, -20e6: upper_ms * 1e-3 * upper_amp, -60e6: 1e-7, 60e6: 1e-7}
    path = stepped_file(tmp_path / "sides.dat", {F1: lower_amp, F2: upper_amp}, lines)
    results = run(capsys, "twotone", *records(path), *TWOTONE_LEVEL, *argv)
    assert results["gc_lower_ms"] == pytest.approx(lower_ms, rel=1e-3)
    assert results["gc_upper_ms"] == pytest.approx(upper_ms, rel=1e-3)
    both = (lower_ms * lower_amp + upper_ms * upper_amp) / (lower_amp + upper_amp)
    assert results["gc_ms"] == pytest.approx(both, rel=1e-3)


@pytest.mark.parametrize("frf, wrong", [(920e6, 20e6), (880e6, -20e6)])
def test_conv_refuses_a_tone_on_the_wrong_side(tmp_path, capsys, frf, wrong):
    path = stepped_file(tmp_path / "conv.dat", {frf: CONV_AMP}, {wrong: 13e-3 * CONV_AMP, -wrong: 1e-3 * CONV_AMP})
    message = f"the tone at {frf / 1e6:g} MHz comes out at {wrong / 1e6:+g} MHz of I + jQ, where the mixer's phase order puts it at {-wrong / 1e6:+g} MHz"
    fails(capsys, re.escape(message), "conv", *records(path), "--frf", frf, "--pin-dbm", -30)


# record ends

def deck_file(path, line):
    path.write_text(f"* deck\nvdd VDD 0 1.8\n{line}\n.include rf_run.inc\n.end\n")
    return path


@pytest.mark.parametrize("line, seconds", [(".param record_end=400n", 400e-9), (".PARAM record_end = 0.25u", 250e-9),
                                           (".param record_end=3.5e-7", 350e-9), (".param record_end=500ns", 500e-9)])
def test_record_end_is_read_from_the_deck(tmp_path, line, seconds):
    assert measure.deck_record_end(deck_file(tmp_path / "deck.sp", line)) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("line", ["* no record length", ".param record_end=150n", ".param record_end=four",
                                  ".param record_end=1e-"])
def test_record_end_missing_or_too_short_fails(tmp_path, line):
    with pytest.raises(measure.MeasureError):
        measure.deck_record_end(deck_file(tmp_path / "deck.sp", line))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.deck_record_end(tmp_path / "absent.sp")


@pytest.mark.parametrize("cut_ns", [250.0, 481.7])
def test_a_record_cut_short_of_the_deck_is_refused(tmp_path, capsys, cut_ns):
    path = stepped_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)), stop=500e-9)
    deck = deck_file(tmp_path / "twotone.sp", ".param record_end=500n")
    bias = bias_file(tmp_path / "bias.dat", stop=500e-9)
    assert run(capsys, "twotone", path, "--bias", bias, "--deck", deck, *TWOTONE_LEVEL)["piip3_dbm"] == pytest.approx(15.0, abs=0.01)

    # each record cut at the end of the line at or before cut_ns
    for name, record in (("rf", path), ("bias", bias)):
        lines = record.read_text().splitlines()
        kept = [line for line in lines[1:] if float(line.split()[0]) <= cut_ns * 1e-9]
        cut = tmp_path / f"{name}_cut.dat"
        cut.write_text("\n".join([lines[0], *kept]) + "\n")
        assert float(kept[-1].split()[0]) == pytest.approx(cut_ns * 1e-9, abs=0.1e-9)
        argv = [cut, "--bias", bias] if name == "rf" else [path, "--bias", cut]
        fails(capsys, f"{cut.name}: record ends at [0-9.]+ ns, short of the deck's record_end at 500 ns", "twotone",
              *argv, "--deck", deck, *TWOTONE_LEVEL)


def test_record_end_allows_a_rounding_error(tmp_path, capsys):
    path = stepped_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)))
    records(path)
    bias = tmp_path / "twotone_bias.dat"
    for end in (STOP * (1 + 2e-9), STOP * (1 - 2e-9)):
        results = run(capsys, "twotone", path, "--bias", bias, "--record-end", end, *TWOTONE_LEVEL)
        assert results["piip3_dbm"] == pytest.approx(15.0, abs=0.01)
    fails(capsys, "record ends at 300 ns, short of the deck's record_end at 300.01 ns", "twotone", path, "--bias", bias,
          "--record-end", 300.01e-9, *TWOTONE_LEVEL)
    fails(capsys, "record runs to 300 ns, past the deck's record_end at 299.99 ns", "twotone", path, "--bias", bias,
          "--record-end", 299.99e-9, *TWOTONE_LEVEL)


def test_conv_and_closein_refuse_a_short_record(tmp_path, capsys):
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: CONV_AMP}, {-20e6: 13e-3 * CONV_AMP, 20e6: 1e-4 * CONV_AMP})
    fails(capsys, "short of the deck's record_end at 400 ns", "conv", conv_path, "--bias", records(conv_path)[2],
          "--record-end", 400e-9, "--pin-dbm", -30)
    closein_path = close_cubic_file(tmp_path / "closein.dat", *cubic_for(10.0), {NEAR: AMP, FAR: AMP})
    fails(capsys, "short of the deck's record_end at 21000 ns", "closein", closein_path, *close_args(end=21e-6))


def test_functions_need_the_record_end(tmp_path):
    path = stepped_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)))
    record = measure.read_wrdata(path)
    with pytest.raises(TypeError, match="record_end"):
        measure.twotone(record, F1, F2, FLO, WINDOW, RIN, -20)
    with pytest.raises(TypeError, match="record_end"):
        measure.conv(record, 920e6, FLO, WINDOW, RIN, -30)
    with pytest.raises(TypeError, match="record_end"):
        measure.closein(record, NEAR, FAR, CLOSE_LO, CLOSE_WINDOW, RIN, -20)
    with pytest.raises(TypeError, match="record_end"):
        measure.bias_figures(record)
    with pytest.raises(measure.MeasureError, match="not a positive time"):
        measure.twotone(record, F1, F2, FLO, WINDOW, RIN, -20, record_end=None)


@pytest.mark.parametrize("argv, message", [
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", STOP], "--pin-dbm"),
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", STOP, "--pin-dbm", "loud"], "--pin-dbm"),
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", STOP, "--pin-dbm", "nan"], "--pin-dbm"),
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", STOP, "--pin-dbm", -20, "--blocker", -1030e6], "--blocker"),
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", STOP, "--pin-dbm", -20, "--blocker", 1030e6,
      "--blocker-dbm", "loud"], "--blocker-dbm"),
    (["twotone", "{path}", "--record-end", STOP, "--pin-dbm", -20], "--bias"),
    (["twotone", "{path}", "--bias", "{bias}", "--pin-dbm", -20], "--deck --record-end"),
    (["twotone", "{path}", "--bias", "{bias}", "--deck", "{path}", "--record-end", STOP, "--pin-dbm", -20], "not allowed with"),
    (["twotone", "{path}", "--bias", "{bias}", "--record-end", 0, "--pin-dbm", -20], "--record-end"),
    (["conv", "{path}", "--bias", "{bias}", "--record-end", STOP], "--pin-dbm"),
    (["conv", "{path}", "--record-end", STOP, "--pin-dbm", -30], "--bias"),
    (["conv", "{path}", "--bias", "{bias}", "--pin-dbm", -30], "--deck --record-end"),
    (["closein", "{path}", "--record-end", STOP, "--pin-dbm"], "--pin-dbm"),
    (["closein", "{path}", "--pin-dbm", -20], "--deck --record-end"),
    (["bias", "{bias}"], "--deck --record-end"),
])
def test_command_line_needs_the_deck_level_and_end(tmp_path, argv, message):
    path = stepped_file(tmp_path / "settled.dat", TONES, two_tone_lines(products_for(15.0)))
    bias = records(path)[2]
    words = [str(word).replace("{path}", str(path)).replace("{bias}", str(bias)) for word in argv]
    completed = subprocess.run(["python3", str(ROOT / "benches" / "measure.py"), *words], capture_output=True, text=True)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr, completed.stderr


# bias

def bias_run(capsys, path, stop=STOP):
    return run(capsys, "bias", path, "--record-end", stop)


def test_bias_of_a_settled_record(tmp_path, capsys):
    deck = deck_file(tmp_path / "power.sp", ".param record_end=500n")
    results = run(capsys, "bias", bias_file(tmp_path / "bias.dat", stop=500e-9), "--deck", deck)
    assert results["mp_a_ma"] == pytest.approx(0.80, rel=1e-4)
    assert results["mp_b_ma"] == pytest.approx(0.76, rel=1e-4)
    # the ripple's lowest point, 0.5 % x about 1.3 below the lower current
    assert 0.76 * (1 - 0.005 * 1.5) < results["mp_low_ma"] < 0.76 * (1 - 0.005 * 1.0)
    assert results["batt_a_v"] == pytest.approx(1.52, rel=1e-5)
    assert results["batt_b_v"] == pytest.approx(1.50, rel=1e-5)
    assert results["batt_ab_uv"] == pytest.approx(20e3, rel=1e-4)
    assert results["eaout_v"] == pytest.approx(0.93, rel=1e-5)
    assert results["p_mw"] == pytest.approx(6.1 * 1.8, rel=1e-4)
    assert results["drift_mp_ua"] < 0.01
    assert results["drift_batt_mv"] < 0.01
    assert results["drift_vb_mv"] < 0.01


def dips(final, *lows):
    """A constant with a dip, flat at its low value for 0.1 ns, for each (low, time), each followed
    1 ns later by a bump of the same shape, so that no window mean moves and none reads as drift."""
    def make(time):
        values = np.full(len(time), final)
        for low, at in lows:
            values -= (final - low) * np.clip(2 - np.abs(time - at) / 0.05e-9, 0, 1)
            values += (final - low) * np.clip(2 - np.abs(time - at - 1e-9) / 0.05e-9, 0, 1)
        return values
    return make


@pytest.mark.parametrize("low_a, low_b", [(0.55e-3, 0.60e-3), (0.60e-3, 0.55e-3)])
def test_bias_lowest_mp_current_of_the_last_window(tmp_path, capsys, low_a, low_b):
    # Each current dips in the last window, and mpa dips lower still in the window before it.
    changes = {"mpa": dips(0.8e-3, (low_a, 240e-9), (0.2e-3, 150e-9)), "mpb": dips(0.76e-3, (low_b, 270e-9))}
    results = bias_run(capsys, bias_file(tmp_path / "bias.dat", mean_step=10e-12, **changes))
    assert results["mp_low_ma"] == pytest.approx(1e3 * min(low_a, low_b), abs=1e-9)
    assert results["mp_a_ma"] == pytest.approx(0.8, abs=1e-4)
    assert results["mp_b_ma"] == pytest.approx(0.76, abs=1e-4)


@pytest.mark.parametrize("higher, lower, sign", [("batta", "battb", 1), ("battb", "batta", -1)])
def test_bias_battery_difference_in_microvolts(tmp_path, capsys, higher, lower, sign):
    # Both batteries swing 5 mV at the tones' 20 MHz difference and 1 mV at the LO. One sits 40 uV
    # above the other until 170 ns, inside the drift windows but before the last window, and
    # 12.5 uV above it after.
    def swing(time):
        return 1.43 + 5e-3 * np.sin(2 * np.pi * 20e6 * time) + 1e-3 * np.sin(2 * np.pi * FLO * time)

    changes = {higher: lambda time: swing(time) + np.where(time < 170e-9, 40e-6, 12.5e-6), lower: swing}
    path = bias_file(tmp_path / "bias.dat", **changes)
    results = bias_run(capsys, path)
    assert results["batt_ab_uv"] == pytest.approx(sign * 12.5, abs=0.01)
    # printed to six digits, the two figures alone read the difference as 10 uV
    assert results[f"batt_{higher[-1]}_v"] == 1.43001
    assert results[f"batt_{lower[-1]}_v"] == 1.43

    lines = path.read_text().splitlines()
    names = lines[0].split()
    missing = tmp_path / "missing.dat"
    missing.write_text("\n".join(" ".join(word for word, name in zip(line.split(), names) if name != lower)
                                  for line in lines) + "\n")
    fails(capsys, f"no column '{lower}'", "bias", missing, "--record-end", STOP)


def approach(final, to_go, tau, at=500e-9):
    return lambda time: final - to_go * np.exp(-(time - at) / tau)


def window_means(make, stop, count=3):
    # means of a function over the last windows, from a fine uniform grid
    means = []
    width = measure.BIAS_WINDOW
    for index in range(count, 0, -1):
        time = np.linspace(stop - index * width, stop - (index - 1) * width, 200001)
        values = make(time)
        means.append(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / width)
    return means


@pytest.mark.parametrize("name, to_go, limit", [("mpa", 100e-6, 10e-6), ("mpb", 100e-6, 10e-6), ("batta", 5e-3, 1e-3),
                                                ("battb", 5e-3, 1e-3), ("vbn", 5e-3, 1e-3), ("vbp", 5e-3, 1e-3)])
def test_bias_refuses_a_slow_drift(tmp_path, capsys, name, to_go, limit):
    # a quantity still to_go from its end at 500 ns, approaching it with 1 us
    make = approach(BIAS_FINAL[name], to_go, 1e-6)
    path = bias_file(tmp_path / "bias.dat", stop=500e-9, **{name: make})
    fails(capsys, f"{name} still drifts", "bias", path, "--record-end", 500e-9)

    # With a first-order approach the series sums to the distance of the last mean from the end,
    # 1.025 times what is still to go at the end.
    expected = abs(window_means(make, 500e-9)[-1] - BIAS_FINAL[name])
    assert expected == pytest.approx(to_go * 20 * (math.exp(0.05) - 1), rel=1e-4)
    unit = "A" if name.startswith("mp") else "V"
    with pytest.raises(measure.MeasureError) as refused:
        measure.bias_figures(measure.read_wrdata(path), 500e-9)
    found = re.search(rf"{name} still drifts, (\S+) {unit} to come after the record ends where {limit:g} {unit} is allowed",
                      str(refused.value))
    assert found, str(refused.value)
    assert float(found.group(1)) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("name, figure, scale", [("mpa", "drift_mp_ua", 1e6), ("mpb", "drift_mp_ua", 1e6),
                                                 ("batta", "drift_batt_mv", 1e3), ("battb", "drift_batt_mv", 1e3),
                                                 ("vbn", "drift_vb_mv", 1e3), ("vbp", "drift_vb_mv", 1e3)])
def test_bias_drift_figures_take_the_worst(tmp_path, capsys, name, figure, scale):
    # A first-order approach with 200 ns leaves 78 % of each step from one window to the next,
    # and its series sums to the distance of the last window mean from the end. The partner
    # quantity of the figure approaches with a third of that.
    partners = {"mpa": "mpb", "mpb": "mpa", "batta": "battb", "battb": "batta", "vbn": "vbp", "vbp": "vbn"}
    to_go = 4e-6 if name.startswith("mp") else 0.4e-3
    changes = {name: approach(BIAS_FINAL[name], to_go, 200e-9), partners[name]: approach(BIAS_FINAL[partners[name]], to_go / 3, 200e-9)}
    results = bias_run(capsys, bias_file(tmp_path / "bias.dat", stop=500e-9, **changes), stop=500e-9)
    expected = abs(window_means(changes[name], 500e-9)[-1] - BIAS_FINAL[name])
    assert expected == pytest.approx(to_go * 4 * (math.exp(0.25) - 1), rel=1e-4)
    assert results[figure] == pytest.approx(expected * scale, rel=0.002)


@pytest.mark.parametrize("name, step, passes", [("mpa", 0.3e-6, True), ("mpb", 0.3e-6, True), ("mpa", 1e-6, False),
                                                ("battb", 30e-6, True), ("battb", 60e-6, False), ("vbp", 60e-6, False)])
def test_bias_counts_a_steady_ramp_as_its_slowest_drift(tmp_path, capsys, name, step, passes):
    # The ratio of steps is 1, capped at 0.975 for 50 ns windows, so 39.5 window steps of step / 2
    # are still to come.
    def ramp(time):
        return BIAS_FINAL[name] + step * time / WINDOW

    assert measure.R_MAX / (1 - measure.R_MAX) == pytest.approx(39.5, abs=0.01)
    to_come = measure.R_MAX / (1 - measure.R_MAX) * step / 2
    path = bias_file(tmp_path / "bias.dat", stop=500e-9, **{name: ramp})
    if not passes:
        fails(capsys, f"{name} still drifts, {to_come:.3g} [AV] to come", "bias", path, "--record-end", 500e-9)
        return
    figure = "drift_mp_ua" if name.startswith("mp") else "drift_batt_mv"
    scale = 1e6 if name.startswith("mp") else 1e3
    assert bias_run(capsys, path, stop=500e-9)[figure] == pytest.approx(to_come * scale, rel=0.01)


def test_bias_refuses_a_bad_record(tmp_path, capsys):
    fails(capsys, "2 whole windows of 50 ns where 3 are needed", "bias", bias_file(tmp_path / "short.dat", stop=140e-9),
          "--record-end", 140e-9)
    fails(capsys, "short of the deck's record_end", "bias", bias_file(tmp_path / "cut.dat", stop=450e-9),
          "--record-end", 500e-9)

    lines = bias_file(tmp_path / "bias.dat").read_text().splitlines()
    names = lines[0].split()
    no_vbp = tmp_path / "no_vbp.dat"
    no_vbp.write_text("\n".join(" ".join(word for word, name in zip(line.split(), names) if name != "vbp") for line in lines) + "\n")
    fails(capsys, "no column 'vbp'", "bias", no_vbp, "--record-end", STOP)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:900] + [lines[900].replace(lines[900].split()[3], "1.5e+00x")] + lines[901:]) + "\n")
    fails(capsys, "unparsable", "bias", garbled, "--record-end", STOP)
    fails(capsys, "cannot read", "bias", tmp_path / "absent.dat", "--record-end", STOP)

    drawn = bias_file(tmp_path / "sign.dat", idd=lambda time: -6.1e-3 + 0 * time)
    fails(capsys, "idd must be the current drawn", "bias", drawn, "--record-end", STOP)


def test_spectra_refuse_a_drifting_bias(tmp_path, capsys):
    twotone_path = stepped_file(tmp_path / "twotone.dat", TONES, two_tone_lines(products_for(15.0)))
    drifting = bias_file(tmp_path / "drifting.dat", mpa=approach(BIAS_FINAL["mpa"], 100e-6, 1e-6, at=STOP))
    fails(capsys, "mpa still drifts", "twotone", twotone_path, "--bias", drifting, "--record-end", STOP, *TWOTONE_LEVEL)
    conv_path = stepped_file(tmp_path / "conv.dat", {920e6: CONV_AMP}, {-20e6: 13e-3 * CONV_AMP, 20e6: 1e-4 * CONV_AMP})
    fails(capsys, "mpa still drifts", "conv", conv_path, "--bias", drifting, "--record-end", STOP, "--pin-dbm", -30)


def test_twotone_files_gives_twotone_and_bias_figures(tmp_path):
    path = blocker_record(tmp_path / "rf.dat", 15.7)
    bias = bias_file(tmp_path / "bias.dat")
    deck = deck_file(tmp_path / "twotone.sp", ".param record_end=300n")
    figures = measure.twotone_files(path, bias, deck, F1, F2, FLO, -20, blockers=[BLOCKER], blocker_dbm=[0])
    assert figures["piip3_dbm"] == pytest.approx(15.7, abs=0.02)
    assert figures["gc_lower_ms"] == pytest.approx(20.0, rel=1e-3)
    assert figures["mp_b_ma"] == pytest.approx(0.76, rel=1e-4)
    assert figures["drift_mp_ua"] < 0.1

    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.twotone_files(path, tmp_path / "absent.dat", deck, F1, F2, FLO, -20, blockers=[BLOCKER], blocker_dbm=[0])
    with pytest.raises(measure.MeasureError, match="short of the deck's record_end at 400 ns"):
        measure.twotone_files(path, bias, deck_file(tmp_path / "long.sp", ".param record_end=400n"), F1, F2, FLO, -20,
                              blockers=[BLOCKER], blocker_dbm=[0])
    with pytest.raises(measure.MeasureError, match="on a measured line"):
        measure.twotone_files(path, bias, deck, F1, F2, FLO, -20, blockers=[BLOCKER, 1000e6], blocker_dbm=[0, 0])
    with pytest.raises(measure.MeasureError, match="exactly one"):
        measure.twotone_files(path, bias, deck, F1, F2, FLO, -20, blockers=[BLOCKER], blocker_dbm=[0], record_end=STOP)
    assert measure.twotone_files(path, bias, None, F1, F2, FLO, -20, blockers=[BLOCKER], blocker_dbm=[0],
                                 record_end=STOP) == figures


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


def close_args(f1=NEAR, f2=FAR, window=CLOSE_WINDOW, end=CLOSE_STOP):
    return ["--f1", f1, "--f2", f2, "--flo", CLOSE_LO, "--window", window, "--pin-dbm", -20, "--record-end", end]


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
    results = run(capsys, "closein", path, "--pin-dbm", -20, "--record-end", CLOSE_STOP)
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
    ({NEAR: 1.3, FAR: 1 / 1.3}, close_args(), False),
    ({NEAR: 1 / 1.3, FAR: 1.3}, close_args(FAR, NEAR), False),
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
    # the half record is told its own end, so that the windows are what fails
    lines = good_closein.read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    end = float(lines[len(lines) // 2 - 1].split()[0])
    fails(capsys, "shorter than the window", "closein", short, *close_args(end=end))
    fails(capsys, "whole number of periods", "closein", good_closein, *close_args(window=9.95e-6))

    sparse = tmp_path / "sparse.dat"
    sparse.write_text("\n".join(lines[:1] + lines[1::2]) + "\n")
    fails(capsys, "too coarse", "closein", sparse, *close_args(end=float(lines[1::2][-1].split()[0])))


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
    fails(capsys, r"vrf at 30.5 MHz, a tone, stands at -16.0\d dBm", "closein",
          record("uneven.dat", {NEAR: peak_for(-16), FAR: peak_for(-24)}, lines), *close_args())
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


# The search takes codes 0, 7 and 3 for these errors and never code 5, so an operating point
# that fails inside the range is planted at 3.
@pytest.mark.parametrize("fail_code", [0, 3])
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


# noise folded by the running mixer

# sum of |c_k|^2 over the harmonics 1, 3, 5 and 7: (2 / pi^2) (1 + 1/9 + 1/25 + 1/49)
FOLD_WEIGHT = 2 / math.pi**2 * (1 + 1 / 9 + 1 / 25 + 1 / 49)


def test_switching_coefficients_of_a_25_percent_mixer():
    assert measure.switching_coefficient(1) == pytest.approx(math.sqrt(2) / math.pi, rel=1e-12)
    assert measure.switching_coefficient(3) == pytest.approx(math.sqrt(2) / (3 * math.pi), rel=1e-12)
    assert measure.switching_coefficient(7) == pytest.approx(math.sqrt(2) / (7 * math.pi), rel=1e-12)
    # the switching function is +1, 0, -1, 0, so its power is a half, both sidebands of every harmonic
    assert 2 * sum(measure.switching_coefficient(k) ** 2 for k in range(1, 200001, 2)) == pytest.approx(0.5, rel=1e-5)
    for even in (0, 2, -1):
        with pytest.raises(measure.MeasureError):
            measure.switching_coefficient(even)


def test_flat_noise_folds_with_the_coefficients_power():
    assert measure.fold({k: 1e-22 for k in (1, 3, 5, 7)}) == pytest.approx(2 * FOLD_WEIGHT * 1e-22, rel=1e-12)
    assert 2 * FOLD_WEIGHT == pytest.approx(0.4748, abs=1e-4)


@pytest.mark.parametrize("harmonic", [1, 3, 5, 7])
def test_each_harmonic_folds_with_its_own_coefficient(harmonic):
    densities = {k: 0.0 for k in (1, 3, 5, 7)}
    densities[harmonic] = 4e-22
    assert measure.fold(densities) == pytest.approx(2 * 4e-22 * 2 / (math.pi * harmonic) ** 2, rel=1e-12)


def test_fold_refuses_a_bad_density():
    for densities in ({}, {1: -1e-22}, {1: float("nan")}, {2: 1e-22}):
        with pytest.raises(measure.MeasureError):
            measure.fold(densities)


def fold_record(path, ip, next_stage, gain=0.8, harmonics=(1, 3, 5, 7), flo=FLO, extra=None):
    """A noise record as conv's deck writes it: the scale and the frequency vector, the densities
    referred to the 1 A probe, and each device's total with a piece under a longer name. ip and
    next_stage give each device's density in i(vsip) - i(vsin) at each harmonic, A^2/Hz."""
    devices = {}
    for name, densities in {**ip, **next_stage, **(extra or {})}.items():
        devices[name] = [math.sqrt(densities[k]) / 2 * gain for k in harmonics]
    output = [math.sqrt(sum(values[row] ** 2 for values in devices.values())) for row in range(len(harmonics))]
    columns = {"frequency": [k * flo for k in harmonics], "frequency ": [k * flo for k in harmonics],
               "inoise_spectrum": [value / gain for value in output]}
    for name, values in devices.items():
        columns[name] = values
        columns[name + ".id"] = values
    columns["onoise_spectrum"] = output
    header = " ".join(name.strip() for name in columns)
    rows = ["  ".join(f"{column[row]:.12e}" for column in columns.values()) for row in range(len(harmonics))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


IP_DENSITIES = {
    "onoise.m.xdut.xloops.xcore.xm1.msky130_fd_pr__nfet_01v8": {1: 9e-22, 3: 16e-22, 5: 25e-22, 7: 36e-22},
    "onoise_r.xdut.xloops.xcore.xsa0a.xrp.rbody": {1: 4e-22, 3: 1e-22, 5: 1e-22, 7: 1e-22},
    "onoise.m.xdut.xloops.xmixer.xsw0a.msky130_fd_pr__nfet_01v8_lvt": {1: 1e-24, 3: 4e-24, 5: 9e-24, 7: 16e-24},
}
NEXT_DENSITIES = {"onoise_r.xnsip.xr.rbody": {k: 0.8e-22 for k in (1, 3, 5, 7)},
                  "onoise_r.xnsin.xr.rbody": {k: 0.8e-22 for k in (1, 3, 5, 7)}}
BENCH_DENSITIES = {"onoise_rsp": {1: 6e-22, 3: 5e-22, 5: 4e-22, 7: 3e-22}}


def conv_with_noise(tmp_path, capsys, noise_path, gc_ms=13.0):
    amp = peak_for(-30.0)
    path = phasor_file(tmp_path / "conv.dat", {920e6: amp}, {-20e6: gc_ms * 1e-3 * amp})
    return ["conv", *records(path), "--frf", 920e6, "--flo", FLO, "--pin-dbm", -30, "--noise", noise_path]


@pytest.mark.parametrize("gain", [0.9, 0.05])
def test_conv_folds_the_ip_and_refers_the_next_stage(tmp_path, capsys, gain):
    noise_path = fold_record(tmp_path / "noise_fold.dat", IP_DENSITIES, NEXT_DENSITIES, gain=gain, extra=BENCH_DENSITIES)
    results = run(capsys, *conv_with_noise(tmp_path, capsys, noise_path))
    ip = {k: sum(densities[k] for densities in IP_DENSITIES.values()) for k in (1, 3, 5, 7)}
    folded = 2 * sum(2 / (math.pi * k) ** 2 * ip[k] for k in (1, 3, 5, 7))
    assert results["gc_ms"] == pytest.approx(13.0, rel=0.002)
    assert results["vn_ip_nv"] == pytest.approx(1e9 * math.sqrt(folded) / 13e-3, rel=0.003)
    assert results["vn_next_nv"] == pytest.approx(1e9 * math.sqrt(1.6e-22) / 13e-3, rel=0.003)
    assert results["in_ip_h3_pa"] == pytest.approx(1e12 * math.sqrt(ip[3]), rel=1e-6)
    mixer = IP_DENSITIES["onoise.m.xdut.xloops.xmixer.xsw0a.msky130_fd_pr__nfet_01v8_lvt"]
    folded_mixer = 2 * sum(2 / (math.pi * k) ** 2 * mixer[k] for k in (1, 3, 5, 7))
    assert results["vn_mixer_nv"] == pytest.approx(1e9 * math.sqrt(folded_mixer) / 13e-3, rel=0.003)


def test_the_next_stage_follows_the_running_conversion(tmp_path, capsys):
    noise_path = fold_record(tmp_path / "noise_fold.dat", IP_DENSITIES, NEXT_DENSITIES)
    fast = run(capsys, *conv_with_noise(tmp_path, capsys, noise_path, gc_ms=12.0))
    slow = run(capsys, *conv_with_noise(tmp_path, capsys, noise_path, gc_ms=6.0))
    assert slow["vn_next_nv"] == pytest.approx(2 * fast["vn_next_nv"], rel=0.005)
    assert slow["vn_ip_nv"] == pytest.approx(2 * fast["vn_ip_nv"], rel=0.005)


def test_fold_fails_on_missing_or_garbled_noise(tmp_path, capsys):
    missing = fold_record(tmp_path / "missing.dat", IP_DENSITIES, NEXT_DENSITIES, harmonics=(1, 3, 5))
    fails(capsys, "no noise at 7 x LO", *conv_with_noise(tmp_path, capsys, missing))
    off = fold_record(tmp_path / "off.dat", IP_DENSITIES, NEXT_DENSITIES, flo=920e6)
    fails(capsys, "not an odd harmonic", *conv_with_noise(tmp_path, capsys, off))
    no_next = fold_record(tmp_path / "no_next.dat", IP_DENSITIES, {})
    fails(capsys, "no noise source matches 'xns'", *conv_with_noise(tmp_path, capsys, no_next))
    garbled = fold_record(tmp_path / "garbled.dat", IP_DENSITIES, NEXT_DENSITIES)
    garbled.write_text(garbled.read_text().replace("e-", "x-", 1))
    fails(capsys, "unparsable", *conv_with_noise(tmp_path, capsys, garbled))
    fails(capsys, "cannot read", *conv_with_noise(tmp_path, capsys, tmp_path / "absent.dat"))


def test_fold_refuses_a_conversion_that_is_not_positive(tmp_path):
    record = measure.read_wrdata(fold_record(tmp_path / "noise_fold.dat", IP_DENSITIES, NEXT_DENSITIES))
    for gc in (0.0, -11.7e-3, float("nan")):
        with pytest.raises(measure.MeasureError, match="not positive"):
            measure.noise_fold(record, FLO, gc, "xdut", "xns")


def test_fold_refuses_a_device_in_both_parts(tmp_path):
    record = measure.read_wrdata(fold_record(tmp_path / "noise_fold.dat", IP_DENSITIES, NEXT_DENSITIES))
    with pytest.raises(measure.MeasureError, match="both parts"):
        measure.noise_fold(record, FLO, 11.7e-3, "xdut", "xcore")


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
    time = np.linspace(0, STOP, round(STOP / 2e-12) + 1)
    amp = peak_for(-20.0)
    fundamental = 0.02 * amp
    vrf = amp * np.cos(2 * np.pi * F1 * time) + amp * np.cos(2 * np.pi * F2 * time)
    baseband = fundamental * (np.exp(2j * np.pi * 20e6 * time) + np.exp(-2j * np.pi * 20e6 * time))
    baseband += 1e-4 * fundamental * (np.exp(2j * np.pi * 60e6 * time) + np.exp(-2j * np.pi * 60e6 * time))
    baseband += 0.3 * fundamental * np.cos(2 * np.pi * (71 * FLO + 40e6) * time)
    path = write_wrdata(tmp_path / "twotone.dat", {"time": time, "vrf": vrf, "ii": baseband.real, "iq": baseband.imag})
    results = run(capsys, "twotone", *records(path), "--pin-dbm", -20)
    assert results["im3_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert results["piip3_dbm"] == pytest.approx(20.0, abs=0.3)



# phases

PHASE_FREQUENCIES = [900e6, 930e6, 960e6]
RIGHT_PINS = (("bbip", "bbin"), ("bbqp", "bbqn"), ("bbin", "bbip"), ("bbqn", "bbqp"))
GATE_NAMES = [f"g{kind}{half}{group}" for kind in "np" for half in "ab" for group in range(3)]
RFP = 0.45 - 0.14j


def phase_record(path, pins, gm=0.028, angle_deg=0.0, leak=1e-6, rfn=-RFP, gates=None, gates_900m=None):
    # -gm * vd / 2 from half A at pins[0], the opposite from half B at pins[1], the leak at the other
    # pins, and each gate at its ratio of its own pin
    half = -gm * (RFP - rfn) / 2 * np.exp(1j * math.radians(angle_deg))
    currents = {pin: 0j if pin in pins else leak + 0j for pin in ("bbip", "bbin", "bbqp", "bbqn")}
    pin_a, pin_b = pins
    if pin_a:
        currents[pin_a] += half
    if pin_b:
        currents[pin_b] -= half

    columns = {"frequency": PHASE_FREQUENCIES, "rfp": [RFP] * 3, "rfn": [rfn] * 3}
    columns.update({pin: [value] * 3 for pin, value in currents.items()})
    for name in GATE_NAMES:
        pin = RFP if name[2] == "a" else rfn
        ratio = (gates or {}).get(name, 0.9)
        early = (gates_900m or {}).get(name, ratio)
        columns[name] = [early * pin, early * pin, ratio * pin]
    return write_wrdata(path, columns)


def phase_records(folder, pins=RIGHT_PINS, changes=None, **common):
    folder.mkdir(exist_ok=True)
    return [phase_record(folder / f"phase{phase}.dat", phase_pins, **{**common, **(changes or {}).get(phase, {})})
            for phase, phase_pins in enumerate(pins)]


def test_phases_of_a_right_mixer(tmp_path, capsys):
    results = run(capsys, "phases", *phase_records(tmp_path, leak=0.0))
    for phase in range(4):
        assert results[f"pin_share_{phase}"] == pytest.approx(1.0, abs=1e-6)
    assert results["pin_share"] == pytest.approx(1.0, abs=1e-6)
    assert results["baseband_ms"] == pytest.approx(28.0, rel=1e-6)


def test_phases_count_only_the_in_phase_current(tmp_path, capsys):
    results = run(capsys, "phases", *phase_records(tmp_path, leak=0.0, angle_deg=25.0))
    assert results["pin_share"] == pytest.approx(math.cos(math.radians(25.0)), abs=1e-6)


def test_phases_count_leakage_to_the_other_pins(tmp_path, capsys):
    # 0.35 mA at the other two pins beside 26.4 mA at the right ones
    results = run(capsys, "phases", *phase_records(tmp_path, leak=1.75e-4))
    assert results["pin_share"] == pytest.approx(0.98691, abs=1e-5)


@pytest.mark.parametrize("wrong_phase", [0, 1, 2, 3])
def test_phases_catch_a_phase_on_the_wrong_pins(tmp_path, capsys, wrong_phase):
    pins = list(RIGHT_PINS)
    pins[wrong_phase] = RIGHT_PINS[(wrong_phase + 1) % 4]
    results = run(capsys, "phases", *phase_records(tmp_path, pins))
    assert results[f"pin_share_{wrong_phase}"] == pytest.approx(0.0, abs=1e-3)
    assert results[f"pin_share_{(wrong_phase + 1) % 4}"] == pytest.approx(1.0, abs=1e-3)
    assert results["pin_share"] == pytest.approx(0.0, abs=1e-3)


def test_phases_catch_swapped_signs(tmp_path, capsys):
    # phase 2 wired as phase 0 reaches its own pins, each with the other half's current
    pins = list(RIGHT_PINS)
    pins[2] = RIGHT_PINS[0]
    results = run(capsys, "phases", *phase_records(tmp_path, pins))
    assert results["pin_share_2"] == pytest.approx(-1.0, abs=1e-3)
    assert results["pin_share"] == pytest.approx(-1.0, abs=1e-3)


def test_phases_catch_a_half_that_reaches_no_pin(tmp_path, capsys):
    pins = list(RIGHT_PINS)
    pins[0] = (None, "bbin")
    results = run(capsys, "phases", *phase_records(tmp_path, pins))
    assert results["pin_share_0"] == pytest.approx(0.5, abs=1e-3)
    assert results["pin_share"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("worst, other", [(1, 3), (3, 1)])
def test_phases_take_the_worst_phase(tmp_path, capsys, worst, other):
    changes = {worst: {"angle_deg": 60.0}, other: {"angle_deg": 30.0}}
    results = run(capsys, "phases", *phase_records(tmp_path, changes=changes))
    assert results["pin_share"] == pytest.approx(0.5, abs=1e-3)
    assert results[f"pin_share_{worst}"] == pytest.approx(0.5, abs=1e-3)
    assert results[f"pin_share_{other}"] == pytest.approx(math.cos(math.radians(30.0)), abs=1e-3)


@pytest.mark.parametrize("gate", ["gna0", "gnb2", "gpa1", "gpb0"])
def test_phases_gate_transfer_at_960_mhz(tmp_path, capsys, gate):
    # the low gate reads 0.9 at 900 MHz like the rest, so only the 960 MHz point finds it
    kind = "nmos" if gate[1] == "n" else "pmos"
    changes = {2: {"gates": {gate: 0.45}, "gates_900m": {gate: 0.9}}}
    results = run(capsys, "phases", *phase_records(tmp_path, changes=changes))
    assert results[f"{kind}_gate"] == pytest.approx(0.45, rel=1e-6)
    assert results["pmos_gate" if kind == "nmos" else "nmos_gate"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("worse, better", [("gna2", "gnb1"), ("gnb1", "gna2")])
def test_phases_gate_transfer_takes_the_worst_gate_of_either_half(tmp_path, capsys, worse, better):
    changes = {0: {"gates": {worse: 0.5, better: 0.6}}, 3: {"gates": {better: 0.55}}}
    assert run(capsys, "phases", *phase_records(tmp_path, changes=changes))["nmos_gate"] == pytest.approx(0.5, rel=1e-6)


def test_phases_gate_transfer_is_over_its_own_pin(tmp_path, capsys):
    # with RFN twice RFP, half B's gate read against RFP would give 1.6
    results = run(capsys, "phases", *phase_records(tmp_path, rfn=-2 * RFP, gates={"gpb1": 0.8}))
    assert results["pmos_gate"] == pytest.approx(0.8, rel=1e-6)
    assert results["pin_share"] == pytest.approx(1.0, abs=1e-3)


def test_phases_fail_on_missing_or_garbled_input(tmp_path, capsys):
    paths = phase_records(tmp_path / "right")
    fails(capsys, "one for each of the 4 LO phases", "phases", *paths[:3])
    fails(capsys, "cannot read", "phases", *paths[:3], tmp_path / "absent.dat")

    dead = phase_records(tmp_path / "dead", pins=[(None, None)] * 4, leak=0.0)
    fails(capsys, "carries no signal", "phases", *dead)

    lines = paths[1].read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if name != "gpb2"]
    no_gate = tmp_path / "no_gate.dat"
    no_gate.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    fails(capsys, "no column 'gpb2'", "phases", paths[0], no_gate, *paths[2:])

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(paths[2].read_text().replace("e-01", "e-0x", 1))
    fails(capsys, "unparsable", "phases", *paths[:2], garbled, paths[3])

    no_960m = tmp_path / "no_960m.dat"
    no_960m.write_text("\n".join(paths[3].read_text().splitlines()[:3]) + "\n")
    fails(capsys, r"no single point at 9.6e\+08", "phases", *paths[:3], no_960m)
    fails(capsys, r"no single point at 9.1e\+08", "phases", *paths, "--frf", 910e6)

    real = write_wrdata(tmp_path / "real.dat", {"frequency": PHASE_FREQUENCIES, "rfp": [0.45] * 3, "rfn": [-0.45] * 3})
    fails(capsys, "is real, an AC", "phases", real, *paths[1:])

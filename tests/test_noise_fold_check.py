import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("noise_fold_check", ROOT / "benches" / "noise_fold_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)
measure = check.measure

FLO = 900e6


# sources

def test_thermal_density_of_the_degeneration_resistor():
    # 4kTR of 224 ohm at 27 C is 1.926 nV/rtHz
    assert math.sqrt(check.thermal_density(224.0, 27.0)) == pytest.approx(1.9262e-9, rel=1e-4)
    assert check.thermal_density(224.0, 125.0) / check.thermal_density(224.0, 27.0) == pytest.approx(398.15 / 300.15)
    for resistance, temp in ((0.0, 27.0), (-224.0, 27.0), (224.0, -300.0)):
        with pytest.raises(check.CheckError):
            check.thermal_density(resistance, temp)


def interpolant_density(samples, sample, start_bin, stop_bin):
    """Mean density of the samples' linear interpolant over a run of bins of the whole record."""
    time = np.arange(len(samples)) * sample
    window = time[-1]
    coefficients = measure.line_coefficients(time, samples, window, range(start_bin, stop_bin))
    return 2 * window * np.mean([abs(value) ** 2 for value in coefficients.values()])


@pytest.mark.parametrize("band", [(2e9, 3e9), (6.0e9, 7.0e9)])
def test_source_interpolant_has_its_density_up_to_the_cutoff(band):
    sample, count, density = 20e-12, 50001, 3.7e-18
    samples = check.source_samples(density, count, sample, check.CUTOFF, np.random.default_rng(3))
    window = (count - 1) * sample
    measured = interpolant_density(samples, sample, round(band[0] * window), round(band[1] * window))
    # 1000 bins, a spread of 3 %
    assert measured == pytest.approx(density, rel=0.1)


def test_source_carries_nothing_above_the_cutoff():
    sample, count, density = 20e-12, 50001, 3.7e-18
    samples = check.source_samples(density, count, sample, check.CUTOFF, np.random.default_rng(4))
    window = (count - 1) * sample
    above = interpolant_density(samples, sample, round(8.0e9 * window), round(8.5e9 * window))
    assert above < 1e-3 * density


def test_source_density_doubles_with_the_stated_density():
    low = check.source_samples(1e-18, 20000, 20e-12, check.CUTOFF, np.random.default_rng(5))
    high = check.source_samples(2e-18, 20000, 20e-12, check.CUTOFF, np.random.default_rng(5))
    assert np.var(high) == pytest.approx(2 * np.var(low), rel=1e-9)
    # the variance of a flat density up to the cutoff, about 4 % more for the interpolant's roll-off
    assert np.var(low) == pytest.approx(1e-18 * check.CUTOFF, rel=0.06)


def test_source_refuses_a_cutoff_the_samples_cannot_carry():
    with pytest.raises(check.CheckError):
        check.source_samples(1e-18, 1000, 20e-12, 30e9, np.random.default_rng(1))


# band density of a record

def tone_record(amplitudes, window, start=0.5e-6, step=4e-12, lo=0.0):
    """Tones of the given amplitudes at whole bins of the window, and an LO line, over the window."""
    time = np.arange(0, start + window + step / 2, step)
    values = lo * np.cos(2 * np.pi * FLO * time)
    for frequency, amplitude in amplitudes.items():
        values += amplitude * np.cos(2 * np.pi * frequency * (time - start) + 0.3)
    return time, values


def test_band_density_of_tones_on_every_bin():
    window = 1e-6
    tones = {k / window: 2e-9 for k in range(5, 106)}
    time, values = tone_record(tones, window, lo=1e-3)
    density, bins = check.band_density(time, values, 0.5e-6, window, (5e6, 105e6), FLO)
    assert bins == 101
    # each tone's power A^2 / 2 over a bin of 1 / T
    assert density == pytest.approx(window * 2e-9**2 / 2, rel=1e-4)


def test_band_density_takes_only_the_band():
    window = 1e-6
    time, values = tone_record({50e6: 2e-9, 3e6: 1e-6, 150e6: 1e-6}, window)
    density, bins = check.band_density(time, values, 0.5e-6, window, (5e6, 105e6), FLO)
    assert density == pytest.approx(window * 2e-9**2 / 2 / bins, rel=1e-3)


def test_band_density_refuses_a_short_record_or_a_window_of_part_periods():
    time, values = tone_record({50e6: 1e-9}, 1e-6)
    with pytest.raises(measure.MeasureError, match="short of the window"):
        check.band_density(time[: len(time) // 2], values[: len(time) // 2], 0.5e-6, 1e-6, (5e6, 105e6), FLO)
    with pytest.raises(measure.MeasureError, match="whole number of LO periods"):
        check.band_density(time, values, 0.5e-6, 0.9995e-6, (5e6, 105e6), FLO)
    with pytest.raises(measure.MeasureError, match="holds no bin"):
        check.band_density(time, values, 0.5e-6, 1e-6, (500e6, 600e6), FLO)


# netlist copy

SLICE_NETLIST = """\
* cells
.subckt lnta_slice VDD VSS GN GP OUT SP SN ENP ENN LNP LNN
xmpt TP ENP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24
xrp TP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmn OUT GN SN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
xrn SN TN VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
.ends lnta_slice
.subckt lnta_core VDD VSS GNA GPA OUTA SPA SNA
xsa0a VDD VSS GNA GPA OUTA SPA SNA VSS VDD LNP LNN lnta_slice
xsa0b VDD VSS GNA GPA OUTA SPA SNA VSS VDD LNP LNN lnta_slice
xsb0a VDD VSS GNB GPB OUTB SPB SNB VSS VDD LNP LNN lnta_slice
.ends lnta_core
"""


def test_every_slice_instance_gets_sources_of_its_own():
    text, instances = check.noisy_netlist(SLICE_NETLIST)
    assert instances == ["xsa0a", "xsa0b", "xsb0a"]
    for instance in instances:
        assert f".subckt lnta_slice_{instance} " in text
        assert f'file="noise_{instance}.txt"' in text
        assert f"lnta_slice_{instance}\n" in text.split(".ends lnta_core")[0].split(".ends lnta_slice_xsb0a")[1]
    assert text.count("anoise %vd([noise_xrp SP noise_xrn TN]) noise_source") == 3
    assert text.count("xrp TP noise_xrp VSS") == 3
    assert text.count("xrn SN noise_xrn VSS") == 3
    # the original slice stays as it was
    assert "xrp TP SP VSS" in text.split(".ends lnta_slice\n")[0]


def test_netlist_copy_refuses_an_extraction_or_a_slice_without_the_group():
    with pytest.raises(check.CheckError, match="--schematic"):
        check.noisy_netlist(SLICE_NETLIST.replace("lnta_slice", "lnta_unit"))
    with pytest.raises(check.CheckError, match="1 of the resistors"):
        check.noisy_netlist(SLICE_NETLIST.replace("xrn SN TN", "rn SN TN"))
    with pytest.raises(check.CheckError, match="no instance"):
        check.noisy_netlist(SLICE_NETLIST.split(".subckt lnta_core")[0])


def test_seed_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.option seed=7 num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert check.signoff_seed(header) == 7
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert check.signoff_seed(header) == 12
    monkeypatch.setenv("SIGNOFF_SEED", "")
    header.write_text(".option num_threads=1\n")
    with pytest.raises(check.CheckError, match="no seed"):
        check.signoff_seed(header)


# the record

CHECK_FIGURES = {"resistance_ohm": 223.992, "temp_c": 27, "sources": 32, "source_nv": 1.926, "group_h1_pa": 20.1,
                 "group_h3_pa": 15.2, "group_h5_pa": 10.7, "group_h7_pa": 8.1, "fold_pa": 13.9, "transient_i_pa": 13.5,
                 "transient_q_pa": 13.6, "bins": 400, "spread_db": 0.217, "ip_tail_db": 0.3}


def check_logs(tmp_path, difference_db, **changes):
    figures = {**CHECK_FIGURES, "difference_db": difference_db, **changes}
    check_log = tmp_path / "command.log"
    check_log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    conv_log = tmp_path / "post.log"
    conv_log.write_text("gc_ms = 11.8\nvn_ip_nv = 2.3\n")
    return check_log, conv_log


@pytest.mark.parametrize("difference_db, agrees", [(0.3, True), (-0.3, True), (0.6, False), (-0.6, False)])
def test_record_states_the_agreement(tmp_path, difference_db, agrees):
    output = tmp_path / "noise_fold_check.csv"
    assert check.record(*check_logs(tmp_path, difference_db), output, "make noise-fold-check", "commit abc1234") is agrees
    text = output.read_text()
    assert "Agreement needed: within +-0.5 dB" in text.splitlines()[0]
    assert f"agrees,{'yes' if agrees else 'no'}," in text
    assert "fold at the pins,1.17797,nV/rtHz" in text
    assert all(line.count(",") == 2 for line in text.splitlines()[1:])


def test_record_refuses_a_missing_or_garbled_figure(tmp_path):
    check_log, conv_log = check_logs(tmp_path, 0.1)
    check_log.write_text(check_log.read_text().replace("difference_db", "differences"))
    with pytest.raises(check.CheckError, match="difference_db"):
        check.record(check_log, conv_log, tmp_path / "out.csv", "make noise-fold-check", "commit abc1234")
    check_log, conv_log = check_logs(tmp_path, 0.1)
    conv_log.write_text("gc_ms = nan\n")
    with pytest.raises(check.CheckError, match="not finite"):
        check.record(check_log, conv_log, tmp_path / "out.csv", "make noise-fold-check", "commit abc1234")
    with pytest.raises(check.CheckError, match="cannot read"):
        check.record(tmp_path / "absent.log", conv_log, tmp_path / "out.csv", "make noise-fold-check", "commit abc1234")


def test_logged_value_refuses_a_missing_or_garbled_line():
    assert check.logged_value("rp_ohm = 223.992\n", "rp_ohm", "parts") == pytest.approx(223.992)
    for log in ("rn_ohm = 223.992\n", "rp_ohm = nan\n", "rp_ohm = 2x3\n"):
        with pytest.raises(check.CheckError, match="rp_ohm"):
            check.logged_value(log, "rp_ohm", "parts")

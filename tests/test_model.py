import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

# device fits

def grid(u_span, w_span):
    u, w = np.meshgrid(np.linspace(-u_span, u_span, 41), np.linspace(-w_span, w_span, 11), indexing="ij")
    return u.ravel(), w.ravel()


def test_device_fit_recovers_its_polynomial():
    known = np.array([[3e-3, 2.8e-3, 2e-4], [3.7e-2, 1.8e-2, 0], [0.10, 0, 0], [-0.25, 0, 0]])
    u, w = grid(0.15, 0.25)
    current = fit.device_current(known, u, w)
    found = fit.fit_device("device", u, w, current, 3, 2)
    assert np.allclose(found, known, rtol=1e-6, atol=1e-12)


def test_device_fit_keeps_gate_and_drain_apart():
    known = np.array([[0, 1e-3], [4e-2, 0]])
    u, w = grid(0.1, 0.1)
    found = fit.fit_device("device", u, w, fit.device_current(known, u, w), 1, 1)
    assert found[1, 0] == pytest.approx(4e-2, rel=1e-9)
    assert found[0, 1] == pytest.approx(1e-3, rel=1e-9)
    swapped = fit.fit_device("device", w, u, fit.device_current(known, u, w), 1, 1)
    assert swapped[1, 0] == pytest.approx(1e-3, rel=1e-9)


def test_device_fit_rejects_a_poor_fit():
    u, w = grid(0.15, 0.25)
    current = 1e-3 * np.exp(20 * u)
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_device("device", u, w, current, 2, 1)


@pytest.mark.parametrize("spoil", ["nan", "short", "flat", "unequal"])
def test_device_fit_rejects_garbled_input(spoil):
    u, w = grid(0.1, 0.1)
    current = 0.03 * u
    if spoil == "nan":
        current[5] = np.nan
    elif spoil == "short":
        u, w, current = u[:5], w[:5], current[:5]
    elif spoil == "flat":
        u = np.zeros_like(u)
    else:
        current = current[:-1]
    with pytest.raises(fit.FitError):
        fit.fit_device("device", u, w, current, 3, 1)


def test_curve_fit_recovers_its_polynomial():
    v = np.linspace(-0.15, 0.15, 61)
    known = [4.1e-3, 3.1e-2, -3.8e-4, 2e-3]
    found = fit.fit_curve("rn", v, np.polynomial.polynomial.polyval(v, known), 3)
    assert np.allclose(found, known, rtol=1e-8, atol=1e-14)


# linear networks

def test_rational_fit_recovers_two_poles_and_a_zero():
    frequency = np.logspace(6, 9.5, 80)
    s = 2j * math.pi * frequency
    b, a = [0.44, 2e-11], [1, 1.5e-10, 4e-21]
    response = (b[0] + b[1] * s) / (a[0] + a[1] * s + a[2] * s**2)
    found_b, found_a, error = fit.fit_rational("network", frequency, response, 1, 2)
    assert error < 1e-6
    assert np.allclose(found_b, b, rtol=1e-5)
    assert np.allclose(found_a, a, rtol=1e-5)


def test_lowest_order_is_chosen_and_a_missed_bound_fails():
    frequency = np.logspace(6, 9.5, 80)
    pole = 2 * math.pi * 300e6
    response = 0.9 / (1 + 2j * math.pi * frequency / pole)
    b, a, _ = fit.fit_lowest_order("network", frequency, response, [(1, 1), (2, 2)], 1e-3)
    assert len(a) == 2
    assert 1 / a[1] == pytest.approx(pole, rel=1e-6)
    notch = response * (1 - (frequency / 1e9) ** 2) / (1 + 1j * frequency / 2e8)
    with pytest.raises(fit.FitError, match="no order"):
        fit.fit_lowest_order("network", frequency, notch, [(1, 1)], 1e-3)


def test_parallel_rc_recovers_the_next_stage():
    frequency = np.logspace(5, 9, 40)
    impedance = 1 / (1 / 200 + 2j * math.pi * frequency * 400e-12)
    resistance, capacitance, error = fit.fit_parallel_rc("load", frequency, impedance)
    assert resistance == pytest.approx(200, rel=1e-9)
    assert capacitance == pytest.approx(400e-12, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(fit.FitError):
        fit.fit_parallel_rc("load", frequency, -impedance)


# agreement figure

@pytest.mark.parametrize("model, transistors", [(20.8, 17.8), (14.8, 17.8)])
def test_agreement_error_is_absolute(model, transistors):
    assert bench.agreement_error(model, transistors) == pytest.approx(3.0)


def test_agreement_error_refuses_a_missing_figure():
    with pytest.raises(bench.BenchError):
        bench.agreement_error(float("nan"), 17.8)


# bench plumbing

def test_printed_values_must_all_be_there():
    log = "vgn_v = 8.81e-01\nvgp_v = nan\n"
    assert bench.printed_values("op", log, ["vgn_v"]) == {"vgn_v": 0.881}
    with pytest.raises(bench.BenchError, match="not printed"):
        bench.printed_values("op", log, ["vsn_v"])
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.printed_values("op", log, ["vgp_v"])


def test_a_deck_value_left_unfilled_fails(tmp_path):
    environment = {"dir": tmp_path, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(bench.BenchError, match="vgn0"):
        bench.run_deck(environment, "devices", "* title\nvgn GN 0 $vgn0\n.end\n", {})


def test_signoff_environment_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.signoff_environment()


# the model in Icarus, on coefficients with a known answer

FLO, F1, F2 = 100e6, 90e6, 110e6


def ideal_transconductor(g1, g3, pins_pole=None):
    """Coefficients of a model whose halves are each an NMOS of current g1 u + g3 u^3 with its
    source, drain and PMOS source held, into ideal switches and a 1 ohm next stage."""
    result = {"vdd": 1.8, "vcm": 0.72, "vgn0": 0.88, "vgp0": 0.85, "vsn0": 0.13, "vsp0": 1.67, "vout0": 0.72,
              "vbb0": 0.72, "vmg0": 1.0, "sn_other": 0.0, "sp_other": 0.0, "rbb": 1.0, "cbb": 1e-12}
    result["nmos"] = np.array([[0.0], [g1], [0.0], [g3]])
    result["pmos"] = np.zeros((2, 1))
    result["pass"] = np.zeros((2, 1))
    result["switch"] = np.array([[0.0], [1.0]])
    result["rn"] = np.array([0.0, 1e3])
    result["rp"] = np.array([0.0, 1e3])
    result["capacitance"] = {(node, source): 0.0 for node in ("sn", "sp", "out") for source in ("sn", "sp", "out", "gn", "gp")}
    unity = (np.array([1.0]), np.array([1.0]), 0.0)
    result["pins"] = (np.array([1.0]), np.array([1.0, 1 / (2 * math.pi * pins_pole)]), 0.0) if pins_pole else unity
    result["nmos_gate"] = unity
    result["pmos_gate"] = unity
    result["loop"] = (np.array([0.0]), np.array([1.0]), 0.0)
    return result


def model_run(tmp_path, result, amplitude, pin_dbm=None):
    coefficients = tmp_path / "coefficients.txt"
    bench.write_coefficients(result, coefficients)
    binary = bench.compile_model(tmp_path)
    return bench.model_twotone(binary, coefficients, tmp_path, FLO, F1, F2, amplitude, settle=20e-9, written=200e-9,
                               pin_dbm=pin_dbm)


def test_model_gives_the_iip3_of_a_known_cubic(tmp_path):
    # Behind an ideal 25% four-phase mixer the LO's third harmonic, a third of the first and of
    # opposite sign, folds the 3 f1 and 3 f2 products (a quarter of g3 A^3) onto the
    # third-order bins, so the product seen is (3/4 - 1/12) g3 A^3 and not 3/4 g3 A^3.
    g1, g3 = 0.03, -0.3
    expected = 10 * math.log10((3 / 2 * g1 / abs(g3)) / (2 * 100) / 1e-3)
    figures = model_run(tmp_path, ideal_transconductor(g1, g3), 0.02)
    assert figures["piip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_model_cubic_twice_as_strong_lowers_iip3_by_3_db(tmp_path):
    weak = model_run(tmp_path, ideal_transconductor(0.03, -0.3), 0.02)
    strong = model_run(tmp_path, ideal_transconductor(0.03, -0.6), 0.02)
    assert weak["piip3_dbm"] - strong["piip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.1)


def test_model_compression_follows_the_cubic_sign(tmp_path):
    small = model_run(tmp_path, ideal_transconductor(0.03, -0.3), 0.002)["gc_ms"]
    compressed = model_run(tmp_path, ideal_transconductor(0.03, -0.3), 0.1)["gc_ms"]
    expanded = model_run(tmp_path, ideal_transconductor(0.03, 0.3), 0.1)["gc_ms"]
    assert compressed < small < expanded


def test_model_input_pole_takes_3_db_at_its_frequency(tmp_path):
    flat = model_run(tmp_path, ideal_transconductor(0.03, -0.3), 0.02)["pin_dbm"]
    # the pole leaves the 0.02 V source (-27 dBm) at about -30 dBm on the pins
    pole = model_run(tmp_path, ideal_transconductor(0.03, -0.3, pins_pole=100e6), 0.02, pin_dbm=-30)["pin_dbm"]
    assert flat - pole == pytest.approx(10 * math.log10(1 + 1.01), abs=0.2)


@pytest.mark.parametrize("spoil", ["missing device", "garbled line", "unknown name", "no file"])
def test_model_refuses_bad_coefficients(tmp_path, spoil):
    coefficients = tmp_path / "coefficients.txt"
    bench.write_coefficients(ideal_transconductor(0.03, -0.3), coefficients)
    lines = coefficients.read_text().splitlines()
    if spoil == "missing device":
        lines = [line for line in lines if not line.startswith("pmos ")]
    elif spoil == "garbled line":
        lines[3] = "vsn0 0 0 zero"
    elif spoil == "unknown name":
        lines.append("unknown_coefficient 0 0 1.0")
    coefficients.write_text("\n".join(lines) + "\n")
    if spoil == "no file":
        coefficients.unlink()
    binary = bench.compile_model(tmp_path)
    with pytest.raises(bench.BenchError, match="model run failed"):
        bench.run_model(binary, coefficients, tmp_path / "model.dat", FLO, F1, F2, 0.02, 20e-9, 100e-9)


# records

def corner_records(runs, at_900):
    for corner, piip3 in at_900.items():
        folder = runs / corner / "spec" / "records" / corner
        folder.mkdir(parents=True)
        (folder / "band.csv").write_text(f"{corner},300,18.000,12.0,-76.0\n{corner},900,{piip3:.3f},12.0,-76.0\n")
        (folder / "closein.csv").write_text(f"{corner},300,13.900,8.3,-68.2\n")
        (folder / "intercept.csv").write_text(f"{corner},-20.00,-5.000,-81.000\n")


@pytest.mark.parametrize("low, high", [("ss_hot", "fs_hot"), ("fs_hot", "ss_hot")])
def test_collect_keeps_the_worst_corner_for_the_intercept(tmp_path, low, high):
    at_900 = {corner: 18.0 for corner in bench.CORNERS}
    at_900[low], at_900[high] = 16.5, 19.0
    corner_records(tmp_path / "runs", at_900)
    assert bench.collect(tmp_path / "runs", tmp_path / "records") == low
    intercept = (tmp_path / "records" / "intercept.csv").read_text().splitlines()
    assert intercept[0].startswith("# written by make records")
    assert [line.split(",")[0] for line in intercept[2:]] == [low]
    band = (tmp_path / "records" / "piip3_band.csv").read_text().splitlines()
    assert "meets 0 dBm" in band[0]
    assert len(band) == 2 + 2 * len(bench.CORNERS)


def test_collect_says_where_a_record_misses_0_dbm(tmp_path):
    at_900 = {corner: 18.0 for corner in bench.CORNERS}
    at_900["ss_cold"] = -0.4
    corner_records(tmp_path / "runs", at_900)
    bench.collect(tmp_path / "runs", tmp_path / "records")
    band = (tmp_path / "records" / "piip3_band.csv").read_text().splitlines()
    assert "misses 0 dBm at ss_cold 900 MHz (-0.4 dBm)" in band[0]


@pytest.mark.parametrize("spoil", ["missing corner", "garbled"])
def test_collect_refuses_missing_or_garbled_records(tmp_path, spoil):
    corner_records(tmp_path / "runs", {corner: 18.0 for corner in bench.CORNERS})
    band = tmp_path / "runs" / "tt" / "spec" / "records" / "tt" / "band.csv"
    if spoil == "missing corner":
        band.unlink()
    else:
        band.write_text("ss_hot,300,18.0,12.0,-76.0\n")
    with pytest.raises(bench.BenchError):
        bench.collect(tmp_path / "runs", tmp_path / "records")


def test_closein_check_records_both_and_fails_without_a_run(tmp_path):
    transistors = tmp_path / "post.log"
    model = tmp_path / "command.log"
    transistors.write_text("piip3_dbm = 13.9039\npin_dbm = -20.2\ngc_ms = 8.28\nim3_dbc = -68.2\n")
    model.write_text("piip3_model_dbm = 12.9\ngc_model_ms = 8.5\nim3_model_dbc = -66.2\n")
    error = bench.closein_check(transistors, model, tmp_path / "check.csv", "tt", 300e6)
    assert error == pytest.approx(1.0039, abs=1e-3)
    assert (tmp_path / "check.csv").read_text().splitlines()[3].startswith("tt,300,13.904,12.900,1.004")
    with pytest.raises(bench.BenchError):
        bench.closein_check(tmp_path / "none.log", model, tmp_path / "check.csv", "tt", 300e6)


@pytest.mark.parametrize("line, seconds", [(".param record_end=400n", 400e-9), (".PARAM record_end = 0.25u", 250e-9),
                                           (".param record_end=3.5e-7", 350e-9)])
def test_record_end_is_read_from_the_deck(tmp_path, line, seconds):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\nvdd VDD 0 1.8\n{line}\n.end\n")
    assert bench.deck_record_end(deck) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("line", ["* no record length", ".param record_end=150n", ".param record_end=four"])
def test_record_end_missing_or_too_short_fails(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n{line}\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.deck_record_end(deck)


def test_model_runs_as_long_as_the_transistor_deck():
    settle, written = bench.record_span()
    assert written == pytest.approx(2 * bench.WINDOW)
    assert settle + written == pytest.approx(bench.deck_record_end(bench.TWOTONE_DECK))

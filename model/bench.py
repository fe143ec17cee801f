#!/usr/bin/env python3
"""Block runs, coefficients and Icarus runs of the real-number model."""

import argparse
import concurrent.futures
import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "model" / "decks"
SOURCES = [ROOT / "model" / "tarpon_model.sv", ROOT / "model" / "tarpon_bench.sv"]

# sweep spans about the operating point
GATE_SPAN = 0.15
OUTPUT_SPAN = 0.25
PASS_GATE_SPAN = 0.2
PASS_DRAIN_SPAN = 0.2
SOURCE_SPAN = 0.15
BASEBAND_SPAN = 0.3
SWITCH_SPAN = 0.03

# Sweep steps, each grid with 3 to 6 points for each degree of its polynomial. ngspice leaves
# out a last point that rounding to the deck's 9 digits puts just beyond its stop (the pass
# device's gate sweep at tt lost its top point), so every stop is moved out by END_MARGIN.
GATE_STEP = 0.01
OUTPUT_STEP = 0.05
PASS_GATE_STEP = 0.025
PASS_DRAIN_STEP = 0.05
SOURCE_STEP = 0.015
SWITCH_STEP = 0.002
BASEBAND_STEP = 0.05
END_MARGIN = 1e-6

# polynomial degrees, in the gate-source and the drain-source voltage
INVERTER_DEGREES = (9, 4)
PASS_DEGREES = (3, 2)
DEGENERATION_DEGREE = 5
SWITCH_DEGREES = (3, 7)

# Fits of the linear networks: the band each is taken on, and its orders.
INPUT_BAND = (20e6, 3e9)
ORDERS = [(1, 1), (2, 2), (3, 3), (4, 4), (5, 5)]

# The loop crosses over near 60 MHz. On the half-slice layout its response at ss_cold has a
# feature near 2 GHz that no fit of up to fifth order meets within 2%, so the band stops at
# 1.5 GHz, where the loop gain is far below 1.
LOOP_BAND = (1e5, 1.5e9)
RATIONAL_ERROR = 0.02

# core's capacitances, taken at the middle of the band
CAPACITANCE_FREQUENCY = 600e6

STEPS_PER_PERIOD = 64
WINDOW = 100e-9
SOURCE_RESISTANCE = 100.0

# the two tones of the comparison, as the transistors' twotone bench has them
TWOTONE_DECK = ROOT / "benches" / "twotone.sp"
FLO = 900e6
F1 = 880e6
F2 = 920e6
AMPLITUDE = 44.8e-3


class BenchError(Exception):
    pass


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_record_end(path):
    """The record length that a transient deck sets with .param record_end, so that the model
    runs exactly as long as the transistors it is compared with."""
    text = Path(path).read_text()
    match = re.search(r"^\.param\s+record_end\s*=\s*([0-9.eE+-]+)(meg|[fpnumkg])?s?\s*$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{path}: no '.param record_end=' line")
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    if not value > 2 * WINDOW:
        raise BenchError(f"{path}: record_end {value:g} s leaves no settling ahead of two {WINDOW:g} s windows")
    return value


# environment

def signoff_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# ngspice

def run_deck(environment, name, body, values=None):
    """Writes NAME.sp from a deck body, the corner's header and the cells, runs ngspice in
    a folder of its own and returns that folder and the log."""
    folder = environment["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"ROOT": str(ROOT)}
    fields.update({key: f"{value:.9g}" if isinstance(value, float) else str(value) for key, value in (values or {}).items()})
    lines = body.splitlines()
    text = string.Template("\n".join(lines[1:])).safe_substitute(fields)
    unfilled = sorted(set(re.findall(r"\$([a-z][a-z0-9_]*)", text)) - {"curplot"})
    if unfilled:
        raise BenchError(f"{name}: deck values not given: {', '.join(unfilled)}")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{lines[0]}\n.include {environment['header']}\n.include {environment['netlist']}\n{text}\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:5]) or f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({shown}), see {folder / (name + '.log')}")
    return folder, log


def printed_values(name, log, names):
    values = {}
    for key in names:
        match = re.search(rf"^\s*{re.escape(key)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise BenchError(f"{name}: '{key}' not printed")
        try:
            values[key] = float(match.group(1))
        except ValueError:
            raise BenchError(f"{name}: '{key}' is '{match.group(1)}', not a number") from None
        if not math.isfinite(values[key]):
            raise BenchError(f"{name}: '{key}' is not finite")
    return values


def deck(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    return path.read_text()


# block runs

OPERATING_POINT = ["vdd_v", "vcm_v", "vgn_v", "vgp_v", "vsn_v", "vsp_v", "vout_v", "vbb_v", "vmg_v", "vmpd_v", "imp_a"]


def operating_point(environment):
    _, log = run_deck(environment, "op", deck("op"))
    return printed_values("op", log, OPERATING_POINT)


def sweep_values(op):
    vmpd = op["vmpd_v"] - op["vsn_v"]
    return {
        "vdd": op["vdd_v"],
        "vgn0": op["vgn_v"], "vgp0": op["vgp_v"], "vsn0": op["vsn_v"], "vsp0": op["vsp_v"],
        "vout0": op["vout_v"], "vmg0": op["vmg_v"], "vmpd0": op["vmpd_v"], "vbb0": op["vbb_v"],
        "gn_low": op["vgn_v"] - GATE_SPAN, "gn_high": op["vgn_v"] + GATE_SPAN + END_MARGIN,
        "gp_low": op["vgp_v"] - GATE_SPAN, "gp_high": op["vgp_v"] + GATE_SPAN + END_MARGIN,
        "out_low": op["vout_v"] - OUTPUT_SPAN, "out_high": op["vout_v"] + OUTPUT_SPAN + END_MARGIN,
        "mg_low": op["vmg_v"] - PASS_GATE_SPAN, "mg_high": op["vmg_v"] + PASS_GATE_SPAN + END_MARGIN,
        "vmpd_offset": vmpd,
        "mpd_low": vmpd - PASS_DRAIN_SPAN, "mpd_high": vmpd + PASS_DRAIN_SPAN + END_MARGIN,
        "sn_low": op["vsn_v"] - SOURCE_SPAN, "sn_high": op["vsn_v"] + SOURCE_SPAN + END_MARGIN,
        "sp_low": op["vsp_v"] - SOURCE_SPAN, "sp_high": op["vsp_v"] + SOURCE_SPAN + END_MARGIN,
        "bb_low": op["vbb_v"] - BASEBAND_SPAN, "bb_high": op["vbb_v"] + BASEBAND_SPAN + END_MARGIN,
        "sw_low": -SWITCH_SPAN, "sw_high": SWITCH_SPAN + END_MARGIN,
        "gate_step": GATE_STEP, "out_step": OUTPUT_STEP, "pass_gate_step": PASS_GATE_STEP,
        "pass_drain_step": PASS_DRAIN_STEP, "source_step": SOURCE_STEP, "sw_step": SWITCH_STEP,
        "bb_step": BASEBAND_STEP,
        "cap_frequency": CAPACITANCE_FREQUENCY,
    }


def block_runs(environment):
    """Every block run of the model at the corner, with the data files they wrote."""
    op = operating_point(environment)
    values = sweep_values(op)
    values.update({"input_low": INPUT_BAND[0], "input_high": INPUT_BAND[1], "loop_low": LOOP_BAND[0], "loop_high": LOOP_BAND[1]})
    folders = {}
    for name in ("devices", "mixer", "next_stage", "ac"):
        folders[name], _ = run_deck(environment, name, deck(name), values)
    return op, folders


def record(folder, name):
    try:
        return measure.read_wrdata(folder / name)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def band(record_, columns, low, high):
    frequency = record_.real("frequency") if "frequency" in record_.columns else None
    if frequency is None:
        raise BenchError(f"{record_.path}: no frequency column")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return frequency[inside], [record_.complex(column)[inside] for column in columns]


def capacitance_matrix(folder, prefix, sources, nodes, frequency):
    """C[node, source] from the current into each node for a unit AC drive at each source."""
    omega = 2 * math.pi * frequency
    matrix = {}
    for source in sources:
        admittance = record(folder, f"{prefix}_from_{source}.dat")
        for node in nodes:
            value = admittance.complex(node)
            if len(value) != 1:
                raise BenchError(f"{admittance.path}: one frequency expected")
            matrix[(node, source)] = float(value[0].imag / omega)
    return matrix


def coefficients(environment):
    """The model's coefficients at the corner, from its block runs."""
    op, folders = block_runs(environment)
    result = {"vdd": op["vdd_v"], "vcm": op["vcm_v"], "vgn0": op["vgn_v"], "vgp0": op["vgp_v"],
              "vsn0": op["vsn_v"], "vsp0": op["vsp_v"], "vout0": op["vout_v"], "vbb0": op["vbb_v"],
              "vmg0": op["vmg_v"], "wire0": op["vmpd_v"] - op["vsn_v"]}
    try:
        devices = folders["devices"]
        for name, gate, drain, degrees in (("nmos", "vgn_v", "vout_v", INVERTER_DEGREES),
                                           ("pmos", "vgp_v", "vout_v", INVERTER_DEGREES),
                                           ("pass", "vmg_v", "vmpd_v", PASS_DEGREES)):
            sweep = record(devices, f"dev_{name}.dat")
            u = sweep.real("vg") - op[gate]
            w = sweep.real("vd") - op[drain]
            if name != "nmos":
                # PMOS devices in their source-gate and source-drain voltages
                u, w = -u, -w
            result[name] = fit.fit_device(name, u, w, sweep.real("current"), *degrees)
        for name, node in (("rn", "vsn_v"), ("rp", "vsp_v")):
            sweep = record(devices, f"dev_{name}.dat")
            v = sweep.real("vs") - op[node]
            if name == "rp":
                v = -v
            result[name] = fit.fit_curve(name, v, sweep.real("current"), DEGENERATION_DEGREE)

        switch = record(folders["mixer"], "switch.dat")
        result["switch"] = fit.fit_device("switch", switch.real("vds"), switch.real("vs") - op["vbb_v"],
                                          switch.real("current"), *SWITCH_DEGREES)

        nodes = ("sn", "sp", "out")
        result["capacitance"] = capacitance_matrix(devices, "core", nodes + ("gn", "gp"), nodes, CAPACITANCE_FREQUENCY)
        mixer = capacitance_matrix(folders["mixer"], "mixer", ("out",), ("out",), CAPACITANCE_FREQUENCY)
        result["capacitance"][("out", "out")] += mixer[("out", "out")]

        load = record(folders["next_stage"], "next_stage.dat")
        result["rbb"], result["cbb"], result["next_stage_error"] = fit.fit_parallel_rc(
            "next stage", load.real("frequency"), load.complex("impedance"))

        network = record(folders["ac"], "input.dat")
        frequency, (pins, nmos_gate, pmos_gate) = band(network, ["pins", "nmos_gate", "pmos_gate"], *INPUT_BAND)
        for name, response in (("pins", pins), ("nmos_gate", nmos_gate), ("pmos_gate", pmos_gate)):
            result[name] = fit.fit_lowest_order(name, frequency, response, ORDERS, RATIONAL_ERROR)
        loop = record(folders["ac"], "loop.dat")
        frequency, (battery, gate) = band(loop, ["battery", "gate"], *LOOP_BAND)
        result["loop"] = fit.fit_lowest_order("loop", frequency, gate / battery, ORDERS, RATIONAL_ERROR)
    except fit.FitError as error:
        raise BenchError(f"fit: {error}") from None

    # currents that the device runs leave out (the divider's), from the balance at the operating point
    nmos0, pmos0, pass0 = result["nmos"][0, 0], result["pmos"][0, 0], result["pass"][0, 0]
    result["sn_other"] = result["rn"][0] - nmos0 - pass0
    result["sp_other"] = result["rp"][0] - pmos0 - pass0
    return result


# model runs

SCALARS = ["vdd", "vcm", "vgn0", "vgp0", "vsn0", "vsp0", "vout0", "vbb0", "vmg0", "sn_other", "sp_other", "rbb", "cbb"]
DEVICES = ["nmos", "pmos", "pass", "switch"]
CURVES = ["rn", "rp"]
NETWORKS = ["pins", "nmos_gate", "pmos_gate", "loop"]
NODES = {"sn": 0, "sp": 1, "out": 2, "gn": 3, "gp": 4}


def write_coefficients(result, path):
    lines = []
    for name in SCALARS:
        lines.append(f"{name} 0 0 {result[name]:.12e}")
    for name in DEVICES:
        for (i, j), value in np.ndenumerate(result[name]):
            lines.append(f"{name} {i} {j} {value:.12e}")
    for name in CURVES:
        for i, value in enumerate(result[name]):
            lines.append(f"{name} {i} 0 {value:.12e}")
    for (node, source), value in result["capacitance"].items():
        lines.append(f"capacitance {NODES[node]} {NODES[source]} {value:.12e}")
    for name in NETWORKS:
        b, a, _ = result[name]
        lines += [f"{name}_b {i} 0 {value:.12e}" for i, value in enumerate(b)]
        lines += [f"{name}_a {i} 0 {value:.12e}" for i, value in enumerate(a)]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    binary = folder / "tarpon_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def run_model(binary, coefficients_path, record_path, flo, f1, f2, amplitude, settle, window):
    arguments = [f"+coefficients={coefficients_path}", f"+record={record_path}", f"+flo={flo:.12g}",
                 f"+f1={f1:.12g}", f"+f2={f2:.12g}", f"+amplitude={amplitude:.12g}",
                 f"+settle={settle:.12g}", f"+window={window:.12g}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"fatal|error", output, re.I):
        raise BenchError(f"model run failed: {output.strip()[-500:]}")
    return record_path


# transistors

def transistor_twotone(environment):
    folder, _ = run_deck(environment, "twotone", TWOTONE_DECK.read_text())
    try:
        return measure.twotone(measure.read_wrdata(folder / "rf.dat"), F1, F2, FLO, WINDOW, SOURCE_RESISTANCE,
                               measure.dbm(AMPLITUDE, SOURCE_RESISTANCE))
    except measure.MeasureError as error:
        raise BenchError(f"transistors: {error}") from None


def model_twotone(binary, coefficients_path, folder, flo, f1, f2, amplitude, settle=None, written=None, name="model",
                  pin_dbm=None):
    """Two-tone figures of the model. The record holds the measured window and the one before it,
    and the tones must stand within measure.py's level tolerance of pin_dbm, by default the
    source's own level."""
    if settle is None or written is None:
        settle, written = record_span()
    record_path = run_model(binary, coefficients_path, folder / f"{name}.dat", flo, f1, f2, amplitude, settle, written)
    level = source_level(amplitude) if pin_dbm is None else pin_dbm
    return model_twotone_record(record_path, f1, f2, flo, WINDOW, level)


def record_span():
    """Time before the written part of a model record, and its length: the model runs as long
    as the transistors' twotone deck and writes the two windows at its end."""
    written = 2 * WINDOW
    return deck_record_end(TWOTONE_DECK) - written, written


def agreement_error(model_dbm, transistor_dbm):
    """The model's PIIP3 error, which a signed figure would let pass when the model is low."""
    for name, value in (("model", model_dbm), ("transistors", transistor_dbm)):
        if not math.isfinite(value):
            raise BenchError(f"{name} PIIP3 is not a number")
    return abs(model_dbm - transistor_dbm)


def network_figures(result):
    figures = {}
    for name in ("nmos_gate", "pmos_gate", "pins"):
        b, a, error = result[name]
        figures[f"{name}_900m"] = float(abs(fit.rational_response(b, a, [FLO])[0]))
        figures[f"{name}_fit_error"] = error
    figures["loop_fit_error"] = result["loop"][2]
    figures["cby_pf"] = -1e12 * result["capacitance"][("sp", "sn")]
    figures["rbb_ohm"] = result["rbb"]
    return figures


def agreement(environment):
    folder = environment["dir"]
    result = coefficients(environment)
    coefficients_path = folder / "coefficients.txt"
    write_coefficients(result, coefficients_path)
    binary = compile_model(folder)
    model = model_twotone(binary, coefficients_path, folder, FLO, F1, F2, AMPLITUDE)
    transistors = transistor_twotone(environment)
    figures = network_figures(result)
    figures.update({
        "piip3_model_dbm": model["piip3_dbm"],
        "piip3_transistors_dbm": transistors["piip3_dbm"],
        "piip3_error_db": agreement_error(model["piip3_dbm"], transistors["piip3_dbm"]),
        "gc_model_ms": model["gc_ms"],
        "gc_transistors_ms": transistors["gc_ms"],
    })
    return figures


# records across the band, close in and against input power

BAND_LO = [300e6, 350e6, 400e6, 450e6, 500e6, 550e6, 600e6, 650e6, 700e6, 750e6, 800e6, 850e6, 900e6, 950e6, 960e6]
BAND_OFFSET = 20e6
CLOSEIN_LO = [300e6, 600e6, 900e6]
CLOSEIN_OFFSETS = (0.5e6, 0.7e6)
CLOSEIN_SETTLE = 1e-6
CLOSEIN_WINDOW = 10e-6
INTERCEPT_PIN_DBM = [-25, -20, -15, -10]


def source_amplitude(pin_dbm):
    """Differential source amplitude a tone for PIN_DBM into the 100 ohm reference."""
    return math.sqrt(2 * SOURCE_RESISTANCE * 1e-3 * 10 ** (pin_dbm / 10))


def source_level(amplitude):
    return measure.dbm(amplitude, SOURCE_RESISTANCE)


def closein(record_path, f1, f2, flo, window, pin_dbm):
    try:
        return measure.closein(measure.read_wrdata(record_path), f1, f2, flo, window, SOURCE_RESISTANCE, pin_dbm)
    except measure.MeasureError as error:
        raise BenchError(f"model close in: {error}") from None


def intercept_levels(record_path, f1, f2, flo, window, pin_dbm):
    """Baseband fundamental and third-order product, in dB relative to 1 mA peak, on the side
    whose product is larger."""
    try:
        figures = measure.twotone(measure.read_wrdata(record_path), f1, f2, flo, window, SOURCE_RESISTANCE, pin_dbm)
    except measure.MeasureError as error:
        raise BenchError(f"model intercept: {error}") from None
    fundamental = figures["gc_ms"] * 1e-3 * source_amplitude(figures["pin_dbm"])
    return figures["pin_dbm"], measure.db20(fundamental / 1e-3), measure.db20(fundamental / 1e-3) + figures["im3_dbc"]


def records(environment, jobs):
    folder = environment["dir"]
    corner = environment["corner"]
    result = coefficients(environment)
    coefficients_path = folder / "coefficients.txt"
    write_coefficients(result, coefficients_path)
    binary = compile_model(folder)

    runs = []
    settle, written = record_span()
    for flo in BAND_LO:
        runs.append(("band", flo, flo - BAND_OFFSET, flo + BAND_OFFSET, AMPLITUDE, settle, written, WINDOW))
    for flo in CLOSEIN_LO:
        runs.append(("closein", flo, flo + CLOSEIN_OFFSETS[0], flo + CLOSEIN_OFFSETS[1], AMPLITUDE, CLOSEIN_SETTLE,
                     2 * CLOSEIN_WINDOW, CLOSEIN_WINDOW))
    for pin in INTERCEPT_PIN_DBM:
        runs.append(("intercept", FLO, F1, F2, source_amplitude(pin), settle, written, WINDOW))

    # longest runs first, so that no long run starts last
    runs.sort(key=lambda run: -(run[5] + run[6]) * run[1])

    def one(index_run):
        index, (kind, flo, f1, f2, amplitude, settle, written, window) = index_run
        path = run_model(binary, coefficients_path, folder / f"{kind}_{index}.dat", flo, f1, f2, amplitude, settle, written)
        level = source_level(amplitude)
        if kind == "closein":
            figures = closein(path, f1, f2, flo, window, level)
        elif kind == "band":
            figures = model_twotone_record(path, f1, f2, flo, window, level)
        else:
            return kind, flo, intercept_levels(path, f1, f2, flo, window, level)
        path.unlink()
        return kind, flo, figures

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, enumerate(runs)))

    lines = {"band": [], "closein": [], "intercept": []}
    for kind, flo, figures in done:
        if kind == "intercept":
            pin, fundamental, product = figures
            lines[kind].append(f"{corner},{pin:.2f},{fundamental:.3f},{product:.3f}")
        else:
            lines[kind].append(f"{corner},{flo / 1e6:g},{figures['piip3_dbm']:.3f},{figures['gc_ms']:.3f},{figures['im3_dbc']:.2f}")
    for kind, rows in lines.items():
        (folder / f"{kind}.csv").write_text("\n".join(rows) + "\n")

    band = [figures for kind, _, figures in done if kind == "band"]
    close = [figures for kind, _, figures in done if kind == "closein"]
    return {"band_piip3_min_dbm": min(f["piip3_dbm"] for f in band),
            "band_gc_min_ms": min(f["gc_ms"] for f in band),
            "closein_piip3_min_dbm": min(f["piip3_dbm"] for f in close)}


def model_twotone_record(record_path, f1, f2, flo, window, pin_dbm):
    try:
        return measure.twotone(measure.read_wrdata(record_path), f1, f2, flo, window, SOURCE_RESISTANCE, pin_dbm)
    except measure.MeasureError as error:
        raise BenchError(f"model: {error}") from None


def closein_point(environment, flo):
    folder = environment["dir"]
    result = coefficients(environment)
    coefficients_path = folder / "coefficients.txt"
    write_coefficients(result, coefficients_path)
    binary = compile_model(folder)
    f1, f2 = flo + CLOSEIN_OFFSETS[0], flo + CLOSEIN_OFFSETS[1]
    path = run_model(binary, coefficients_path, folder / "closein.dat", flo, f1, f2, AMPLITUDE, CLOSEIN_SETTLE,
                     2 * CLOSEIN_WINDOW)
    figures = closein(path, f1, f2, flo, CLOSEIN_WINDOW, source_level(AMPLITUDE))
    return {"piip3_model_dbm": figures["piip3_dbm"], "gc_model_ms": figures["gc_ms"], "im3_model_dbc": figures["im3_dbc"]}


def printed_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no run output {path}")
    return printed_values(str(path), path.read_text(), names)


def closein_check(transistors_log, model_log, output, corner, flo, source="an unnamed commit"):
    """The close-in point on the transistors beside the model, as one committed record."""
    transistors = printed_figures(transistors_log, ["piip3_dbm", "gc_ms", "im3_dbc"])
    model = printed_figures(model_log, ["piip3_model_dbm", "gc_model_ms", "im3_model_dbc"])
    error = agreement_error(model["piip3_model_dbm"], transistors["piip3_dbm"])
    text = (f"# written by make closein-check (model/bench.py check) at {source}, close-in PIIP3 of the real-number\n"
            "# model beside the transistors with the extracted core, tones 0.5 and 0.7 MHz above the LO\n"
            "corner,flo_mhz,piip3_transistors_dbm,piip3_model_dbm,piip3_error_db,gc_transistors_ms,gc_model_ms\n"
            f"{corner},{flo / 1e6:g},{transistors['piip3_dbm']:.3f},{model['piip3_model_dbm']:.3f},{error:.3f},"
            f"{transistors['gc_ms']:.3f},{model['gc_model_ms']:.3f}\n")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return error


RECORD_HEADERS = {
    "band": ("piip3_band.csv", "corner,flo_mhz,piip3_dbm,gc_ms,im3_dbc"),
    "closein": ("closein.csv", "corner,flo_mhz,piip3_dbm,gc_ms,im3_dbc"),
    "intercept": ("intercept.csv", "corner,pin_dbm,fundamental_db_ma,im3_db_ma"),
}
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot"]


def collect(runs, output, source="an unnamed commit"):
    """Joins the corners' records of `make records` into the committed records. The intercept
    record keeps the corner whose PIIP3 at 900 MHz is lowest."""
    rows = {kind: {} for kind in RECORD_HEADERS}
    for corner in CORNERS:
        for kind in RECORD_HEADERS:
            path = Path(runs) / corner / "spec" / "records" / corner / f"{kind}.csv"
            if not path.is_file():
                raise BenchError(f"no {kind} record for {corner}: {path}")
            lines = [line for line in path.read_text().splitlines() if line.strip()]
            if not lines or any(not line.startswith(f"{corner},") for line in lines):
                raise BenchError(f"{path}: garbled record")
            rows[kind][corner] = lines
    at_900 = {corner: float(next(line for line in rows["band"][corner] if line.split(",")[1] == "900").split(",")[2])
              for corner in CORNERS}
    worst = min(at_900, key=at_900.get)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for kind, (name, header) in RECORD_HEADERS.items():
        corners = [worst] if kind == "intercept" else CORNERS
        body = [line for corner in corners for line in rows[kind][corner]]
        text = (f"# written by make records (model/bench.py collect) at {source}, real-number model, do not edit"
                f"{misses(kind, body)}\n")
        (output / name).write_text(text + f"{header}\n" + "\n".join(body) + "\n")
    return worst


def misses(kind, lines):
    """The record's points below 0 dBm, said in its comment line."""
    if kind == "intercept":
        return ""
    low = [line.split(",") for line in lines if float(line.split(",")[2]) < 0]
    if not low:
        return "; PIIP3 meets 0 dBm at every LO frequency and corner"
    points = ", ".join(f"{corner} {flo} MHz ({float(piip3):.1f} dBm)" for corner, flo, piip3, *_ in low)
    return f"; PIIP3 misses 0 dBm at {points}"


def main(argv=None):
    top = argparse.ArgumentParser(prog="bench.py", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("agreement", help="model against the transistors at 880 and 920 MHz (the model bench)")
    commands.add_parser("coefficients", help="block runs and coefficients only, with the network figures")
    command = commands.add_parser("records", help="PIIP3 across the band, close in and against input power")
    command.add_argument("--jobs", type=int, default=1)
    command = commands.add_parser("closein", help="the model's close-in PIIP3 at one LO frequency")
    command.add_argument("--flo", type=float, default=300e6)
    command = commands.add_parser("check", help="record the close-in point of the transistors beside the model's")
    command.add_argument("transistors")
    command.add_argument("model")
    command.add_argument("output")
    command.add_argument("--corner", default="tt")
    command.add_argument("--flo", type=float, default=300e6)
    command.add_argument("--source", default="an unnamed commit")
    command = commands.add_parser("collect", help="join the corners' records into the committed ones")
    command.add_argument("runs")
    command.add_argument("output")
    command.add_argument("--source", default="an unnamed commit")
    arguments = top.parse_args(argv)
    if arguments.command == "check":
        try:
            error = closein_check(arguments.transistors, arguments.model, arguments.output, arguments.corner, arguments.flo,
                                  arguments.source)
        except (BenchError, OSError) as failure:
            print(f"model: {failure}", file=sys.stderr)
            return 1
        print(f"close-in PIIP3 of the model against the transistors: {error:.2f} dB, recorded in {arguments.output}")
        return 0
    if arguments.command == "collect":
        try:
            worst = collect(arguments.runs, arguments.output, arguments.source)
        except (BenchError, OSError, ValueError, StopIteration) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(f"records written to {arguments.output}, intercept at {worst}")
        return 0
    try:
        environment = signoff_environment()
        if arguments.command == "agreement":
            figures = agreement(environment)
        elif arguments.command == "records":
            figures = records(environment, arguments.jobs)
        elif arguments.command == "closein":
            figures = closein_point(environment, arguments.flo)
        else:
            result = coefficients(environment)
            write_coefficients(result, environment["dir"] / "coefficients.txt")
            figures = network_figures(result)
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

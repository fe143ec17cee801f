#!/usr/bin/env python3
"""Fold check: seeded noise sources in a running-LO transient against the fold of .noise (make noise-fold-check)."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from bench import BenchError, run_deck, signoff_environment  # noqa: E402

FLO = 900e6
STEP = 4e-12
SETTLE = 0.5e-6
RECORD = 4e-6

# The sources hold noise up to CUTOFF, between the 7th harmonic's sidebands and the 9th's, so the
# transient folds exactly the harmonics that the bench folds. Their samples are SAMPLE apart, and
# the roll-off of the linear interpolant between them (0.45 dB at 6.3 GHz) is divided out of each
# sample's spectrum.
SAMPLE = 20e-12
CUTOFF = 7.2e9

# Baseband bins averaged, 401 of the 4 us record's 250 kHz bins, for a spread of 0.22 dB.
BAND = (5e6, 105e6)

# The agreement needed between the transient and the fold, stated before the check was run.
AGREEMENT_DB = 0.5

# degeneration resistors Rp and Rn of each half-slice, both halves
SLICE = "lnta_slice"
GROUP = ("xrp", "xrn")
TAIL_HARMONICS = tuple(range(1, 40, 2))

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

CIRCUIT = """\
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
"""

SOURCES = """\
vdd VDD 0 {vdd}
iref VDD IREF 50u

* no RF signal, the source resistors alone
rsp RFP 0 50
rsn RFN 0 50

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta
"""

PARTS_DECK = f"""\
* fold check: .noise at the LO's odd harmonics with phase 0 parked, and the group's resistance
{CIRCUIT}.include $ROOT/benches/lo_park.inc

{SOURCES}
* differential current probe at the next stage's nodes, the input of the noise analysis
iprobe BBINL BBIPL dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let rp = (v(xdut.xloops.xcore.xsa0a.tp) - v(xdut.spa)) / @r.xdut.xloops.xcore.xsa0a.xrp.rbody[i]
let rn = (v(xdut.sna) - v(xdut.xloops.xcore.xsa0a.tn)) / @r.xdut.xloops.xcore.xsa0a.xrn.rbody[i]
echo rp_ohm = $&rp
echo rn_ohm = $&rn
noise v(bbipl, bbinl) iprobe lin {len(TAIL_HARMONICS)} {FLO * TAIL_HARMONICS[0]:.6g} {FLO * TAIL_HARMONICS[-1]:.6g} 1
setplot noise1
wrdata noise_parts.dat all
.endc
.end
"""

TRANSIENT_DECK = f"""\
* fold check: the LO running without breakpoints, seeded noise sources in series with the group
{CIRCUIT}.param flo={FLO:.6g}
.include $ROOT/benches/lo_smooth.inc

{SOURCES}
.control
save i(vsip) i(vsin) i(vsqp) i(vsqn)
tran {STEP:.6g} $stop $start {STEP:.6g}
set wr_singlescale
set wr_vecnames
let ii = i(vsip) - i(vsin)
let iq = i(vsqp) - i(vsqn)
wrdata noise_tran.dat ii iq
.endc
.end
"""


class CheckError(Exception):
    pass


# noise sources

def thermal_density(resistance, temp_c):
    if not (resistance > 0 and math.isfinite(resistance)):
        raise CheckError(f"resistance {resistance} ohm is not positive")
    if not temp_c > -KELVIN:
        raise CheckError(f"temperature {temp_c} C is below absolute zero")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def source_samples(density, count, sample, cutoff, rng):
    """Samples `sample` apart whose linear interpolant has the one-sided density `density`
    (V^2/Hz) from DC to cutoff and none above it."""
    if count < 4 or not (0 < cutoff < 0.5 / sample):
        raise CheckError(f"{count} samples {sample:g} s apart cannot carry noise up to {cutoff:g} Hz")
    frequency = np.fft.rfftfreq(count, sample)
    inside = (frequency > 0) & (frequency <= cutoff)
    rolloff = np.sinc(frequency[inside] * sample) ** 4
    # each bin's phasor a + jb, with E|a + jb|^2 / 2 = density / record per bin
    sigma = np.sqrt(density / (count * sample) / rolloff)
    spectrum = np.zeros(len(frequency), complex)
    spectrum[inside] = sigma * (rng.standard_normal(inside.sum()) + 1j * rng.standard_normal(inside.sum()))
    return np.fft.irfft(spectrum * count / 2, n=count)


def write_source(path, sample, columns):
    time = np.arange(len(columns[0])) * sample
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.9e")


# netlist copy

def slice_block(text):
    match = re.search(rf"^\.subckt\s+{SLICE}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise CheckError(f"no '.subckt {SLICE}' in the netlist, which must be the schematic (--schematic)")
    return match


def noisy_slice(block, instance, source_file):
    """A copy of the slice for one instance, with a noise source in series with each resistor of the group."""
    lines = block.splitlines()
    name_line = lines[0].split()
    name_line[1] = f"{SLICE}_{instance}"
    out = [" ".join(name_line)]
    nodes = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in GROUP:
            if len(words) < 4:
                raise CheckError(f"'{line}' is not a resistor with two terminals and a body")
            inserted = f"noise_{words[0].lower()}"
            nodes += [inserted, words[2]]
            words[2] = inserted
            line = " ".join(words)
        out.append(line)
    found = len(nodes) // 2
    if found != len(GROUP):
        raise CheckError(f"'.subckt {SLICE}' holds {found} of the resistors {', '.join(GROUP)}")
    ports = " ".join(nodes)
    amplitudes = " ".join("0" for _ in GROUP)
    scales = " ".join("1" for _ in GROUP)
    out[-1] = f".ends {SLICE}_{instance}"
    out.insert(-1, f"anoise %vd([{ports}]) noise_source")
    out.insert(-1, f".model noise_source filesource (file=\"{source_file}\" amploffset=[{amplitudes}] "
                   f"amplscale=[{scales}] timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    return "\n".join(out) + "\n"


def noisy_netlist(text):
    """The netlist with every instance of the slice given a copy of its own, and the instances in
    order, so that each copy reads a source file of its own."""
    match = slice_block(text)
    instances = re.findall(rf"^(x\S+)\s.*\s{SLICE}\s*$", text, re.M | re.I)
    if not instances:
        raise CheckError(f"no instance of {SLICE} in the netlist")
    if len(set(name.lower() for name in instances)) != len(instances):
        raise CheckError(f"an instance name of {SLICE} appears twice")
    copies = "".join(noisy_slice(match.group(0).rstrip("\n"), name.lower(), f"noise_{name.lower()}.txt")
                     for name in instances)
    body = text[:match.end()] + copies + text[match.end():]

    def rename(line):
        return re.sub(rf"\s{SLICE}\s*$", lambda hit: f" {SLICE}_{line.split()[0].lower()}", line, flags=re.I)

    body = "\n".join(rename(line) if re.match(rf"^x\S+\s.*\s{SLICE}\s*$", line, re.I) else line for line in body.split("\n"))
    return body, [name.lower() for name in instances]


# measurement

def group_names(record):
    """Totals of the group's resistors under the core."""
    names = [name for name in measure.device_totals(record, "xcore")
             if any(part in name.split(".") for part in GROUP)]
    if not names:
        raise CheckError(f"{record.path}: no noise source of {', '.join(GROUP)} under xcore")
    return names


def fold_of(record, names, harmonics):
    rows = measure.harmonic_rows(record, FLO, TAIL_HARMONICS)
    densities = measure.probe_densities(record, names, {harmonic: rows[harmonic] for harmonic in harmonics})
    return measure.fold(densities), densities


def band_density(time, values, start, window, band, flo):
    """Mean one-sided density of a record over the whole bins of a band (A^2/Hz), from the
    coefficients of the record's interpolant over a window of whole LO periods."""
    periods = flo * window
    if abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"window {window:g} s is not a whole number of LO periods")
    if time[0] > start + 1e-6 * window or time[-1] < (start + window) * (1 - 1e-9):
        raise measure.MeasureError(f"record spans {time[0]:g} to {time[-1]:g} s, short of the window "
                                   f"{start:g} to {start + window:g} s")
    low, high = math.ceil(band[0] * window), math.floor(band[1] * window)
    if not 0 < low <= high or high >= periods / 2:
        raise measure.MeasureError(f"band {band[0]:g} to {band[1]:g} Hz holds no bin below half the LO")
    offset, cut_values = measure.cut(time, values, start, start + window)
    coefficients = measure.line_coefficients(offset, cut_values, window, range(low, high + 1))
    return 2 * window * np.mean([abs(value) ** 2 for value in coefficients.values()]), high - low + 1


# the check, run by signoff

def signoff_seed(header):
    """The run's seed: SIGNOFF_SEED for a mismatch sample, else the seed option of the corner's header."""
    given = os.environ.get("SIGNOFF_SEED", "")
    if given:
        text, where = given, "SIGNOFF_SEED"
    else:
        match = re.search(r"^\.options?\b.*\bseed\s*=\s*(\S+)", Path(header).read_text(), re.M | re.I)
        if not match:
            raise CheckError(f"{header}: no seed option and SIGNOFF_SEED is not set")
        text, where = match.group(1), header
    try:
        return int(text)
    except ValueError:
        raise CheckError(f"{where}: seed '{text}' is not a whole number") from None


def logged_value(log, name, folder):
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CheckError(f"{folder}: no number '{name} = ' in the log")
    return value


def run(arguments):
    environment = signoff_environment()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = signoff_seed(environment["header"])

    # fold of the group, and the whole IP's to the 39th harmonic
    folder, log = run_deck(environment, "parts", PARTS_DECK)
    resistances = [logged_value(log, f"{name}_ohm", folder) for name in ("rp", "rn")]
    if abs(resistances[0] - resistances[1]) > 1e-6 * resistances[0]:
        raise CheckError(f"Rp and Rn differ ({resistances[0]:.6g} and {resistances[1]:.6g} ohm)")
    parts = measure.read_wrdata(folder / "noise_parts.dat")
    group = group_names(parts)
    fold7, densities = fold_of(parts, group, measure.FOLD_HARMONICS)
    ip = measure.device_totals(parts, "xdut")
    ip7, _ = fold_of(parts, ip, measure.FOLD_HARMONICS)
    ip39, _ = fold_of(parts, ip, TAIL_HARMONICS)

    # seeded sources and the netlist that carries them
    density = thermal_density(resistances[0], temp_c)
    stop = SETTLE + arguments.record
    count = math.ceil(stop / SAMPLE) + 8
    noisy, instances = noisy_netlist(environment["netlist"].read_text())
    transient = environment["dir"] / "transient"
    transient.mkdir(parents=True, exist_ok=True)
    scale = 0.0 if arguments.silent else 1.0
    for index, instance in enumerate(instances):
        rng = np.random.default_rng([seed, index])
        columns = [scale * source_samples(density, count, SAMPLE, CUTOFF, rng) for _ in GROUP]
        write_source(transient / f"noise_{instance}.txt", SAMPLE, columns)
    netlist = environment["dir"] / "noisy_netlist.spice"
    netlist.write_text(noisy)

    folder, _ = run_deck({**environment, "netlist": netlist}, "transient", TRANSIENT_DECK,
                         {"stop": stop, "start": SETTLE - 10 * STEP})
    record = measure.read_wrdata(folder / "noise_tran.dat")
    time = record.real("time")
    ii, bins = band_density(time, record.real("ii"), SETTLE, arguments.record, BAND, FLO)
    iq, _ = band_density(time, record.real("iq"), SETTLE, arguments.record, BAND, FLO)

    figures = {
        "resistance_ohm": resistances[0],
        "temp_c": temp_c,
        "sources": len(instances) * len(GROUP),
        "source_nv": 1e9 * math.sqrt(density) * scale,
        **{f"group_h{harmonic}_pa": 1e12 * math.sqrt(value) for harmonic, value in densities.items()},
        "fold_pa": 1e12 * math.sqrt(fold7),
        "transient_i_pa": 1e12 * math.sqrt(ii),
        "transient_q_pa": 1e12 * math.sqrt(iq),
        "bins": bins,
        "spread_db": 10 / math.log(10) / math.sqrt(bins),
        "ip_tail_db": 10 * math.log10(ip39 / ip7),
    }
    if not arguments.silent:
        figures["difference_db"] = 10 * math.log10(ii / fold7)
    return figures


# the record

def printed(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if not match:
            raise CheckError(f"{path}: no '{name} = ' line")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise CheckError(f"{path}: '{name}' is '{match.group(1)}', not a number") from None
        if not math.isfinite(values[name]):
            raise CheckError(f"{path}: '{name}' is not finite")
    return values


RECORDED = ["resistance_ohm", "temp_c", "sources", "source_nv", "group_h1_pa", "group_h3_pa", "group_h5_pa",
            "group_h7_pa", "fold_pa", "transient_i_pa", "transient_q_pa", "bins", "spread_db", "ip_tail_db",
            "difference_db"]


def record(check_log, conv_log, output, command, source):
    figures = printed(check_log, RECORDED)
    gc = printed(conv_log, ["gc_ms"])["gc_ms"]
    if not gc > 0:
        raise CheckError(f"{conv_log}: gc_ms {gc} is not positive")
    agrees = abs(figures["difference_db"]) <= AGREEMENT_DB
    fold_nv = figures["fold_pa"] / gc
    transient_nv = figures["transient_i_pa"] / gc
    rows = [
        ("corner", "tt", ""),
        ("temperature", f"{figures['temp_c']:g}", "C"),
        ("group", "Rp and Rn of every half-slice in both halves", ""),
        ("sources", f"{figures['sources']:g}", ""),
        ("resistance", f"{figures['resistance_ohm']:.6g}", "ohm"),
        ("source density", f"{figures['source_nv']:.6g}", "nV/rtHz"),
        ("conversion gc", f"{gc:.6g}", "mS"),
        *[(f"group current at {harmonic} x LO", f"{figures[f'group_h{harmonic}_pa']:.6g}", "pA/rtHz")
          for harmonic in measure.FOLD_HARMONICS],
        ("fold of the differential I current", f"{figures['fold_pa']:.6g}", "pA/rtHz"),
        ("transient of the differential I current", f"{figures['transient_i_pa']:.6g}", "pA/rtHz"),
        ("transient of the differential Q current", f"{figures['transient_q_pa']:.6g}", "pA/rtHz"),
        ("fold at the pins", f"{fold_nv:.6g}", "nV/rtHz"),
        ("transient at the pins", f"{transient_nv:.6g}", "nV/rtHz"),
        ("bins averaged", f"{figures['bins']:g}", ""),
        ("spread of the mean (one sigma)", f"{figures['spread_db']:.3g}", "dB"),
        ("transient against fold", f"{figures['difference_db']:+.3f}", "dB"),
        ("agreement needed", f"+-{AGREEMENT_DB:g}", "dB"),
        ("agrees", "yes" if agrees else "no", ""),
        ("IP fold to the 39th harmonic against the 7th", f"{figures['ip_tail_db']:+.3f}", "dB"),
    ]
    header = (f"# written by {command} (benches/noise_fold_check.py) at {source}; schematic views at tt. A seeded source of "
              f"4kTR in series with each resistor of the group, band-limited to {CUTOFF / 1e9:g} GHz, drives the whole "
              f"circuit with the LO running and no RF signal; the differential I current's density over "
              f"{BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz of a {RECORD * 1e6:g} us record after {SETTLE * 1e6:g} us, "
              f"at {STEP * 1e12:g} ps, is compared with the fold of the group's .noise at 1, 3, 5 and 7 x LO with phase 0 "
              f"parked. Agreement needed: within +-{AGREEMENT_DB:g} dB.\n")
    if any("," in field for row in rows for field in row):
        raise CheckError("a field of the record holds a comma")
    text = header + "quantity,value,unit\n" + "".join(f"{name},{value},{unit}\n" for name, value, unit in rows)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return agrees


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_fold_check.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="the check at one corner, run by signoff")
    command.add_argument("--silent", action="store_true", help="every source at zero, for the floor of the transient")
    command.add_argument("--record", type=measure.positive, default=RECORD, help="length of the record, s")
    command = commands.add_parser("record", help="the record from the check's and conv's printed figures")
    command.add_argument("check_log")
    command.add_argument("conv_log")
    command.add_argument("output")
    command.add_argument("--command", required=True, help="the command that made the runs")
    command.add_argument("--source", default="an unnamed commit")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            for name, value in run(arguments).items():
                print(f"{name} = {value:.6g}")
            return 0
        agrees = record(arguments.check_log, arguments.conv_log, arguments.output, arguments.command, arguments.source)
        print(f"noise fold check {'agrees' if agrees else 'does not agree'}, see {arguments.output}")
        return 0
    except (CheckError, BenchError, measure.MeasureError) as error:
        print(f"noise_fold_check.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

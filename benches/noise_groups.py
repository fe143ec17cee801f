#!/usr/bin/env python3
"""The IP's folded running-mixer noise by device group, from one conv run's noise record and netlists."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

GROUPS = ("input_nmos", "input_pmos", "tails", "rn_rp", "lownoise_switches", "pass_device", "error_amplifier",
          "bias_divider", "input_resistors", "input_switches", "mixer_switches", "wiring", "mode_drives")

# top-level blocks of tarpon_lnta_loops and tarpon_lnta, apart from the core
BLOCK_GROUPS = {"xmixer": "mixer_switches", "xbias": "bias_divider", "xdiv": "bias_divider",
                "xwmpa": "wiring", "xwmpb": "wiring", "xwmp": "wiring", "xwvbn": "wiring", "xwvbp": "wiring"}
MODE_DRIVE = re.compile(r"xi(lin|lnb|w[01]b?|t[0-2]b?)$")

BATTERY_NODES = {"SPA", "SNA", "SPB", "SNB"}
SENSED_NODES = {"SP", "SN"}


class GroupError(Exception):
    pass


# netlists

def read_subcircuits(path):
    """Each subcircuit of a SPICE file: its ports and its instances as (name, nets, model)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GroupError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = {"ports": [word.upper() for word in words[2:] if "=" not in word], "instances": {}}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmr":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise GroupError(f"{path}: unparsed instance '{line}'")
            subcircuits[current]["instances"][keyword] = ([net.upper() for net in plain[:-1]], plain[-1].lower())
    if "lnta_core" not in subcircuits:
        raise GroupError(f"{path}: no lnta_core subcircuit")
    return subcircuits


def core_device(subcircuits, path):
    """The kit device that an instance path under xcore names, with its nets as lnta_core sees them."""
    cell = "lnta_core"
    mapping = {port: port for port in subcircuits[cell]["ports"]}
    prefix = ""
    for name in path:
        instances = subcircuits[cell]["instances"]
        if name not in instances:
            raise GroupError(f"no instance {name} in {cell}")
        nets, model = instances[name]
        local = [mapping.get(net, prefix + net) for net in nets]
        if model.startswith("sky130_fd_pr__"):
            return model, local
        if model not in subcircuits:
            raise GroupError(f"{cell}.{name} is a {model}, which the netlists do not hold")
        ports = subcircuits[model]["ports"]
        if len(ports) != len(local):
            raise GroupError(f"{cell}.{name} gives {len(local)} nets to the {len(ports)} ports of {model}")
        mapping = dict(zip(ports, local))
        prefix += name + "/"
        cell = model
    raise GroupError(f"xcore.{'.'.join(path)} ends above a kit device")


def core_group(model, nets):
    if "res_high_po" in model:
        ends = set(nets[:2])
        if ends & BATTERY_NODES and not ends & SENSED_NODES:
            return "rn_rp"
        return "error_amplifier"
    if "fet" not in model:
        raise GroupError(f"core device {model} is neither a transistor nor a resistor")
    drain, gate, source = nets[:3]
    if gate.startswith("GN"):
        return "input_nmos"
    if gate.startswith("GP"):
        return "input_pmos"
    if gate in ("LNN", "LNP"):
        return "lownoise_switches"
    if gate == "MPGATE":
        return "pass_device"
    if model.endswith("pfet_01v8") and "VDD" in (drain, source) and gate in ("VSS", "ENP1", "ENP2"):
        return "tails"
    if model.endswith("nfet_01v8") and "VSS" in (drain, source) and gate in ("VDD", "ENN1", "ENN2"):
        return "tails"
    return "error_amplifier"


# noise record

def device_path(name):
    """Instance path of a noise total (onoise.m.xdut.xloops.xcore.xm12.msky130..., onoise_r.xdut....rbody)."""
    match = re.match(r"onoise(?:\.m|_r)\.(.+)$", name)
    if not match:
        raise GroupError(f"'{name}' is not a device's noise")
    words = match.group(1).split(".")
    if words[-1].startswith("m") and "sky130" in words[-1]:
        words = words[:-1]
    elif words[-1] in ("rbody", "rhead"):
        words = words[:-1]
    return words


def group_of(name, subcircuits):
    words = device_path(name)
    if words[:1] != ["xdut"]:
        raise GroupError(f"{name} is not under xdut")
    words = words[1:]
    if words[:1] == ["xloops"]:
        words = words[1:]
    if not words:
        raise GroupError(f"{name} names no block")
    block = words[0]
    if block == "xcore":
        return core_group(*core_device(subcircuits, words[1:]))
    if block == "xinput":
        return "input_resistors" if name.startswith("onoise_r.") else "input_switches"
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block]
    if MODE_DRIVE.match(block):
        return "mode_drives"
    raise GroupError(f"{name} belongs to no group")


def groups(record, subcircuits, flo, gc, part="xdut", harmonics=measure.FOLD_HARMONICS):
    """Each group's folded noise (nV/rtHz at the pins) and its share of the IP's folded power (%)."""
    if not (gc > 0 and math.isfinite(gc)):
        raise GroupError(f"conversion transconductance {gc} S is not positive")
    rows = measure.harmonic_rows(record, flo, harmonics)
    names = measure.device_totals(record, part)
    if not names:
        raise GroupError(f"{record.path}: no noise source matches '{part}'")
    members = {group: [] for group in GROUPS}
    for name in names:
        members[group_of(name, subcircuits)].append(name)

    folded = {group: measure.fold(measure.probe_densities(record, devices, rows)) if devices else 0.0
              for group, devices in members.items()}
    total = measure.fold(measure.probe_densities(record, names, rows))
    if not total > 0:
        raise GroupError(f"{record.path}: the IP folds no noise")
    results = {"vn_ip_nv": 1e9 * math.sqrt(total) / gc}
    for group in GROUPS:
        results[f"share_{group}_pct"] = 100 * folded[group] / total
        results[f"vn_{group}_nv"] = 1e9 * math.sqrt(folded[group]) / gc
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("noise", help="the run's noise_fold.dat")
    parser.add_argument("--cells", required=True, help="the run's cells.spice")
    parser.add_argument("--gc-ms", type=float, required=True, help="the same run's gc_ms")
    parser.add_argument("--flo", type=float, default=900e6)
    arguments = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(arguments.cells)
        results = groups(measure.read_wrdata(arguments.noise), subcircuits, arguments.flo, 1e-3 * arguments.gc_ms)
    except (GroupError, measure.MeasureError) as error:
        print(f"noise_groups.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wiring resistance of the drawn mixer from each output to each baseband pin, from Magic's RC extraction.

For each switch, the resistance from its output port to the output terminals of all its fingers
joined, and from the baseband terminals of all its fingers joined to its baseband port, found by
nodal analysis of the extracted resistor network of each net. The switch's own channel is left
out, so the sum is the wiring in series with it."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from battery_wiring import WiringError, net_of, read_netlist, resistance  # noqa: E402

MOS_MODEL = re.compile(r"^sky130_fd_pr__nfet_\w+$")

# switch: LO, output, baseband pin, as in cells/mixer_4ph.spice
SWITCHES = {
    "0A": ("LO0", "OUTA", "BBIP"),
    "0B": ("LO0", "OUTB", "BBIN"),
    "1A": ("LO1", "OUTA", "BBQP"),
    "1B": ("LO1", "OUTB", "BBQN"),
    "2A": ("LO2", "OUTA", "BBIN"),
    "2B": ("LO2", "OUTB", "BBIP"),
    "3A": ("LO3", "OUTA", "BBQN"),
    "3B": ("LO3", "OUTB", "BBQP"),
}

FIELDS = ["switch", "lo", "output", "pin", "fingers", "out_ohm", "pin_ohm", "total_ohm"]


def fingers(devices, where):
    """Each switch's output and pin terminal nodes, from its MOS fingers in either orientation."""
    by_nets = {(lo, out, pin): name for name, (lo, out, pin) in SWITCHES.items()}
    found = {name: {"out": set(), "pin": set(), "count": 0} for name in SWITCHES}
    for model, nodes, _ in devices:
        if not MOS_MODEL.match(model):
            continue
        if len(nodes) < 4:
            raise WiringError(f"{where}: {model} with {len(nodes)} terminals")
        first, gate, second = nodes[0], nodes[1], nodes[2]
        nets = (net_of(gate), net_of(first), net_of(second))
        if nets in by_nets:
            out, pin = first, second
        elif (nets[0], nets[2], nets[1]) in by_nets:
            out, pin = second, first
        else:
            raise WiringError(f"{where}: a finger on {nets[0]} between {nets[1]} and {nets[2]} is no switch of "
                              f"the mixer")
        item = found[by_nets[(net_of(gate), net_of(out), net_of(pin))]]
        item["out"].add(out)
        item["pin"].add(pin)
        item["count"] += 1
    for name, item in found.items():
        if item["count"] == 0:
            lo, out, pin = SWITCHES[name]
            raise WiringError(f"{where}: switch {name} has no finger on {lo} between {out} and {pin}")
    return found


def port_resistance(wires, net, terminals, where):
    """Resistance from the port node to the terminals joined, each of which must reach the port."""
    network = wires.get(net, [])
    neighbours = {}
    for first, second, _ in network:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    if net not in neighbours:
        raise WiringError(f"{where}: the port {net} is not a node of its own wiring")
    reached, frontier = {net}, [net]
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    missing = sorted(set(terminals) - reached)
    if missing:
        raise WiringError(f"{where}: {missing[0]} is not joined to the port {net}")
    return resistance(network, {net}, terminals)


def measure(text, where):
    wires, devices = read_netlist(text, where)
    rows = []
    for name, item in fingers(devices, where).items():
        lo, out, pin = SWITCHES[name]
        out_ohm = port_resistance(wires, out, item["out"], where)
        pin_ohm = port_resistance(wires, pin, item["pin"], where)
        rows.append({"switch": name, "lo": lo, "output": out, "pin": pin, "fingers": item["count"],
                     "out_ohm": out_ohm, "pin_ohm": pin_ohm, "total_ohm": out_ohm + pin_ohm})
    return rows


def record(path, commit, command):
    rows = measure(Path(path).read_text(), path)
    out = io.StringIO()
    out.write(f"# layout/mixer_wiring.py, wire resistance from each output to each baseband pin through the "
              f"terminals of its switch, from Magic's RC extraction of the mixer at {commit}, made by {command}\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: f"{value:.3f}" if name.endswith("_ohm") else value for name, value in row.items()})
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's RC extraction of mixer_4ph")
    parser.add_argument("output", type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default="layout/mixer_wiring.py")
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.netlist, arguments.commit, arguments.command)
    except (OSError, WiringError) as error:
        print(f"mixer_wiring.py: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

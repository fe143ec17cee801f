#!/usr/bin/env python3
"""Extracted capacitance of the core's matched pairs of nets, from a capacitance-only extraction."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

PAIRS = [("OUTA", "OUTB"), ("SPA", "SPB"), ("SNA", "SNB")]
PAIRS += [(f"GNA{group}", f"GNB{group}") for group in range(3)]
PAIRS += [(f"GPA{group}", f"GPB{group}") for group in range(3)]
PAIRS += [("X", "Y")]

# Each half's nets, and the pairs of a net's coupling to one half against the other
HALF_NETS = {
    half: [f"{net}{half}" for net in ("OUT", "SP", "SN", "MPD")]
    + [f"G{side}{half}{group}" for side in "NP" for group in range(3)]
    for half in "AB"
}
TAPS = ("X", "Y")
GROUND_PAIRS = [("SPA", "SPB"), ("SNA", "SNB")]

# Drawn MIM capacitors count at the kit's typical area and perimeter figures.
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15

AIM_PCT = 2.0
FIELDS = ["pair", "first_fF", "second_fF", "difference_pct", "within_2pct"]
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?f?$", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MatchError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def mim_farads(words, where):
    sizes = {}
    for word in words:
        name, equals, value = word.partition("=")
        if equals and name.lower() in ("w", "l"):
            try:
                sizes[name.lower()] = float(value)
            except ValueError:
                raise MatchError(f"{where}: '{word}' is not a size in um") from None
    if set(sizes) != {"w", "l"}:
        raise MatchError(f"{where}: MIM capacitor without w and l")
    return MIM_AREA * sizes["w"] * sizes["l"] + MIM_PERIMETER * 2 * (sizes["w"] + sizes["l"])


def couplings(text, where):
    """Capacitance between each pair of nets, as extracted and as drawn MIM capacitors."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MatchError(f"{where}: no .subckt")
    extracted, drawn = {}, {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise MatchError(f"{where}:{number}: capacitor without a value")
            try:
                value = farads(words[3])
            except ValueError:
                raise MatchError(f"{where}:{number}: '{words[3]}' is not a capacitance") from None
            found = extracted
        elif words[0][0] in "Xx" and len(words) > 3 and MIM_MODEL.match(words[3]):
            value = mim_farads(words[4:], f"{where}:{number}")
            found = drawn
        else:
            continue
        key = frozenset(words[1:3])
        found[key] = found.get(key, 0.0) + value
    if not extracted:
        raise MatchError(f"{where}: no capacitor")
    return extracted, drawn


def totals(between):
    """Each net's summed capacitance, every coupling counted on both of its nets."""
    total = {}
    for nets, value in between.items():
        for net in nets:
            total[net] = total.get(net, 0.0) + value
    return total


def coupling(between, net, others):
    return sum(between.get(frozenset((net, other)), 0.0) for other in others)


def judged(name, a, b):
    a, b = a * 1e15, b * 1e15
    difference = 100.0 * abs(a - b) / ((a + b) / 2.0) if a + b > 0 else 0.0
    return {
        "pair": name, "first_fF": f"{a:.1f}", "second_fF": f"{b:.1f}",
        "difference_pct": f"{difference:.2f}", "within_2pct": "yes" if difference <= AIM_PCT else "no",
    }


def rows(extracted, drawn, where):
    """Totals of the matched pairs from the extraction, each tap's coupling to either half with
    its drawn feed-forward capacitor, and each battery net's capacitance to VSS."""
    found = []
    total = totals(extracted)
    for first, second in PAIRS:
        for net in (first, second):
            if net not in total:
                raise MatchError(f"{where}: no capacitance on {net}")
        found.append(judged(f"{first}/{second}", total[first], total[second]))

    every = {key: extracted.get(key, 0.0) + drawn.get(key, 0.0) for key in set(extracted) | set(drawn)}
    for tap in TAPS:
        for half, members in HALF_NETS.items():
            if not any(frozenset((tap, net)) in every for net in members):
                raise MatchError(f"{where}: no capacitance between {tap} and half {half}")
        found.append(judged(f"{tap}-A/{tap}-B", coupling(every, tap, HALF_NETS["A"]),
                            coupling(every, tap, HALF_NETS["B"])))

    for first, second in GROUND_PAIRS:
        for net in (first, second):
            if frozenset((net, "VSS")) not in extracted:
                raise MatchError(f"{where}: no capacitance between {net} and VSS")
        found.append(judged(f"{first}-VSS/{second}-VSS", extracted[frozenset((first, "VSS"))],
                            extracted[frozenset((second, "VSS"))]))
    return found


def record(path, commit, command):
    text = Path(path).read_text()
    out = io.StringIO()
    out.write(f"# layout/matched_nets.py, total extracted capacitance of matched nets in {path}, "
              f"layout at {commit}, made by {command}; X-A is X's coupling to every net of half A with its "
              f"feed-forward capacitor at {MIM_AREA * 1e15:g} fF/um2 and {MIM_PERIMETER * 1e15:g} fF/um, "
              f"SPA-VSS the capacitance between SPA and VSS alone; difference is against the pair's mean\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows(*couplings(text, path), path):
        writer.writerow(row)
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default="layout/matched_nets.py")
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.extracted, arguments.commit, arguments.command)
    except (OSError, MatchError) as error:
        print(f"matched_nets.py: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

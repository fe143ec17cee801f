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


def totals(text, where):
    """Each net's summed capacitance, every coupling capacitor counted on both of its nets."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MatchError(f"{where}: no .subckt")
    total = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise MatchError(f"{where}:{number}: capacitor without a value")
        try:
            value = farads(words[3])
        except ValueError:
            raise MatchError(f"{where}:{number}: '{words[3]}' is not a capacitance") from None
        for net in set(words[1:3]):
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise MatchError(f"{where}: no capacitor")
    return total


def rows(total, where):
    found = []
    for first, second in PAIRS:
        for net in (first, second):
            if net not in total:
                raise MatchError(f"{where}: no capacitance on {net}")
        a, b = total[first] * 1e15, total[second] * 1e15
        difference = 100.0 * abs(a - b) / ((a + b) / 2.0) if a + b > 0 else 0.0
        found.append({
            "pair": f"{first}/{second}", "first_fF": f"{a:.1f}", "second_fF": f"{b:.1f}",
            "difference_pct": f"{difference:.2f}", "within_2pct": "yes" if difference <= AIM_PCT else "no",
        })
    return found


def record(path, commit, command):
    text = Path(path).read_text()
    out = io.StringIO()
    out.write(f"# layout/matched_nets.py, total extracted capacitance of matched nets in {path}, "
              f"layout at {commit}, made by {command}; difference is against the pair's mean\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows(totals(text, path), path):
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

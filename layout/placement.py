#!/usr/bin/env python3
"""Common-centroid check of the core's half-slice array at every width code."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HALVES = ("A", "B")
GROUPS = (0, 1, 2)
SLICE_LABELS = {f"{half}{group}" for half in HALVES for group in GROUPS}
DUMMY = "dummy"

# Group 0 tails are tied on. W0 drives ENP1 and ENN1 (group 1) and W1 drives ENP2 and ENN2
# (group 2), through the top level's buffers.
CODES = {"00": (0,), "01": (0, 1), "10": (0, 2), "11": (0, 1, 2)}

# The draw script snaps to 5 nm, so a true common centroid is exact to rounding.
TOLERANCE_UM = 0.01


class PlacementError(Exception):
    pass


@dataclass
class Place:
    name: str
    half: str
    group: int
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2.0, (self.y1 + self.y2) / 2.0


def place_line(path, number, line):
    """Name, label and box of one line of a places listing."""
    words = line.split()
    if len(words) != 6:
        raise PlacementError(f"{path}:{number}: {len(words)} fields where name, label, x1, y1, x2 and y2 are "
                             f"needed: '{line}'")
    name, label = words[:2]
    try:
        x1, y1, x2, y2 = (float(word) for word in words[2:])
    except ValueError:
        raise PlacementError(f"{path}:{number}: coordinates are not numbers: '{line}'") from None
    if not all(math.isfinite(value) for value in (x1, y1, x2, y2)) or not (x2 > x1 and y2 > y1):
        raise PlacementError(f"{path}:{number}: {name} is not a box with x2 > x1 and y2 > y1: '{line}'")
    return name, label, x1, y1, x2, y2


def read_places(path):
    """Half-slices of a places file. Dummies and the named regions after the cells are read and
    checked for form, then left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlacementError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise PlacementError(f"{path}: empty")

    places = []
    names = set()
    in_regions = False
    for number, line in enumerate(text.splitlines(), start=1):
        name, label, x1, y1, x2, y2 = place_line(path, number, line)
        if name in names:
            raise PlacementError(f"{path}:{number}: {name} is placed twice")
        names.add(name)

        if label in SLICE_LABELS or label == DUMMY:
            if in_regions:
                raise PlacementError(f"{path}:{number}: {name} comes after the named regions")
            if label != DUMMY:
                places.append(Place(name, label[0], int(label[1]), x1, y1, x2, y2))
        elif label == name:
            in_regions = True
        else:
            raise PlacementError(f"{path}:{number}: unknown label '{label}' on {name}, a half-slice is labelled "
                                 f"{', '.join(sorted(SLICE_LABELS))} or {DUMMY}")
    if not places:
        raise PlacementError(f"{path}: no half-slice placed")
    return places


def check_counts(places, where):
    for group in GROUPS:
        counts = [sum(1 for place in places if place.half == half and place.group == group) for half in HALVES]
        if counts[0] != counts[1]:
            raise PlacementError(f"{where}: group {group} has {counts[0]} half-slices in A and {counts[1]} in B")
        if counts[0] == 0:
            raise PlacementError(f"{where}: group {group} has no half-slice")


def centroid(places, half, groups):
    centres = [place.centre for place in places if place.half == half and place.group in groups]
    return sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres)


def check(places, tolerance=TOLERANCE_UM):
    """One result a width code: the code, the centroids of A and B, and whether they agree."""
    results = []
    for code, groups in CODES.items():
        a, b = centroid(places, "A", groups), centroid(places, "B", groups)
        agrees = abs(a[0] - b[0]) <= tolerance and abs(a[1] - b[1]) <= tolerance
        results.append((code, a, b, agrees))
    return results


def line(code, a, b, agrees):
    groups = " ".join(str(group) for group in CODES[code])
    verdict = "common centroid" if agrees else f"off by {a[0] - b[0]:+.3f} {a[1] - b[1]:+.3f} um"
    return f"W1 W0 = {code} (groups {groups}): A at {a[0]:.3f} {a[1]:.3f} um, B at {b[0]:.3f} {b[1]:.3f} um, {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("places", type=Path, help="places file written by the draw script")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="um, on x and on y")
    arguments = parser.parse_args(argv)
    try:
        places = read_places(arguments.places)
        check_counts(places, arguments.places)
    except PlacementError as error:
        print(f"placement.py: {error}", file=sys.stderr)
        return 1

    results = check(places, arguments.tolerance)
    for result in results:
        print(line(*result))
    misses = [code for code, _, _, agrees in results if not agrees]
    if misses:
        print(f"placement.py: {arguments.places}: A and B centroids differ by more than {arguments.tolerance:g} um "
              f"at width code {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

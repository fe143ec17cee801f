#!/usr/bin/env python3
"""Common-centroid check of the drawn mixer: every switch's units centre on the array's centre."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import PlacementError, place_line  # noqa: E402

SWITCHES = [f"{phase}{side}" for phase in "0123" for side in "AB"]
UNITS_PER_SWITCH = 2

# The draw script snaps to 5 nm, so a true common centroid is exact to rounding.
TOLERANCE_UM = 0.01


def read_places(path):
    """Units of a places file by switch, as centres. Named regions after the units are checked for form."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlacementError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise PlacementError(f"{path}: empty")

    units, names, in_regions = {}, set(), False
    for number, line in enumerate(text.splitlines(), start=1):
        name, label, x1, y1, x2, y2 = place_line(path, number, line)
        if name in names:
            raise PlacementError(f"{path}:{number}: {name} is placed twice")
        names.add(name)

        if label in SWITCHES:
            if in_regions:
                raise PlacementError(f"{path}:{number}: {name} comes after the named regions")
            units.setdefault(label, []).append(((x1 + x2) / 2.0, (y1 + y2) / 2.0))
        elif label == name:
            in_regions = True
        else:
            raise PlacementError(f"{path}:{number}: unknown label '{label}' on {name}, a unit is labelled "
                                 f"{', '.join(SWITCHES)}")
    for switch in SWITCHES:
        count = len(units.get(switch, []))
        if count != UNITS_PER_SWITCH:
            raise PlacementError(f"{path}: switch {switch} has {count} units, not {UNITS_PER_SWITCH}")
    return units


def centre(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def check(units, tolerance=TOLERANCE_UM):
    """The array's centre, and for each switch its centroid and whether it lies on that centre."""
    middle = centre([point for points in units.values() for point in points])
    results = []
    for switch in SWITCHES:
        x, y = centre(units[switch])
        agrees = abs(x - middle[0]) <= tolerance and abs(y - middle[1]) <= tolerance
        results.append((switch, (x, y), agrees))
    return middle, results


def line(switch, point, middle, agrees):
    verdict = "on the centre" if agrees else f"off by {point[0] - middle[0]:+.3f} {point[1] - middle[1]:+.3f} um"
    return f"{switch} at {point[0]:.3f} {point[1]:.3f} um, {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("places", type=Path, help="places file written by the draw script")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="um, on x and on y")
    arguments = parser.parse_args(argv)
    try:
        units = read_places(arguments.places)
    except PlacementError as error:
        print(f"mixer_placement.py: {error}", file=sys.stderr)
        return 1

    middle, results = check(units, arguments.tolerance)
    print(f"array centre at {middle[0]:.3f} {middle[1]:.3f} um")
    for switch, point, agrees in results:
        print(line(switch, point, middle, agrees))
    misses = [switch for switch, _, agrees in results if not agrees]
    if misses:
        print(f"mixer_placement.py: {arguments.places}: switch {', '.join(misses)} off the array's centre by more "
              f"than {arguments.tolerance:g} um", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

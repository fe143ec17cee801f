#!/usr/bin/env python3
"""Copies of Magic's technology file, the kit's own and three with layers near zero in turn."""

import argparse
import re
import sys
from pathlib import Path

# Magic reads these values as whole milliohms, so a thousandth is rounded.
FACTOR = 1e-3

# cumulative, each copy keeps the cuts of the one before
VARIANTS = (
    ("contacts", ("contact", "pc,xpc")),
    ("mcon", ("contact", "mcon")),
    ("li", ("resist", "(allli)/locali")),
)

# the extraction style that Magic loads by default, ngspice()
DEFAULT_VARIANT = "()"


class TechError(Exception):
    pass


def default_lines(lines):
    """Indices of the extract section's lines that the default style reads."""
    inside, active, found = False, True, []
    for index, line in enumerate(lines):
        words = line.split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return found
        if words and words[0] == "variants" and len(words) == 2:
            active = words[1] == "*" or DEFAULT_VARIANT in words[1].split(",")
            continue
        if active:
            found.append(index)
    raise TechError("no extract section" if not inside else "extract section without an end")


def scaled(lines, key):
    keyword, types = key
    pattern = re.compile(rf"^(\s*{re.escape(keyword)}\s+{re.escape(types)}\s+)(\d+)(\s*)$")
    hits = [index for index in default_lines(lines) if pattern.match(lines[index])]
    if len(hits) != 1:
        raise TechError(f"{len(hits)} lines '{keyword} {types}' in the default extract style, not one")
    match = pattern.match(lines[hits[0]])
    value = max(1, round(int(match.group(2)) * FACTOR))
    lines = list(lines)
    lines[hits[0]] = f"{match.group(1)}{value}{match.group(3)}"
    return lines, int(match.group(2)), value


def variants(text):
    lines = text.split("\n")
    made = [("full", text, "as the kit's")]
    for name, key in VARIANTS:
        lines, before, after = scaled(lines, key)
        made.append((name, "\n".join(lines), f"{key[0]} {key[1]} {before} to {after} mohm"))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tech", type=Path, help="the kit's sky130A.tech")
    parser.add_argument("folder", type=Path, help="each copy goes to FOLDER/VARIANT/sky130A.tech")
    arguments = parser.parse_args(argv)
    try:
        made = variants(arguments.tech.read_text())
    except (OSError, TechError) as error:
        print(f"wiring_tech.py: {error}", file=sys.stderr)
        return 1
    for name, text, change in made:
        path = arguments.folder / name / arguments.tech.name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{path}: {change}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

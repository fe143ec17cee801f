#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger devices.

Magic writes every gate finger as a device of its own, which makes an extracted transient
several times slower than the schematic. Fingers with the same gate, body, model, length and
finger width, and the same pair of diffusion nets in either order, become one device with nf
fingers and the summed junction areas and perimeters. Dummies, whose terminals all sit on one
net, are dropped as LVS drops them. Every other line, the capacitors among them, is kept."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


def parameters(words, where):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{where}: '{word}' is not a parameter")
        match = NUMBER.match(value)
        if not match:
            raise MergeError(f"{where}: '{word}' has no number")
        suffix = (match.group(2) or "").lower()
        values[name.lower()] = float(match.group(1)) * SCALE.get(suffix, 1.0)
    return values


def read_devices(lines, where):
    kept, groups, dropped = [], {}, 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS_MODEL.match(words[5]):
            kept.append(line)
            continue

        drain, gate, source, body, model = words[1:6]
        values = parameters(words[6:], f"{where}:{number}")
        for name in ("w", "l") + JUNCTION:
            if name not in values:
                raise MergeError(f"{where}:{number}: MOS finger without {name}")
        if values.get("nf", 1) != 1 or "m" in values:
            raise MergeError(f"{where}:{number}: already a multi-finger device")
        if drain == gate == source == body:
            dropped += 1
            continue

        diffusions = tuple(sorted((drain, source)))
        key = (gate, body, model, values["l"], values["w"], diffusions)
        group = groups.setdefault(key, {"index": len(kept), "count": 0, "area": {}, "perimeter": {}})
        if group["count"] == 0:
            kept.append(None)
        group["count"] += 1
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    return kept, groups, dropped


def device_line(number, key, group):
    gate, body, model, length, finger, (drain, source) = key
    fingers = group["count"]
    area, perimeter = group["area"], group["perimeter"]
    return (
        f"XM{number} {drain} {gate} {source} {body} {model} w={finger * fingers:.6g} l={length:.6g} nf={fingers}"
        f" ad={area.get(drain, 0.0):.6g} as={area.get(source, 0.0):.6g}"
        f" pd={perimeter.get(drain, 0.0):.6g} ps={perimeter.get(source, 0.0):.6g}"
    )


def merge(text, where):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError(f"{where}: continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{where}: no .subckt")
    kept, groups, dropped = read_devices(lines, where)
    if not groups:
        raise MergeError(f"{where}: no MOS device")

    for number, (key, group) in enumerate(groups.items()):
        kept[group["index"]] = device_line(number, key, group)
    fingers = sum(group["count"] for group in groups.values())
    header = f"* fingers merged by layout/merge_fingers.py: {fingers} fingers into {len(groups)} devices, {dropped} dummies dropped"
    return "\n".join([header] + kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.extracted.read_text()
        arguments.merged.write_text(merge(text, arguments.extracted))
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

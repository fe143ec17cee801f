#!/usr/bin/env python3
"""Battery wiring resistance of the drawn core, from Magic's RC extraction.

For each half, the wire resistance from the battery plates to every slice's Rp end (net SPx)
and Rn end (net SNx), and from the plates to the Mp source, found by solving the extracted
resistor network of each net with the plate terminals joined. Extractions with the poly
contacts, then also mcon, then also li near zero split each figure by layer."""

import argparse
import csv
import heapq
import io
import os
import re
import sys
from pathlib import Path

# one thread for the solver, as for every other tool here
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy  # noqa: E402

HALVES = ("A", "B")
PLATE_MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLATE_SIZE = 50.0
SLICE_RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po_5p73$")
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PASS_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
POSITION = re.compile(r"a_(n?\d+)_(n?\d+)")

# Magic names a node after a corner of its first tile, in internal units of 5 nm here.
INTERNAL_UNIT_UM = 0.005

# A slice's group follows from the gate of its tail device.
TAIL_GROUP = {"VSS": 0, "VDD": 0, "ENP1": 1, "ENN1": 1, "ENP2": 2, "ENN2": 2}

# Each variant is extracted with one more layer near zero than the one before, so a layer's
# part is the drop from the variant before it, and the last variant holds the metal and vias.
VARIANTS = ("full", "contacts", "mcon", "li")
PARTS = ("head_contacts_ohm", "mcon_ohm", "li_ohm", "metal_vias_ohm")

# Less resistance in a layer can't raise a path's resistance, so a part below this is an error,
# and the full variant must reproduce the layout's own extraction to within it.
TOLERANCE_OHM = 0.01

FIELDS = ["layout", "half", "item", "group", "x_um", "y_um", "heads", "sp_ohm", "sn_ohm", "total_ohm", *PARTS]
KEY = ("half", "item", "group", "x_um", "y_um", "heads")

# signoff's netlist names a node NET__PLACE, Magic's own NET.tN or NET.nN
NET = re.compile(r"^(.*?)(?:__.*|\.[tn]\d+)?$")


class WiringError(Exception):
    pass


def net_of(node):
    return NET.match(node).group(1)


def position(node):
    match = POSITION.search(node.split("__", 1)[-1])
    if not match:
        return None
    x, y = (int(value.replace("n", "-")) * INTERNAL_UNIT_UM for value in match.groups())
    return x, y


def number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", text, re.IGNORECASE)
    if not match:
        raise ValueError(text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if equals:
            try:
                values[name.lower()] = number(value)
            except ValueError:
                pass
    return values


def read_netlist(text, where):
    """Wire resistors by net, and the devices as (model, nodes, parameters)."""
    if not any(line.lower().startswith(".subckt") for line in text.splitlines()):
        raise WiringError(f"{where}: no .subckt")
    wires, devices = {}, []
    for number_, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise WiringError(f"{where}:{number_}: resistor without a value")
            try:
                value = number(words[3].removeprefix("r=").removeprefix("R="))
            except ValueError:
                raise WiringError(f"{where}:{number_}: '{words[3]}' is not a resistance") from None
            if value <= 0:
                raise WiringError(f"{where}:{number_}: resistance {value} is not positive")
            first, second = words[1], words[2]
            if net_of(first) != net_of(second):
                raise WiringError(f"{where}:{number_}: wire resistor joins {first} and {second}")
            wires.setdefault(net_of(first), []).append((first, second, value))
        elif kind == "X":
            model_index = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model_index is None:
                continue
            devices.append((words[model_index], words[1:model_index], parameters(words[model_index + 1:])))
    return wires, devices


def reduced(wires, keep):
    """The same network seen from the nodes in keep, every other node eliminated by star-mesh
    transformation, lowest degree first."""
    neighbours = {}
    for first, second, value in wires:
        if first == second:
            continue
        for one, other in ((first, second), (second, first)):
            links = neighbours.setdefault(one, {})
            links[other] = links.get(other, 0.0) + 1.0 / value
    queue = [(len(links), node) for node, links in neighbours.items() if node not in keep]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        links = neighbours.get(node)
        if links is None:
            continue
        if len(links) != degree:
            heapq.heappush(queue, (len(links), node))
            continue
        total = sum(links.values())
        items = list(links.items())
        for other, _ in items:
            del neighbours[other][node]
        for index, (first, g_first) in enumerate(items):
            for second, g_second in items[index + 1:]:
                g = g_first * g_second / total
                neighbours[first][second] = neighbours[first].get(second, 0.0) + g
                neighbours[second][first] = neighbours[second].get(first, 0.0) + g
        del neighbours[node]
        for other, _ in items:
            if other not in keep:
                heapq.heappush(queue, (len(neighbours[other]), other))
    return [(first, second, 1.0 / g) for first, links in neighbours.items()
            for second, g in links.items() if first < second]


def resistance(wires, sources, sinks):
    """Resistance between two node sets, each joined into one node, by nodal analysis of the
    part of the network that reaches the sinks."""
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks:
        raise WiringError("empty terminal")
    if sources & sinks:
        return 0.0
    neighbours = {}
    for first, second, _ in wires:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, frontier = set(sinks), list(sinks)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
        if node in sources:
            for other in sources - reached:
                reached.add(other)
                frontier.append(other)
    if not sources & reached:
        raise WiringError(f"{sorted(sinks)[0]} is not joined to the plates")

    index = {node: 0 for node in sinks}
    index.update({node: -1 for node in sources})
    size = 1
    for node in reached:
        if node not in index:
            index[node] = size
            size += 1
    conductance = numpy.zeros((size, size))
    for first, second, value in wires:
        if first not in reached:
            continue
        i, j = index[first], index[second]
        if i == j:
            continue
        g = 1.0 / value
        if i >= 0:
            conductance[i, i] += g
        if j >= 0:
            conductance[j, j] += g
        if i >= 0 and j >= 0:
            conductance[i, j] -= g
            conductance[j, i] -= g
    current = numpy.zeros(size)
    current[0] = 1.0
    return float(numpy.linalg.solve(conductance, current)[0])


def slice_ends(devices, battery_net):
    """Slice resistor ends on one battery net, by the slice's own net at the resistor's far end."""
    ends = {}
    for model, nodes, _ in devices:
        if not SLICE_RESISTOR.match(model) or len(nodes) < 2:
            continue
        first, second = nodes[0], nodes[1]
        if net_of(first) == battery_net:
            end, far = first, second
        elif net_of(second) == battery_net:
            end, far = second, first
        else:
            continue
        ends.setdefault(net_of(far), {"ends": set(), "far": []})
        ends[net_of(far)]["ends"].add(end)
        ends[net_of(far)]["far"].append(far)
    return ends


def tail_group(devices, own_net, rail):
    for model, nodes, _ in devices:
        if not MOS_MODEL.match(model) or len(nodes) < 3:
            continue
        diffusions = {net_of(nodes[0]), net_of(nodes[2])}
        if diffusions == {own_net, rail}:
            gate = net_of(nodes[1])
            if gate not in TAIL_GROUP:
                raise WiringError(f"tail of {own_net} has gate {gate}")
            return TAIL_GROUP[gate]
    raise WiringError(f"no tail device on {own_net}")


def centre(nodes):
    points = [point for point in map(position, nodes) if point]
    if not points:
        raise WiringError(f"no position in the names of {sorted(nodes)[0]}")
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def units(devices, wires, plates, battery_net, rail):
    found = []
    for own_net, item in slice_ends(devices, battery_net).items():
        found.append({
            "own": own_net,
            "group": tail_group(devices, own_net, rail),
            "place": centre(item["far"]),
            "ends": item["ends"],
        })
    return found


def pair(upper, lower):
    """Match each Rp end with the Rn end of its slice: same group, nearest column."""
    pairs = []
    costs = sorted(
        (10 * abs(p["place"][0] - n["place"][0]) + abs(p["place"][1] - n["place"][1]), i, j)
        for i, p in enumerate(upper) for j, n in enumerate(lower) if p["group"] == n["group"]
    )
    used_upper, used_lower = set(), set()
    for _, i, j in costs:
        if i in used_upper or j in used_lower:
            continue
        used_upper.add(i)
        used_lower.add(j)
        pairs.append((upper[i], lower[j]))
    if len(pairs) != len(upper) or len(pairs) != len(lower):
        raise WiringError(f"{len(upper)} Rp ends against {len(lower)} Rn ends")
    return pairs


def slices_of(pairs, centre_point):
    """A slice has two resistors a side. A unit with one is joined to its partner of the
    same group placed point-symmetric about the array's centre."""
    whole = [[p] for p in pairs if len(p[0]["ends"]) >= 2]
    single = [p for p in pairs if len(p[0]["ends"]) < 2]
    costs = []
    for i, (rp, _) in enumerate(single):
        for j, (other, _) in enumerate(single):
            if j <= i or rp["group"] != other["group"]:
                continue
            mirror = (2 * centre_point[0] - other["place"][0], 2 * centre_point[1] - other["place"][1])
            costs.append((abs(rp["place"][0] - mirror[0]) + abs(rp["place"][1] - mirror[1]), i, j))
    used = set()
    for _, i, j in sorted(costs):
        if i in used or j in used:
            continue
        used.update((i, j))
        whole.append([single[i], single[j]])
    if len(used) != len(single):
        raise WiringError(f"{len(single) - len(used)} half-slice left without a partner")
    return whole


def order(item):
    first = min(item, key=lambda p: (-round(p[0]["place"][1]), p[0]["place"][0]))[0]
    return (first["group"], -round(first["place"][1]), first["place"][0])


def measure(text, where):
    wires, devices = read_netlist(text, where)
    found = {}
    for half in HALVES:
        sp, sn = f"SP{half}", f"SN{half}"
        tops, bottoms = set(), set()
        for model, nodes, values in devices:
            if model == PLATE_MODEL and values.get("w") == PLATE_SIZE and values.get("l") == PLATE_SIZE:
                if net_of(nodes[0]) == sp and net_of(nodes[1]) == sn:
                    tops.add(nodes[0])
                    bottoms.add(nodes[1])
        if not tops:
            raise WiringError(f"{where}: no battery plate between {sp} and {sn}")
        upper = units(devices, wires, tops, sp, "VDD")
        lower = units(devices, wires, bottoms, sn, "VSS")
        if not upper:
            raise WiringError(f"{where}: no slice resistor on {sp}")
        found[half] = {"sp": sp, "sn": sn, "tops": tops, "bottoms": bottoms, "pairs": pair(upper, lower)}

    every = [p for item in found.values() for p in item["pairs"]]
    centre_point = (sum(p[0]["place"][0] for p in every) / len(every),
                    sum(p[0]["place"][1] for p in every) / len(every))

    rows = []
    for half in HALVES:
        item = found[half]
        sources = set()
        for model, nodes, _ in devices:
            if model == PASS_MODEL and len(nodes) >= 4 and net_of(nodes[1]) == "MPGATE":
                sources.update(node for node in (nodes[0], nodes[2]) if net_of(node) == item["sp"])
        if not sources:
            raise WiringError(f"{where}: no Mp source on {item['sp']}")

        # the raw extraction has thousands of nodes a net, so it is first reduced to the terminals
        rp_every = set().union(*(rp["ends"] for rp, _ in item["pairs"]))
        rn_every = set().union(*(rn["ends"] for _, rn in item["pairs"]))
        sp_wires = reduced(wires.get(item["sp"], []), item["tops"] | rp_every | sources)
        sn_wires = reduced(wires.get(item["sn"], []), item["bottoms"] | rn_every)

        slices = sorted(slices_of(item["pairs"], centre_point), key=order)
        for number_, members in enumerate(slices):
            rp_ends = set().union(*(rp["ends"] for rp, _ in members))
            rn_ends = set().union(*(rn["ends"] for _, rn in members))
            sp_ohm = resistance(sp_wires, item["tops"], rp_ends)
            sn_ohm = resistance(sn_wires, item["bottoms"], rn_ends)
            rows.append(row(half, f"slice {number_}", members[0][0]["group"], members[0][0]["place"],
                            len(rp_ends), sp_ohm, sn_ohm))
            if len(members) > 1:
                for rp, rn in sorted(members, key=lambda p: (-round(p[0]["place"][1]), p[0]["place"][0])):
                    sp_ohm = resistance(sp_wires, item["tops"], rp["ends"])
                    sn_ohm = resistance(sn_wires, item["bottoms"], rn["ends"])
                    rows.append(row(half, f"slice {number_} half", rp["group"], rp["place"],
                                    len(rp["ends"]), sp_ohm, sn_ohm))

        ohm = resistance(sp_wires, item["tops"], sources)
        rows.append({"half": half, "item": "Mp source", "group": "", "x_um": "", "y_um": "", "heads": "",
                     "sp_ohm": ohm, "sn_ohm": None, "total_ohm": ohm})

        # Two heads on one pad give the heads' own share: half the resistance between them.
        heads = []
        for rp, rn in item["pairs"]:
            if len(rp["ends"]) == 2 and len(rn["ends"]) == 2:
                rp_first, rp_second = sorted(rp["ends"])
                rn_first, rn_second = sorted(rn["ends"])
                heads.append((resistance(sp_wires, {rp_first}, {rp_second}) / 2,
                              resistance(sn_wires, {rn_first}, {rn_second}) / 2))
        if heads:
            sp_head = sum(h[0] for h in heads) / len(heads)
            sn_head = sum(h[1] for h in heads) / len(heads)
            rows.append({"half": half, "item": "one resistor head", "group": "", "x_um": "", "y_um": "",
                         "heads": 1, "sp_ohm": sp_head, "sn_ohm": sn_head, "total_ohm": sp_head + sn_head})
    return rows


def row(half, item, group, place, heads, sp_ohm, sn_ohm):
    return {"half": half, "item": item, "group": group, "x_um": f"{place[0]:.1f}", "y_um": f"{place[1]:.1f}",
            "heads": heads, "sp_ohm": sp_ohm, "sn_ohm": sn_ohm, "total_ohm": sp_ohm + sn_ohm}


def key(row):
    return tuple(str(row[name]) for name in KEY)


def split(rows, netlists):
    """Each row's total parted by layer, from the variants' extractions in the order of VARIANTS."""
    measured = [measure(Path(path).read_text(), path) for path in netlists]
    for path, found in zip(netlists, measured):
        if [key(r) for r in found] != [key(r) for r in rows]:
            raise WiringError(f"{path}: its rows are not those of the layout's own extraction")
    parted = []
    for index, row in enumerate(rows):
        totals = [found[index]["total_ohm"] for found in measured]
        if abs(totals[0] - row["total_ohm"]) > TOLERANCE_OHM:
            raise WiringError(f"{netlists[0]}: {row['half']} {row['item']} is {totals[0]:.3f} ohm against "
                              f"{row['total_ohm']:.3f} ohm in the layout's own extraction")
        parts = [before - after for before, after in zip(totals, totals[1:])] + [totals[-1]]
        for name, value, path in zip(PARTS, parts, netlists[1:] + [netlists[-1]]):
            if value < -TOLERANCE_OHM:
                raise WiringError(f"{path}: {row['half']} {row['item']} {name} is {value:.3f} ohm, "
                                  f"below zero; are the variants in the order {', '.join(VARIANTS)}?")
        parted.append(dict(zip(PARTS, parts)))
    return parted


def formatted(value):
    if value is None:
        return ""
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def record(layouts, splits, command):
    labels = [label for label, _, _ in layouts]
    for label in splits:
        if label not in labels:
            raise WiringError(f"split of {label}, which is not a layout given")
    out = io.StringIO()
    described = ", ".join(f"{label} at {commit}" for label, commit, _ in layouts)
    unsplit = [label for label in labels if label not in splits]
    parted = (f"split by layer for {', '.join(splits)} only, {', '.join(unsplit)} extracted in full alone"
              if unsplit else "split by layer for every layout")
    out.write(f"# layout/battery_wiring.py, plate to slice wire resistance from Magic's RC extraction, "
              f"layouts {described}, {parted}, made by {command}\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    for label, _, path in layouts:
        rows = measure(Path(path).read_text(), path)
        parts = split(rows, splits[label]) if label in splits else [{}] * len(rows)
        for row, part in zip(rows, parts):
            values = {name: formatted(value) if name.endswith("_ohm") else value for name, value in row.items()}
            values.update({name: formatted(part.get(name)) for name in PARTS})
            writer.writerow({"layout": label, **values})
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--layout", nargs=3, action="append", required=True, metavar=("LABEL", "COMMIT", "NETLIST"))
    parser.add_argument("--split", nargs=1 + len(VARIANTS), action="append", default=[],
                        metavar=("LABEL", *(name.upper() for name in VARIANTS)),
                        help="extractions of layout LABEL with the kit's technology file, then with the "
                             "poly contacts, mcon and li cumulatively near zero")
    parser.add_argument("--command", default="layout/battery_wiring.py")
    arguments = parser.parse_args(argv)
    splits = {}
    for label, *netlists in arguments.split:
        if label in splits:
            parser.error(f"two splits of {label}")
        splits[label] = netlists
    try:
        text = record(arguments.layout, splits, arguments.command)
    except (OSError, WiringError) as error:
        print(f"battery_wiring.py: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

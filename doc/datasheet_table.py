#!/usr/bin/env python3
"""The datasheet's table of every specification row at every corner, from the records."""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import records
from records import RecordError

SCRIPT = "doc/datasheet_table.py"
OUTPUT = Path("doc/datasheet_table.rst")

NOT_RUN = "not run"
ROW_WIDTH = 30
CORNER_WIDTH = 9
TYPICAL_PROCESS = "tt"

# The model's rows against the transistors. The two-tone bench prints their figure beside the
# transistors' own, so the row's name marks them and not the figure.
MODEL_AGAINST_TRANSISTORS = {"model_agreement"}


@dataclass
class Row:
    name: str
    about: str
    unit: str
    limit: str
    source: str
    corners: list
    samples: int = 0
    points: int = 1
    bounds: tuple = (None, None)
    figures: dict = field(default_factory=dict)


@dataclass
class ModelRow:
    name: str
    record: str
    column: str
    unit: str
    about: str


MODEL_ROWS = [
    ModelRow("band_piip3", "piip3_band", "piip3_dbm", "dBm",
             "PIIP3 with tones at fLO - 20 and + 20 MHz, lowest over LO from 300 to 960 MHz"),
    ModelRow("band_gc", "piip3_band", "gc_ms", "mS",
             "Conversion transconductance, lowest over LO from 300 to 960 MHz"),
    ModelRow("closein_piip3", "closein", "piip3_dbm", "dBm",
             "Close-in PIIP3 with tones at fLO + 0.5 and + 0.7 MHz, lowest over LO at 300, 600 and 900 MHz"),
]


@dataclass
class Source:
    config: str
    record: str
    label: str
    netlist: str


# configurations

def sources():
    return [
        Source("signoff/tarpon.toml", "signoff_values", "", "schematic"),
        Source("signoff/lnta_core.toml", "lnta_core_values", "", "layout"),
        Source("signoff/mixer_4ph.toml", "mixer_4ph_values", "", "layout"),
    ]


def limit_text(entry, path):
    low, high = entry.get("min"), entry.get("max")
    if low is None and high is None:
        raise RecordError(f"{path}: row {entry.get('name')} has no min or max")
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if entry.get("stretch") else text


def spec_rows(config, path, source, all_corners):
    corners = records.corner_names(config, path)
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == TYPICAL_PROCESS]
    rows = []
    for entry in config.get("spec", []):
        name = entry.get("name")
        if not name or "figure" not in entry:
            raise RecordError(f"{path}: a [[spec]] row lacks its name or figure")
        samples = entry.get("samples", 0)
        row_corners = entry.get("corners") or (typical if samples else corners)
        for corner in row_corners:
            if corner not in corners:
                raise RecordError(f"{path}: row {name} names corner {corner}, which is not in the configuration")
            if corner not in all_corners:
                all_corners.append(corner)
        points = 1
        for values in entry.get("at", {}).values():
            points *= len(values) if isinstance(values, list) else 1

        label = f"model and {source.label}" if name in MODEL_AGAINST_TRANSISTORS else source.label
        rows.append(Row(
            name=name, about=entry.get("about", name), unit=entry.get("unit", ""), limit=limit_text(entry, path),
            source=label, corners=row_corners, samples=samples, points=points,
            bounds=(entry.get("min"), entry.get("max")),
        ))
    return rows


# figures

def number(value):
    return f"{value:#.4g}".rstrip(".")


def worst(values, row):
    """The (qualifier, value) pair that is worst for the row's limit, the lowest for a row without one."""
    low, high = row.bounds
    if low is not None and high is not None:
        return min(values, key=lambda pair: min(pair[1] - low, high - pair[1]))
    if high is not None:
        return max(values, key=lambda pair: pair[1])
    return min(values, key=lambda pair: pair[1])


def attach_values(rows, record, source):
    by_name = {row.name: row for row in rows}
    seen = set()
    for entry in record.rows:
        name, where = entry["row"], entry["where"]
        if name not in by_name:
            raise RecordError(f"{record.path}: row {name} is not a row of {source.config}")
        if entry["netlist"] != source.netlist:
            raise RecordError(f"{record.path}: row {name} at {where} is on the {entry['netlist']} netlist, "
                              f"{source.config} gives {source.netlist}")
        if (name, where) in seen:
            raise RecordError(f"{record.path}: row {name} has two values at {where}")
        seen.add((name, where))

        row = by_name[name]
        corner, _, qualifier = where.partition(" ")
        if corner not in row.corners:
            raise RecordError(f"{record.path}: row {name} has a value at {corner}, where it is not judged")
        if entry["unit"] != row.unit:
            raise RecordError(f"{record.path}: row {name} is in {entry['unit']}, {source.config} gives {row.unit}")
        row.figures.setdefault(corner, []).append((qualifier, entry["value"]))


def figure_cell(row, corner):
    if corner not in row.corners:
        return ""
    values = row.figures.get(corner)
    if not values:
        return NOT_RUN
    qualifier, value = worst(values, row)
    text = number(value)
    if row.samples:
        sample = qualifier.removeprefix("sample").strip()
        count = f"{len(values)} of {row.samples}" if len(values) < row.samples else f"{row.samples}"
        return f"{text} (sample {sample}, worst of {count})"
    if row.points > 1:
        count = f", {len(values)} of {row.points} points" if len(values) < row.points else ""
        return f"{text} ({qualifier}{count})"
    return text


def model_rows(folder, corners):
    rows = []
    notes = []
    loaded = {}
    for model in MODEL_ROWS:
        row = Row(name=model.name, about=model.about, unit=model.unit, limit="no limit", source="model",
                  corners=list(corners))
        rows.append(row)
        if model.record not in loaded:
            if not (Path(folder) / f"{model.record}.csv").exists():
                notes.append(model.record)
                loaded[model.record] = None
                continue
            record = records.read_record(folder, model.record)
            loaded[model.record] = (record, records.CHECKS[model.record](record, corners))
        if loaded[model.record] is None:
            continue
        for corner, points in loaded[model.record][1].items():
            row.figures[corner] = [(f"LO {point['flo_mhz']:.4g} MHz", point[model.column]) for point in points]
    return rows, notes, {name: pair[0] for name, pair in loaded.items() if pair}


def model_cell(row, corner):
    values = row.figures.get(corner)
    if not values:
        return NOT_RUN
    qualifier, value = worst(values, row)
    return f"{number(value)} ({qualifier})"


# figures across corners

GOAL_TERM = re.compile(r"^spec\.(\w+)$")


def goal_value(goal, rows, path):
    """A goal of the form spec.A or spec.A - spec.B, with each row at its worst over every corner."""
    terms = [term.strip() for term in goal.get("value", "").split(" - ")]
    if not 1 <= len(terms) <= 2 or not all(GOAL_TERM.match(term) for term in terms):
        raise RecordError(f"{path}: goal {goal.get('figure')} has the formula '{goal.get('value')}', "
                          "which the table cannot evaluate")
    by_name = {row.name: row for row in rows}
    worsts = []
    for term in terms:
        name = GOAL_TERM.match(term).group(1)
        if name not in by_name:
            raise RecordError(f"{path}: goal {goal.get('figure')} names row {name}, which is not in the table")
        row = by_name[name]
        values = list(itertools.chain.from_iterable(row.figures.get(corner, []) for corner in row.corners))
        if not values or any(not row.figures.get(corner) for corner in row.corners):
            return None
        worsts.append(worst(values, row)[1])
    return worsts[0] - worsts[1] if len(worsts) == 2 else worsts[0]


# output

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def table(root, folder):
    all_corners = records.tarpon_corners(root)
    rows = []
    used = []
    for source in sources():
        config = records.load_config(source.config, root)
        record = records.read_record(folder, source.record)
        source.label = records.record_views(record)
        source_rows = spec_rows(config, source.config, source, all_corners)
        attach_values(source_rows, record, source)
        rows += source_rows
        used.append(record)

    band, notes, model_records = model_rows(folder, records.tarpon_corners(root))
    used += model_records.values()

    goals = []
    for goal in records.load_config("signoff/tarpon.toml", root).get("goal", []):
        value = goal_value(goal, rows, "signoff/tarpon.toml")
        limit = limit_text(goal, "signoff/tarpon.toml") if "min" in goal or "max" in goal else "no bound"
        goals.append([f"``{goal['figure']}`` = ``{goal['value']}``", limit,
                      NOT_RUN if value is None else number(value)])

    lines = [
        f".. Generated by {SCRIPT} from the records in {records.shown(folder, root)}. Make the records",
        ".. again and rerun the script, rather than editing this file.",
        "",
        "Every row is given at each corner where it is judged, at its worst over the width codes or",
        "mismatch samples that it covers. A blank cell is a corner at which the row is not judged,",
        f"and '{NOT_RUN}' is a corner whose figure is missing from the records. The figures come from",
        "these records.",
        "",
    ]
    lines += list_table(["Record", "Made by"], [[f"``{record.path.name}``", record.generator] for record in used])
    for name in notes:
        lines += ["", f"The record ``{name}.csv`` is not made yet, so its rows are not run."]

    header = ["Row", "Unit", "Limit", "Source"] + all_corners
    body = [[f"{row.about} (``{row.name}``)", row.unit, row.limit, row.source]
            + [figure_cell(row, corner) for corner in all_corners] for row in rows]
    body += [[f"{row.about} (``{row.name}``)", row.unit, row.limit, row.source]
             + [model_cell(row, corner) if corner in row.corners else "" for corner in all_corners] for row in band]
    lines += [""] + list_table(header, body, [ROW_WIDTH, 6, 10, 9] + [CORNER_WIDTH] * len(all_corners))

    if goals:
        lines += ["", "Figures across the corners, from the worst corner of each row:", ""]
        lines += list_table(["Figure", "Bound", "Value"], goals)
    return "\n".join(lines) + "\n"


def main(argv=None):
    top = argparse.ArgumentParser(prog="datasheet_table.py", description=__doc__)
    top.add_argument("--root", default=records.ROOT, type=Path, help="project root holding signoff/")
    top.add_argument("--records", default=None, type=Path, help="record folder (default doc/records)")
    top.add_argument("--output", default=None, type=Path, help=f"table file (default {OUTPUT})")
    arguments = top.parse_args(argv)

    folder = arguments.records or arguments.root / records.RECORDS
    output = arguments.output or arguments.root / OUTPUT
    try:
        text = table(arguments.root, folder)
    except RecordError as error:
        print(f"datasheet_table.py: error: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{output} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
import tomllib
from pathlib import Path

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# signoff prints five significant digits in its table
WORST_TOLERANCE = 1e-4

SCRIPT = "crossings/record.py"


class RecordError(Exception):
    pass


# configuration

def crossing_corners(config_path):
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config_path}: {error}") from error
    corners = config.get("corner", [])
    if not corners:
        raise RecordError(f"{config_path}: adds no corner")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise RecordError(f"{config_path}: a corner lacks {', '.join(missing)}")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise RecordError(f"{config_path}: a corner name is given twice")
    return corners


# run folders

def read_table(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no table header")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{path}: not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0]) != TABLE_COLUMNS:
        raise RecordError(f"{path}: columns are {cells(lines[0])}, expected {TABLE_COLUMNS}")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_COLUMNS):
            raise RecordError(f"{path}: {len(row)} cells in a row of {len(TABLE_COLUMNS)} columns")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise RecordError(f"{path}: columns are {reader.fieldnames}, expected {VALUE_COLUMNS}")
        rows = list(reader)
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError) as error:
            raise RecordError(f"{path}: value '{row['value']}' of row {row['row']} is not a number") from error
        if not math.isfinite(row["value"]):
            raise RecordError(f"{path}: value of row {row['row']} is {row['value']}")
    return rows


def close(printed, value):
    return abs(printed - value) <= WORST_TOLERANCE * abs(value)


def run_rows(folder, corner):
    """Rows of one run at one corner: the table's limits and status with the named figures.

    The table names a row by its description and the values file by its name. Rows without a
    value (not measured) are missing from the values file, so the measured table rows are
    paired with the values file's rows in order, and each pair must agree in corner, unit and
    figure.
    """
    table_path = Path(folder) / "spec" / "table.md"
    values_path = Path(folder) / "spec" / "values.csv"
    if not table_path.exists() and not values_path.exists():
        return None
    for path in (table_path, values_path):
        if not path.exists():
            raise RecordError(f"{path}: missing, while the run left its other file")

    table = read_table(table_path)
    values = read_values(values_path)
    if not table:
        raise RecordError(f"{table_path}: the run judged no row")
    for value in values:
        if value["where"] != corner:
            raise RecordError(f"{values_path}: row {value['row']} is at {value['where']}, the run is at {corner}")
    names = [value["row"] for value in values]
    if len(set(names)) != len(names):
        raise RecordError(f"{values_path}: a row has more than one value at {corner}")

    measured = [row for row in table if row["Worst"]]
    if len(measured) != len(values):
        raise RecordError(f"{folder}: the table has {len(measured)} measured rows, the values file {len(values)}")

    rows = []
    remaining = iter(values)
    for row in table:
        entry = {"about": row["Row"], "limit": row["Limit"], "unit": row["Unit"], "status": row["Status"],
                 "name": None, "value": None}
        if row["Worst"]:
            value = next(remaining)
            try:
                printed = float(row["Worst"])
            except ValueError as error:
                raise RecordError(f"{table_path}: worst figure '{row['Worst']}' is not a number") from error
            if row["Where"] != corner or row["Unit"] != value["unit"] or not close(printed, value["value"]):
                raise RecordError(
                    f"{folder}: table row '{row['Row']}' ({row['Worst']} {row['Unit']} at {row['Where']}) does not "
                    f"match row {value['row']} of the values file ({value['value']:g} {value['unit']})"
                )
            entry["name"] = value["row"]
            entry["value"] = value["value"]
        rows.append(entry)
    return rows


def is_met(status):
    return status.startswith("met")


# record

def figure_text(entry):
    if entry["value"] is None:
        return "none"
    return f"{entry['value']:.4g} {entry['unit']}"


def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def record(config_path, runs, benches):
    corners = crossing_corners(config_path)
    results = []
    for corner in corners:
        for bench in benches:
            folder = Path(runs) / bench / corner["name"]
            results.append((corner["name"], bench, folder, run_rows(folder, corner["name"])))

    missing = [(corner, bench, folder) for corner, bench, folder, rows in results if rows is None]
    misses = [
        (corner, bench, entry)
        for corner, bench, _, rows in results if rows is not None
        for entry in rows if not is_met(entry["status"])
    ]

    lines = [
        f".. Generated by {SCRIPT} from the run folders of make crossings. Edit the script or the",
        ".. configuration and run make crossings again, rather than editing this file.",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench is run once at the crossings of the supply and temperature",
        "ranges that the locked corners leave out, with nominal devices. Each limit and status is",
        "the one that signoff gives the row, read from the table that the run leaves in its",
        "folder. The core is simulated from its extraction and the other four blocks from",
        "their schematics, and signoff calls such a mixed netlist the schematic.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += rst_table(
        ["Crossing", "Process", "Supply, V", "Temperature, C", "Resistors", "Capacitors"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners],
    )
    lines += ["", "Results", "-------", ""]

    table = []
    for corner, bench, folder, rows in results:
        if rows is None:
            table.append([corner, bench, "", "", "", "no result"])
            continue
        for entry in rows:
            table.append([corner, bench, entry["name"] or entry["about"], figure_text(entry), entry["limit"],
                          entry["status"]])
    lines += rst_table(["Crossing", "Bench", "Row", "Figure", "Limit", "Status"], table)

    lines += ["", "Misses", "------", ""]
    if not misses and not missing:
        lines.append("Every row is met at every crossing.")
    for corner, bench, entry in misses:
        lines.append(f"- {corner}, {bench}, {entry['name'] or entry['about']}: {figure_text(entry)} against "
                     f"{entry['limit']} {entry['unit']} ({entry['status']}).")
    for corner, bench, folder in missing:
        lines.append(f"- {corner}, {bench}: the run left no table in {folder}.")
    return "\n".join(lines) + "\n", len(misses) + len(missing)


def write_atomic(path, text):
    path = Path(path)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


# command line

def parser():
    top = argparse.ArgumentParser(description="Record of the crossing runs")
    commands = top.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the corners that the configuration adds")
    corners.add_argument("config")

    write = commands.add_parser("write", help="write the record from the run folders")
    write.add_argument("--config", required=True)
    write.add_argument("--runs", required=True, help="folder holding BENCH/CORNER run folders")
    write.add_argument("--benches", required=True, help="bench names, separated by spaces")
    write.add_argument("--output", required=True)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "corners":
            print(" ".join(corner["name"] for corner in crossing_corners(arguments.config)))
            return 0

        benches = arguments.benches.split()
        if not benches:
            raise RecordError("no bench given")
        text, open_items = record(arguments.config, arguments.runs, benches)
    except (RecordError, OSError) as error:
        print(f"record.py: error: {error}", file=sys.stderr)
        return 2

    write_atomic(arguments.output, text)
    print(f"{arguments.output}: {open_items} rows or runs not met")
    return 1 if open_items else 0


if __name__ == "__main__":
    sys.exit(main())

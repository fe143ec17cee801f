#!/usr/bin/env python3
"""Records behind the datasheet, their formats, and the records taken from a sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_wrdata, tian_loop_gain  # noqa: E402

SCRIPT = "doc/records.py"
RECORDS = Path("doc/records")

FORMATS = {
    "piip3_band": ["corner", "flo_mhz", "piip3_dbm", "gc_ms", "im3_dbc"],
    "closein": ["corner", "flo_mhz", "piip3_dbm", "gc_ms", "im3_dbc"],
    "intercept": ["corner", "pin_dbm", "fundamental_db_ma", "im3_db_ma"],
    "loop_gain": ["corner", "frequency_hz", "gain_db", "phase_deg"],
    "signoff_values": ["row", "where", "value", "unit", "netlist"],
    "lnta_core_values": ["row", "where", "value", "unit", "netlist"],
    "mixer_4ph_values": ["row", "where", "value", "unit", "netlist"],
    "step_check": ["corner", "piip3_4ps_dbm", "piip3_2ps_dbm", "piip3_move_db", "gc_4ps_ms", "gc_2ps_ms", "gc_move_pct"],
    "mixer_drawn": ["row", "corner", "before", "after", "change", "unit"],
}
TEXT_COLUMNS = {"corner", "row", "where", "unit", "netlist"}

BAND_MHZ = (300, 960)
BAND_POINTS = 14
CLOSEIN_MHZ = (300, 600, 900)
INTERCEPT_POINTS = 4

# sign-off run folders
CONFIGS = {"signoff_values": "tarpon", "lnta_core_values": "lnta_core", "mixer_4ph_values": "mixer_4ph"}
LOOP_BENCH = "loop"
LOOP_FILE = "loop_bypass.dat"


class RecordError(Exception):
    pass


# configurations

def load_config(path, root):
    """A sign-off configuration with its includes, lists of tables joined in include order."""
    path = Path(path)
    try:
        config = tomllib.loads((Path(root) / path).read_text())
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    merged = {}
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def corner_names(config, path):
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names or None in names:
        raise RecordError(f"{path}: no corners, or a corner without a name")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: a corner name is given twice")
    return names


def shown(path, root):
    path, root = Path(path).resolve(), Path(root).resolve()
    return path.relative_to(root) if path.is_relative_to(root) else path


def tarpon_corners(root):
    path = "signoff/tarpon.toml"
    return corner_names(load_config(path, root), path)


# reading records

@dataclass
class Record:
    name: str
    path: Path
    generator: str
    rows: list

    def column(self, name, rows=None):
        return np.array([row[name] for row in (self.rows if rows is None else rows)])


def parse_rows(path, columns, lines, first_line):
    if not lines or not lines[0].strip():
        raise RecordError(f"{path}: no header line")
    table = csv.reader(lines)
    header = [word.strip() for word in next(table)]
    if header != columns:
        raise RecordError(f"{path}: columns are {','.join(header)}, expected {','.join(columns)}")

    rows = []
    for number, fields in enumerate(table, start=first_line + 1):
        if not fields:
            continue
        fields = [field.strip() for field in fields]
        if len(fields) != len(columns):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(columns)}")
        row = {}
        for column, field in zip(columns, fields):
            if column in TEXT_COLUMNS:
                if not field:
                    raise RecordError(f"{path}:{number}: {column} is empty")
                row[column] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise RecordError(f"{path}:{number}: {column} '{field}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {column} is {field}")
            row[column] = value
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no data rows")
    return rows


def read_record(folder, name):
    path = Path(folder) / f"{name}.csv"
    if not path.exists():
        raise RecordError(f"{path}: missing (the {name} record is not made yet)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("#").strip():
        raise RecordError(f"{path}: the first line must be a comment naming the generator")
    return Record(name, path, lines[0].lstrip("#").strip(), parse_rows(path, FORMATS[name], lines[1:], 2))


# record contents

def series(record, corners, x):
    """Rows of each corner sorted by x. Every corner must be there, and no other."""
    found = {}
    for row in record.rows:
        found.setdefault(row["corner"], []).append(row)
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise RecordError(f"{record.path}: unknown corner {', '.join(unknown)}")
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise RecordError(f"{record.path}: no rows at {', '.join(missing)}")

    result = {}
    for corner in corners:
        rows = sorted(found[corner], key=lambda row: row[x])
        values = [row[x] for row in rows]
        if len(set(values)) != len(values):
            raise RecordError(f"{record.path}: a {x} is given twice at {corner}")
        result[corner] = rows
    return result


def band_series(record, corners):
    result = series(record, corners, "flo_mhz")
    low, high = BAND_MHZ
    for corner, rows in result.items():
        lo = [row["flo_mhz"] for row in rows]
        if len(lo) < BAND_POINTS or lo[0] > low or lo[-1] < high:
            raise RecordError(f"{record.path}: {corner} has {len(lo)} LO points from {lo[0]:g} to {lo[-1]:g} MHz, "
                              f"at least {BAND_POINTS} from {low} to {high} MHz are needed")
    return result


def closein_series(record, corners):
    result = series(record, corners, "flo_mhz")
    for corner, rows in result.items():
        lo = tuple(row["flo_mhz"] for row in rows)
        if lo != CLOSEIN_MHZ:
            have = ", ".join(f"{value:g}" for value in lo)
            want = ", ".join(f"{value:g}" for value in CLOSEIN_MHZ)
            raise RecordError(f"{record.path}: {corner} has LO at {have} MHz, expected {want}")
    return result


def intercept_series(record, corners):
    names = sorted({row["corner"] for row in record.rows})
    if len(names) != 1:
        raise RecordError(f"{record.path}: one corner is expected, the record has {', '.join(names)}")
    corner = names[0]
    if corner not in corners:
        raise RecordError(f"{record.path}: unknown corner {corner}")
    rows = series(record, [corner], "pin_dbm")[corner]
    if len(rows) < INTERCEPT_POINTS:
        raise RecordError(f"{record.path}: {len(rows)} input powers, at least {INTERCEPT_POINTS} are needed")
    return corner, rows


def loop_series(record, corners):
    result = series(record, corners, "frequency_hz")
    for corner, rows in result.items():
        if len(rows) < 2 or rows[0]["frequency_hz"] <= 0:
            raise RecordError(f"{record.path}: {corner} needs at least 2 positive frequencies")
    return result


CHECKS = {
    "piip3_band": band_series,
    "closein": closein_series,
    "intercept": intercept_series,
    "loop_gain": loop_series,
}


# records from a sign-off run

def run_verdict(folder, config):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror}), so {folder} is not a finished signoff run") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if report.get("name") != config or not report.get("verdict"):
        raise RecordError(f"{path}: not a report of configuration {config}")
    return report["verdict"]


def values_text(folder, record):
    path = folder / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    parse_rows(path, FORMATS[record], text.splitlines(), 1)
    return path, text if text.endswith("\n") else text + "\n"


def loop_gain_lines(folder, corners):
    lines = [",".join(FORMATS["loop_gain"])]
    for corner in corners:
        path = folder / "spec" / LOOP_BENCH / corner / LOOP_FILE
        if not path.exists():
            raise RecordError(f"{path}: missing, so the loop gain at {corner} cannot be recorded")
        try:
            data = read_wrdata(path)
            frequency = data.real("frequency")
            gain = tian_loop_gain(data)
        except MeasureError as error:
            raise RecordError(str(error)) from None
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise RecordError(f"{path}: frequency must be positive and increasing")
        if np.any(gain == 0):
            raise RecordError(f"{path}: the loop gain is zero at a frequency")

        gain_db = 20 * np.log10(np.abs(gain))
        phase_deg = np.degrees(np.unwrap(np.angle(gain)))
        for point in zip(frequency, gain_db, phase_deg):
            lines.append(corner + "," + ",".join(f"{value:.9g}" for value in point))
    return lines


def views(config, path):
    """The views a run simulated, from its configuration: every block a schematic except those
    that a [[cell]] entry gives an extraction."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]
    if config.get("kind") == "analog":
        cells = config.get("library", {}).get("cells") or [cell["name"] for cell in config.get("cell", [])]
        if not cells:
            raise RecordError(f"{path}: no cells, so the run's views are not known")
        return ", ".join(f"{name} extracted" for name in cells)
    if not drawn:
        return "schematic"
    return "schematic, " + ", ".join(drawn) + " extracted"


def record_views(record):
    """The views named in a record's first line, as signoff_records writes them."""
    _, found, text = record.generator.partition("views: ")
    if not found or not text.split(";")[0].strip():
        raise RecordError(f"{record.path}: the first line does not name the views of its run")
    return text.split(";")[0].strip()


def signoff_records(rundir, root, records, source):
    rundir = Path(rundir)
    corners = tarpon_corners(root)
    run_views = {record: views(load_config(f"signoff/{config}.toml", root), f"signoff/{config}.toml")
                 for record, config in CONFIGS.items()}
    texts = {}
    verdicts = {}
    for record, config in CONFIGS.items():
        folder = rundir / config
        verdicts[config] = run_verdict(folder, config)
        path, text = values_text(folder, record)
        texts[record] = (f"# {SCRIPT} signoff, made by make records-signoff at {source}, from {path}, "
                         f"signoff verdict {verdicts[config]}; views: {run_views[record]}\n") + text

    folder = rundir / CONFIGS["signoff_values"]
    loop_source = folder / "spec" / LOOP_BENCH / "CORNER" / LOOP_FILE
    comment = (f"# {SCRIPT} signoff, made by make records-signoff at {source}, Tian's double injection in {loop_source}, "
               f"signoff verdict {verdicts['tarpon']}")
    texts["loop_gain"] = "\n".join([comment] + loop_gain_lines(folder, corners)) + "\n"

    # every file is checked before any is written, so a failed run leaves the old records whole
    records = Path(records)
    records.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (records / f"{name}.csv").write_text(text)
        print(f"{records / name}.csv: {len(text.splitlines()) - 2} rows")


# what drawing a block cost

# rows compared before and after the mixer was drawn, each as a change in dB or in percent
DRAWN_ROWS = {"conversion_gm": "pct", "piip3": "db", "noise": "pct"}


def corner_values(record, row):
    values = {}
    for entry in record.rows:
        if entry["row"] != row:
            continue
        if entry["where"] in values:
            raise RecordError(f"{record.path}: row {row} is given twice at {entry['where']}")
        values[entry["where"]] = (entry["value"], entry["unit"])
    if not values:
        raise RecordError(f"{record.path}: no row {row}")
    return values


def drawn_lines(before, after, corners):
    lines = [",".join(FORMATS["mixer_drawn"])]
    for row, kind in DRAWN_ROWS.items():
        old, new = corner_values(before, row), corner_values(after, row)
        for corner in corners:
            if corner not in old or corner not in new:
                raise RecordError(f"row {row} at {corner} is missing {'before' if corner not in old else 'after'}")
            (value_before, unit), (value_after, unit_after) = old[corner], new[corner]
            if unit != unit_after:
                raise RecordError(f"row {row} at {corner} is in {unit} before and {unit_after} after")
            if kind == "db":
                change, change_unit = value_after - value_before, "dB"
            else:
                if value_before == 0:
                    raise RecordError(f"row {row} at {corner} is zero before, so it has no relative change")
                change, change_unit = 100 * (value_after / value_before - 1), "%"
            lines.append(f"{row},{corner},{value_before:.6g},{value_after:.6g},{change:.3f},{unit} ({change_unit})")
    return lines


def drawn_record(before_path, after_path, root, records, source):
    before = Record("signoff_values", Path(before_path), "",
                    parse_rows(before_path, FORMATS["signoff_values"], commentless(before_path), 2))
    after = Record("signoff_values", Path(after_path), "",
                   parse_rows(after_path, FORMATS["signoff_values"], commentless(after_path), 2))
    lines = drawn_lines(before, after, tarpon_corners(root))
    comment = (f"# {SCRIPT} drawn, made at {source}: rows of {before_path} (before the mixer was drawn) and of "
               f"{after_path} (mixer drawn and extracted), change in % of the value before or in dB")
    records = Path(records)
    records.mkdir(parents=True, exist_ok=True)
    (records / "mixer_drawn.csv").write_text("\n".join([comment] + lines) + "\n")
    print(f"{records / 'mixer_drawn'}.csv: {len(lines) - 1} rows")


def commentless(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    return [line for line in lines if not line.startswith("#")]


# time step of the two-tone

@dataclass
class StepBench:
    step: str
    config: str
    bench: str


@dataclass
class StepRun:
    step: str
    bench: str
    corner: str
    log: Path
    figures: dict = None
    failure: str = ""


STEP_BENCHES = [StepBench("4ps", "signoff/tarpon.toml", "twotone"), StepBench("2ps", "benches/step.toml", "twotone_fine")]
STEP_FIGURES = ["piip3_dbm", "gc_ms"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
FAILURE_LINE = re.compile(r"\berror\b|aborted|singular|timestep too small", re.I)


def bench_log(config, path, name):
    """The log that holds a bench's figures: command.log for a command bench, post.log for a deck."""
    entries = [bench for bench in config.get("bench", []) if bench.get("name") == name]
    if len(entries) != 1:
        raise RecordError(f"{path}: bench {name} is defined {len(entries)} times, once is expected")
    if "command" in entries[0]:
        return "command.log"
    if "post" in entries[0]:
        return "post.log"
    raise RecordError(f"{path}: bench {name} has neither a command nor a post script, so no log holds its figures")


def read_run(run, names):
    """The run's figures, or in run.failure why it has none."""
    try:
        text = run.log.read_text()
    except FileNotFoundError:
        run.failure = "no log, so the run did not finish"
        return run
    except OSError as error:
        run.failure = f"cannot read its log ({error.strerror})"
        return run

    figures = {}
    errors = []
    garbled = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            if FAILURE_LINE.search(line):
                errors.append(line.strip())
            continue
        name, value = match.group(1), match.group(2).strip()
        if name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            garbled.append(f"{name} '{value}' is not a number")
            continue
        if not math.isfinite(number):
            garbled.append(f"{name} is {value}")
        elif figures.setdefault(name, number) != number:
            garbled.append(f"{name} is printed twice, as {figures[name]:g} and {number:g}")

    # A log that names an error gives no figure, even where the run printed some before it stopped.
    missing = [name for name in names if name not in figures]
    if errors:
        run.failure = "; ".join(errors[:3])
    elif garbled:
        run.failure = "; ".join(garbled)
    elif missing:
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), None)
        run.failure = f"{', '.join(missing)} not printed, " + (f"last line '{last}'" if last else "the log is empty")
    else:
        run.figures = figures
    return run


def step_runs(rundir, corners, root):
    runs = []
    for bench in STEP_BENCHES:
        log = bench_log(load_config(bench.config, root), bench.config, bench.bench)
        for corner in corners:
            path = Path(rundir) / bench.step / corner / "spec" / bench.bench / corner / log
            runs.append(read_run(StepRun(bench.step, bench.bench, corner, path), STEP_FIGURES))
    return runs


def step_lines(runs, corners):
    """A row for each corner whose runs at both steps gave their figures."""
    by_key = {(run.step, run.corner): run for run in runs}
    lines = [",".join(FORMATS["step_check"])]
    for corner in corners:
        coarse, fine = by_key[("4ps", corner)].figures, by_key[("2ps", corner)].figures
        if coarse is None or fine is None:
            continue
        lines.append(f"{corner},{coarse['piip3_dbm']:.3f},{fine['piip3_dbm']:.3f},{fine['piip3_dbm'] - coarse['piip3_dbm']:.3f},"
                     f"{coarse['gc_ms']:.4f},{fine['gc_ms']:.4f},{100 * (fine['gc_ms'] / coarse['gc_ms'] - 1):.3f}")
    return lines


def failure_text(run):
    return f"{run.bench} ({run.step[:-2]} ps) at {run.corner}, {run.failure} ({run.log})"


def step_record(rundir, root, records, source):
    corners = tarpon_corners(root)
    runs = step_runs(rundir, corners, root)
    failed = [run for run in runs if run.figures is None]
    for run in failed:
        print(f"records.py step: {failure_text(run)}", file=sys.stderr)

    lines = step_lines(runs, corners)
    if len(lines) == 1:
        raise RecordError(f"every corner has a run that stopped or failed, so {Path(records) / 'step_check.csv'} "
                          "is left as it was")
    comment = f"# {SCRIPT} step, made by make step-check at {source}; twotone at 4 ps with the PULSE LO and twotone_fine at 2 ps with the LO without breakpoints, both with KLU, extracted core"
    if failed:
        comment += ("; runs that stopped or failed, whose corners have no row: "
                    + "; ".join(failure_text(run) for run in failed))
    records = Path(records)
    records.mkdir(parents=True, exist_ok=True)
    (records / "step_check.csv").write_text("\n".join([comment] + lines) + "\n")
    print(f"{records / 'step_check.csv'}: {len(lines) - 1} rows")
    if failed:
        raise RecordError(f"{len(failed)} of {len(runs)} runs stopped or failed, so "
                          f"{len(corners) - len(lines) + 1} of {len(corners)} corners have no row")


# check

def check_records(records, root):
    corners = tarpon_corners(root)
    failures = 0
    for name in FORMATS:
        try:
            record = read_record(records, name)
            if name in CHECKS:
                CHECKS[name](record, corners)
        except RecordError as error:
            print(f"{name}: {error}")
            failures += 1
            continue
        print(f"{name}: {len(record.rows)} rows ({record.generator})")
    return failures


def parser():
    top = argparse.ArgumentParser(prog="records.py", description=__doc__)
    top.add_argument("--root", default=ROOT, type=Path, help="project root holding signoff/")
    top.add_argument("--records", default=None, type=Path, help="record folder (default doc/records)")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("signoff", help="values and loop gain records from a signoff run")
    command.add_argument("rundir", type=Path, help="folder of the run's configurations, as build/signoff")
    command.add_argument("--source", default="an unnamed commit", help="the commit the run was made at")

    command = commands.add_parser("step", help="two-tone figures at 4 and 2 ps steps from make step-check")
    command.add_argument("rundir", type=Path, help="folder holding 4ps/CORNER and 2ps/CORNER runs")
    command.add_argument("--source", default="an unnamed commit", help="the commit the runs were made at")

    command = commands.add_parser("drawn", help="rows before and after the mixer was drawn, from two signoff_values records")
    command.add_argument("before", type=Path, help="signoff_values.csv of a run with the mixer's schematic")
    command.add_argument("after", type=Path, help="signoff_values.csv of a run with the mixer extracted")
    command.add_argument("--source", default="an unnamed commit", help="the commits the runs were made at")

    commands.add_parser("check", help="read every record and check its format")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    records = arguments.records or arguments.root / RECORDS
    try:
        if arguments.command == "signoff":
            signoff_records(arguments.rundir, arguments.root, records, arguments.source)
            return 0
        if arguments.command == "step":
            step_record(arguments.rundir, arguments.root, records, arguments.source)
            return 0
        if arguments.command == "drawn":
            drawn_record(arguments.before, arguments.after, arguments.root, records, arguments.source)
            return 0
        return 1 if check_records(records, arguments.root) else 0
    except RecordError as error:
        print(f"records.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

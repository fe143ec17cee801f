#!/usr/bin/env python3
"""Transient benches with and without KLU, compared figure by figure (make klu-check)."""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "doc/klu_check.py"
SOLVERS = ("klu", "sparse")

# signoff prints figures to five significant digits, in its run summary and its table
PRINTED_DIGITS = 5

# figures that rows of signoff/tarpon.toml judge, by bench of the comparison
JUDGED = {
    "conv": {"gc_ms", "vn_ip_nv"},
    "twotone_deck": {"piip3_dbm"},
    "blocker": {"piip3_dbm", "mp_low_ma"},
    "power": {"p_mw"},
    "startup": {"settle_us"},
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class CheckError(Exception):
    pass


def printed(text):
    """Every 'name = number' line of a bench's output, the first value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in figures:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise CheckError(f"'{line.strip()}' is not a finite number")
            figures[match.group(1)] = value
    return figures


def agree(first, second, digits=PRINTED_DIGITS):
    """True when two figures differ by at most one unit of the last digit that signoff prints."""
    for value in (first, second):
        if not math.isfinite(value):
            raise CheckError(f"figure {value} is not a finite number")
    largest = max(abs(first), abs(second))
    if largest == 0:
        return True
    unit = 10 ** (math.floor(math.log10(largest)) - (digits - 1))
    return abs(first - second) <= unit * (1 + 1e-9)


def bench_posts(config):
    """Post commands by bench name, through the configuration and the files that it includes."""
    posts = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            raise CheckError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CheckError(f"{path}: cannot read ({error})") from None
        for bench in data.get("bench", []):
            posts.setdefault(bench["name"], bench.get("post"))
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return posts


def run_figures(folder, post):
    """Figures of one run: what its deck printed, and what its post prints when run again on
    the records that the run left."""
    log = folder / "run.log"
    if not log.is_file():
        raise CheckError(f"no run log {log}")
    figures = printed(log.read_text())
    if post:
        command = post.replace("$SIGNOFF_DIR", str(folder))
        result = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CheckError(f"{folder}: post failed: {(result.stdout + result.stderr).strip()[-300:]}")
        measured = printed(result.stdout)
        if not measured:
            raise CheckError(f"{folder}: post printed no figure")
        figures.update(measured)
    return figures


def cpu_seconds(path):
    try:
        words = Path(path).read_text().split()
        return float(words[-2]) + float(words[-1])
    except (OSError, ValueError, IndexError):
        raise CheckError(f"no CPU time in {path}") from None


def compare(rundir, runs, posts):
    lines = []
    misses = []
    for run in runs:
        bench, _, corner = run.partition("/")
        if not corner or bench not in posts:
            raise CheckError(f"run '{run}' is not BENCH/CORNER of the configuration")
        figures = {}
        cpu = {}
        for solver in SOLVERS:
            folder = Path(rundir) / solver / bench / corner / "spec" / bench / corner
            figures[solver] = run_figures(folder, posts[bench])
            cpu[solver] = cpu_seconds(Path(rundir) / solver / bench / f"{corner}.time")
        judged = JUDGED.get(bench, set())
        missing = sorted(judged - (set(figures["klu"]) & set(figures["sparse"])))
        if missing:
            raise CheckError(f"{run}: judged figure {', '.join(missing)} not printed by both runs")
        for name in sorted(set(figures["klu"]) & set(figures["sparse"])):
            same = agree(figures["klu"][name], figures["sparse"][name])
            if name in judged and not same:
                misses.append(f"{bench}.{name} at {corner}")
            lines.append(f"{bench},{corner},{cpu['klu']:.1f},{cpu['sparse']:.1f},{name},{'yes' if name in judged else 'no'},"
                         f"{figures['klu'][name]:.6g},{figures['sparse'][name]:.6g},{'yes' if same else 'no'}")
    return lines, misses


def write(output, lines, misses, source):
    verdict = ("every judged figure agrees to the last digit that signoff prints" if not misses
               else "these judged figures differ: " + ", ".join(misses))
    text = (f"# written by make klu-check ({SCRIPT}) at {source}; transient benches with '.options klu' and without it,\n"
            f"# whole circuit with the extracted core, one run each; {verdict}\n"
            "bench,corner,cpu_klu_s,cpu_sparse_s,figure,judged,klu,sparse,agrees\n" + "\n".join(lines) + "\n")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="klu_check.py", description=__doc__)
    parser.add_argument("rundir")
    parser.add_argument("runs", nargs="+", help="BENCH/CORNER")
    parser.add_argument("--config", default="benches/step.toml")
    parser.add_argument("--output", required=True)
    parser.add_argument("--source", default="an unnamed commit")
    arguments = parser.parse_args(argv)
    try:
        lines, misses = compare(arguments.rundir, arguments.runs, bench_posts(arguments.config))
    except CheckError as error:
        print(f"klu_check.py: error: {error}", file=sys.stderr)
        return 1
    write(arguments.output, lines, misses, arguments.source)
    for miss in misses:
        print(f"klu_check.py: {miss} differs between the solvers", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

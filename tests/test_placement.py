import importlib.util
import itertools
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "build" / "layout" / "lnta_core_places.txt"

spec = importlib.util.spec_from_file_location("placement", ROOT / "layout" / "placement.py")
placement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(placement)

RESULT = re.compile(r"^W1 W0 = (\d\d) \(groups [\d ]+\): A at (\S+) (\S+) um, B at (\S+) (\S+) um, (.*)$")


def check(capsys, path):
    """Exit status, each code's printed centroids and verdict, and the error text."""
    status = placement.main([str(path)])
    captured = capsys.readouterr()
    results = {}
    for line in captured.out.splitlines():
        match = RESULT.match(line)
        assert match, line
        code, *numbers, verdict = match.groups()
        results[code] = (tuple(float(number) for number in numbers), verdict)
    return status, results, captured.err


def refused(capsys, path, message):
    status, results, error = check(capsys, path)
    assert status != 0
    assert results == {}
    assert re.search(message, error), error


def box(name, label, x, y, width=4.0, height=20.0):
    return f"{name} {label} {x:.3f} {y:.3f} {x + width:.3f} {y + height:.3f}"


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def exchange(lines, first, second):
    """The two entries' labels and names exchanged, each keeping the other's box."""
    lines = list(lines)
    one, two = lines[first].split(), lines[second].split()
    lines[first] = " ".join(two[:2] + one[2:])
    lines[second] = " ".join(one[:2] + two[2:])
    return lines


def slice_rows(lines):
    """Indices of the half-slice lines of each row, rows in file order and each from left to right."""
    rows = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[1] in placement.SLICE_LABELS:
            rows.setdefault(words[3], []).append(index)
    return [sorted(indices, key=lambda index: float(lines[index].split()[2])) for indices in rows.values()]


# hand-made arrays

# Two rows of six 4 x 20 um half-slices from x = 100 um, the upper from y = 30 um and the lower
# from y = 5 um. Each half and group sits point-symmetric about (112, 27.5) um.
UPPER = ["A0", "B1", "A2", "B2", "A1", "B0"]
LOWER = ["B0", "A1", "B2", "A2", "B1", "A0"]


def small_array():
    lines = [box("D0L", "dummy", 96.0, 30.0)]
    lines += [box(f"S{label}_0_{position}", label, 100.0 + 4 * position, 30.0) for position, label in enumerate(UPPER)]
    lines += [box("D1L", "dummy", 96.0, 5.0)]
    lines += [box(f"S{label}_1_{position}", label, 100.0 + 4 * position, 5.0) for position, label in enumerate(LOWER)]
    lines += [box("mp", "mp", 130.0, 5.0, 10.0, 45.0)]
    return lines


def test_small_array_is_common_centroid_at_every_code(tmp_path, capsys):
    status, results, _ = check(capsys, write(tmp_path / "places.txt", small_array()))
    assert status == 0
    assert results == {code: ((112.0, 27.5, 112.0, 27.5), "common centroid") for code in ("00", "01", "10", "11")}


def test_one_row_known_centroids(tmp_path, capsys):
    # 2 um wide cells from x = 0, centres 1, 3, ..., 15 um, y centre 12 um
    labels = ["A0", "B0", "B1", "A1", "A2", "B2", "B2", "A2"]
    lines = [box(f"S{label}_{position}", label, 2.0 * position, 10.0, 2.0, 4.0) for position, label in enumerate(labels)]
    status, results, error = check(capsys, write(tmp_path / "row.txt", lines))
    assert status == 1
    assert results["00"] == ((1.0, 12.0, 3.0, 12.0), "off by -2.000 +0.000 um")
    assert results["01"] == ((4.0, 12.0, 4.0, 12.0), "common centroid")
    assert results["10"] == ((8.333, 12.0, 9.0, 12.0), "off by -0.667 +0.000 um")
    assert results["11"] == ((8.0, 12.0, 8.0, 12.0), "common centroid")
    assert "at width code 00, 10" in error


@pytest.mark.parametrize("first, second, offsets", [
    # upper row A1 B0: B0 moves left to 118 um
    (5, 6, {"00": 2.0, "01": 2.0, "10": 1.0, "11": 1.333}),
    # lower row B0 A1: B0 moves right to 106 um
    (8, 9, {"00": -2.0, "01": -2.0, "10": -1.0, "11": -1.333}),
])
def test_an_exchange_in_either_order_is_caught(tmp_path, capsys, first, second, offsets):
    lines = small_array()
    assert {lines[first].split()[1], lines[second].split()[1]} == {"A1", "B0"}
    status, results, _ = check(capsys, write(tmp_path / "exchanged.txt", exchange(lines, first, second)))
    assert status == 1
    for code, offset in offsets.items():
        (ax, ay, bx, by), verdict = results[code]
        assert ax - bx == pytest.approx(offset, abs=0.002)
        assert ay == by == 27.5
        assert verdict == f"off by {offset:+.3f} +0.000 um"


@pytest.mark.parametrize("shift, passes", [(0.016, True), (0.024, False), (-0.016, True), (-0.024, False)])
def test_tolerance_is_10_nm_on_each_axis(tmp_path, capsys, shift, passes):
    # one of the two group 0 cells of A moved, so code 00 sees half the shift
    for axis in (0, 1):
        lines = small_array()
        words = lines[1].split()
        assert words[1] == "A0"
        for index in (2 + axis, 4 + axis):
            words[index] = f"{float(words[index]) + shift:.3f}"
        lines[1] = " ".join(words)
        status, results, _ = check(capsys, write(tmp_path / "shifted.txt", lines))
        assert status == (0 if passes else 1)
        assert (results["00"][1] == "common centroid") == passes
        assert results["00"][0][axis] - results["00"][0][axis + 2] == pytest.approx(shift / 2, abs=0.001)


# refused input

def test_missing_or_empty_file_fails(tmp_path, capsys):
    refused(capsys, tmp_path / "absent.txt", "cannot read")
    refused(capsys, write(tmp_path / "empty.txt", [""]), "empty")


@pytest.mark.parametrize("line, message", [
    ("SA0_0_0 A0 100.000 30.000 104.000", "5 fields"),
    ("SA0_0_0 A0 100.000 30.000 104.000 50.000 1.0", "7 fields"),
    ("SA0_0_0 A0 100.000 30.0x0 104.000 50.000", "not numbers"),
    ("SA0_0_0 A0 100.000 30.000 104.000 nan", "not a box"),
    ("SA0_0_0 A0 104.000 30.000 100.000 50.000", "not a box"),
    ("SA0_0_0 C0 100.000 30.000 104.000 50.000", "unknown label 'C0'"),
    ("SA0_0_0 a0 100.000 30.000 104.000 50.000", "unknown label 'a0'"),
    ("SA0_0_0 A3 100.000 30.000 104.000 50.000", "unknown label 'A3'"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    lines = small_array()
    lines[1] = line
    refused(capsys, write(tmp_path / "garbled.txt", lines), message)


def test_counts_must_match_between_halves(tmp_path, capsys):
    lines = small_array()
    lines[2] = lines[2].replace(" B1 ", " A1 ")
    refused(capsys, write(tmp_path / "counts.txt", lines), "group 1 has 3 half-slices in A and 1 in B")

    lines = [line for line in small_array() if line.split()[1] not in ("A1", "B1")]
    refused(capsys, write(tmp_path / "no_group.txt", lines), "group 1 has no half-slice")

    lines = [line for line in small_array() if line.split()[1] in ("dummy", "mp")]
    refused(capsys, write(tmp_path / "dummies.txt", lines), "no half-slice placed")


def test_cells_come_before_regions_and_once(tmp_path, capsys):
    lines = small_array()
    refused(capsys, write(tmp_path / "late.txt", lines[:1] + lines[-1:] + lines[1:-1]), "SA0_0_0 comes after the named regions")
    refused(capsys, write(tmp_path / "twice.txt", lines + lines[1:2]), "SA0_0_0 is placed twice")


# drawn array

def drawn_lines():
    assert DRAWN.is_file(), f"{DRAWN} is missing, make layout draws it"
    return DRAWN.read_text().splitlines()


def test_drawn_array_is_common_centroid_at_every_code(capsys):
    lines = drawn_lines()
    places = placement.read_places(DRAWN)
    for half in placement.HALVES:
        assert [sum(1 for place in places if place.half == half and place.group == group) for group in (0, 1, 2)] == [2, 2, 4]
    rows = slice_rows(lines)
    assert [len(row) for row in rows] == [8, 8]

    status, results, error = check(capsys, DRAWN)
    assert status == 0, error
    assert set(results) == {"00", "01", "10", "11"}
    for (ax, ay, bx, by), verdict in results.values():
        assert verdict == "common centroid"
        assert abs(ax - bx) <= 0.01 and abs(ay - by) <= 0.01


def test_drawn_array_with_two_entries_exchanged_fails(tmp_path, capsys):
    lines = drawn_lines()
    first, second = slice_rows(lines)[0][:2]
    labels = [lines[first].split()[1], lines[second].split()[1]]
    assert labels[0][0] != labels[1][0]
    status, results, _ = check(capsys, write(tmp_path / "exchanged.txt", exchange(lines, first, second)))
    assert status == 1
    # A2 and B1: each code that turns either group on sees a half move
    assert labels == ["A2", "B1"]
    assert {code: verdict == "common centroid" for code, (_, verdict) in results.items()} == {
        "00": True, "01": False, "10": False, "11": False}


def test_every_exchange_within_a_drawn_row_is_caught(tmp_path, capsys):
    lines = drawn_lines()
    exchanges, kept = 0, []
    for row, indices in enumerate(slice_rows(lines)):
        for first, second in itertools.combinations(indices, 2):
            labels = (lines[first].split()[1], lines[second].split()[1])
            if labels[0] == labels[1]:
                continue
            exchanges += 1
            status, _, _ = check(capsys, write(tmp_path / "exchanged.txt", exchange(lines, first, second)))
            if status == 0:
                kept.append((row, *labels))
    # 28 pairs a row, less its A2 pair and its B2 pair, which change nothing
    assert exchanges == 52
    assert kept == []

import importlib.util
import itertools
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "build" / "layout" / "mixer_4ph_places.txt"

spec = importlib.util.spec_from_file_location("mixer_placement", ROOT / "layout" / "mixer_placement.py")
mixer_placement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mixer_placement)

CENTRE = re.compile(r"^array centre at (\S+) (\S+) um$")
RESULT = re.compile(r"^(\d[AB]) at (\S+) (\S+) um, (.*)$")


def check(capsys, path):
    """Exit status, the printed centre, each switch's centroid and verdict, and the error text."""
    status = mixer_placement.main([str(path)])
    captured = capsys.readouterr()
    middle, results = None, {}
    for line in captured.out.splitlines():
        match = CENTRE.match(line)
        if match:
            middle = tuple(float(number) for number in match.groups())
            continue
        match = RESULT.match(line)
        assert match, line
        switch, x, y, verdict = match.groups()
        results[switch] = ((float(x), float(y)), verdict)
    return status, middle, results, captured.err


def refused(capsys, path, message):
    status, middle, results, error = check(capsys, path)
    assert status != 0
    assert middle is None and results == {}
    assert re.search(message, error), error


def box(name, label, x, y, width=4.0, height=2.0):
    return f"{name} {label} {x:.3f} {y:.3f} {x + width:.3f} {y + height:.3f}"


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def exchange(lines, first, second):
    """The two entries' labels exchanged, each keeping its own name and box."""
    lines = list(lines)
    one, two = lines[first].split(), lines[second].split()
    one[1], two[1] = two[1], one[1]
    lines[first], lines[second] = " ".join(one), " ".join(two)
    return lines


# hand-made arrays

# Two rows of eight 4 x 2 um units from x = 10 um, the upper from y = 2 um and the lower from
# y = 0, so that the array's centre is (26, 2) um.
UPPER = ["0A", "1A", "2A", "3A", "3B", "2B", "1B", "0B"]
LOWER = ["0B", "1B", "2B", "3B", "3A", "2A", "1A", "0A"]


def small_array():
    lines = [box(f"U0_{column}", label, 10.0 + 4 * column, 2.0) for column, label in enumerate(UPPER)]
    lines += [box(f"U1_{column}", label, 10.0 + 4 * column, 0.0) for column, label in enumerate(LOWER)]
    lines += [box("crossing", "crossing", 24.0, 0.0, 4.0, 4.0)]
    return lines


def test_small_array_centres_every_switch(tmp_path, capsys):
    status, middle, results, _ = check(capsys, write(tmp_path / "places.txt", small_array()))
    assert status == 0
    assert middle == (26.0, 2.0)
    assert results == {switch: ((26.0, 2.0), "on the centre") for switch in mixer_placement.SWITCHES}


def test_one_sided_rows_known_centroids(tmp_path, capsys):
    # both rows the same: each switch sits above itself, off the centre by its column's distance
    lines = [box(f"U0_{column}", label, 10.0 + 4 * column, 2.0) for column, label in enumerate(UPPER)]
    lines += [box(f"U1_{column}", label, 10.0 + 4 * column, 0.0) for column, label in enumerate(UPPER)]
    status, middle, results, error = check(capsys, write(tmp_path / "rows.txt", lines))
    assert status == 1
    assert middle == (26.0, 2.0)
    assert results["0A"] == ((12.0, 2.0), "off by -14.000 +0.000 um")
    assert results["3A"] == ((24.0, 2.0), "off by -2.000 +0.000 um")
    assert results["0B"] == ((40.0, 2.0), "off by +14.000 +0.000 um")
    assert "switch 0A, 0B, 1A, 1B, 2A, 2B, 3A, 3B off" in error


@pytest.mark.parametrize("first, second, offsets", [
    # upper row 0A 1A: 0A moves right and 1A left by 4 um, each half of a switch
    (0, 1, {"0A": +2.0, "1A": -2.0}),
    # lower row 1A 0A, the other order: 1A moves right, 0A left
    (14, 15, {"1A": +2.0, "0A": -2.0}),
])
def test_an_exchange_in_either_order_is_caught(tmp_path, capsys, first, second, offsets):
    lines = small_array()
    assert {lines[first].split()[1], lines[second].split()[1]} == {"0A", "1A"}
    status, middle, results, error = check(capsys, write(tmp_path / "exchanged.txt", exchange(lines, first, second)))
    assert status == 1
    for switch, ((x, y), verdict) in results.items():
        offset = offsets.get(switch, 0.0)
        assert x - middle[0] == pytest.approx(offset, abs=0.001)
        assert y == middle[1]
        assert verdict == ("on the centre" if offset == 0.0 else f"off by {offset:+.3f} +0.000 um")
    assert "switch 0A, 1A off" in error


@pytest.mark.parametrize("shift, passes", [(0.016, True), (0.024, False), (-0.016, True), (-0.024, False)])
def test_tolerance_is_10_nm_on_each_axis(tmp_path, capsys, shift, passes):
    # one unit of 0A moved, so its switch sees half the shift and the array's centre a sixteenth
    for axis in (0, 1):
        lines = small_array()
        words = lines[0].split()
        assert words[1] == "0A"
        for index in (2 + axis, 4 + axis):
            words[index] = f"{float(words[index]) + shift:.3f}"
        lines[0] = " ".join(words)
        status, middle, results, _ = check(capsys, write(tmp_path / "shifted.txt", lines))
        (point, verdict) = results["0A"]
        assert point[axis] - (26.0, 2.0)[axis] == pytest.approx(shift / 2, abs=0.001)
        assert status == (0 if passes else 1)
        assert (verdict == "on the centre") == passes


# refused input

def test_missing_or_empty_file_fails(tmp_path, capsys):
    refused(capsys, tmp_path / "absent.txt", "cannot read")
    refused(capsys, write(tmp_path / "empty.txt", [""]), "empty")


@pytest.mark.parametrize("line, message", [
    ("U0_0 0A 10.000 2.000 14.000", "5 fields"),
    ("U0_0 0A 10.000 2.000 14.000 4.000 1.0", "7 fields"),
    ("U0_0 0A 10.000 2.0x0 14.000 4.000", "not numbers"),
    ("U0_0 0A 10.000 2.000 14.000 inf", "not a box"),
    ("U0_0 0A 14.000 2.000 10.000 4.000", "not a box"),
    ("U0_0 0C 10.000 2.000 14.000 4.000", "unknown label '0C'"),
    ("U0_0 4A 10.000 2.000 14.000 4.000", "unknown label '4A'"),
    ("U0_0 0a 10.000 2.000 14.000 4.000", "unknown label '0a'"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    lines = small_array()
    lines[0] = line
    refused(capsys, write(tmp_path / "garbled.txt", lines), message)


def test_each_switch_needs_two_units(tmp_path, capsys):
    lines = small_array()
    lines[1] = lines[1].replace(" 1A ", " 0A ")
    refused(capsys, write(tmp_path / "three.txt", lines), "switch 0A has 3 units, not 2")
    refused(capsys, write(tmp_path / "one.txt", small_array()[1:]), "switch 0A has 1 units, not 2")


def test_units_come_before_regions_and_once(tmp_path, capsys):
    lines = small_array()
    refused(capsys, write(tmp_path / "late.txt", lines[-1:] + lines[:-1]), "U0_0 comes after the named regions")
    refused(capsys, write(tmp_path / "twice.txt", lines[:-1] + lines[:1] + lines[-1:]), "U0_0 is placed twice")


# drawn array

def drawn_lines():
    assert DRAWN.is_file(), f"{DRAWN} is missing, make layout draws it"
    return DRAWN.read_text().splitlines()


def test_drawn_array_centres_every_switch(capsys):
    status, _, results, error = check(capsys, DRAWN)
    assert status == 0, error
    assert set(results) == set(mixer_placement.SWITCHES)
    assert all(verdict == "on the centre" for _, verdict in results.values())


def test_every_exchange_within_a_drawn_row_is_caught(tmp_path, capsys):
    lines = drawn_lines()
    rows = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[1] in mixer_placement.SWITCHES:
            rows.setdefault(words[0].split("_")[0], []).append(index)
    assert [len(indices) for indices in rows.values()] == [8, 8]
    exchanges, kept = 0, []
    for row, indices in rows.items():
        for first, second in itertools.combinations(indices, 2):
            exchanges += 1
            status, _, _, _ = check(capsys, write(tmp_path / "exchanged.txt", exchange(lines, first, second)))
            if status == 0:
                kept.append((row, lines[first].split()[1], lines[second].split()[1]))
    assert exchanges == 56
    assert kept == []

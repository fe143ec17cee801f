import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import records  # noqa: E402

HEADER = "row,where,value,unit,netlist"


def values(path, rows):
    lines = ["# a signoff_values record", HEADER]
    lines += [f"{row},{corner},{value},{unit},schematic" for row, corner, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(path):
    return records.Record("signoff_values", path, "", records.parse_rows(path, records.FORMATS["signoff_values"],
                                                                           records.commentless(path), 2))


def rows_at(corner, gc, piip3, noise):
    return [("conversion_gm", corner, gc, "mS"), ("piip3", corner, piip3, "dBm"), ("noise", corner, noise, "nV/rtHz")]


def changes(lines):
    return {tuple(line.split(",")[:2]): float(line.split(",")[4]) for line in lines[1:]}


def test_changes_in_percent_and_in_db_with_their_sign(tmp_path):
    before = values(tmp_path / "before.csv", rows_at("tt", 12.0, 17.0, 1.40) + rows_at("ss_hot", 10.0, 16.0, 1.80))
    after = values(tmp_path / "after.csv", rows_at("tt", 11.4, 17.5, 1.47) + rows_at("ss_hot", 10.5, 15.0, 1.80))
    found = changes(records.drawn_lines(record(before), record(after), ["tt", "ss_hot"]))
    assert found[("conversion_gm", "tt")] == pytest.approx(-5.0)
    assert found[("conversion_gm", "ss_hot")] == pytest.approx(5.0)
    assert found[("piip3", "tt")] == pytest.approx(0.5)
    assert found[("piip3", "ss_hot")] == pytest.approx(-1.0)
    assert found[("noise", "tt")] == pytest.approx(5.0)
    assert found[("noise", "ss_hot")] == pytest.approx(0.0)


def test_a_corner_missing_on_either_side_fails(tmp_path):
    full = values(tmp_path / "full.csv", rows_at("tt", 12.0, 17.0, 1.4) + rows_at("ss_hot", 10.0, 16.0, 1.8))
    part = values(tmp_path / "part.csv", rows_at("tt", 12.0, 17.0, 1.4))
    with pytest.raises(records.RecordError, match="missing after"):
        records.drawn_lines(record(full), record(part), ["tt", "ss_hot"])
    with pytest.raises(records.RecordError, match="missing before"):
        records.drawn_lines(record(part), record(full), ["tt", "ss_hot"])


def test_a_row_given_twice_or_in_another_unit_fails(tmp_path):
    good = values(tmp_path / "good.csv", rows_at("tt", 12.0, 17.0, 1.4))
    twice = values(tmp_path / "twice.csv", rows_at("tt", 12.0, 17.0, 1.4) + [("piip3", "tt", 17.1, "dBm")])
    with pytest.raises(records.RecordError, match="twice"):
        records.drawn_lines(record(good), record(twice), ["tt"])
    other = values(tmp_path / "other.csv", [("conversion_gm", "tt", 0.012, "S")] + rows_at("tt", 12.0, 17.0, 1.4)[1:])
    with pytest.raises(records.RecordError, match="mS before and S after"):
        records.drawn_lines(record(good), record(other), ["tt"])


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.commentless(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "\npiip3,tt,seventeen,dBm,schematic\n")
    with pytest.raises(records.RecordError, match="not a number"):
        record(garbled)

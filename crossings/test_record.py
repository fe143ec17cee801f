import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("record", Path(__file__).resolve().parent / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

CONFIG = """include = "signoff/tarpon.toml"

[[corner]]
name = "ss_cold_1v89"
process = "ss"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_hot_1v71"
process = "sf"
vdd = 1.71
temp = 125
"""


# run folders as signoff sim leaves them

def table_line(about, limit, worst, unit, where, status):
    return f"| {about} | {limit} | {worst} | {unit} | {where} | {worst} | {worst} | {status} |\n"


def write_run(folder, table_lines, value_lines):
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)
    (spec_folder / "table.md").write_text(HEADER + "".join(table_lines))
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(value_lines))
    return folder


def loop_run(folder, corner, margin, current):
    return write_run(
        folder,
        [
            table_line("Phase margin of the loop", "at least 50", f"{margin:.5g}", "deg", corner,
                       "met on the schematic" if margin >= 50 else "missed on the schematic"),
            table_line("Mp current", "at least 0.3", f"{current:.5g}", "mA", corner,
                       "met on the schematic" if current >= 0.3 else "missed on the schematic"),
        ],
        [f"bypass_pm,{corner},{margin!r},deg,schematic\n", f"mp_current,{corner},{current!r},mA,schematic\n"],
    )


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG)
    return path


# pairing of table rows with named values

def test_rows_pair_names_with_limits_and_figures(tmp_path):
    rows = record.run_rows(loop_run(tmp_path / "run", "ss_cold_1v89", 71.2345678, 0.123456), "ss_cold_1v89")
    assert [row["name"] for row in rows] == ["bypass_pm", "mp_current"]
    assert rows[0]["value"] == pytest.approx(71.2345678, rel=1e-12)
    assert rows[0]["limit"] == "at least 50"
    assert rows[1]["status"] == "missed on the schematic"
    assert record.figure_text(rows[1]) == "0.1235 mA"


def test_values_in_the_other_order_are_refused(tmp_path):
    folder = write_run(
        tmp_path / "run",
        [table_line("Phase margin", "at least 50", "71.235", "deg", "tt", "met on the schematic"),
         table_line("Current", "at least 0.3", "0.81", "mA", "tt", "met on the schematic")],
        ["mp_current,tt,0.81,mA,schematic\n", "bypass_pm,tt,71.2345,deg,schematic\n"],
    )
    with pytest.raises(record.RecordError, match="does not match"):
        record.run_rows(folder, "tt")


@pytest.mark.parametrize(
    "printed, status, recorded",
    [("71.235", "met on the schematic", "142.47"), ("-71.235", "missed on the schematic", "71.2345")],
    ids=["twice", "other_sign"],
)
def test_a_figure_unlike_the_printed_one_is_refused(tmp_path, printed, status, recorded):
    folder = write_run(
        tmp_path / "run",
        [table_line("Phase margin", "at least 50", printed, "deg", "tt", status)],
        [f"bypass_pm,tt,{recorded},deg,schematic\n"],
    )
    with pytest.raises(record.RecordError, match="does not match"):
        record.run_rows(folder, "tt")


def test_an_unmeasured_row_keeps_its_place(tmp_path):
    folder = write_run(
        tmp_path / "run",
        [table_line("Phase margin", "at least 50", "", "deg", "", "not measured"),
         table_line("Current", "at least 0.3", "0.81", "mA", "tt", "met on the schematic")],
        ["mp_current,tt,0.81,mA,schematic\n"],
    )
    rows = record.run_rows(folder, "tt")
    assert rows[0]["name"] is None and rows[0]["status"] == "not measured"
    assert rows[1]["name"] == "mp_current"


def test_a_run_at_another_corner_is_refused(tmp_path):
    folder = loop_run(tmp_path / "run", "tt", 71.2, 0.81)
    with pytest.raises(record.RecordError, match="the run is at ss_cold_1v89"):
        record.run_rows(folder, "ss_cold_1v89")


# missing and garbled inputs

def test_a_run_that_left_nothing_has_no_rows(tmp_path):
    assert record.run_rows(tmp_path / "absent", "tt") is None


def test_a_run_without_its_values_file_fails(tmp_path):
    folder = loop_run(tmp_path / "run", "tt", 71.2, 0.81)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(record.RecordError, match="missing"):
        record.run_rows(folder, "tt")


def test_a_garbled_table_fails(tmp_path):
    folder = loop_run(tmp_path / "run", "tt", 71.2, 0.81)
    (folder / "spec" / "table.md").write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(record.RecordError, match="columns"):
        record.run_rows(folder, "tt")


def test_a_value_that_is_not_a_number_fails(tmp_path):
    folder = loop_run(tmp_path / "run", "tt", 71.2, 0.81)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbypass_pm,tt,nan,deg,schematic\n")
    with pytest.raises(record.RecordError):
        record.run_rows(folder, "tt")


def test_a_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('include = "signoff/tarpon.toml"\n')
    with pytest.raises(record.RecordError, match="adds no corner"):
        record.crossing_corners(path)


# the record

def test_record_lists_each_miss_and_each_missing_run(tmp_path, config):
    runs = tmp_path / "runs"
    loop_run(runs / "loop" / "ss_cold_1v89", "ss_cold_1v89", 71.2, 0.81)
    loop_run(runs / "loop" / "sf_hot_1v71", "sf_hot_1v71", 44.5, 0.81)
    output = tmp_path / "crossings.rst"

    status = record.main(["write", "--config", str(config), "--runs", str(runs), "--benches", "loop biasloop",
                          "--output", str(output)])
    text = output.read_text()
    assert status == 1
    assert text.startswith(".. Generated by crossings/record.py")
    assert "- sf_hot_1v71, loop, bypass_pm: 44.5 deg against at least 50 deg (missed on the schematic)." in text
    assert "ss_cold_1v89, loop, bypass_pm" not in text.split("Misses")[1]
    assert "- ss_cold_1v89, biasloop: the run left no table" in text
    assert "- sf_hot_1v71, biasloop: the run left no table" in text


def test_record_of_met_rows_passes(tmp_path, config):
    runs = tmp_path / "runs"
    loop_run(runs / "loop" / "ss_cold_1v89", "ss_cold_1v89", 71.2, 0.81)
    loop_run(runs / "loop" / "sf_hot_1v71", "sf_hot_1v71", 64.5, 0.5)
    output = tmp_path / "crossings.rst"

    assert record.main(["write", "--config", str(config), "--runs", str(runs), "--benches", "loop",
                        "--output", str(output)]) == 0
    assert "Every row is met at every crossing." in output.read_text()


def test_garbled_run_writes_no_record(tmp_path, config):
    runs = tmp_path / "runs"
    folder = loop_run(runs / "loop" / "ss_cold_1v89", "ss_cold_1v89", 71.2, 0.81)
    (folder / "spec" / "table.md").write_text("garbled\n")
    output = tmp_path / "crossings.rst"

    assert record.main(["write", "--config", str(config), "--runs", str(runs), "--benches", "loop",
                        "--output", str(output)]) == 2
    assert not output.exists()


def test_corners_are_listed_in_file_order(config, capsys):
    assert record.main(["corners", str(config)]) == 0
    assert capsys.readouterr().out.split() == ["ss_cold_1v89", "sf_hot_1v71"]

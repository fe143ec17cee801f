import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))

import datasheet_table  # noqa: E402
from test_measure import write_wrdata  # noqa: E402
import plots  # noqa: E402
import records  # noqa: E402

TT = """kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
"""

LIMITS = 'kind = "models"\n' + TT + """
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "conversion_gm"
figure = "conv.gc_ms"
min = 8
unit = "mS"
about = "Conversion transconductance"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 2.0
unit = "nV/rtHz"
about = "Noise"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 28
unit = "mW"
corners = ["tt"]
about = "Power"

[[spec]]
name = "model_agreement"
figure = "twotone.piip3_error_db"
max = 1.5
unit = "dB"
about = "Model agreement"

[[spec]]
name = "piip3"
figure = "twotone.piip3_dbm"
min = 0
unit = "dBm"
about = "PIIP3"

[[spec]]
name = "piip3_best"
figure = "twotone.piip3_dbm"
max = 60
unit = "dBm"
stretch = true
about = "Best PIIP3"

[[goal]]
figure = "piip3_spread_db"
value = "spec.piip3_best - spec.piip3"
"""

TARPON = """include = "signoff/tarpon.limits.toml"

[[cell]]
name = "lnta_core"
layout = "build/layout/lnta_core.gds"
extracted = "build/layout/lnta_core.pex.spice"

[[spec]]
name = "trim_room"
figure = "dciip3.trim_room_mv"
min = 4
unit = "mV"
samples = 3
about = "Trim room"

[[spec]]
name = "pm_width"
figure = "loopw.pm_deg"
min = 50
unit = "deg"
at = {wcode = [0, 1, 2]}
about = "Margin at the width codes"
"""

CORE = 'kind = "analog"\n' + TT + """
[library]
cells = ["lnta_core"]

[[spec]]
name = "ea_gain"
figure = "core_ea.ea_gain_db"
min = 44
unit = "dB"
about = "Error amplifier gain"
"""

MIXER = 'kind = "analog"\n' + TT + """
[library]
cells = ["mixer_4ph"]

[[spec]]
name = "switch_ron"
figure = "ron.ron_ohm"
max = 15
unit = "ohm"
about = "Switch on-resistance"
"""

TARPON_VALUES = [
    "conversion_gm,tt,11.8,mS,schematic",
    "conversion_gm,ss_hot,10.0,mS,schematic",
    "noise,tt,1.37,nV/rtHz,schematic",
    "noise,ss_hot,1.75,nV/rtHz,schematic",
    "power,tt,17.2,mW,schematic",
    "piip3,tt,17.8,dBm,schematic",
    "piip3,ss_hot,17.3,dBm,schematic",
    "piip3_best,tt,17.8,dBm,schematic",
    "piip3_best,ss_hot,17.3,dBm,schematic",
    "trim_room,tt sample 1,11.6,mV,schematic",
    "trim_room,tt sample 2,5.0,mV,schematic",
    "trim_room,tt sample 3,12.5,mV,schematic",
    "pm_width,tt wcode=0,75.2,deg,schematic",
    "pm_width,tt wcode=1,70.4,deg,schematic",
    "pm_width,tt wcode=2,78.0,deg,schematic",
]
CORE_VALUES = ["ea_gain,tt,48.97,dB,layout"]
MIXER_VALUES = ["switch_ron,tt,3.54,ohm,layout"]

VALUE_HEADER = "row,where,value,unit,netlist"


@pytest.fixture
def root(tmp_path):
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "tarpon.limits.toml").write_text(LIMITS)
    (folder / "signoff" / "tarpon.toml").write_text(TARPON)
    (folder / "signoff" / "lnta_core.toml").write_text(CORE)
    (folder / "signoff" / "mixer_4ph.toml").write_text(MIXER)
    return folder


RUN_VIEWS = {"signoff_values": "schematic, lnta_core extracted", "lnta_core_values": "lnta_core extracted",
             "mixer_4ph_values": "mixer_4ph extracted"}


def write_record(folder, name, lines, header=None, views=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = header or ",".join(records.FORMATS[name])
    views = RUN_VIEWS.get(name) if views is None else views
    comment = f"# test record of {name}" + (f"; views: {views}" if views else "")
    (folder / f"{name}.csv").write_text("\n".join([comment, header] + lines) + "\n")


def value_records(folder, tarpon=TARPON_VALUES, core=CORE_VALUES, views=None):
    write_record(folder, "signoff_values", tarpon, views=views)
    write_record(folder, "lnta_core_values", core)
    write_record(folder, "mixer_4ph_values", MIXER_VALUES)
    return folder


# records from a sign-off run

def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def write_loop(path, gain):
    frequency = np.logspace(4, 9, 51)
    loop = gain(frequency)
    # with no current injected into the probe's other side, Tian's T reduces to v_vinj / (1 - v_vinj)
    columns = {"frequency": frequency, "v_vinj": loop / (1 + loop), "i_vinj": 0 * loop,
               "v_iinj": 0 * loop, "i_iinj": 0 * loop}
    path.parent.mkdir(parents=True, exist_ok=True)
    write_wrdata(path, columns)


@pytest.fixture
def rundir(tmp_path):
    folder = tmp_path / "run"
    for config, lines in (("tarpon", TARPON_VALUES), ("lnta_core", CORE_VALUES), ("mixer_4ph", MIXER_VALUES)):
        (folder / config / "spec").mkdir(parents=True)
        (folder / config / "spec" / "values.csv").write_text("\n".join([VALUE_HEADER] + lines) + "\n")
        (folder / config / "report.json").write_text(f'{{"name": "{config}", "verdict": "OPEN"}}')
    write_loop(folder / "tarpon/spec/loop/tt/loop_bypass.dat", lambda f: single_pole(f, 1000, 1e6))
    write_loop(folder / "tarpon/spec/loop/ss_hot/loop_bypass.dat", lambda f: single_pole(f, 100, 1e5))
    return folder


def make_records(root, rundir, tmp_path, capsys):
    code = records.main(["--root", str(root), "--records", str(tmp_path / "records"), "signoff", str(rundir)])
    return code, capsys.readouterr()


def test_known_loop_record_gives_its_gain(root, rundir, tmp_path, capsys):
    code, captured = make_records(root, rundir, tmp_path, capsys)
    assert code == 0, captured.err
    record = records.read_record(tmp_path / "records", "loop_gain")
    data = records.loop_series(record, ["tt", "ss_hot"])

    for corner, dc_gain, pole in (("tt", 1000, 1e6), ("ss_hot", 100, 1e5)):
        frequency = record.column("frequency_hz", data[corner])
        gain = record.column("gain_db", data[corner])
        phase = record.column("phase_deg", data[corner])
        at_pole = np.argmin(abs(frequency - pole))
        assert frequency[at_pole] == pytest.approx(pole)
        assert gain[0] == pytest.approx(20 * math.log10(dc_gain / math.hypot(1, frequency[0] / pole)), abs=1e-6)
        assert gain[at_pole] == pytest.approx(20 * math.log10(dc_gain) - 3.0103, abs=0.001)
        assert phase[at_pole] == pytest.approx(-45, abs=0.01)
        assert phase[-1] == pytest.approx(-90, abs=1)


def test_values_records_keep_the_run_and_its_verdict(root, rundir, tmp_path, capsys):
    code, captured = make_records(root, rundir, tmp_path, capsys)
    assert code == 0, captured.err
    record = records.read_record(tmp_path / "records", "signoff_values")
    assert "verdict OPEN" in record.generator
    assert [row["row"] for row in record.rows[:2]] == ["conversion_gm", "conversion_gm"]
    assert record.rows[1]["value"] == pytest.approx(10.0)
    assert len(records.read_record(tmp_path / "records", "lnta_core_values").rows) == 1


@pytest.mark.parametrize("missing", ["tarpon/spec/loop/ss_hot/loop_bypass.dat", "lnta_core/spec/values.csv",
                                     "tarpon/report.json"])
def test_a_missing_run_file_fails_and_writes_nothing(root, rundir, tmp_path, capsys, missing):
    (rundir / missing).unlink()
    code, captured = make_records(root, rundir, tmp_path, capsys)
    assert code == 1
    assert missing in captured.err
    assert not (tmp_path / "records").exists()


def test_garbled_run_values_fail(root, rundir, tmp_path, capsys):
    (rundir / "tarpon/spec/values.csv").write_text("row,value\nnoise,1.3\n")
    code, captured = make_records(root, rundir, tmp_path, capsys)
    assert code == 1
    assert "expected row,where,value,unit,netlist" in captured.err


# reading records

def test_record_without_its_comment_line_fails(tmp_path):
    (tmp_path / "closein.csv").write_text("corner,flo_mhz,piip3_dbm,gc_ms,im3_dbc\ntt,300,8,11,-56\n")
    with pytest.raises(records.RecordError, match="comment naming the generator"):
        records.read_record(tmp_path, "closein")


def test_record_with_a_word_for_a_number_fails(tmp_path):
    write_record(tmp_path, "closein", ["tt,300,eight,11,-56"])
    with pytest.raises(records.RecordError, match="closein.csv:3: piip3_dbm 'eight' is not a number"):
        records.read_record(tmp_path, "closein")


def band_lines(corners, points=14):
    return [f"{corner},{300 + k * 660 / (points - 1):.6g},{17 + k / 10},{11},{-74}"
            for corner in corners for k in range(points)]


def test_band_record_needs_every_corner_and_the_whole_band(tmp_path):
    write_record(tmp_path, "piip3_band", band_lines(["tt", "ss_hot"]))
    data = records.band_series(records.read_record(tmp_path, "piip3_band"), ["tt", "ss_hot"])
    assert len(data["ss_hot"]) == 14
    with pytest.raises(records.RecordError, match="no rows at ff_cold"):
        records.band_series(records.read_record(tmp_path, "piip3_band"), ["tt", "ss_hot", "ff_cold"])

    write_record(tmp_path, "piip3_band", band_lines(["tt", "ss_hot"], points=13))
    with pytest.raises(records.RecordError, match="13 LO points"):
        records.band_series(records.read_record(tmp_path, "piip3_band"), ["tt", "ss_hot"])


# datasheet table

def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def row_of(text, name):
    matches = [row for row in table_rows(text) if f"(``{name}``)" in row[0]]
    assert len(matches) == 1, name
    return matches[0]


def test_table_marks_each_source(root, tmp_path):
    text = datasheet_table.table(root, value_records(tmp_path / "records"))
    assert row_of(text, "conversion_gm")[3] == "schematic, lnta_core extracted"
    assert row_of(text, "trim_room")[3] == "schematic, lnta_core extracted"
    assert row_of(text, "ea_gain")[3] == "lnta_core extracted"
    assert row_of(text, "switch_ron")[3] == "mixer_4ph extracted"
    assert row_of(text, "model_agreement")[3] == "model and schematic, lnta_core extracted"
    assert row_of(text, "piip3")[3] == "schematic, lnta_core extracted"
    assert row_of(text, "band_piip3")[3] == "model"
    assert row_of(text, "closein_piip3")[3] == "model"


def test_views_come_from_the_record_not_the_configuration(root, tmp_path):
    text = datasheet_table.table(root, value_records(tmp_path / "records", views="schematic"))
    assert row_of(text, "conversion_gm")[3] == "schematic"


def test_record_without_its_views_fails(root, tmp_path):
    folder = value_records(tmp_path / "records")
    write_record(folder, "signoff_values", TARPON_VALUES, views="")
    with pytest.raises(records.RecordError, match="views"):
        datasheet_table.table(root, folder)


def test_views_follow_the_extracted_cells(root):
    config = records.load_config("signoff/tarpon.toml", root)
    assert records.views(config, "tarpon") == "schematic, lnta_core extracted"
    for cell in config["cell"]:
        cell.pop("extracted")
    assert records.views(config, "tarpon") == "schematic"
    core = records.load_config("signoff/lnta_core.toml", root)
    assert records.views(core, "core") == "lnta_core extracted"


def test_signoff_records_name_their_views(root, rundir, tmp_path, capsys):
    code, captured = make_records(root, rundir, tmp_path, capsys)
    assert code == 0, captured.err
    assert records.record_views(records.read_record(tmp_path / "records", "signoff_values")) == "schematic, lnta_core extracted"
    assert records.record_views(records.read_record(tmp_path / "records", "lnta_core_values")) == "lnta_core extracted"


def test_rows_without_figures_say_not_run(root, tmp_path):
    text = datasheet_table.table(root, value_records(tmp_path / "records"))
    assert row_of(text, "model_agreement")[4:] == ["not run", "not run"]
    assert row_of(text, "band_piip3")[4:] == ["not run", "not run"]
    assert "``piip3_band.csv`` is not made yet" in text
    assert row_of(text, "power")[4:] == ["17.20", ""]
    assert row_of(text, "conversion_gm")[1:3] == ["mS", "at least 8"]
    assert row_of(text, "piip3_best")[2] == "at most 60 (stretch)"


@pytest.mark.parametrize("order", [1, -1])
def test_table_shows_the_worst_sample_and_width_code(root, tmp_path, order):
    tarpon = TARPON_VALUES[:9] + TARPON_VALUES[9:12][::order] + TARPON_VALUES[12:][::order]
    text = datasheet_table.table(root, value_records(tmp_path / "records", tarpon=tarpon))
    assert row_of(text, "trim_room")[4] == "5.000 (sample 2, worst of 3)"
    assert row_of(text, "pm_width")[4] == "70.40 (wcode=1)"


@pytest.mark.parametrize("order", [1, -1])
def test_goal_takes_each_row_at_its_worst_corner(root, tmp_path, order):
    text = datasheet_table.table(root, value_records(tmp_path / "records", tarpon=TARPON_VALUES[::order]))
    goals = [row for row in table_rows(text) if row[0].startswith("``piip3_spread_db``")]
    assert goals == [["``piip3_spread_db`` = ``spec.piip3_best - spec.piip3``", "no bound", "0.5000"]]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    values = [("a", 1.0), ("b", 3.0), ("c", 2.0)][::order]
    lowest = datasheet_table.Row("low", "", "", "", "", [], bounds=(0, None))
    highest = datasheet_table.Row("high", "", "", "", "", [], bounds=(None, 5))
    between = datasheet_table.Row("both", "", "", "", "", [], bounds=(0.5, 3.2))
    assert datasheet_table.worst(values, lowest) == ("a", 1.0)
    assert datasheet_table.worst(values, highest) == ("b", 3.0)
    assert datasheet_table.worst(values, between) == ("b", 3.0)


def test_model_records_give_their_lowest_point(root, tmp_path):
    folder = value_records(tmp_path / "records")
    lines = band_lines(["tt", "ss_hot"])
    lines[3] = "tt,452.308,12.5,11,-65"
    write_record(folder, "piip3_band", lines[::-1])
    write_record(folder, "closein", [f"{corner},{lo},{9 - lo / 300},11,-50" for corner in ("tt", "ss_hot")
                                     for lo in (300, 600, 900)])
    text = datasheet_table.table(root, folder)
    assert row_of(text, "band_piip3")[4:] == ["12.50 (LO 452.3 MHz)", "17.00 (LO 300 MHz)"]
    assert row_of(text, "closein_piip3")[4:] == ["6.000 (LO 900 MHz)", "6.000 (LO 900 MHz)"]


def test_garbled_model_record_fails(root, tmp_path):
    folder = value_records(tmp_path / "records")
    write_record(folder, "closein", ["tt,300,8,11,-56"])
    with pytest.raises(records.RecordError, match="no rows at ss_hot"):
        datasheet_table.table(root, folder)


@pytest.mark.parametrize("line, message", [
    ("gain,tt,12,mS,schematic", "row gain is not a row of signoff/tarpon.toml"),
    ("power,ss_hot,17,mW,schematic", "where it is not judged"),
    ("noise,tt,1.2,nV/rtHz,layout", "on the layout netlist"),
    ("noise,tt,1.2,nV/rtHz,schematic", "two values at tt"),
])
def test_values_that_do_not_fit_the_configuration_fail(root, tmp_path, line, message):
    folder = value_records(tmp_path / "records", tarpon=TARPON_VALUES + [line])
    with pytest.raises(records.RecordError, match=message):
        datasheet_table.table(root, folder)


def test_missing_values_record_fails(root, tmp_path, capsys):
    write_record(tmp_path / "records", "signoff_values", TARPON_VALUES)
    code = datasheet_table.main(["--root", str(root), "--records", str(tmp_path / "records"),
                                 "--output", str(tmp_path / "table.rst")])
    assert code == 1
    assert "lnta_core_values.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


# intercept lines of the plot

def test_intercept_of_known_lines():
    pin = np.arange(-40, -9, 2.5)
    assert plots.intercept(pin, pin + 10, 3 * pin - 20) == pytest.approx((15, 10, -20))
    assert plots.intercept(pin[::-1], pin[::-1] + 10, 3 * pin[::-1] - 20)[0] == pytest.approx(15)


def test_intercept_ignores_compression_at_the_top():
    pin = np.arange(-40, -9, 2.5)
    fundamental = pin - 12 - 0.05 * np.maximum(0, pin + 24) ** 2
    assert plots.intercept(pin, fundamental, 3 * pin - 46.6)[0] == pytest.approx(17.3)


@pytest.mark.parametrize("im3_slope, message", [(2, "third-order product rises at 2.00"), (-3, "rises at -3.00")])
def test_intercept_refuses_a_wrong_slope(im3_slope, message):
    pin = np.arange(-40, -9, 2.5)
    with pytest.raises(records.RecordError, match=message):
        plots.intercept(pin, pin + 10, im3_slope * pin - 20)


def test_intercept_needs_enough_points():
    with pytest.raises(records.RecordError, match="3 input powers"):
        plots.intercept([-30, -20, -10], [-20, -10, 0], [-110, -80, -50])


# time step record

STEP_CONFIG = """include = "signoff/tarpon.toml"

[[bench]]
name = "twotone_fine"
deck = "benches/twotone_fine.sp"
post = "python3 benches/measure.py twotone $SIGNOFF_DIR/rf.dat --pin-dbm -20"
"""

TWOTONE_BENCHES = {
    "command": '[[bench]]\nname = "twotone"\ncommand = "python3 model/bench.py twotone"\ncell = ["lnta_core"]\n',
    "deck": '[[bench]]\nname = "twotone"\ndeck = "benches/twotone.sp"\npost = "python3 benches/measure.py twotone"\n',
}
SHORT_RECORD = "measure.py twotone: error: the record ends at 481.7 ns, before the deck's record_end of 500 ns"


@pytest.fixture(params=["command"])
def step_root(root, request):
    (root / "signoff" / "tarpon.toml").write_text(TARPON + "\n" + TWOTONE_BENCHES[request.param])
    (root / "benches").mkdir()
    (root / "benches" / "step.toml").write_text(STEP_CONFIG)
    return root


def write_log(folder, step, corner, text, log=None):
    bench = {"4ps": "twotone", "2ps": "twotone_fine"}[step]
    log = log or {"4ps": "command.log", "2ps": "post.log"}[step]
    path = folder / step / corner / "spec" / bench / corner / log
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_post(folder, step, corner, piip3, gc, log=None):
    return write_log(folder, step, corner, f"piip3_dbm = {piip3}\ngc_ms = {gc}\nim3_dbc = -76\n", log)


def write_step_runs(folder, corners=("tt", "ss_hot"), coarse=17.0, fine=17.1):
    for corner in corners:
        write_post(folder, "4ps", corner, coarse, 10.0)
        write_post(folder, "2ps", corner, fine, 10.1)
    return folder


def make_step_record(root, runs, tmp_path, capsys):
    code = records.main(["--root", str(root), "--records", str(tmp_path / "records"), "step", str(runs)])
    return code, capsys.readouterr()


def step_rows(tmp_path):
    record = records.read_record(tmp_path / "records", "step_check")
    return record, {row["corner"]: row for row in record.rows}


@pytest.mark.parametrize("coarse, fine", [(17.0, 17.4), (17.4, 17.0)])
def test_step_record_gives_the_move_from_4_to_2_ps(step_root, tmp_path, capsys, coarse, fine):
    runs = write_step_runs(tmp_path / "step", coarse=coarse, fine=fine)
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 0, captured.err
    record, rows = step_rows(tmp_path)
    assert rows["tt"]["piip3_4ps_dbm"] == pytest.approx(coarse)
    assert rows["tt"]["piip3_2ps_dbm"] == pytest.approx(fine)
    assert rows["tt"]["piip3_move_db"] == pytest.approx(fine - coarse, abs=1e-3)
    assert rows["ss_hot"]["gc_move_pct"] == pytest.approx(1.0, abs=1e-3)
    assert "stopped or failed" not in record.generator


@pytest.mark.parametrize("step_root, log", [("command", "command.log"), ("deck", "post.log")], indirect=["step_root"])
def test_step_record_reads_the_log_of_the_bench_kind(step_root, tmp_path, capsys, log):
    runs = tmp_path / "step"
    for corner in ("tt", "ss_hot"):
        write_post(runs, "4ps", corner, 16.5, 10.0, log=log)
        write_post(runs, "2ps", corner, 16.8, 10.0)
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 0, captured.err
    assert step_rows(tmp_path)[1]["tt"]["piip3_4ps_dbm"] == pytest.approx(16.5)


def test_step_record_ignores_a_post_log_beside_a_command_bench(step_root, tmp_path, capsys):
    runs = write_step_runs(tmp_path / "step")
    path = write_post(runs, "4ps", "ss_hot", 12.0, 9.0, log="post.log")
    path.with_name("command.log").unlink()
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 1
    assert "twotone (4 ps) at ss_hot, no log" in captured.err
    record, rows = step_rows(tmp_path)
    assert list(rows) == ["tt"]


def test_a_short_record_gives_no_figure_and_names_its_end(step_root, tmp_path, capsys):
    runs = write_step_runs(tmp_path / "step")
    write_log(runs, "2ps", "ss_hot", f"piip3_dbm = 17.4\ngc_ms = 10.1\n{SHORT_RECORD}\n")
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 1
    assert "1 of 4 runs stopped or failed" in captured.err
    record, rows = step_rows(tmp_path)
    assert list(rows) == ["tt"]
    assert "twotone_fine (2 ps) at ss_hot" in record.generator
    assert "record ends at 481.7 ns" in record.generator
    assert "17.4" not in record.path.read_text()


@pytest.mark.parametrize("spoil, message", [
    ("missing", "no log, so the run did not finish"),
    ("garbled", "piip3_dbm 'seventeen' is not a number"),
    ("infinite", "piip3_dbm is inf"),
    ("twice", "piip3_dbm is printed twice, as 17.1 and 17.3"),
    ("silent", "gc_ms not printed, last line 'twotone: transistors: the record stops at 481.7 ns'"),
    ("empty", "piip3_dbm, gc_ms not printed, the log is empty"),
])
def test_step_record_names_a_missing_or_garbled_run(step_root, tmp_path, capsys, spoil, message):
    runs = write_step_runs(tmp_path / "step")
    path = write_post(runs, "2ps", "tt", 17.1, 10.0)
    logs = {
        "garbled": "piip3_dbm = seventeen\ngc_ms = 10\n",
        "infinite": "piip3_dbm = inf\ngc_ms = 10\n",
        "twice": "piip3_dbm = 17.1\ngc_ms = 10\npiip3_dbm = 17.3\n",
        "silent": "piip3_dbm = 17.1\ntwotone: transistors: the record stops at 481.7 ns\n",
        "empty": "",
    }
    if spoil == "missing":
        path.unlink()
    else:
        path.write_text(logs[spoil])
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 1
    assert f"twotone_fine (2 ps) at tt, {message}" in captured.err
    record, rows = step_rows(tmp_path)
    assert list(rows) == ["ss_hot"]
    assert message in record.generator


def test_step_record_with_no_whole_corner_writes_nothing(step_root, tmp_path, capsys):
    runs = write_step_runs(tmp_path / "step")
    write_log(runs, "4ps", "tt", SHORT_RECORD + "\n")
    write_log(runs, "2ps", "ss_hot", "ngspice stopped: timestep too small\n")
    code, captured = make_step_record(step_root, runs, tmp_path, capsys)
    assert code == 1
    assert "twotone (4 ps) at tt, " + SHORT_RECORD in captured.err
    assert "twotone_fine (2 ps) at ss_hot, ngspice stopped: timestep too small" in captured.err
    assert "left as it was" in captured.err
    assert not (tmp_path / "records" / "step_check.csv").exists()


def test_step_bench_without_a_log_of_figures_fails(step_root, tmp_path, capsys):
    (step_root / "benches" / "step.toml").write_text(
        'include = "signoff/tarpon.toml"\n\n[[bench]]\nname = "twotone_fine"\ndeck = "benches/twotone_fine.sp"\n')
    code, captured = make_step_record(step_root, write_step_runs(tmp_path / "step"), tmp_path, capsys)
    assert code == 1
    assert "bench twotone_fine has neither a command nor a post script" in captured.err

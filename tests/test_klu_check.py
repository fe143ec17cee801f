import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import klu_check  # noqa: E402


# agreement at the printed digit

@pytest.mark.parametrize("first, second", [(17.498, 17.499), (17.499, 17.498), (11.8464, 11.8464), (0.0, 0.0)])
def test_figures_one_printed_digit_apart_agree(first, second):
    assert klu_check.agree(first, second)


@pytest.mark.parametrize("first, second", [(17.498, 17.5), (17.5, 17.498), (12.5181, 25.0362), (1.5, -1.5), (0.80259, 0.80279)])
def test_figures_further_apart_differ(first, second):
    assert not klu_check.agree(first, second)


def test_the_printed_digit_follows_the_magnitude():
    assert klu_check.agree(0.0012346, 0.0012347)
    assert not klu_check.agree(0.0012346, 0.0012348)


def test_a_missing_figure_is_refused():
    with pytest.raises(klu_check.CheckError):
        klu_check.agree(float("nan"), 17.5)


# reading what a run printed

def test_printed_reads_post_and_ngspice_lines():
    text = "gc_ms = 11.8464\nidd                 =  -9.547218e-03 from=  1.0e-07 to=  1.5e-07\np_mw = 1.718500e+01\n"
    assert klu_check.printed(text) == {"gc_ms": 11.8464, "idd": -9.547218e-03, "p_mw": 17.185}


def test_printed_skips_words_that_are_no_number():
    assert klu_check.printed("trim_code = seven\nnote: gc_ms = 1\n") == {}


def test_a_run_without_its_log_fails(tmp_path):
    with pytest.raises(klu_check.CheckError, match="no run log"):
        klu_check.run_figures(tmp_path, None)


def test_a_garbled_time_file_fails(tmp_path):
    path = tmp_path / "tt.time"
    path.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(klu_check.CheckError):
        klu_check.cpu_seconds(path)
    path.write_text("120.5 1.5\n")
    assert klu_check.cpu_seconds(path) == pytest.approx(122.0)


def test_a_run_outside_the_configuration_fails(tmp_path):
    with pytest.raises(klu_check.CheckError, match="not BENCH/CORNER"):
        klu_check.compare(tmp_path, ["nobench/tt"], {"conv": None})


def test_a_judged_figure_that_differs_is_named(tmp_path):
    for solver, value in (("klu", "11.8464"), ("sparse", "11.8512")):
        folder = tmp_path / solver / "conv" / "tt" / "spec" / "conv" / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gc_ms = {value}\nimage_dbc = -105.2\nvn_ip_nv = 2.3439\n")
        (tmp_path / solver / "conv" / "tt.time").write_text("100.0 1.0\n")
    lines, misses = klu_check.compare(tmp_path, ["conv/tt"], {"conv": None})
    assert misses == ["conv.gc_ms at tt"]
    assert any(line.startswith("conv,tt,101.0,101.0,gc_ms,yes,11.8464,11.8512,no") for line in lines)
    assert any(",image_dbc,no," in line and line.endswith(",yes") for line in lines)
    assert any(",vn_ip_nv,yes," in line and line.endswith(",yes") for line in lines)

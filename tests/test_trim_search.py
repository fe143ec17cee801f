import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dciip3.sp"
BATTERY = "500*(v(spa) + v(xdut.spb) - v(sna) - v(xdut.snb)) - 1000*(v(xdut.spr) - v(xdut.snr))"


def search_deck(errors, extra="", text=None):
    """The dciip3 deck's own options and control section around a circuit whose battery error
    at each trim code is given, with each searched code echoed."""
    text = DECK.read_text() if text is None else text
    start, end = text.find(".control"), text.find(".endc")
    options = re.search(r"^\.options .*$", text, re.M)
    if start < 0 or end < 0 or not options:
        raise AssertionError(f"{DECK}: no .options line or .control section")
    control = text[start:end + len(".endc")]
    if BATTERY not in control or "  setplot const\n" not in control:
        raise AssertionError(f"{DECK}: the battery error or the plot change is not where the test expects")
    control = control.replace(BATTERY, "v(e)").replace("  setplot const\n", "  setplot const\n  echo searched $&code\n", 1)
    points = ", ".join(f"{code}, {value!r}" for code, value in enumerate(errors))
    return f"""* trim search on a battery error given by code
.param t2=0 t1=0 t0=0
{options.group(0)}
vcode C 0 {{4*t2 + 2*t1 + t0}}
berror E 0 V = pwl(v(c), {points})
rerror E 0 1k
vsweep VD 0 0
vsip VD P 0
rp P 0 1k
vsin VD N 0
rn N 0 2k
{extra}
{control}
.end
"""


def run_search(tmp_path, errors, extra=""):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (tmp_path / "search.sp").write_text(search_deck(errors, extra))
    result = subprocess.run([ngspice, "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    log = result.stdout + result.stderr
    searched = [int(float(value)) for value in re.findall(r"^searched (\S+)", log, re.M)]
    figures = {name: float(value) for name, value in re.findall(r"^(trim_\w+) = (\S+)", log, re.M)}
    return result.returncode, searched, figures, log


def exhaustive(errors):
    code = min(range(8), key=lambda index: (abs(errors[index]), index))
    low, high = errors[0], errors[7]
    return {"trim_code": code, "trim_error_mv": errors[code], "trim_error_lo_mv": low, "trim_error_hi_mv": high,
            "trim_room_mv": (abs(low - high) - abs(low + high)) / 2}


def assert_exhaustive(tmp_path, errors):
    status, searched, figures, log = run_search(tmp_path, errors)
    assert status == 0, log[-2000:]
    assert searched[:2] == [0, 7] and len(set(searched)) == len(searched), searched
    for name, value in exhaustive(errors).items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), (name, errors, searched)
    return searched


# one code moves the battery by 4.1 mV, and the error falls with the code
@pytest.mark.parametrize("offset", [-31.0, -14.3, -2.0, 0.0, 1.2, 2.05, 6.0, 14.1, 20.4, 28.7, 35.0])
def test_linear_error_takes_the_nearest_code_from_four_points(tmp_path, offset):
    searched = assert_exhaustive(tmp_path, [offset - 4.1 * code for code in range(8)])
    assert len(searched) <= 4


@pytest.mark.parametrize("errors", [
    [-14.0, -10.0, -6.0, -2.0, 2.5, 6.0, 10.0, 14.0],     # rising
    [40.0, 39.0, 37.5, 30.0, 2.0, -1.0, -1.5, -2.0],      # bent, crossing late
    [1.0, -30.0, -31.0, -32.0, -33.0, -34.0, -35.0, -36.0],
    [36.0, 35.0, 34.0, 33.0, 32.0, 31.0, 30.0, -1.0],
    [6.0, 2.0, -2.0, -6.0, -10.0, -14.0, -18.0, -22.0],   # tie between 1 and 2 goes to 1
    [-22.0, -18.0, -14.0, -10.0, -6.0, -2.0, 2.0, 6.0],   # tie between 5 and 6 goes to 5
    [0.0, -4.1, -8.2, -12.3, -16.4, -20.5, -24.6, -28.7],
    [28.7, 24.6, 20.5, 16.4, 12.3, 8.2, 4.1, 0.0],
    [12.3, 8.2, 4.1, 0.0, -4.1, -8.2, -12.3, -16.4],
])
def test_monotonic_error_takes_the_exhaustive_code(tmp_path, errors):
    assert_exhaustive(tmp_path, errors)


@pytest.mark.parametrize("errors", [
    [30.0, 25.0, 20.0, 15.0, 10.0, 8.0, 6.0, 5.0],
    [-5.0, -6.0, -8.0, -10.0, -15.0, -20.0, -25.0, -30.0],
    [-30.0, -25.0, -20.0, -15.0, -10.0, -8.0, -6.0, -4.0],
])
def test_ends_on_one_side_take_no_more_points(tmp_path, errors):
    searched = assert_exhaustive(tmp_path, errors)
    assert searched == [0, 7]
    assert exhaustive(errors)["trim_room_mv"] < 0


@pytest.mark.parametrize("fail_code", [0, 7, 4])
def test_failed_operating_point_fails_the_run(tmp_path, fail_code):
    # at fail_code a node holds only a capacitor fed by a current, so the op has no solution
    extra = "\n".join([
        f"bselect SELECT 0 V = u(v(c) - {fail_code - 0.5})*u({fail_code + 0.5} - v(c))",
        "bfail 0 FAIL I = 1e-6*v(select) - 1e-3*(1 - v(select))*v(fail)",
        "cfail FAIL 0 1p",
    ])
    errors = [13.0, 9.0, 5.0, 1.0, -3.0, -7.0, -11.0, -15.0]
    status, searched, figures, log = run_search(tmp_path, errors, extra)
    assert status != 0
    assert "battery error is missing" in log
    assert figures == {}
    assert searched == [0, 7, 3, 4][:[0, 7, 3, 4].index(fail_code) + 1]


@pytest.mark.parametrize("spoil", ["battery", "control"])
def test_garbled_deck_is_refused(spoil):
    text = DECK.read_text()
    text = text.replace(BATTERY, "v(spa)") if spoil == "battery" else text.replace(".control", "* control")
    with pytest.raises(AssertionError, match="battery error|control section"):
        search_deck([0.0] * 8, text=text)

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ".subckt cell A B G VDD VSS\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def values(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:]}


def test_swapped_fingers_merge_with_their_areas_per_net():
    text = HEAD + (
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=1 l=0.15\n"
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.1 ps=0.7 w=1 l=0.15\n"
        "C0 A VSS 1.5f\n"
    ) + TAIL
    merged = merge_fingers.merge(text, "case")
    (device,) = devices(merged)
    drain, source = device[1], device[3]
    numbers = values(device)
    assert (numbers["w"], numbers["nf"], numbers["l"]) == (2, 2, 0.15)
    area = {drain: numbers["ad"], source: numbers["as"]}
    perimeter = {drain: numbers["pd"], source: numbers["ps"]}
    assert area == pytest.approx({"A": 0.4, "B": 0.8})
    assert perimeter == pytest.approx({"A": 3.3, "B": 6.6})
    assert "C0 A VSS 1.5f" in merged


def test_other_gate_length_or_finger_width_stays_apart():
    text = HEAD + (
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15\n"
        "X1 A B B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15\n"
        "X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.3\n"
        "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15\n"
    ) + TAIL
    assert len(devices(merge_fingers.merge(text, "case"))) == 4


def test_dummies_are_dropped_and_suffixes_read():
    text = HEAD + (
        "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15\n"
        "X1 A G B VDD sky130_fd_pr__pfet_01v8 ad=300m pd=2.6 as=0.3 ps=2.6k w=1 l=0.15\n"
    ) + TAIL
    merged = merge_fingers.merge(text, "case")
    (device,) = devices(merged)
    assert values(device)["ps"] == pytest.approx(2600)
    assert values(device)["ad"] == pytest.approx(0.3)
    assert "1 dummies dropped" in merged


@pytest.mark.parametrize(
    "line, message",
    [
        ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=x pd=2.6 as=0.3 ps=2.6 w=1 l=0.15", "has no number"),
        ("X0 A G B VSS sky130_fd_pr__nfet_01v8 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15", "without ad"),
        ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15 nf=2", "multi-finger"),
        ("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3\n+ ps=2.6 w=1 l=0.15", "continuation"),
    ],
)
def test_garbled_extraction_fails(line, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(HEAD + line + "\n" + TAIL, "case")


def test_missing_file_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(HEAD + TAIL)
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

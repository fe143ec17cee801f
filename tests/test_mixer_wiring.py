import csv
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mixer_wiring_paths.spice"

spec = importlib.util.spec_from_file_location("mixer_wiring", ROOT / "layout" / "mixer_wiring.py")
mixer_wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mixer_wiring)

# out, pin and total ohm of each switch in the hand-made case
KNOWN = {
    "0A": (2.0, 0.75, 2.75),
    "0B": (0.4, 0.3, 0.7),
    "1A": (4.0, 0.7, 4.7),
    "1B": (0.8, 2.0, 2.8),
    "2A": (0.5, 0.6, 1.1),
    "2B": (1.2, 2.0, 3.2),
    "3A": (2.5, 5.0, 7.5),
    "3B": (1.6, 0.9, 2.5),
}


def run(tmp_path, netlist):
    out = tmp_path / "wiring.csv"
    status = mixer_wiring.main([str(netlist), str(out), "--commit", "abc1234", "--command", "make mixer-wiring"])
    return status, out


def rows(path):
    lines = path.read_text().splitlines()
    return lines[0], {row["switch"]: row for row in csv.DictReader(lines[1:])}


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def refused(tmp_path, capsys, netlist, message):
    status, out = run(tmp_path, netlist)
    assert status == 1
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert not out.exists()


def test_each_switch_path_solves_its_networks(tmp_path):
    status, out = run(tmp_path, CASE)
    assert status == 0
    first, found = rows(out)
    assert first.startswith("# layout/mixer_wiring.py")
    assert "at abc1234" in first and "make mixer-wiring" in first
    assert list(found) == list(KNOWN)
    for name, (out_ohm, pin_ohm, total_ohm) in KNOWN.items():
        row = found[name]
        assert (row["lo"], row["output"], row["pin"]) == mixer_wiring.SWITCHES[name]
        assert float(row["out_ohm"]) == pytest.approx(out_ohm, abs=0.0005)
        assert float(row["pin_ohm"]) == pytest.approx(pin_ohm, abs=0.0005)
        assert float(row["total_ohm"]) == pytest.approx(total_ohm, abs=0.0005)
    assert found["0A"]["fingers"] == "2" and found["0B"]["fingers"] == "2" and found["3B"]["fingers"] == "1"


def test_fingers_read_alike_in_either_orientation(tmp_path):
    # every finger of the case turned round: drain and source exchanged
    lines = []
    for line in CASE.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            words[1], words[3] = words[3], words[1]
            line = " ".join(words)
        lines.append(line)
    turned = tmp_path / "turned.spice"
    turned.write_text("\n".join(lines) + "\n")
    status, out = run(tmp_path, turned)
    assert status == 0
    _, found = rows(out)
    for name, (_, _, total_ohm) in KNOWN.items():
        assert float(found[name]["total_ohm"]) == pytest.approx(total_ohm, abs=0.0005)


def test_refuses_a_missing_or_garbled_netlist(tmp_path, capsys):
    refused(tmp_path, capsys, tmp_path / "absent.spice", "No such file")
    refused(tmp_path, capsys, edited(tmp_path, "Rw4 OUTA__hub OUTA__d1a 3", "Rw4 OUTA__hub OUTA__d1a three"),
            "'three' is not a resistance")
    refused(tmp_path, capsys, edited(tmp_path, "Rw4 OUTA__hub OUTA__d1a 3", "Rw4 OUTA__hub OUTB__d1a 3"),
            "wire resistor joins OUTA__hub and OUTB__d1a")
    refused(tmp_path, capsys, edited(tmp_path, ".subckt mixer_4ph", "* .subckt mixer_4ph"), "no .subckt")


def test_refuses_a_finger_on_the_wrong_lo(tmp_path, capsys):
    netlist = edited(tmp_path, "X2 OUTA__d1a LO1 BBQP__s1a", "X2 OUTA__d1a LO2 BBQP__s1a")
    refused(tmp_path, capsys, netlist, "a finger on LO2 between OUTA and BBQP is no switch of the mixer")


def test_refuses_a_switch_without_fingers(tmp_path, capsys):
    netlist = edited(tmp_path, "X9 OUTB__d3b LO3 BBQP__s3b VSS", "* X9 OUTB__d3b LO3 BBQP__s3b VSS")
    refused(tmp_path, capsys, netlist, "switch 3B has no finger on LO3 between OUTB and BBQP")


def test_refuses_a_terminal_or_port_off_the_wiring(tmp_path, capsys):
    refused(tmp_path, capsys, edited(tmp_path, "Rw18 BBQP BBQP__s3b 0.9\n", ""),
            "BBQP__s3b is not joined to the port BBQP")
    # 0A's second branch cut: one finger of the switch no longer reaches the port
    refused(tmp_path, capsys, edited(tmp_path, "Rw3 OUTA__hub OUTA__d0a2 2\n", ""),
            "OUTA__d0a2 is not joined to the port OUTA")
    netlist = edited(tmp_path, "Rw15 BBIN BBIN__s0b 0.3\nRw16 BBIN BBIN__s2a 0.6\n",
                     "Rw15 BBIN__x BBIN__s0b 0.3\nRw16 BBIN__x BBIN__s2a 0.6\n")
    refused(tmp_path, capsys, netlist, "the port BBIN is not a node of its own wiring")

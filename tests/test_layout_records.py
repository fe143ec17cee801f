import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


battery_wiring = load("battery_wiring")
matched_nets = load("matched_nets")


def table(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def find(rows, half, item):
    (row,) = [r for r in rows if r["half"] == half and r["item"] == item]
    return row


# battery wiring

def wiring(tmp_path, case):
    out = tmp_path / "wiring.csv"
    status = battery_wiring.main([str(out), "--layout", "after", "abc1234", str(CASES / case),
                                  "--command", "make battery-wiring"])
    assert status == 0
    return table(out)


def test_plate_to_slice_resistance_solves_the_network(tmp_path):
    first, rows = wiring(tmp_path, "battery_wiring_slices.spice")
    assert first.startswith("# layout/battery_wiring.py")
    assert "after at abc1234" in first and "make battery-wiring" in first

    # half A: plates 0.5 ohm from n1, then 2 ohm in parallel with 1 + 1 ohm
    slice0 = find(rows, "A", "slice 0")
    assert float(slice0["sp_ohm"]) == pytest.approx(1.5, abs=0.005)
    assert float(slice0["sn_ohm"]) == pytest.approx(0.7, abs=0.005)
    assert float(slice0["total_ohm"]) == pytest.approx(2.2, abs=0.005)
    slice1 = find(rows, "A", "slice 1")
    assert float(slice1["sp_ohm"]) == pytest.approx(5.25, abs=0.005)
    assert float(slice1["sn_ohm"]) == pytest.approx(0.9, abs=0.005)
    assert float(find(rows, "A", "Mp source")["sp_ohm"]) == pytest.approx(0.8, abs=0.005)


def test_slices_follow_their_group_in_either_order(tmp_path):
    _, rows = wiring(tmp_path, "battery_wiring_slices.spice")
    # half B lists group 1 first, and its wires differ from A's
    slice0 = find(rows, "B", "slice 0")
    assert slice0["group"] == "0"
    assert float(slice0["total_ohm"]) == pytest.approx(4.4, abs=0.005)
    slice1 = find(rows, "B", "slice 1")
    assert slice1["group"] == "1"
    assert float(slice1["total_ohm"]) == pytest.approx(9.8, abs=0.005)
    assert float(find(rows, "B", "Mp source")["sp_ohm"]) == pytest.approx(1.6, abs=0.005)


def test_head_share_from_two_heads_on_one_pad(tmp_path):
    _, rows = wiring(tmp_path, "battery_wiring_slices.spice")
    head_a = find(rows, "A", "one resistor head")
    assert float(head_a["sp_ohm"]) == pytest.approx(1.0, abs=0.005)
    assert float(head_a["sn_ohm"]) == pytest.approx(0.5, abs=0.005)
    assert float(find(rows, "B", "one resistor head")["total_ohm"]) == pytest.approx(3.0, abs=0.005)


def test_half_slices_join_their_point_symmetric_partner(tmp_path):
    _, rows = wiring(tmp_path, "battery_wiring_halves.spice")
    slice_a = find(rows, "A", "slice 0")
    assert slice_a["heads"] == "2"
    assert float(slice_a["sp_ohm"]) == pytest.approx(1.2, abs=0.005)
    assert float(slice_a["sn_ohm"]) == pytest.approx(0.5, abs=0.005)
    halves = [r for r in rows if r["half"] == "A" and r["item"] == "slice 0 half"]
    assert [float(r["total_ohm"]) for r in halves] == pytest.approx([3.0, 4.0], abs=0.005)
    assert float(find(rows, "B", "slice 0")["total_ohm"]) == pytest.approx(3.4, abs=0.005)
    halves = [r for r in rows if r["half"] == "B" and r["item"] == "slice 0 half"]
    assert [float(r["total_ohm"]) for r in halves] == pytest.approx([6.0, 8.0], abs=0.005)


def test_wiring_refuses_a_missing_netlist(tmp_path, capsys):
    status = battery_wiring.main([str(tmp_path / "out.csv"), "--layout", "after", "abc", str(tmp_path / "none.spice")])
    assert status == 1
    assert "battery_wiring.py" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_wiring_refuses_a_garbled_netlist(tmp_path):
    text = (CASES / "battery_wiring_slices.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("Rw3 SPA__n1 SPA__e1 2", "Rw3 SPA__n1 SPA__e1 two"))
    assert battery_wiring.main([str(tmp_path / "out.csv"), "--layout", "after", "abc", str(broken)]) == 1
    cut = tmp_path / "cut.spice"
    cut.write_text(text.replace("Rw3 SPA__n1 SPA__e1 2\n", "").replace("Rw5 SPA__n2 SPA__e1 1\n", "")
                   .replace("Rw7 SPA__e1 SPA__e1b 2\n", ""))
    assert battery_wiring.main([str(tmp_path / "out.csv"), "--layout", "after", "abc", str(cut)]) == 1
    assert battery_wiring.main([str(tmp_path / "out.csv"), "--layout", "after", "abc",
                                str(CASES / "matched_nets_pairs.spice")]) == 1


# matched nets

def matched(tmp_path, source):
    out = tmp_path / "matched.csv"
    assert matched_nets.main([str(source), str(out), "--commit", "abc1234", "--command", "make matched-nets"]) == 0
    first, rows = table(out)
    return first, {row["pair"]: row for row in rows}


def test_matched_pairs_sum_every_capacitor_on_both_nets(tmp_path):
    first, rows = matched(tmp_path, CASES / "matched_nets_pairs.spice")
    assert first.startswith("# layout/matched_nets.py") and "abc1234" in first and "make matched-nets" in first
    assert float(rows["OUTA/OUTB"]["first_fF"]) == pytest.approx(15.0)
    assert float(rows["OUTA/OUTB"]["second_fF"]) == pytest.approx(25.0)
    assert float(rows["OUTA/OUTB"]["difference_pct"]) == pytest.approx(50.0)
    assert float(rows["SPA/SPB"]["first_fF"]) == pytest.approx(1610.0)
    assert float(rows["GNA2/GNB2"]["difference_pct"]) == 0.0
    assert float(rows["X/Y"]["first_fF"]) == pytest.approx(42.0)
    assert rows["SNA/SNB"]["within_2pct"] == "yes"


def test_matched_taps_count_each_half_with_its_feed_forward_capacitor(tmp_path):
    _, rows = matched(tmp_path, CASES / "matched_nets_pairs.spice")
    # each 10 x 10 um capacitor is 200 fF of area and 7.6 fF of perimeter
    assert float(rows["X-A/X-B"]["first_fF"]) == pytest.approx(217.6)
    assert float(rows["X-A/X-B"]["second_fF"]) == pytest.approx(219.6)
    assert rows["X-A/X-B"]["within_2pct"] == "yes"
    assert float(rows["Y-A/Y-B"]["first_fF"]) == pytest.approx(212.6)
    assert float(rows["Y-A/Y-B"]["second_fF"]) == pytest.approx(207.6)
    assert rows["Y-A/Y-B"]["within_2pct"] == "no"
    # the capacitors count in no extracted total
    assert float(rows["X/Y"]["second_fF"]) == pytest.approx(26.0)


def test_matched_battery_nets_to_vss_alone(tmp_path):
    _, rows = matched(tmp_path, CASES / "matched_nets_pairs.spice")
    assert float(rows["SPA-VSS/SPB-VSS"]["first_fF"]) == pytest.approx(1500.0)
    assert rows["SPA-VSS/SPB-VSS"]["within_2pct"] == "yes"
    assert float(rows["SNA-VSS/SNB-VSS"]["first_fF"]) == pytest.approx(95.0)
    assert float(rows["SNA-VSS/SNB-VSS"]["second_fF"]) == pytest.approx(188.0)
    assert rows["SNA-VSS/SNB-VSS"]["within_2pct"] == "no"


def test_matched_taps_judge_either_half_alike(tmp_path):
    text = (CASES / "matched_nets_pairs.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("C21 X SPA 10f", "C21 X SPA 12f").replace("C22 X SNB 12f", "C22 X SNB 10f"))
    _, rows = matched(tmp_path, swapped)
    assert float(rows["X-A/X-B"]["first_fF"]) == pytest.approx(219.6)
    assert rows["X-A/X-B"]["difference_pct"] == "0.91"


def test_matched_pairs_judge_either_order_alike(tmp_path):
    _, rows = matched(tmp_path, CASES / "matched_nets_pairs.spice")
    # GNB0 is 1 fF over GNA0 and GNA1 1 fF under GNB1: 1.98 and 2.02 % of the mean
    assert rows["GNA0/GNB0"]["within_2pct"] == "yes"
    assert rows["GNA1/GNB1"]["within_2pct"] == "no"
    swapped = tmp_path / "swapped.spice"
    text = (CASES / "matched_nets_pairs.spice").read_text()
    swapped.write_text(text.replace("C8 GNA0 VSS 50f", "C8 GNA0 VSS 51f").replace("C9 GNB0 VSS 51f", "C9 GNB0 VSS 50f"))
    _, rows = matched(tmp_path, swapped)
    assert rows["GNA0/GNB0"]["difference_pct"] == "1.98"


def test_matched_pairs_refuse_missing_and_garbled_input(tmp_path):
    out = str(tmp_path / "out.csv")
    assert matched_nets.main([str(tmp_path / "none.spice"), out, "--commit", "abc"]) == 1
    text = (CASES / "matched_nets_pairs.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C3 OUTB VSS 20f", "C3 OUTB VSS twenty"))
    assert matched_nets.main([str(garbled), out, "--commit", "abc"]) == 1
    lacking = tmp_path / "lacking.spice"
    lacking.write_text(text.replace("C20 Y VSS 21f\n", "").replace("C23 Y SNA 5f\n", ""))
    assert matched_nets.main([str(lacking), out, "--commit", "abc"]) == 1
    # X with nothing to half A, and SNA with nothing to VSS
    for cuts in (["C21 X SPA 10f", "X1 X SPA sky130_fd_pr__cap_mim_m3_1 w=10 l=10"], ["C24 SNA VSS 95f"]):
        cut = text
        for line in cuts:
            assert line + "\n" in cut
            cut = cut.replace(line + "\n", "")
        lacking.write_text(cut)
        assert matched_nets.main([str(lacking), out, "--commit", "abc"]) == 1
    for bad in ("w=ten l=10", "w=10"):
        garbled.write_text(text.replace("X4 Y SNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                                        f"X4 Y SNB sky130_fd_pr__cap_mim_m3_1 {bad}"))
        assert matched_nets.main([str(garbled), out, "--commit", "abc"]) == 1
    assert not (tmp_path / "out.csv").exists()

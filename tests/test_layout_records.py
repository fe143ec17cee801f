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
wiring_tech = load("wiring_tech")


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


# battery wiring split by layer

LAYERS = CASES / "battery_wiring_layers.spice"


def cut(tmp_path, name, prefixes):
    """The layers case with the resistors named by prefixes at a thousandth of their value."""
    lines = []
    for line in LAYERS.read_text().splitlines():
        words = line.split()
        if words and words[0][:2] in prefixes:
            words[3] = f"{float(words[3]) * 1e-3:g}"
            line = " ".join(words)
        lines.append(line)
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def variants(tmp_path):
    return [LAYERS, cut(tmp_path, "contacts", ("Rc",)), cut(tmp_path, "mcon", ("Rc", "Rm")),
            cut(tmp_path, "li", ("Rc", "Rm", "Rl"))]


def split_record(tmp_path, netlists, layout=LAYERS):
    out = tmp_path / "split.csv"
    status = battery_wiring.main([str(out), "--layout", "before", "abc0000", str(CASES / "battery_wiring_slices.spice"),
                                  "--layout", "after", "abc1234", str(layout),
                                  "--split", "after", *map(str, netlists)])
    return status, out


def parts(row):
    return [float(row[name]) for name in ("head_contacts_ohm", "mcon_ohm", "li_ohm", "metal_vias_ohm")]


def expected(contacts, mcon, li, metal):
    """Each layer's part as the variants give it, a thousandth of each cut layer left in the metal."""
    return pytest.approx([contacts * 0.999, mcon * 0.999, li * 0.999, metal + (contacts + mcon + li) * 1e-3],
                         abs=0.0051)


def test_split_parts_each_layer_from_the_cumulative_variants(tmp_path):
    status, out = split_record(tmp_path, variants(tmp_path))
    assert status == 0
    first, rows = table(out)
    assert "split by layer for after only, before extracted in full alone" in first
    after = [r for r in rows if r["layout"] == "after"]

    # half A slice 0: 0.4 ohm metal, 0.2 mcon, two li and contact branches of 2 and 0.4 ohm on
    # the SP side; 0.6, 0.1 and branches of 1 and 0.2 ohm on the SN side
    slice0 = find(after, "A", "slice 0")
    assert float(slice0["total_ohm"]) == pytest.approx(3.1, abs=0.005)
    assert parts(slice0) == expected(0.3, 0.3, 1.5, 1.0)
    slice1 = find(after, "A", "slice 1")
    assert float(slice1["total_ohm"]) == pytest.approx(4.3, abs=0.005)
    assert parts(slice1) == expected(0.5, 0.4, 2.0, 1.4)
    assert parts(find(after, "A", "Mp source")) == expected(0, 0, 0, 0.7)

    # half B lists group 1 first, with every wire twice half A's
    assert parts(find(after, "B", "slice 0")) == expected(0.6, 0.6, 3.0, 2.0)
    assert parts(find(after, "B", "slice 1")) == expected(1.0, 0.8, 4.0, 2.8)


def test_split_leaves_an_unsplit_layout_empty(tmp_path):
    status, out = split_record(tmp_path, variants(tmp_path))
    assert status == 0
    _, rows = table(out)
    before = [r for r in rows if r["layout"] == "before"]
    assert before and all(r[name] == "" for r in before for name in battery_wiring.PARTS)
    assert float(find(before, "A", "slice 0")["total_ohm"]) == pytest.approx(2.2, abs=0.005)


def test_split_refuses_variants_in_the_wrong_order(tmp_path, capsys):
    full, contacts, mcon, li = variants(tmp_path)
    status, out = split_record(tmp_path, [full, mcon, contacts, li])
    assert status == 1
    assert not out.exists()
    assert "mcon_ohm is -0.300 ohm, below zero" in capsys.readouterr().err
    assert split_record(tmp_path, [full, contacts, li, mcon])[0] == 1
    assert "li_ohm is -1.498 ohm, below zero" in capsys.readouterr().err

    # a full variant that is not the layout's own extraction
    assert split_record(tmp_path, [contacts, contacts, mcon, li])[0] == 1
    assert "2.800 ohm against 3.100 ohm" in capsys.readouterr().err


def test_split_refuses_a_missing_or_garbled_variant(tmp_path, capsys):
    full, contacts, mcon, li = variants(tmp_path)
    status, _ = split_record(tmp_path, [full, contacts, tmp_path / "none.spice", li])
    assert status == 1
    assert "battery_wiring.py" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        split_record(tmp_path, [full, contacts, mcon])

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(mcon.read_text().replace("Rw3 SPA.t0 SPA.n5 1.2", "Rw3 SPA.t0 SPA.n5 one"))
    assert split_record(tmp_path, [full, contacts, garbled, li])[0] == 1

    # half B's slice 1 gone from one variant
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in li.read_text().splitlines()
                               if "a_4000_" not in line) + "\n")
    assert split_record(tmp_path, [full, contacts, mcon, short])[0] == 1


def test_split_refuses_a_layout_not_given(tmp_path):
    out = tmp_path / "split.csv"
    status = battery_wiring.main([str(out), "--layout", "after", "abc1234", str(LAYERS),
                                  "--split", "later", *map(str, variants(tmp_path))])
    assert status == 1
    assert not out.exists()


# technology file copies

TECH = """tech
 format 35
 sky130A
end

extract
 style ngspice variants (),(orig),(hrhc)
 cscale 1

variants (),(orig)
 resist (allli)/locali\t\t 12800
 resist (allm1)/metal1\t\t   125
 contact pc,xpc\t\t\t152000
 contact mcon\t\t\t  9300
 contact m2c\t\t\t  4500

variants (hrhc)
 resist (allli)/locali\t\t 17000
 contact pc,xpc\t\t\t252000
 contact mcon\t\t\t 23000

variants *
 resist blocktypes None
end

wiring
 contact pc,xpc 1
end
"""


def test_tech_copies_cut_one_layer_more_each(tmp_path):
    made = dict((name, text) for name, text, _ in wiring_tech.variants(TECH))
    assert list(made) == ["full", "contacts", "mcon", "li"]
    assert made["full"] == TECH

    def values(text):
        default = text.split("variants (),(orig)\n")[1].split("variants (hrhc)")[0]
        return {" ".join(line.split()[:2]): int(line.split()[2]) for line in default.splitlines() if line.strip()}

    assert values(made["contacts"]) == {"resist (allli)/locali": 12800, "resist (allm1)/metal1": 125,
                                        "contact pc,xpc": 152, "contact mcon": 9300, "contact m2c": 4500}
    assert values(made["mcon"])["contact mcon"] == 9 and values(made["mcon"])["contact pc,xpc"] == 152
    assert values(made["li"]) == {"resist (allli)/locali": 13, "resist (allm1)/metal1": 125,
                                  "contact pc,xpc": 152, "contact mcon": 9, "contact m2c": 4500}
    # the corner styles and the other sections are left alone
    for text in made.values():
        assert " contact pc,xpc\t\t\t252000\n contact mcon\t\t\t 23000" in text
        assert "wiring\n contact pc,xpc 1\nend" in text


def test_tech_copies_written_under_their_variant(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text(TECH)
    assert wiring_tech.main([str(tech), str(tmp_path / "copies")]) == 0
    for name in ("full", "contacts", "mcon", "li"):
        assert (tmp_path / "copies" / name / "sky130A.tech").exists()
    assert "locali\t\t 13\n" in (tmp_path / "copies" / "li" / "sky130A.tech").read_text()


def test_tech_copies_refuse_a_missing_or_doubled_line(tmp_path):
    out = tmp_path / "copies"
    assert wiring_tech.main([str(tmp_path / "none.tech"), str(out)]) == 1
    for broken in (TECH.replace(" contact mcon\t\t\t  9300\n", ""),
                   TECH.replace(" contact m2c", " contact mcon"),
                   TECH.replace(" contact mcon\t\t\t  9300", " contact mcon\t\t\t  nine"),
                   TECH.replace("extract\n", "extracted\n")):
        tech = tmp_path / "sky130A.tech"
        tech.write_text(broken)
        assert wiring_tech.main([str(tech), str(out)]) == 1
    assert not out.exists()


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

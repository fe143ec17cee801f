import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("noise_groups", ROOT / "benches" / "noise_groups.py")
groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(groups)

FLO = 900e6
HARMONICS = (1, 3, 5, 7)

# a schematic-like core (one slice subcircuit) and an extracted-like core (flat, renumbered)
CELLS = """\
.subckt lnta_slice VDD VSS GN GP OUT SP SN ENP ENN LNP LNN
xmpt TP ENP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24
xrp TP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.67  ; 224 ohm
xmp OUT GP SP SP sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=16
xmn OUT GN SN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
xmnln SN LNN TN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
xrn SN TN VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnt TN ENN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
.ends lnta_slice

.subckt lnta_core VDD VSS GNA0 GPA0 OUTA ENN1 ENP1 LNN LNP SPA SNA SP SN MPGATE MPDA
+ CS IBA
xsa0a VDD VSS GNA0 GPA0 OUTA SPA SNA VSS VDD LNP LNN lnta_slice
XM22 OUTA GNA0 SNA VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16
XM21 VSS ENN1 net_1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
X11 SNA net_1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X27 SPA SP VSS sky130_fd_pr__res_high_po_1p41 l=10
XM40 MPDA MPGATE SPA SPA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12
XM13 VSS IBA CS VSS sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=44
.ends lnta_core
"""

MOS = "msky130_fd_pr__nfet_01v8"
# each device's density in i(vsip) - i(vsin) at 1, 3, 5 and 7 x LO, A^2/Hz
DENSITIES = {
    f"onoise.m.xdut.xloops.xcore.xsa0a.xmn.{MOS}_lvt": (9e-22, 16e-22, 25e-22, 36e-22),
    f"onoise.m.xdut.xloops.xcore.xm22.{MOS}_lvt": (1e-22, 1e-22, 1e-22, 1e-22),
    "onoise.m.xdut.xloops.xcore.xsa0a.xmp.msky130_fd_pr__pfet_01v8": (4e-22, 4e-22, 4e-22, 4e-22),
    "onoise_r.xdut.xloops.xcore.xsa0a.xrn.rbody": (6e-22, 2e-22, 1e-22, 1e-22),
    "onoise_r.xdut.xloops.xcore.xsa0a.xrn.rhead": (1e-22, 0, 0, 0),
    "onoise_r.xdut.xloops.xcore.x11.x1.rbody": (2e-22, 2e-22, 2e-22, 2e-22),
    f"onoise.m.xdut.xloops.xcore.xsa0a.xmnt.{MOS}": (3e-23, 3e-23, 3e-23, 3e-23),
    f"onoise.m.xdut.xloops.xcore.xm21.{MOS}": (1e-23, 1e-23, 1e-23, 1e-23),
    f"onoise.m.xdut.xloops.xcore.xsa0a.xmnln.{MOS}": (1e-26, 1e-26, 1e-26, 1e-26),
    "onoise.m.xdut.xloops.xcore.xm40.msky130_fd_pr__pfet_01v8_lvt": (2e-25, 2e-25, 2e-25, 2e-25),
    f"onoise.m.xdut.xloops.xcore.xm13.{MOS}": (5e-24, 5e-24, 5e-24, 5e-24),
    "onoise_r.xdut.xloops.xcore.x27.x1.rbody": (1e-24, 1e-24, 1e-24, 1e-24),
    f"onoise.m.xdut.xloops.xmixer.xm0.{MOS}_lvt": (1e-23, 2e-23, 3e-23, 4e-23),
    "onoise_r.xdut.xloops.xinput.xrna0.rbody": (5e-24, 1e-24, 1e-24, 1e-24),
    f"onoise.m.xdut.xloops.xinput.xsna1n.{MOS}_lvt": (1e-25, 1e-25, 1e-25, 1e-25),
    "onoise_r.xdut.xloops.xbias.xrref1.rbody": (1e-27, 1e-27, 1e-27, 1e-27),
    f"onoise.m.xdut.xloops.xdiv.xn_x_hi.{MOS}_lvt": (1e-27, 1e-27, 1e-27, 1e-27),
    "onoise_r.xdut.xwmp.rw": (1e-28, 1e-28, 1e-28, 1e-28),
    f"onoise.m.xdut.xloops.xit2b.xmn.{MOS}": (1e-28, 1e-28, 1e-28, 1e-28),
}
NEXT = {"onoise_r.xnsip.xr.rbody": (1e-22,) * 4}

EXPECTED = {
    "input_nmos": [f"onoise.m.xdut.xloops.xcore.xsa0a.xmn.{MOS}_lvt", f"onoise.m.xdut.xloops.xcore.xm22.{MOS}_lvt"],
    "input_pmos": ["onoise.m.xdut.xloops.xcore.xsa0a.xmp.msky130_fd_pr__pfet_01v8"],
    "rn_rp": ["onoise_r.xdut.xloops.xcore.xsa0a.xrn.rbody", "onoise_r.xdut.xloops.xcore.xsa0a.xrn.rhead",
              "onoise_r.xdut.xloops.xcore.x11.x1.rbody"],
    "tails": [f"onoise.m.xdut.xloops.xcore.xsa0a.xmnt.{MOS}", f"onoise.m.xdut.xloops.xcore.xm21.{MOS}"],
    "lownoise_switches": [f"onoise.m.xdut.xloops.xcore.xsa0a.xmnln.{MOS}"],
    "pass_device": ["onoise.m.xdut.xloops.xcore.xm40.msky130_fd_pr__pfet_01v8_lvt"],
    "error_amplifier": [f"onoise.m.xdut.xloops.xcore.xm13.{MOS}", "onoise_r.xdut.xloops.xcore.x27.x1.rbody"],
    "mixer_switches": [f"onoise.m.xdut.xloops.xmixer.xm0.{MOS}_lvt"],
    "input_resistors": ["onoise_r.xdut.xloops.xinput.xrna0.rbody"],
    "input_switches": [f"onoise.m.xdut.xloops.xinput.xsna1n.{MOS}_lvt"],
    "bias_divider": ["onoise_r.xdut.xloops.xbias.xrref1.rbody", f"onoise.m.xdut.xloops.xdiv.xn_x_hi.{MOS}_lvt"],
    "wiring": ["onoise_r.xdut.xwmp.rw"],
    "mode_drives": [f"onoise.m.xdut.xloops.xit2b.xmn.{MOS}"],
}


def folded(densities):
    return 2 * sum(2 / (math.pi * k) ** 2 * value for k, value in zip(HARMONICS, densities))


def write_record(path, densities, gain=0.6, harmonics=HARMONICS, flo=FLO):
    """A noise record as conv writes it: each device referred to the 1 A probe, with a piece under a
    longer name, so that 4 (device / output * input)^2 gives back its density."""
    devices = {name: [math.sqrt(value) / 2 * gain for value in values] for name, values in densities.items()}
    output = [math.sqrt(sum(values[row] ** 2 for values in devices.values())) for row in range(len(harmonics))]
    columns = {"frequency": [k * flo for k in harmonics], "frequency ": [k * flo for k in harmonics],
               "inoise_spectrum": [value / gain for value in output]}
    for name, values in devices.items():
        columns[name] = values
        columns[name + ".id"] = values
    columns["onoise_spectrum"] = output
    header = " ".join(name.strip() for name in columns)
    rows = ["  ".join(f"{column[row]:.12e}" for column in columns.values()) for row in range(len(harmonics))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def result(tmp_path, densities, gc=12e-3):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    record = groups.measure.read_wrdata(write_record(tmp_path / "noise_fold.dat", densities))
    return groups.groups(record, groups.read_subcircuits(cells), FLO, gc)


def test_every_group_folds_its_own_devices(tmp_path):
    results = result(tmp_path, {**DENSITIES, **NEXT})
    total = sum(folded(values) for values in DENSITIES.values())
    assert results["vn_ip_nv"] == pytest.approx(1e9 * math.sqrt(total) / 12e-3, rel=1e-6)
    for group, names in EXPECTED.items():
        part = sum(folded(DENSITIES[name]) for name in names)
        assert results[f"share_{group}_pct"] == pytest.approx(100 * part / total, rel=1e-6), group
        assert results[f"vn_{group}_nv"] == pytest.approx(1e9 * math.sqrt(part) / 12e-3, rel=1e-6), group
    assert sum(results[f"share_{group}_pct"] for group in groups.GROUPS) == pytest.approx(100, rel=1e-9)


def test_groups_follow_their_devices_when_swapped(tmp_path):
    nmos = f"onoise.m.xdut.xloops.xcore.xsa0a.xmn.{MOS}_lvt"
    resistor = "onoise_r.xdut.xloops.xcore.xsa0a.xrn.rbody"
    swapped = {**DENSITIES, nmos: DENSITIES[resistor], resistor: DENSITIES[nmos]}
    first = result(tmp_path, DENSITIES)
    second = result(tmp_path, swapped)
    assert second["vn_ip_nv"] == pytest.approx(first["vn_ip_nv"], rel=1e-9)
    moved = folded(DENSITIES[nmos]) - folded(DENSITIES[resistor])
    total = sum(folded(values) for values in DENSITIES.values())
    assert first["share_input_nmos_pct"] - second["share_input_nmos_pct"] == pytest.approx(100 * moved / total, rel=1e-6)
    assert second["share_rn_rp_pct"] - first["share_rn_rp_pct"] == pytest.approx(100 * moved / total, rel=1e-6)


def test_core_device_maps_ports_and_keeps_inner_nets(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    subcircuits = groups.read_subcircuits(cells)
    assert groups.core_device(subcircuits, ["xsa0a", "xmn"]) == ("sky130_fd_pr__nfet_01v8_lvt", ["OUTA", "GNA0", "SNA", "VSS"])
    assert groups.core_device(subcircuits, ["xsa0a", "xrn"]) == ("sky130_fd_pr__res_high_po", ["SNA", "xsa0a/TN", "VSS"])
    assert groups.core_device(subcircuits, ["xsa0a", "xmpt"])[1][:3] == ["xsa0a/TP", "VSS", "VDD"]


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(groups.GroupError, match="belongs to no group"):
        result(tmp_path, {**DENSITIES, "onoise_r.xdut.xloops.xspare.rbody": (1e-24,) * 4})
    with pytest.raises(groups.GroupError, match="no instance xm99"):
        result(tmp_path, {**DENSITIES, f"onoise.m.xdut.xloops.xcore.xm99.{MOS}": (1e-24,) * 4})


def test_a_missing_or_garbled_input_fails(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    record = write_record(tmp_path / "noise_fold.dat", DENSITIES)
    arguments = ["--cells", cells, "--gc-ms", 12]
    assert groups.main([str(word) for word in [record, *arguments]]) == 0
    capsys.readouterr()

    short = write_record(tmp_path / "short.dat", {name: values[:3] for name, values in DENSITIES.items()}, harmonics=(1, 3, 5))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(record.read_text().replace("e-", "x-", 1))
    no_core = tmp_path / "no_core.spice"
    no_core.write_text(CELLS.replace("lnta_core", "other_core"))
    cases = [
        ([short, *arguments], "no noise at 7 x LO"),
        ([garbled, *arguments], "unparsable"),
        ([tmp_path / "absent.dat", *arguments], "cannot read"),
        ([record, "--cells", tmp_path / "absent.spice", "--gc-ms", 12], "cannot read"),
        ([record, "--cells", no_core, "--gc-ms", 12], "no lnta_core"),
        ([record, "--cells", cells, "--gc-ms", 0], "not positive"),
    ]
    for argv, message in cases:
        assert groups.main([str(word) for word in argv]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert message in captured.err, captured.err

"""Known answers for benches/core_netlist.py: hc_osc_core's devices read from the schematic and from an extraction."""

from pathlib import Path

import pytest

from benches import core_netlist as cn
from benches import meas_phase_noise as pn

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "cells" / "hc_osc_core.spice").read_text()

# An extraction as signoff writes it: flat, devices by number, nets named as in the schematic, wiring capacitors
EXTRACTED = """* extracted
.subckt hc_osc_core tp tn vreg vss band_0 band_5 fineb_0 fineb_7
+ fineb_126
X0 tp tn sf vss sky130_fd_pr__nfet_01v8_lvt ad=1p as=1p w=6.5 l=0.15
X1 sf tp tn vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X2 fc_7 tp fc_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X3 fc_7 fineb_7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
X4 tp cx_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
X5 cx_3 bg_3 cy_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 cy_3 bb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X7 bg_3 band_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X8 bb_3 bg_3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
X9 tn tp sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08
X10 sf fon sl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X11 cx_3 bb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
C0 tp vss 12.5f
C1 tp tn 3f
.ends
"""


def test_elements_join_continuations_and_drop_parameters():
    found = {name: (nodes, model) for name, nodes, model in cn.elements(EXTRACTED)}
    assert found["x0"] == (["tp", "tn", "sf", "vss"], "sky130_fd_pr__nfet_01v8_lvt")
    assert found["x4"] == (["tp", "cx_3"], "sky130_fd_pr__cap_mim_m3_1")
    assert found["c0"] == (["tp", "vss"], "")
    with pytest.raises(cn.NetlistError):
        cn.elements(".subckt hc_dco a b\n.ends\n")


def test_roles_of_an_extraction():
    table = cn.roles(EXTRACTED)
    assert table["x0"] == "xm1" and table["x1"] == "xm2"  # gate tn: the half XM1; gate tp: XM2 (either side first)
    assert table["x2"] == "xf7" and table["x3"] == "xdf7"  # fine cell 7's MOS capacitor, its driver
    assert table["x4"] == "xc3" and table["x5"] == "xc3"  # bit 3's MIM and switch
    assert table["x6"] == "xry3" and table["x11"] == "xrx3"  # the bit's bias resistors, y and x side
    assert table["x7"] == "xdb3a" and table["x8"] == "xdb3b"  # band_3 -> bg_3 -> bb_3
    assert table["x9"] == "xcf"
    assert "x10" not in table and "c0" not in table  # the tail switch; wiring capacitors have no role


def test_roles_of_the_schematic_are_its_own_instances():
    table = cn.roles(SCHEMATIC)
    for name in ["xm1", "xm2", "xc0", "xc5", "xrx2", "xry4", "xdb0a", "xdb5b", "xf0", "xf126", "xdf0", "xdf126"]:
        assert table[name] == name
    assert all(value.startswith("xcf") for key, value in table.items() if key.startswith("xcf"))
    assert cn.pair_half_devices(SCHEMATIC) == ["xm1"]


def test_schematic_path_renames_only_the_core_device():
    table = {"x0": "xm1", "x2": "xf7"}
    assert cn.schematic_path("xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt", table) == "xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"
    assert cn.schematic_path("xdut.xcore.x99.m1", table) == "xdut.xcore.x99.m1"
    assert cn.schematic_path("xdut.xbufp.x0.m1", table) == "xdut.xbufp.x0.m1"


def test_phase_noise_groups_are_the_same_on_both_netlists():
    extracted = ["xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.x2.msky130_fd_pr__nfet_01v8",
                 "xdut.xcore.x9.xc1", "xdut.xcore.x6.r1", "xdut.xcore.x10.msky130_fd_pr__nfet_01v8_lvt",
                 "xdut.xcoil.rp", "xdut.xbufp.xm1.m1"]
    paths = pn.schematic_paths(extracted, EXTRACTED)
    assert [pn.group_of(path) for path in paths] == ["pair", "bank", "tank", "bank", "other", "tank", "buf"]
    schematic = ["xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.xf7.xmp.msky130_fd_pr__nfet_01v8",
                 "xdut.xcore.xcf.c1", "xdut.xcore.xry3.r1", "xdut.xcore.xmsw.msky130_fd_pr__nfet_01v8_lvt"]
    assert [pn.group_of(path) for path in pn.schematic_paths(schematic, SCHEMATIC)] == ["pair", "bank", "tank", "bank", "other"]

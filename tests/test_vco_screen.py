import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dev"))

import vco_screen  # noqa: E402

LINES = {
    "MP": "X17 ps1 OSC na VREG sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35",
    "MQ": "X31 ps1 OSC na VREG sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15",
    "MN": "X30 na OSC ns1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15",
    "MPS": "X4 ps1 vbp VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.696 pd=5.09 as=0.696 ps=5.09 w=4.8 l=0.35",
    "MNS": "X10 VSS vbn ns2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.696 pd=5.09 as=1.392 ps=10.18 w=4.8 l=0.3",
    "MPD": "X60 vbp vbp VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.35",
    "MPF": "X70 vbn ibf VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1",
    "CIB": "X3 VREG ibf VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=75.98 ps=550.1 w=20 l=20",
    "MPCC": "X18 vbn vbpc VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5",
    "MB": "X26 t5b B5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15",
    "MIM": "X13 nb t4b sky130_fd_pr__cap_mim_m3_1 l=3.83 w=3.83",
    "RC": "X33 deg VSS VSS sky130_fd_pr__res_high_po_0p35 l=55",
    "RF": "X206 vbn VREG VSS sky130_fd_pr__res_high_po_0p35 l=7",
}


def test_every_class_found():
    for kind, line in LINES.items():
        assert vco_screen.device_class(line.split()) == kind


def test_widths_areas_and_lengths_scaled():
    text = "\n".join(LINES.values())
    edited = vco_screen.edit(text, scale={"MN": 2.5, "MIM": 4, "RC": 0.5}).splitlines()
    found = dict(zip(LINES, edited))
    assert "w=7.5 " in found["MN"] + " " and "ad=1.2375" in found["MN"] and "l=0.15" in found["MN"]
    assert "l=7.66" in found["MIM"] and "w=7.66" in found["MIM"]
    assert found["RC"].endswith("l=27.5")
    assert found["MP"] == LINES["MP"]


def test_cut_ties_vbn_to_vreg_and_wire_scales_ring_nodes_only():
    text = LINES["MPF"] + "\nCw1 na VSS 2e-15\nCw2 vbn VSS 2e-15\n"
    edited = vco_screen.edit(text, cut=["MPF"], wire=0.5).splitlines()
    assert edited[0].split()[1] == "VREG"
    assert edited[1] == "Cw1 na VSS 1e-15"
    assert edited[2] == "Cw2 vbn VSS 2e-15"


def test_diffusion_rc_replaces_the_poly_resistor_only():
    text = LINES["RC"] + "\n" + LINES["RF"]
    edited = vco_screen.edit(text, diffusion_rc=195).splitlines()
    assert edited[0] == "X33 deg VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=195"
    assert edited[1] == LINES["RF"]


def test_garbled_or_unknown_fails():
    with pytest.raises(vco_screen.ScreenError):
        vco_screen.device_class("X1 a b c d nokit_pfet w=1 l=1".split())
    with pytest.raises(vco_screen.ScreenError):
        vco_screen.device_class("X1 a b sky130_fd_pr__nfet_01v8 w=1".split())
    with pytest.raises(vco_screen.ScreenError):
        vco_screen.device_class("X1 q1 qq q2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1".split())
    with pytest.raises(vco_screen.ScreenError):
        vco_screen.edit(LINES["MN"], scale={"MX": 2})
    with pytest.raises(vco_screen.ScreenError):
        vco_screen.edit(LINES["MPF"], cut=["MPX"])

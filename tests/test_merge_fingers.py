import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* sq_vco, extracted by Magic
.subckt ring VREG VSS A Y
X0 Y A VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.0 as=0.6 ps=3.0 w=4 l=0.35
X1 VREG A Y VREG sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=2.0 as=0.3 ps=1.5 w=4 l=0.35
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.15
X3 Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.15
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X5 Y t5 sky130_fd_pr__cap_mim_m3_1 l=4.84 w=4.84
C0 Y VSS 1.5f
.ends ring
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_swapped_end_for_end_merge_with_their_areas_swapped():
    merged = devices(merge_fingers.merge(NETLIST))
    # X1 runs from VREG to Y, so its drain area is X0's source area
    assert merged["X0"] == ("X0 Y A VREG VREG sky130_fd_pr__pfet_01v8_lvt "
                            "ad=0.25 pd=1.25 as=0.5 ps=2.5 w=4 l=0.35 m=2")
    assert "X1" not in merged


def test_fingers_on_another_gate_or_width_stay_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    for name in ("X2", "X3", "X4"):
        assert " m=" not in merged[name]


def test_other_lines_pass_in_place():
    lines = merge_fingers.merge(NETLIST).splitlines()
    assert lines[0] == "* sq_vco, extracted by Magic"
    assert "X5 Y t5 sky130_fd_pr__cap_mim_m3_1 l=4.84 w=4.84" in lines
    assert lines.index("C0 Y VSS 1.5f") == len(lines) - 2
    assert lines[-1] == ".ends ring"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X2", "X3", "X4", "X5"]


@pytest.mark.parametrize("line", [
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 w=3 l=0.15",
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=three l=0.15",
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.15 m=2",
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.15 nf",
    "+ ad=0.1",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(".ends ring", line + "\n.ends ring"))


def test_missing_or_empty_source_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_file_round_trip(tmp_path):
    (tmp_path / "ring.spice").write_text(NETLIST)
    assert merge_fingers.main([str(tmp_path / "ring.spice"), str(tmp_path / "merged" / "ring.spice")]) == 0
    assert (tmp_path / "merged" / "ring.spice").read_text() == merge_fingers.merge(NETLIST)

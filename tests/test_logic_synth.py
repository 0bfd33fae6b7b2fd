import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
import synth  # noqa: E402

LATCH = """
module latched (input logic enable, input logic d, output logic q);
    always_latch if (enable) q = d;
endmodule
"""

INCOMPLETE = """
module incomplete (input logic [1:0] select, input logic d, output logic q);
    always_comb begin
        case (select)
            2'd0: q = d;
            2'd1: q = ~d;
        endcase
    end
endmodule
"""

FLOP = """
module flop (input logic clk, input logic rst_n, input logic d, output logic q);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else q <= d;
endmodule
"""


def test_make_synth_maps_without_latches():
    result = subprocess.run(["make", "-s", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    netlist = (ROOT / "build" / "logic" / "sq_logic.v").read_text()
    assert "module sq_logic" in netlist
    assert "sky130_fd_sc_hd__dfrtp" in netlist
    assert "sky130_fd_sc_hd__dl" not in netlist
    summary = (ROOT / "build" / "logic" / "synth.txt").read_text()
    figures = dict(line.split(" = ") for line in summary.splitlines() if " = " in line)
    assert int(figures["flip_flops"]) > 300 and int(figures["latches"]) == 0


def test_flop_passes(tmp_path):
    source = tmp_path / "flop.sv"
    source.write_text(FLOP)
    counts, area = synth.synthesise(tmp_path / "out", [source], "flop")
    assert sum(count for name, count in counts.items() if "__dfrtp" in name) == 1
    assert area > 0


@pytest.mark.parametrize("text,top", [(LATCH, "latched"), (INCOMPLETE, "incomplete")])
def test_latch_fails(tmp_path, text, top):
    source = tmp_path / f"{top}.sv"
    source.write_text(text)
    with pytest.raises(synth.SynthesisError, match="latch"):
        synth.synthesise(tmp_path / "out", [source], top)
    assert not (tmp_path / "out" / f"{top}.v").exists()


def test_missing_source_fails(tmp_path):
    with pytest.raises(synth.SynthesisError, match="no such source"):
        synth.synthesise(tmp_path / "out", [tmp_path / "absent.sv"], "absent")


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a; endmodule\n")
    with pytest.raises(synth.SynthesisError, match="yosys failed"):
        synth.synthesise(tmp_path / "out", [source], "broken")

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from pump_code import RESET_TABLE, pump_code

sys.path.insert(0, str(ROOT / "tb"))
from logic_cases import table_word  # noqa: E402

TESTBENCH = ROOT / "tb" / "sq_logic_reset_tb.sv"
MODULES = ("sq_logic", "sq_regs", "sq_seq", "sq_bandsearch", "sq_lockdet", "sq_tri", "sq_mash11")


def run_reset_test(folder, rtl):
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH),
                    *(str(rtl / f"{module}.sv") for module in MODULES)],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_reset_test(tmp_path, ROOT / "rtl")
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_flop_without_reset_fails(tmp_path):
    # Deliberately broken copy: the sequencer's lock flop loses its reset value.
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "sq_seq.sv"
    text = source.read_text()
    line = "            lock         <= 1'b0;\n"
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))
    result = run_reset_test(tmp_path, rtl)
    assert result.returncode != 0
    assert "FAIL: unknown output" in result.stdout


def test_pump_code_without_reset_fails(tmp_path):
    # Deliberately broken copy: pc loses its reset value and stays unknown until a search ends.
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "sq_logic.sv"
    text = source.read_text()
    line = "        if (!rst_seq_n) pc <= PUMP_TABLE_RESET[5:4];     // band 32 at reset\n" \
           "        else if (search_done)"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "        if (search_done)"))
    result = run_reset_test(tmp_path, rtl)
    assert result.returncode != 0
    assert "FAIL: unknown output" in result.stdout


# PUMP TABLE RESET

RESET_READER = """
module reset_reader;
    logic clk_ref = 0, clk_fb = 0, pclk = 0, rst_n = 0;
    logic psel = 0, penable = 0, pwrite = 0;
    logic [3:0] paddr = 4'h8;
    logic [15:0] pwdata = 0, prdata;
    logic pready;
    logic [2:0] p;
    logic [5:0] band;
    logic [1:0] pc;
    logic en_bias, en_ldo, en_vco, pfd_en, hold, qdiv_rstb, lock, lol, cal_fail;

    sq_logic dut (.*);

    always #5 clk_ref = ~clk_ref;
    always #7 clk_fb = ~clk_fb;
    always #12 pclk = ~pclk;

    initial begin
        #100 rst_n = 1;
        #200 $display("reset table %h pc %h band %0d", prdata, pc, band);
        $finish;
    end
endmodule
"""


def rtl_reset(folder, rtl=ROOT / "rtl"):
    """PUMP_TABLE as read after reset, and pc and band, from sq_logic in Icarus."""
    bench = folder / "reset_reader.sv"
    bench.write_text(RESET_READER)
    binary = folder / "reset_reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench),
                    *(str(rtl / f"{module}.sv") for module in MODULES)],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    line = next((line for line in output.splitlines() if line.startswith("reset table ")), None)
    if line is None:
        raise RuntimeError(f"no reset values from the simulation: {output.strip()[-200:]}")
    _, _, word, _, pc, _, band = line.split()
    return int(word, 16), int(pc, 16), int(band)


def test_rtl_reset_table_is_the_models(tmp_path):
    word, pc, band = rtl_reset(tmp_path)
    assert word == table_word(RESET_TABLE)
    assert band == 32 and pc == pump_code(band, RESET_TABLE)


def test_table_word_known_answer():
    assert table_word((1, 1, 1, 1)) == 0x55
    assert table_word((2, 0, 3, 1)) == 0b01_11_00_10
    assert table_word((3, 0, 0, 0)) != table_word((0, 0, 0, 3))


def test_changed_reset_table_is_seen(tmp_path):
    # Deliberately broken copy: the RTL's reset table drifts from the model's.
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "sq_logic.sv"
    text = source.read_text()
    assert text.count("PUMP_TABLE_RESET = 8'h55;") == 1
    source.write_text(text.replace("PUMP_TABLE_RESET = 8'h55;", "PUMP_TABLE_RESET = 8'h65;"))
    word, pc, _ = rtl_reset(tmp_path, rtl)
    assert word == 0x65 and pc == 2
    assert word != table_word(RESET_TABLE)


def test_reset_reader_without_rtl_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(subprocess.CalledProcessError):
        rtl_reset(tmp_path, tmp_path / "rtl")

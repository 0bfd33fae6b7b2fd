import shutil
import subprocess

from conftest import ROOT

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

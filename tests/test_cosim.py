import subprocess

import pytest

import cosim
import transistor_loop as loop

UNLOADED = """/work/Some/Path/build/cosim/sq_loop_cosim.vvp: Unable to open input file.
Circuit: * sinquad loop, tt_27C_1v80
Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.
"""
MISMATCHED = "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator output counts: 3/2.\n"


def capitalised_environment(tmp_path):
    folder = tmp_path / "Clone" / "Run"
    folder.mkdir(parents=True)
    return {"SIGNOFF_HEADER": str(tmp_path / "Clone" / "Header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "Clone" / "Cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8"}


def test_deck_names_the_image_in_lowercase(tmp_path):
    env = capitalised_environment(tmp_path)
    image = tmp_path / "Clone" / "Image.vvp"
    image.write_text("image")
    name = cosim.stage(env["SIGNOFF_DIR"], image)
    assert (tmp_path / "Clone" / "Run" / name).read_text() == "image"
    text = loop.deck(env, {"band": 16, "vctrl": 0.85, "zero": 0.85, "vreg": 1.3,
                           "preset_current": -0.5e-3}, 100e-9, 2e-9, 10e-9)
    line = next(line for line in text.splitlines() if "d_cosim" in line)
    assert line == line.lower()
    assert f'sim_args=["{name}"]' in line


def test_capitalised_or_absolute_name_is_refused():
    with pytest.raises(cosim.CosimError):
        cosim.lines("Image.vvp")
    with pytest.raises(cosim.CosimError):
        cosim.lines("/work/build/image.vvp")


def test_missing_image_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="not built"):
        cosim.stage(tmp_path, tmp_path / "none.vvp")


@pytest.mark.parametrize("text, reason", [(UNLOADED, "did not load"), (MISMATCHED, "port counts")])
def test_log_of_a_modulator_that_never_ran_fails(text, reason):
    with pytest.raises(cosim.CosimError, match=reason):
        cosim.check_log(text)


def test_clean_log_passes():
    cosim.check_log("Circuit: * sinquad loop\nReducing trtol to 1 for xspice 'A' devices\n")


def test_loop_bench_fails_on_an_unloaded_modulator(tmp_path, monkeypatch):
    def fake_run(command, cwd, stdout, stderr):
        stdout.write(UNLOADED)
        (tmp_path / "loop.dat").write_text("0 0\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(loop.subprocess, "run", fake_run)
    with pytest.raises(SystemExit, match="did not load"):
        loop.ngspice(tmp_path, "loop", "* deck\n")


def test_modulator_runs_from_a_capitalised_folder(tmp_path):
    assert cosim.IMAGE.exists(), "build the modulator's image first (make all)"
    folder = tmp_path / "Clone With Capitals"
    folder.mkdir()
    name = cosim.stage(folder)
    deck = f"""* d_cosim from a capitalised folder
.param vdd=1.8
Vdd vdd 0 1.8
VFB FB 0 PULSE(0 1.8 5n 100p 100p 4.9n 10n)
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R1 A X 1k
.ends
{cosim.lines(name)}
.control
tran 10p 200n
wrdata p.dat v(p2_dac) v(p1_dac) v(p0_dac)
quit
.endc
.end
"""
    (folder / "run.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0
    cosim.check_log(result.stdout + result.stderr)
    levels = [line.split() for line in (folder / "p.dat").read_text().splitlines()]
    assert any(float(row[1]) > 0.9 or float(row[3]) > 0.9 or float(row[5]) > 0.9 for row in levels)

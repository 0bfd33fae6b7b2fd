import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import phase_measure as pm
import qdiv
import quad

CASES = Path(__file__).resolve().parent / "cases"


# TIMING

def test_timing_gives_200_steps_a_cycle_and_whole_output_cycles():
    step, start, stop, end = quad.timing(1e9, release=6.3e-9, settle=1, count=3)
    assert step == pytest.approx(5e-12)
    assert start == pytest.approx(10.3e-9)
    assert stop == pytest.approx(26.3e-9)
    assert end == pytest.approx(26.8e-9)


@pytest.mark.parametrize("options", [{"frequency": 0.0}, {"settle": 0}, {"count": 2}])
def test_timing_refuses_a_window_that_cannot_be_measured(options):
    with pytest.raises(quad.BenchError):
        quad.timing(**{"frequency": 1e9, **options})


# DECKS

def instance(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0].split()


def test_kit_inverter_has_the_kit_finger_widths():
    text = quad.kit_inverter("load", 29)
    assert "sky130_fd_pr__nfet_01v8 w=18.85 l=0.15 nf=29" in text
    assert "sky130_fd_pr__pfet_01v8_hvt w=29 l=0.15 nf=29" in text
    assert not re.search(r"\sm=", text)


def test_serializer_load_on_every_phase():
    text = quad.serializer_load()
    for phase in ("i", "q", "ib", "qb"):
        assert instance(text, f"Xgate_{phase}") == [f"Xgate_{phase}", phase, "vddl", "0",
                                                    "serializer_input"]
        assert instance(text, f"cw_{phase}_300um") == [f"cw_{phase}_300um", phase, "0", "30f"]
    assert text.count(".subckt serializer_input") == 1


def test_quad_deck(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = quad.deck("/run/header.spice", "/run/cells.spice", 1.8)
    assert text.splitlines()[0].startswith("* ")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert instance(text, "Xqdiv")[1:] == ["vdd", "0", "ck", "ckb", "rstb", "i", "q", "ib", "qb",
                                           "sq_qdiv"]
    assert instance(text, "Xckbuf")[1:] == ["vdd", "vreg", "0", "osc", "ck", "ckb", "ckfb", "sq_ckbuf"]
    # OSC swings on VREG from a kit inverter behind the source's resistance
    assert instance(text, "Xosc")[1:] == ["osc_in", "0", "0", "vreg", "vreg", "osc",
                                          "sky130_fd_sc_hd__inv_2"]
    assert instance(text, "Rosc")[1:] == ["osc_src", "osc_in", "50"]
    assert "pulse(0 1.8 0 5e-11 5e-11 4.5e-10 1e-09)" in text
    assert re.search(r"^tran 5e-12 2\.68e-08 0 5e-12$", text, re.MULTILINE)
    assert "wrdata phases.txt v(i) v(q) v(ib) v(qb)" in text
    assert not re.search(r"\sm=", text)


def test_qdiv_deck_clocks_through_kit_inverters(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = qdiv.deck("/run/header.spice", "/run/cells.spice", 1.71)
    assert "sq_ckbuf" not in text
    assert instance(text, "Xck1")[1:] == ["ck_in", "0", "0", "vdd", "vdd", "ck_mid",
                                          "sky130_fd_sc_hd__clkinv_4"]
    assert instance(text, "Xckb1")[1:] == ["ckb_in", "0", "0", "vdd", "vdd", "ckb_mid",
                                           "sky130_fd_sc_hd__clkinv_4"]
    assert instance(text, "Xck2")[1:] == ["ck_mid", "0", "0", "vdd", "vdd", "ck",
                                          "sky130_fd_sc_hd__clkinv_8"]
    assert instance(text, "Xckb2")[1:] == ["ckb_mid", "0", "0", "vdd", "vdd", "ckb",
                                           "sky130_fd_sc_hd__clkinv_8"]
    # the two sides of the source are complementary
    assert "Vck ck_src 0 pulse(1.71 0 0 1e-10 1e-10 4e-10 1e-09)" in text
    assert "Vckb ckb_src 0 pulse(0 1.71 0 1e-10 1e-10 4e-10 1e-09)" in text
    assert instance(text, "Xqdiv")[1:6] == ["vdd", "0", "ck", "ckb", "rstb"]
    assert "Vrst rst_src 0 pwl(0 0 2.3e-09 0 2.4e-09 1.71)" in text


# MEASUREMENT OF A RUN

def test_measure_reads_a_run_folder(tmp_path):
    shutil.copy(CASES / "phases_known.txt", tmp_path / "phases.txt")
    figures = quad.measure(tmp_path, 1.8, 0.5e-9, 18e-9)
    assert figures["err_i_q_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["err_worst_ps"] == pytest.approx(3.0, abs=0.01)


def test_measure_refuses_a_record_that_ends_early(tmp_path):
    shutil.copy(CASES / "phases_known.txt", tmp_path / "phases.txt")
    with pytest.raises(quad.BenchError, match="ends at"):
        quad.measure(tmp_path, 1.8, 0.5e-9, 40e-9)


def test_measure_refuses_a_missing_record(tmp_path):
    with pytest.raises(pm.PhaseError):
        quad.measure(tmp_path, 1.8, 0.5e-9, 18e-9)


def test_measure_refuses_a_record_without_a_phase(tmp_path):
    rows = np.loadtxt(CASES / "phases_known.txt")
    np.savetxt(tmp_path / "phases.txt", rows[:, :6])
    with pytest.raises(pm.PhaseError, match="columns"):
        quad.measure(tmp_path, 1.8, 0.5e-9, 18e-9)


# NGSPICE LOG

def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    deck = "* broken\nXa 1 0 no_such_cell\nR1 1 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(quad.BenchError):
        quad.ngspice(tmp_path, "broken", deck)


def test_a_log_with_an_error_line_fails(tmp_path):
    # ngspice finishes, but a measurement line fails and says so in the log
    deck = ("* measure that fails\nV1 1 0 pulse(0 1 0 1n 1n 1n 4n)\nR1 1 0 1k\n.control\n"
            "tran 0.1n 5n\nmeas tran late when v(1)=5 rise=1\nquit\n.endc\n.end\n")
    with pytest.raises(quad.BenchError, match="log"):
        quad.ngspice(tmp_path, "failing", deck)


def test_a_deck_that_writes_no_record_fails(tmp_path):
    # a record left by an earlier run in the folder must not be read as this run's
    (tmp_path / "phases.txt").write_text("stale\n")
    deck = "* no record\nR1 1 0 1k\nV1 1 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(quad.BenchError, match="wrote no phases.txt"):
        quad.ngspice(tmp_path, "silent", deck, outputs=["phases.txt"])


def test_benches_need_their_environment(monkeypatch):
    for name in quad.NAMES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        quad.main()
    with pytest.raises(SystemExit, match="qdiv"):
        qdiv.main()

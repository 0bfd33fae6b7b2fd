import pytest

import oscillator
import vco_range


def result(band, vctrl, frequency):
    return {"band": band, "vctrl": vctrl, "frequency": frequency}


# MARGINS

def test_top_end_is_the_least_margin():
    found = vco_range.figures(0.80e9, 1.10e9)
    assert found["range_top_pct"] == pytest.approx(100 * (1.10 / 1.04 - 1))
    assert found["range_bottom_pct"] == pytest.approx(100 * (1 - 0.80 / 0.92))
    assert found["range_margin_pct"] == pytest.approx(5.769, abs=1e-3)


def test_bottom_end_is_the_least_margin():
    found = vco_range.figures(0.90e9, 1.20e9)
    assert found["range_margin_pct"] == pytest.approx(2.174, abs=1e-3)
    assert found["range_top_pct"] == pytest.approx(15.385, abs=1e-3)


def test_a_range_short_of_an_end_is_negative():
    assert vco_range.figures(0.95e9, 1.10e9)["range_margin_pct"] == pytest.approx(-3.261, abs=1e-3)
    assert vco_range.figures(0.80e9, 1.00e9)["range_margin_pct"] == pytest.approx(-3.846, abs=1e-3)


def test_swapped_ends_fail():
    with pytest.raises(oscillator.MeasureError):
        vco_range.figures(1.10e9, 0.80e9)
    with pytest.raises(oscillator.MeasureError):
        vco_range.figures(0.0, 1.10e9)


# ENDS OF THE RANGE

def test_ends_take_the_top_level_not_its_approach():
    results = [result(63, 0.45, 0.50e9), result(0, 1.05, 1.00e9), result(0, 1.25, 1.10e9)]
    assert vco_range.ends(results) == (0.50e9, 1.10e9)
    assert vco_range.ends(list(reversed(results))) == (0.50e9, 1.10e9)


def test_ends_take_the_slowest_band_at_the_foot():
    results = [result(0, 0.45, 0.70e9), result(63, 0.45, 0.50e9), result(0, 1.25, 1.10e9)]
    assert vco_range.ends(results)[0] == 0.50e9


def test_a_missing_end_fails():
    with pytest.raises(oscillator.MeasureError):
        vco_range.ends([result(63, 0.45, 0.50e9), result(0, 1.05, 1.00e9)])
    with pytest.raises(oscillator.MeasureError):
        vco_range.ends([])


def test_points_run_the_foot_before_the_top():
    levels = [vctrl for _, vctrl in vco_range.points()]
    assert levels == sorted(levels)
    assert levels[-1] == 1.25 and levels[0] == 0.45


def test_missing_environment_stops_the_bench(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        vco_range.environment()


# DECK

def test_ring_alone_deck_holds_no_divider():
    points = vco_range.points()
    alone = oscillator.deck(points, "header.spice", "cells.spice", 1.8,
                            surroundings=oscillator.RING_ALONE)
    assert "sq_fbdiv.spice" not in alone and "Xfbdiv" not in alone and "Xqdiv" not in alone
    assert "Xvco vreg_ring 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco" in alone
    assert "Xckbuf vddck vreg_ring 0 osc ck ckb ckfb sq_ckbuf" in alone
    whole = oscillator.deck(points, "header.spice", "cells.spice", 1.8)
    assert "sq_fbdiv.spice" in whole and "Xqdiv" in whole


# FIXTURES

def test_cells_hold_the_fixtures_then_the_ring(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    for cell in vco_range.FIXTURES:
        (build / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    ring = tmp_path / "sq_vco.spice"
    ring.write_text(".subckt sq_vco\n.ends\n")
    lines = vco_range.cells(tmp_path / "run", ring, build).read_text().splitlines()
    assert lines == [f'.include "{build / cell}.spice"' for cell in ("sq_bias", "sq_ldo", "sq_ckbuf")] \
        + [f'.include "{ring}"']


def test_a_missing_fixture_or_ring_fails(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    ring = tmp_path / "sq_vco.spice"
    ring.write_text(".subckt sq_vco\n.ends\n")
    for cell in ("sq_bias", "sq_ckbuf"):
        (build / f"{cell}.spice").write_text("")
    with pytest.raises(oscillator.MeasureError, match="sq_ldo"):
        vco_range.cells(tmp_path / "run", ring, build)
    (build / "sq_ldo.spice").write_text("")
    with pytest.raises(oscillator.MeasureError, match="missing"):
        vco_range.cells(tmp_path / "run", tmp_path / "nothing.spice", build)


# RING WIRING

HEAD = ".subckt sq_vco VREG VSS VCTRL IB B5 B4 B3 B2 B1 B0 OSC\n"


def extracted(tmp_path, body, head=HEAD):
    path = tmp_path / "sq_vco.spice"
    path.write_text(f"* sq_vco, extracted\n{head}{body}.ends sq_vco\n")
    return path


def to_ground(na, nb, osc):
    return f"C0 NA VSS {na}f\nC1 NB VSS {nb}f\nC2 OSC VSS {osc}f\n"


def test_wiring_splits_each_node_by_its_far_net(tmp_path):
    other = ".subckt sq_bias NA X\nC9 NA X 100f\n.ends\n"
    body = ("X1 na nb sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n"
            "R1 na VSS 1k\n"
            "Cw0 na PS1 7.6e-15\n"
            "Cw1 NA vss 2f\n"
            "Cw2 VSS na 3e-15\n"
            "Cw3 na NB 1f\n"
            "Cw4 nb Osc 4f\n"
            "cw5 osc VREG 0.5f\n"
            "Cw6 Na na 9f\n")
    split = vco_range.wiring(extracted(tmp_path, body, other + HEAD))
    assert split["NA"] == pytest.approx({"PS1": 7.6, "VSS": 5.0, "NB": 1.0})
    assert split["NB"] == pytest.approx({"NA": 1.0, "OSC": 4.0})
    assert split["OSC"] == pytest.approx({"NB": 4.0, "VREG": 0.5})
    found = vco_range.wire_figures(split)
    assert found == pytest.approx({"wire_na_ff": 13.6, "wire_nb_ff": 5.0, "wire_osc_ff": 4.5,
                                   "wire_ring_max_ff": 13.6})
    assert vco_range.wire_lines(split)[0] == "vco_range: NA 13.60 fF: PS1 7.60, VSS 5.00, NB 1.00"


def test_wiring_reads_suffixes_and_any_case(tmp_path):
    body = "Ca Na vss 2.5f\nCB nB VSS 1e-15\ncc OSC Vss 0.001p\nCd osc VSS 2E-3P\n"
    split = vco_range.wiring(extracted(tmp_path, body, HEAD.upper()))
    assert {node: split[node]["VSS"] for node in vco_range.RING} == pytest.approx(
        {"NA": 2.5, "NB": 1.0, "OSC": 3.0})


def test_ring_max_takes_the_largest_node(tmp_path):
    for values, largest in (((9.0, 2.0, 1.0), 9.0), ((1.0, 2.0, 9.0), 9.0), ((2.0, 7.0, 1.0), 7.0)):
        found = vco_range.wire_figures(vco_range.wiring(extracted(tmp_path, to_ground(*values))))
        assert found["wire_ring_max_ff"] == pytest.approx(largest)
        assert [found[f"wire_{node}_ff"] for node in ("na", "nb", "osc")] == pytest.approx(values)


def test_a_node_without_a_capacitor_fails(tmp_path):
    with pytest.raises(oscillator.MeasureError, match="OSC"):
        vco_range.wiring(extracted(tmp_path, "C0 NA VSS 1f\nC1 NB VSS 1f\nC2 OSC osc 1f\n"))


def test_a_schematic_gives_no_wire(tmp_path):
    body = "XMP1 NA OSC PS1 VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=10\n"
    assert vco_range.wiring(extracted(tmp_path, body)) == {}


def test_a_missing_subcircuit_or_file_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt sq_vco_old OSC\n" + to_ground(1, 1, 1) + ".ends\n")
    with pytest.raises(oscillator.MeasureError, match="no subcircuit"):
        vco_range.wiring(path)
    with pytest.raises(oscillator.MeasureError):
        vco_range.wiring(tmp_path / "nothing.spice")


def test_a_garbled_value_fails(tmp_path):
    for value in ("7.6e-1x5", "1.2.3f", "fF", "C=1f"):
        with pytest.raises(oscillator.MeasureError, match="not a number"):
            vco_range.wiring(extracted(tmp_path, to_ground(1, 1, 1) + f"C3 NA VSS {value}\n"))
    with pytest.raises(oscillator.MeasureError, match="no value"):
        vco_range.wiring(extracted(tmp_path, to_ground(1, 1, 1) + "C3 NA VSS\n"))


def test_a_wiring_failure_stops_the_bench_before_simulation(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted(tmp_path, to_ground(1, 1, "x"))))
    assert vco_range.main() == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "not a number" in err

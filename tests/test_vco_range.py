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

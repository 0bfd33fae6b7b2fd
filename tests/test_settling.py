import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

import loop
import settling

BLOCKS = Path(__file__).resolve().parent / "cases" / "logic_blocks_tt.json"
REGULATOR = {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83, "settled_resistance": 2.5,
             "lags": [[290.0, 160e-9], [-292.5, 50e-9]], "ring_current": 0.8e-3,
             "conductance": 0.9e-3, "loaded_vreg": 1.2757}
ENV = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
       "SIGNOFF_NETLIST": "n.spice"}


def blocks(**changes):
    fields = {"regulator": REGULATOR, "control_lag": 12e-9, **changes}
    return dataclasses.replace(loop.Blocks.load(BLOCKS), **fields)


def band_and_lock(record):
    band = loop.nearest_band(record, 0.937e9)
    return band, loop.lock_vctrl(record, band, 0.937e9)


def test_oscillator_table_is_the_model_curve():
    record = blocks()
    band, lock = band_and_lock(record)
    control, frequency = settling.oscillator_table(record, band, 1.8)
    assert control[0] == 0 and control[-1] == pytest.approx(1.8)
    assert np.interp(lock, control, frequency) == pytest.approx(0.937e9, rel=2e-5)


def test_a_curve_that_does_not_rise_fails():
    record = blocks()
    band, _ = band_and_lock(record)
    vctrl, frequency = record.curves[band]
    flat = dataclasses.replace(record, curves={band: (vctrl, [frequency[0]] * len(frequency))})
    with pytest.raises(settling.SettlingError):
        settling.oscillator_table(flat, band, 1.8)


def test_ring_stand_in_holds_its_lock_point():
    # at the lock point with VREG at its loaded value the control is VCTRL itself
    record = blocks()
    band, lock = band_and_lock(record)
    text = settling.ring_stand_in(record, band, lock)
    effective = re.search(r"^Beff vco_ctrl 0 v=(.*)$", text, re.M).group(1)
    ring = re.search(r"^Bring VREG 0 i=(.*)$", text, re.M).group(1)

    def evaluate(expression, vctrl_lag, vreg):
        python = expression.replace("v(vctrl_lag)", repr(vctrl_lag)).replace("v(VREG)", repr(vreg))
        return eval(python)  # the deck's own arithmetic, numbers and + - * ( ) only

    assert evaluate(effective, lock, 1.2757) == pytest.approx(lock, abs=1e-6)
    assert evaluate(ring, lock, 1.2757) == pytest.approx(0.8e-3, rel=1e-6)
    # a millivolt of unsettled sag is S F / K volts of control, down
    weight = 0.83 * record.frequency(band, lock) / record.gain(band, lock)
    assert evaluate(effective, lock, 1.2747) == pytest.approx(lock - 1e-3 * weight, abs=1e-6)
    # the settled sag of a VCTRL change is in the curve already
    assert evaluate(effective, lock + 0.01, 1.2757 - 2.5 * 0.23e-3 * 0.01) == pytest.approx(
        lock + 0.01, abs=1e-6)
    assert "Clag vctrl_lag 0 1.2e-11" in text


@pytest.mark.parametrize("changes", [{"regulator": None}, {"control_lag": None},
                                     {"regulator": {**REGULATOR, "loaded_vreg": float("nan")}},
                                     {"regulator": {k: v for k, v in REGULATOR.items()
                                                    if k != "ring_current"}}])
def test_a_stand_in_without_its_measurements_fails(changes):
    record = blocks(**changes)
    band, lock = band_and_lock(record)
    with pytest.raises(settling.SettlingError):
        settling.ring_stand_in(record, band, lock)


def test_deck_names_its_divider_apart_from_the_modulator():
    record = blocks()
    band, lock = band_and_lock(record)
    text = settling.deck(ENV, record, band, lock, 3e-6, 12e-9, 9e-9)
    # each digital node has one driver: the modulator's own d_fb and d_p*, the divider's d_pr*
    outputs = []
    for line in re.findall(r"^a\w+ .*$", text, re.M):
        tokens = [group or single for group, single in re.findall(r"\[([^\]]*)\]|(\S+)", line)]
        # a flip-flop's output is its fifth connection; every other part's its last
        driven = tokens[5] if tokens[-1] in ("count_one", "count_zero") else tokens[-2]
        outputs += driven.split()
    assert len(outputs) == len(set(outputs))
    assert {"d_fb", "d_p2", "d_fbdiv", "d_pr2", "d_osc"} <= set(outputs)
    assert ".ic v(VCTRL)=" in text and "v(vctrl_lag)=" in text
    assert "tran 5p 3.0000e-06 0 1e-10" in text


@pytest.mark.parametrize("table, band, pins", [((1, 1, 1, 1), 20, ("0", "1.8")),
                                               ((0, 3, 2, 2), 20, ("1.8", "1.8")),
                                               ((0, 3, 2, 2), 40, ("1.8", "0")),
                                               ((2, 0, 3, 3), 10, ("1.8", "0")),
                                               ((2, 0, 3, 3), 30, ("0", "0"))])
def test_deck_drives_the_code_that_the_table_sets_for_the_band(table, band, pins):
    record = blocks(pump_table=list(table))
    text = settling.deck(ENV, record, band, 0.85, 3e-6, 12e-9, 9e-9)
    assert re.search(rf"^Vpc1 pc1_src 0 {pins[0]}$", text, re.M)
    assert re.search(rf"^Vpc0 pc0_src 0 {pins[1]}$", text, re.M)
    assert re.search(r"^Xpc1 pc1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_1$", text, re.M)
    assert re.search(r"^xcp vdd 0 up upb dn dnb ib_cp 0 vmid VCTRL pc1 pc0 sq_cp$", text, re.M)

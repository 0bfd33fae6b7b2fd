import math
import re

import numpy as np
import pytest

import oscillator
import osc
import presets
import supply

VDD = 1.71
F_SINE = 10e6


# BAND SEARCH

def band_table(curvature=0.0):
    """VMID frequency of every code: the period rises with the code in each B5 half,
    bent by curvature so that a straight line through the ends misses the middle."""
    table = {}
    for half, fastest, slowest in ((0, 1.25e9, 0.98e9), (32, 1.02e9, 0.80e9)):
        for offset in range(32):
            share = offset / 31
            period = (1 / fastest) + ((1 / slowest) - (1 / fastest)) * (share + curvature * share * (1 - share))
            table[half + offset] = 1 / period
    return table


@pytest.mark.parametrize("curvature", [0.0, 0.3, -0.3])
def test_search_keeps_the_band_of_the_full_search(curvature):
    table = band_table(curvature)
    calls = []

    def measure_vmid(bands):
        calls.append(list(bands))
        return {band: table[band] for band in bands}

    band, trials, measured = supply.search_band(measure_vmid, 9.37)
    expected, expected_trials = presets.search(lambda code: table[code], 9.37)
    assert band == expected
    assert trials == expected_trials
    assert calls[0] == list(osc.SEED_BANDS)
    assert len(calls) <= 3
    assert set(code for code, _ in trials) <= set(measured)


def test_search_that_never_settles_fails():
    table = band_table(0.3)
    readings = iter(range(1000))

    def measure_vmid(bands):
        # every reading of a band differs, so the prediction keeps moving
        return {band: table[band] * (1 + 0.02 * math.sin(next(readings))) for band in bands}

    with pytest.raises(supply.SupplyError, match="rounds"):
        supply.search_band(measure_vmid, 9.37, rounds=1)


def test_lock_point_from_the_bracket():
    # 1 GHz at 0.8 V, 150 MHz/V; VREG and the preset current follow VCTRL
    def measure(points):
        return [{"vctrl": v, "frequency": 1e9 + 150e6 * (v - 0.8), "vreg": 1.3 + 0.01 * (v - 0.8),
                 "preset_current": 1e-4 + 1e-4 * (v - 0.8)} for _, v in points]

    vctrl, vreg, current = supply.lock_point(measure, 12, 0.8, 1e9, target=0.98e9)
    assert vctrl == pytest.approx(0.8 - 20e6 / 150e6, abs=1e-4)
    assert vreg == pytest.approx(1.3 + 0.01 * (vctrl - 0.8), abs=1e-5)
    assert current == pytest.approx(1e-4 + 1e-4 * (vctrl - 0.8), rel=1e-4)


def test_lock_point_needs_the_preset_current():
    def measure(points):
        return [{"vctrl": v, "frequency": 1e9 + 150e6 * (v - 0.8), "vreg": 1.3} for _, v in points]

    with pytest.raises(supply.SupplyError, match="preset"):
        supply.lock_point(measure, 12, 0.8, 1e9, target=0.98e9)


# DECK

def test_band_ties():
    assert supply.band_ties(3) == "lo lo lo lo hi hi"
    assert supply.band_ties(32) == "hi lo lo lo lo lo"
    with pytest.raises(oscillator.MeasureError):
        supply.band_ties(64)


def test_timing_at_the_target():
    step, start, stop = supply.timing(0.937e9)
    assert step == pytest.approx(1 / (200 * 0.937e9))
    assert start == pytest.approx(1.1e-6)
    assert stop - start == pytest.approx(1e-6)
    with pytest.raises(supply.SupplyError):
        supply.timing(0.937e9, periods=0)


def test_deck_holds_the_sine_the_filter_and_no_source_on_an_ip_node(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = supply.deck("/run/header.spice", "/run/cells.spice", VDD, 3, 0.7962, 2.5e-4, 1.2431,
                       frequency=0.937e9)
    assert ".nodeset v(vreg)=1.2431" in text
    assert "Vsupply supply 0 sin(1.71 0.01 1e+07 0 0 0)" in text
    assert re.search(r"^Rsupply supply vdd 2$", text, re.MULTILINE)
    assert re.search(r"^Xvco vreg_ring 0 vctrl ib_vco lo lo lo lo hi hi osc sq_vco$", text, re.MULTILINE)
    assert re.search(r"^Xcp vdd 0 lo hi lo hi ib_cp lo vmid vctrl pc1 pc0 sq_cp$", text, re.MULTILINE)
    # band 3 takes the reset table's code 1, through kit buffers on the logic's supply
    assert "Vpc1 pc1_src 0 0\nXpc1 pc1_src 0 0 vddl vddl pc1 sky130_fd_sc_hd__buf_1" in text
    assert "Vpc0 pc0_src 0 1.71\nXpc0 pc0_src 0 0 vddl vddl pc0 sky130_fd_sc_hd__buf_1" in text
    assert re.search(r"^Xlf vctrl 0 sq_lf$", text, re.MULTILINE)
    assert ".ic v(vctrl)=0.79620 v(xlf.zero)=0.79620" in text
    assert "Vpreset preset 0 0.00025" in text
    assert re.search(r"^Xvco vreg_ring 0 vctrl", text, re.MULTILINE)
    # the pre-run reads the ring's current over the sine period before its end
    assert "tran 2.134e-11 1.5e-07 0 2.134e-11" in text
    assert "meas tran running avg i(Vring) from=5e-08 to=1.5e-07" in text
    # the ammeters are the only sources inside the IP, and they are 0 V
    sources = [line.split() for line in text.splitlines() if re.match(r"^V", line)]
    inside = [source for source in sources
              if source[1] not in ("supply", "vddl", "rst_src", "preset", "pc1_src", "pc0_src")]
    assert inside == [["Vib", "ib_vco_bias", "ib_vco", "0"], ["Vring", "vreg", "vreg_ring", "0"]]
    assert re.search(r"^tran 5\.336e-12 2\.101e-06 0 5\.336e-12$", text, re.MULTILINE)
    assert not re.search(r"\sm=", text)


def test_deck_records_the_bias_line_by_its_net(monkeypatch):
    # an extraction renumbers sq_vco's devices, so the record names the ring's nets only
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = supply.deck("/run/header.spice", "/run/cells.spice", VDD, 3, 0.7962, 2.5e-4, 1.2431)
    assert "save all v(xvco.vbn)" in text
    assert re.search(r"^wrdata supply\.txt v\(vdd\) v\(vreg\) i\(Vib\) v\(vctrl\) v\(xvco\.vbn\)$",
                     text, re.MULTILINE)
    assert not re.search(r"@m\.xvco|xvco\.x", text, re.IGNORECASE)


# FIGURES

def sine_record(amplitude=10e-3, mean=VDD, phase=0.4, ramp=0.0, ripple=0.0, stop=1.2e-6, step=5e-12):
    grid = np.arange(0.0, stop, step)
    value = (mean + amplitude * np.cos(2 * np.pi * F_SINE * grid + phase) + ramp * grid
             + ripple * np.sin(2 * np.pi * 0.937e9 * grid))
    return grid, value


def test_tone_of_a_known_sine():
    grid, value = sine_record(ramp=2e3, ripple=20e-3)
    amplitude, phase, mean, slope = supply.tone(grid, value, F_SINE, 100e-9, 10)
    assert amplitude == pytest.approx(10e-3, rel=1e-3)
    # the window starts a whole period in, so the phase is the sine's own
    assert phase == pytest.approx(0.4, abs=2e-3)
    assert mean == pytest.approx(VDD + 2e3 * 100e-9, abs=1e-5)
    assert slope == pytest.approx(2e3, rel=0.02)
    double = supply.tone(*sine_record(amplitude=20e-3), F_SINE, 100e-9, 10)[0]
    assert double / amplitude == pytest.approx(2.0, rel=1e-3)


def test_tone_needs_the_whole_window():
    grid, value = sine_record(stop=0.9e-6)
    with pytest.raises(supply.SupplyError):
        supply.tone(grid, value, F_SINE, 100e-9, 10)
    with pytest.raises(supply.SupplyError):
        supply.tone(grid, value[:-1], F_SINE, 0.0, 1)


def test_rejection_in_both_forms():
    assert supply.rejection_db(10e-3, 1.71, 10e-3 / 10 ** 1.5) == pytest.approx(30.0, abs=1e-6)
    # 0.58% of VDD against 0.29% of 12 uA is 6 dB
    assert supply.rejection_db(10e-3, 1.71, 12e-6 * 10e-3 / 1.71 / 2, 12e-6) == pytest.approx(
        20 * math.log10(2), abs=1e-6)
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(10e-3, 1.71, 0.0)


@pytest.mark.parametrize("vreg_phase, expected", [(0.0, 1.70 - 1.2997), (math.pi, 1.70 - 1.3003)])
def test_headroom_at_the_lowest_vdd(vreg_phase, expected):
    # VDD's low comes at half a period; VREG's tone in phase or against it
    assert supply.headroom((0.01, 0.0, 1.71, 0.0), (0.3e-3, vreg_phase, 1.3, 0.0)) == pytest.approx(
        expected, abs=1e-6)


def test_supply_figures_of_a_synthetic_record():
    grid, vdd = sine_record()
    _, vreg = sine_record(amplitude=0.316e-3, mean=1.30)
    # the bias current's share moves a quarter as much as VDD's, against it
    _, ib = sine_record(amplitude=12e-6 * 0.25 * 10e-3 / VDD, mean=-12e-6, phase=0.4 + math.pi)
    # VBN moves by 0.2 mV, 34 dB under VDD's 10 mV
    _, vbn = sine_record(amplitude=0.2e-3, mean=0.52, phase=1.1)
    vctrl = np.full(grid.size, 0.796)
    figures = supply.supply_figures(grid, {"vdd": vdd, "vreg": vreg, "ib": ib, "vctrl": vctrl,
                                           "vbn": vbn}, 100e-9)
    assert figures["vdd_ripple_mv_pp"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vreg_v"] == pytest.approx(1.30, abs=1e-6)
    assert figures["vreg_rejection_db"] == pytest.approx(20 * math.log10(10 / 0.316), abs=0.01)
    assert figures["vbn_rejection_db"] == pytest.approx(20 * math.log10(10 / 0.2), abs=0.01)
    assert figures["ib_pin_rejection_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["ib_vco_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["vbn_v"] == pytest.approx(0.52, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(1.70 - (1.30 - 0.316e-3), abs=1e-5)
    assert figures["vctrl_ripple_uv_pp"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vreg_drift_mv_per_us"] == pytest.approx(0.0, abs=1e-6)


def test_phase_tone_of_modulated_edges():
    number = np.arange(2000)
    edges = 10e-9 + number / 0.937e9
    modulated = edges + 6e-12 * np.cos(2 * np.pi * F_SINE * edges + 1.0)
    assert supply.phase_tone_pp(modulated) * 1e12 == pytest.approx(12.0, rel=2e-3)
    assert supply.phase_tone_pp(edges) * 1e12 == pytest.approx(0.0, abs=1e-3)


def test_garbled_supply_record_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1.71 0 1.3 0 -1.2e-05 0 0.796\n1e-12 1.71 1e-12 1.3 1e-12 x 1e-12 0.796\n")
    with pytest.raises(supply.SupplyError):
        supply.read_supply(path)
    with pytest.raises(supply.SupplyError):
        supply.read_supply(tmp_path / "missing.txt")

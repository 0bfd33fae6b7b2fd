import math
import re
import subprocess

import numpy as np
import pytest

import startup
from conftest import ROOT
from startup import REF_PERIOD, StartupError


# SEQUENCE

def test_enables_follow_the_release_in_order():
    early, late = startup.enable_times(1e-6), startup.enable_times(2e-6)
    assert early["en_bias"] == pytest.approx(1e-6 + 3 * REF_PERIOD, abs=1e-15)
    assert early["en_bias"] < early["en_ldo"] < early["qdiv_rstb"]
    for name in early:
        assert late[name] - early[name] == pytest.approx(1e-6, abs=1e-15)


def test_enables_keep_the_sequencers_waits():
    times = startup.enable_times(1e-6)
    assert times["en_ldo"] - times["en_bias"] == pytest.approx(100 * REF_PERIOD, abs=1e-15)
    assert times["qdiv_rstb"] - times["en_ldo"] == pytest.approx(612 * REF_PERIOD, abs=1e-15)


SEQUENCER_TIMES = """
module sequencer_times;
    logic clk_ref = 0, rst_n = 0;
    logic en_bias, en_ldo, en_vco, qdiv_rstb, hold, loop_closed, mash_run, spread_run;
    logic search_start, lock, cal_fail;
    logic [27:0] ratio;
    logic [3:0] state;

    sq_seq dut (.clk_ref, .rst_n, .enable(1'b1), .spread_enable(1'b0), .n_int(4'd10),
                .fraction(24'd0), .search_done(1'b0), .search_fail(1'b0), .locked(1'b0),
                .slip(1'b0), .*);

    always #5 clk_ref = ~clk_ref;
    always @(posedge en_bias) $display("en_bias %0t", $time);
    always @(posedge en_ldo) $display("en_ldo %0t", $time);
    always @(posedge qdiv_rstb) $display("qdiv_rstb %0t", $time);

    initial begin
        #102 rst_n = 1;
        #10000 $finish;
    end
endmodule
"""


def test_enables_match_the_rtl(tmp_path):
    bench = tmp_path / "sequencer_times.sv"
    bench.write_text(SEQUENCER_TIMES)
    binary = tmp_path / "sequencer_times.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench),
                    str(ROOT / "rtl" / "sq_seq.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True).stdout
    rtl = {name: float(at) * 1e-9 for name, at in re.findall(r"^(\w+) (\d+)$", output, re.M)}
    assert sorted(rtl) == ["en_bias", "en_ldo", "qdiv_rstb"]
    model = startup.enable_times(0.0)
    for name in ("en_ldo", "qdiv_rstb"):
        assert model[name] - model["en_bias"] == pytest.approx(rtl[name] - rtl["en_bias"],
                                                               abs=1e-12)


# BAND PINS

@pytest.mark.parametrize("band, pins", [(0, "0 0 0 0 0 0"),
                                        (63, "vdd vdd vdd vdd vdd vdd"),
                                        (5, "0 0 0 vdd 0 vdd")])
def test_band_pins_most_significant_first(band, pins):
    assert startup.band_pins(band) == pins


@pytest.mark.parametrize("band", [64, -1])
def test_band_outside_the_bank_fails(band):
    with pytest.raises(StartupError):
        startup.band_pins(band)


# RING

STEP = 1e-12


def ring(start, frequency=1e9, stop=40e-9, vreg=1.2):
    """A ring held at VREG / 2 until start, then swinging rail to rail."""
    time_axis = np.arange(0, stop, STEP)
    swing = 0.5 * vreg * np.sin(2 * np.pi * frequency * (time_axis - start))
    osc = np.where(time_axis < start, 0.5 * vreg, 0.5 * vreg + swing)
    return time_axis, osc, np.full_like(time_axis, vreg)


def test_first_full_swing_of_a_ring_that_starts():
    # below 0.2 VREG half a period and asin(0.6) after the start, then above 0.8 VREG
    # one period and asin(0.6) after it
    time_axis, osc, vreg = ring(start=10e-9)
    expected = 10e-9 + (1 + math.asin(0.6) / (2 * math.pi)) * 1e-9
    assert startup.first_full_swing(time_axis, osc, vreg, 5e-9) == pytest.approx(expected, abs=2 * STEP)


def test_ring_that_never_swings():
    time_axis, osc, vreg = ring(start=10e-9)
    small = 0.6 + 0.2 * (osc - 0.6)
    assert startup.first_full_swing(time_axis, small, vreg, 5e-9) is None
    stuck_low = np.minimum(osc, 0.6)
    assert startup.first_full_swing(time_axis, stuck_low, vreg, 5e-9) is None


def test_ring_frequency():
    time_axis, osc, vreg = ring(start=0.0, frequency=1.1e9)
    assert startup.ring_frequency(time_axis, osc, vreg, 5e-9, 35e-9) == pytest.approx(1.1e9, rel=1e-3)
    flat = np.full_like(time_axis, 0.6)
    assert startup.ring_frequency(time_axis, flat, vreg, 5e-9, 35e-9) == 0.0


# FIGURES

def record(offset, stop=startup.STOP, enabled=2e-6, step=100e-12):
    """EN_LDO rising at enabled, VREG settling to VREF + offset with 0.3 us, a 100 MHz ring."""
    time_axis = np.arange(0, stop + step / 2, step)
    enable = np.where(time_axis < enabled, 0.0, 1.8)
    vref = np.full_like(time_axis, 1.2)
    vreg = np.where(time_axis < enabled, 0.0,
                    (1.2 + offset) * (1 - np.exp(-(time_axis - enabled) / 0.3e-6)))
    osc = vreg * (0.5 + 0.5 * np.sin(2 * np.pi * 100e6 * time_axis))
    return time_axis, enable, vreg, vref, osc


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_regulator_error_at_the_end(offset):
    result = startup.figures(*record(offset), vdd=1.8)
    assert result["vreg_error"] == pytest.approx(offset, abs=1e-6)
    assert result["vreg"] == pytest.approx(1.2 + offset, abs=1e-6)
    assert abs(result["vreg_drift"]) < 1.0
    assert result["runs"] and result["frequency"] == pytest.approx(100e6, rel=1e-3)
    assert 0 < result["start"] < 1e-6


def test_record_ending_early_fails():
    with pytest.raises(StartupError):
        startup.figures(*record(3e-3, stop=10e-6), vdd=1.8)


def test_enable_that_never_rises_fails():
    time_axis, enable, vreg, vref, osc = record(3e-3)
    with pytest.raises(StartupError):
        startup.figures(time_axis, np.zeros_like(enable), vreg, vref, osc, vdd=1.8)


# WORST

@pytest.mark.parametrize("values, expected", [([2e-3, -5e-3], -5e-3), ([-5e-3, 2e-3], -5e-3),
                                              ([5e-3, -2e-3], 5e-3), ([-2e-3, 5e-3], 5e-3)])
def test_worst_keeps_the_sign(values, expected):
    assert startup.worst(values) == expected
    assert startup.worst(iter(values)) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StartupError):
        startup.worst([])


# DECK

def test_deck_starts_cold_with_the_sequencers_enables(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = startup.deck("/corner/tt.spice", "/build/netlist.spice", 1.8, 5)
    lines = [line.strip().lower() for line in text.splitlines()]
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
    assert "qdiv_rstb 0 0 0 vdd 0 vdd hi hi hi" in text
    for name, at in startup.enable_times(startup.RAMP).items():
        assert f"V{name} {name}_src 0 pwl(0 0 {at:.6e} 0 " in text
    assert f"tran {startup.MAX_STEP:.4g} {startup.STOP:.4e} " in text

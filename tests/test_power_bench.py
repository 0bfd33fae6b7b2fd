from pathlib import Path

import numpy as np
import pytest

import power

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power"
PERIOD = 10e-9
VDD = 1.8


# RECORDS

def reference(time_axis, first=3e-9, edge=100e-12):
    """REF with 100 ps edges from first on, crossing VDD/2 at first + edge/2 + k x PERIOD."""
    phase = np.where(time_axis >= first, (time_axis - first) % PERIOD, -1.0)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return np.where(phase < 0, 0.0, VDD * (rising - falling))


def cycle_current(time_axis, first=3e-9, base=1e-3, swing=0.2e-3):
    """base plus swing x (k + 1) x sin^2 over the k-th REF cycle: its mean over cycle k is
    base + swing x (k + 1) / 2."""
    cycle = np.floor((time_axis - first) / PERIOD)
    shape = np.sin(np.pi * (time_axis - first) / PERIOD) ** 2
    return np.where(time_axis >= first, base + swing * (cycle + 1) * shape, base)


def window_of(time_axis, ref, cycles=20):
    return power.cycle_window(time_axis, ref, VDD, cycles, PERIOD)


# INTEGRATION OVER WHOLE CYCLES

def test_power_over_twenty_cycles_has_the_known_mean():
    time_axis = np.arange(0, 260e-9, 2e-12)
    start, stop = window_of(time_axis, reference(time_axis))
    # from REF's first rising crossing, never its falling one
    assert start == pytest.approx(3.05e-9, abs=2e-12)
    assert stop - start == pytest.approx(20 * PERIOD, rel=1e-6)
    got = power.average_power(time_axis, np.full_like(time_axis, VDD), cycle_current(time_axis),
                              start, stop)
    # mean of k + 1 over the cycles 0 to 19 is 10.5
    assert got == pytest.approx(VDD * (1e-3 + 0.2e-3 * 10.5 / 2), rel=1e-4)


def test_a_window_a_cycle_late_or_short_is_told_apart():
    time_axis = np.arange(0, 260e-9, 2e-12)
    current = cycle_current(time_axis)
    voltage = np.full_like(time_axis, VDD)
    start, stop = window_of(time_axis, reference(time_axis))
    right = power.average_power(time_axis, voltage, current, start, stop)
    late = power.average_power(time_axis, voltage, current, start + PERIOD, stop + PERIOD)
    short = power.average_power(time_axis, voltage, current, start, stop - PERIOD)
    assert late == pytest.approx(VDD * (1e-3 + 0.2e-3 * 11.5 / 2), rel=1e-4)
    assert short == pytest.approx(VDD * (1e-3 + 0.2e-3 * 10.0 / 2), rel=1e-4)
    assert abs(late / right - 1) > 0.03 and abs(short / right - 1) > 0.02


def test_the_window_needs_twenty_one_ref_edges():
    time_axis = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(power.PowerError):
        window_of(time_axis, reference(time_axis))


def test_the_window_refuses_ref_at_another_period():
    time_axis = np.arange(0, 600e-9, 5e-12)
    with pytest.raises(power.PowerError):
        power.cycle_window(time_axis, reference(time_axis), VDD, 20, 2 * PERIOD)


def test_a_window_outside_the_record_fails():
    time_axis = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(power.PowerError):
        power.average_power(time_axis, time_axis * 0 + VDD, time_axis * 0, 50e-9, 150e-9)


# REGULATOR AND RING

METERS = [{"source": "vmeter_vdd_xldo", "block": "ldo", "net": "vdd"},
          {"source": "vmeter_vreg_xvco", "block": "vco", "net": "vreg"},
          {"source": "vmeter_vdd_xckbuf", "block": "ckbuf", "net": "vdd"},
          {"source": "vmeter_vreg_xckbuf", "block": "ckbuf", "net": "vreg"},
          {"source": "vmeter_vdd_xqdiv", "block": "qdiv", "net": "vdd"}]


def supplies(time_axis, ring=1.5e-3, regulator=1.6e-3):
    """VREG rippling with the ring's current, so that the ring's power is the mean of the
    product: 1.2 V x ring + 0.1 V x 0.5 mA / 2."""
    ripple = np.sin(2 * np.pi * time_axis / PERIOD)
    return {"vdd": np.full_like(time_axis, VDD), "vreg": 1.2 + 0.1 * ripple,
            "vmeter_vdd_xldo": np.full_like(time_axis, regulator),
            "vmeter_vreg_xvco": ring + 0.5e-3 * ripple,
            "vmeter_vdd_xckbuf": np.full_like(time_axis, 0.8e-3),
            "vmeter_vreg_xckbuf": np.zeros_like(time_axis),
            "vmeter_vdd_xqdiv": np.full_like(time_axis, 0.5e-3)}


def test_the_ring_takes_vreg_times_its_current_and_the_regulator_the_rest():
    time_axis = np.arange(0, 200e-9 + 1e-12, 1e-12)
    powers = power.meter_powers(time_axis, supplies(time_axis), METERS, 0.0, 200e-9)
    blocks = power.block_powers(METERS, powers)
    ring = 1.2 * 1.5e-3 + 0.1 * 0.5e-3 / 2
    assert blocks["vco"] == pytest.approx(ring, rel=1e-5)
    assert blocks["ldo"] == pytest.approx(VDD * 1.6e-3 - ring, rel=1e-5)
    assert blocks["ckbuf"] == pytest.approx(VDD * 0.8e-3, rel=1e-6)
    assert blocks["qdiv"] == pytest.approx(VDD * 0.5e-3, rel=1e-6)
    # every watt drawn from VDD is charged to one block
    assert sum(blocks.values()) == pytest.approx(VDD * (1.6e-3 + 0.8e-3 + 0.5e-3), rel=1e-6)


def test_a_regulator_that_gives_more_than_it_takes_fails():
    time_axis = np.arange(0, 100e-9 + 1e-12, 1e-11)
    powers = power.meter_powers(time_axis, supplies(time_axis, ring=1.5e-3, regulator=0.9e-3),
                                METERS, 0.0, 100e-9)
    with pytest.raises(power.PowerError):
        power.block_powers(METERS, powers)


def test_a_reversed_meter_fails():
    time_axis = np.arange(0, 100e-9 + 1e-12, 1e-11)
    columns = supplies(time_axis)
    columns["vmeter_vdd_xqdiv"] = -columns["vmeter_vdd_xqdiv"]
    powers = power.meter_powers(time_axis, columns, METERS, 0.0, 100e-9)
    with pytest.raises(power.PowerError):
        power.block_powers(METERS, powers)


def test_no_regulator_meter_fails():
    meters = [meter for meter in METERS if meter["block"] != "ldo"]
    time_axis = np.arange(0, 100e-9 + 1e-12, 1e-11)
    powers = power.meter_powers(time_axis, supplies(time_axis), meters, 0.0, 100e-9)
    with pytest.raises(power.PowerError):
        power.block_powers(meters, powers)


# METERED CORE

def test_every_block_supply_of_sq_core_is_metered():
    text, meters = power.metered_core((ROOT / "spice" / "sq_core.spice").read_text())
    by_source = {meter["source"]: meter for meter in meters}
    for block in ("bias", "ldo", "ckbuf", "qdiv", "fbdiv", "pfd", "cp"):
        assert any(meter["block"] == block and meter["net"] == "vdd" for meter in meters), block
    assert by_source["vmeter_vreg_xvco"]["block"] == "vco"
    # the regulator's VREG is its output, never a meter of its own
    assert not any(meter["block"] == "ldo" and meter["net"] == "vreg" for meter in meters)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", power.METERED] and lines[-1] == ".ends"
    assert "vmeter_vdd_xbias VDD meter_vdd_xbias 0" in lines
    assert any(line.startswith("xvco meter_vreg_xvco VSS VCTRL") for line in lines)
    assert "xlf VCTRL VSS sq_lf" in lines
    # no block keeps a direct connection to VDD
    assert not [line for line in lines if line.startswith("x") and " VDD " in f" {line} "]


def test_a_core_without_its_end_or_regulator_fails():
    with pytest.raises(power.PowerError):
        power.metered_core(".subckt sq_core VDD VSS VREG\nxbias VDD VSS sq_bias\n")
    with pytest.raises(power.PowerError):
        power.metered_core(".subckt sq_core VDD VSS VREG\nxbias VDD VSS sq_bias\n.ends\n")


def test_the_control_block_saves_and_writes_every_meter():
    _, meters = power.metered_core((ROOT / "spice" / "sq_core.spice").read_text())
    text = power.metered_control(200e-9, meters)
    written = next(line for line in text.splitlines() if line.startswith(f"wrdata {power.RECORD}"))
    assert written.split()[2:] == power.vectors(meters)
    assert text.index(written) < text.index("quit")


# RECORD

def test_the_power_record_is_read_by_name(tmp_path):
    meters = METERS[:2]
    rows = [f"{t:.4e} 1.8 {t:.4e} 1.2 {t:.4e} -2e-3 {t:.4e} 1e-3 {t:.4e} 5e-4"
            for t in np.arange(0, 1e-9, 1e-10)]
    (tmp_path / "power.dat").write_text("\n".join(rows) + "\n")
    time_axis, columns = power.read_power_record(tmp_path / "power.dat", meters)
    assert time_axis.size == 10
    assert columns["vreg"][0] == 1.2 and columns["vmeter_vreg_xvco"][0] == 5e-4


def test_a_record_without_a_column_fails():
    with pytest.raises(power.PowerError):
        power.read_power_record(CASES / "power_short.dat", METERS[:2])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(power.PowerError):
        power.read_power_record(tmp_path / "power.dat", METERS[:2])


# OPENSTA REPORT

def test_report_power_known_answer():
    rows = power.parse_report_power((CASES / "report_power.txt").read_text())
    assert rows["Total"]["total"] == pytest.approx(3.000015e-3)
    assert rows["Total"]["switching"] == pytest.approx(1.2e-3)
    assert rows["Clock"]["internal"] == pytest.approx(5e-4)
    assert rows["Sequential"]["leakage"] == pytest.approx(1e-8)


@pytest.mark.parametrize("name", ["report_power_garbled.txt", "report_power_no_total.txt",
                                  "report_power_wrong_sum.txt"])
def test_a_garbled_report_fails(name):
    with pytest.raises(power.PowerError):
        power.parse_report_power((CASES / name).read_text())


def test_no_report_fails():
    with pytest.raises(power.PowerError):
        power.parse_report_power("")
    with pytest.raises(power.PowerError):
        power.parse_report_power("Error: read_vcd failed\n")


def test_annotation_counts():
    assert power.parse_annotation((CASES / "report_power.txt").read_text()) == (1200, 0)
    with pytest.raises(power.PowerError):
        power.parse_annotation("Annotated 0 pin activities.\nvcd 0\nunannotated 11190\n")
    with pytest.raises(power.PowerError):
        power.parse_annotation("Group Internal Switching Leakage Total\n")


# LOGIC NETLIST

def test_a_missing_routed_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(power, "ROUTED", tmp_path / "6_final.v")
    monkeypatch.setattr(power, "PARASITICS", tmp_path / "6_final.spef")
    with pytest.raises(power.PowerError, match="6_final.v is missing"):
        power.logic_netlist()
    (tmp_path / "6_final.v").write_text("module sq_logic; endmodule\n")
    with pytest.raises(power.PowerError, match="6_final.spef is missing"):
        power.logic_netlist()


def test_the_timer_reads_the_parasitics_and_the_window():
    script = power.sta_script(Path("/lib/tt.lib"), Path("/flow/6_final.v"), Path("/flow/6_final.spef"),
                              Path("/run/window.vcd"), "sq_logic_power/core")
    lines = script.splitlines()
    assert "read_spef {/flow/6_final.spef}" in lines
    assert "read_vcd -scope sq_logic_power/core {/run/window.vcd}" in lines
    assert "create_clock -name pclk -period 25 [get_ports pclk]" in lines
    assert lines.index("read_vcd -scope sq_logic_power/core {/run/window.vcd}") > \
        lines.index("create_clock -name clk_fb -period 10 [get_ports clk_fb]")


# GATE-LEVEL ACTIVITY

def test_the_netlist_module_is_renamed_once():
    import power_activity
    text = power_activity.gate_netlist("module sq_logic(clk_ref);\n  input clk_ref;\nendmodule\n")
    assert text.startswith("module sq_logic_gates(clk_ref);")
    with pytest.raises(power_activity.ActivityError):
        power_activity.gate_netlist("module other(a);\nendmodule\n")


def test_a_netlist_that_differs_from_the_rtl_fails_the_activity_run(tmp_path):
    import subprocess
    import power_activity
    made = subprocess.run(["make", "-s", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    text = (ROOT / "build" / "logic" / "sq_logic.v").read_text()
    # QDIV_RSTB falls in lock, which nothing in the loop model sees
    faulty = text.replace("assign qdiv_rstb = \\seq.qdiv_rstb ;",
                          "assign qdiv_rstb = \\seq.qdiv_rstb & ~\\seq.lock ;")
    assert faulty != text
    (tmp_path / "faulty.v").write_text(faulty)
    process = power_activity.start(tmp_path / "run", tmp_path / "faulty.v", window=1e-6)
    with pytest.raises(power_activity.ActivityError, match="differ from the RTL"):
        power_activity.finish(process, tmp_path / "run", timeout=300)

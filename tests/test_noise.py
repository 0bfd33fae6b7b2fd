import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

import noise as model
from loop import Blocks

ROOT = Path(__file__).resolve().parents[1]

# benches/noise.py has the model's name, so it is loaded by its path
_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# INTEGRATION

def test_flat_phase_noise_gives_known_jitter():
    # -100 dBc/Hz flat at 250 MHz over 50 MHz: 0.1 rad rms, 63.66 ps
    grid = np.geomspace(1e3, 1e8, 3000)
    psd = model.phase_noise_to_time(np.full(grid.size, -100.0), 250e6)
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 250e6)
    assert model.integrated_jitter(grid, psd) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(63.66e-12, rel=1e-3)


def test_bandwidth_doubled_is_caught():
    grid = np.geomspace(1e3, 1e9, 3000)
    psd = model.phase_noise_to_time(np.full(grid.size, -100.0), 250e6)
    narrow = model.integrated_jitter(grid, psd, (10e3, 50e6))
    wide = model.integrated_jitter(grid, psd, (10e3, 100e6))
    assert wide / narrow == pytest.approx(math.sqrt((100e6 - 10e3) / (50e6 - 10e3)), rel=1e-6)


def test_spectrum_short_of_the_band_fails():
    grid = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(model.NoiseModelError):
        model.integrated_jitter(grid, np.ones(grid.size))


def test_negative_psd_fails():
    grid = np.geomspace(1e3, 1e8, 100)
    psd = np.ones(grid.size)
    psd[50] = -1
    with pytest.raises(model.NoiseModelError):
        model.integrated_jitter(grid, psd)


def test_phase_noise_round_trip():
    psd = model.phase_noise_to_time(-120.0, 1e9)
    assert model.time_to_phase_noise(psd, 1e9) == pytest.approx(-120.0)
    # the same time jitter is 12 dB lower at a quarter of the carrier
    assert model.time_to_phase_noise(psd, 0.25e9) == pytest.approx(-120.0 - 12.04, abs=0.01)


# IMPULSE SENSITIVITY

PERIOD = 1e-9
CHARGE = 2e-15


def known_sensitivity(phase):
    return 8e12 * (np.sin(2 * math.pi * phase) + 0.25)      # rad/C


def synthetic_record(kicks=24, spacing=5):
    """A 1 GHz sine, and the same sine with the phase stepped by s(x) q at each kick."""
    time_axis = np.arange(0, (6 + kicks * spacing + 6) * PERIOD, 1e-12)
    kick_times = np.array([(6 + j * spacing + j / kicks) * PERIOD + 0.013e-9 for j in range(kicks)])
    steps = known_sensitivity((kick_times / PERIOD) % 1) * CHARGE
    phase = np.zeros_like(time_axis)
    for kick, step in zip(kick_times, steps):
        phase += step * (time_axis >= kick)
    reference = np.sin(2 * math.pi * time_axis / PERIOD)
    kicked = np.sin(2 * math.pi * time_axis / PERIOD + phase)
    return time_axis, reference, kicked, kick_times


def test_isf_of_a_synthetic_record():
    time_axis, reference, kicked, kick_times = synthetic_record()
    phases, sensitivity = model.impulse_sensitivity(time_axis, reference, kicked, kick_times,
                                                    CHARGE, 0.0)
    assert np.all(np.diff(phases) > 0)
    assert phases[0] == pytest.approx(0.013, abs=1e-3)
    np.testing.assert_allclose(sensitivity, known_sensitivity(phases), rtol=0, atol=0.02 * 8e12)


def test_isf_sign_follows_the_phase_step():
    # swapping the runs turns every advance into a delay
    time_axis, reference, kicked, kick_times = synthetic_record()
    _, forward = model.impulse_sensitivity(time_axis, reference, kicked, kick_times, CHARGE, 0.0)
    _, backward = model.impulse_sensitivity(time_axis, kicked, reference, kick_times, CHARGE, 0.0)
    np.testing.assert_allclose(backward, -forward, atol=0.02 * 8e12)
    assert np.mean(forward) > 0


def test_isf_with_too_few_edges_fails():
    time_axis, reference, kicked, kick_times = synthetic_record()
    with pytest.raises(model.NoiseModelError):
        model.impulse_sensitivity(time_axis[:3000], reference[:3000], kicked[:3000],
                                  kick_times, CHARGE, 0.0)


# RING PHASE NOISE

def flat_core(points, white, flicker):
    return [{"total": list(white + flicker), "flicker": {"device": list(flicker)}}
            for _ in range(points)]


def test_white_noise_with_a_flat_isf():
    offset = np.geomspace(1e3, 1e10, 71)
    white = np.full(offset.size, 1e-22)
    core = {"na": flat_core(8, white, np.zeros(offset.size))}
    isf = {"phase": [0.0, 0.5], "na": [1e13, 1e13]}
    result = model.ring_phase_noise(offset, 1e9, isf, np.arange(8) / 8, core)
    np.testing.assert_allclose(result["white"], 1e26 * 1e-22 / (2 * math.pi * offset) ** 2,
                               rtol=1e-9)
    assert np.all(result["flicker"] == 0)


def test_flicker_upconverts_only_through_the_isf_mean():
    offset = np.geomspace(1e3, 1e10, 71)
    flicker = 1e-16 / offset
    core = {"na": flat_core(16, np.zeros(offset.size), flicker)}
    phases = np.arange(16) / 16
    odd = {"phase": list(phases), "na": list(1e13 * np.sin(2 * math.pi * phases))}
    biased = {"phase": list(phases), "na": list(1e13 * (np.sin(2 * math.pi * phases) + 0.5))}
    zero = model.ring_phase_noise(offset, 1e9, odd, phases, core)
    half = model.ring_phase_noise(offset, 1e9, biased, phases, core)
    assert np.max(zero["flicker"]) < 1e-20 * np.max(half["flicker"])
    np.testing.assert_allclose(half["flicker"], (0.5e13) ** 2 * flicker / (2 * math.pi * offset) ** 2,
                               rtol=1e-9)


# MASH AND SEQUENCES

def test_mash_idle_at_an_integer_ratio():
    assert np.all(model.mash_time_error(10.0, 1e9, 4096) == 0)
    assert np.std(model.mash_time_error(9.21, 0.921e9, 4096)) > 0.1e-9


def test_sequence_spectrum_keeps_the_variance():
    rng = np.random.default_rng(1)
    values = rng.normal(0, 2e-12, 1 << 16)
    frequency, psd = model.sequence_spectrum(values, 10e-9)
    assert np.median(psd) == pytest.approx(2 * 10e-9 * 4e-24, rel=0.4)
    assert np.sum(psd) * (frequency[1] - frequency[0]) == pytest.approx(4e-24, rel=0.05)


# JITTER BY SOURCE

def blocks():
    vctrl = [0.45, 0.65, 0.85, 1.05, 1.25]
    return Blocks(corner="tt_27C_1v80", ref_period=10e-9, i_up=100e-6, i_dn=100e-6,
                  reset_delay=0.4e-9, r1=5.5e3, c1=86.8e-12, c2=6.5e-12, vmid=0.85,
                  curves={16: (vctrl, [0.86e9 + 190e6 * (v - 0.45) for v in vctrl]),
                          17: (vctrl, [0.84e9 + 185e6 * (v - 0.45) for v in vctrl])})


def quiet_sources():
    offset = np.geomspace(1e3, 1e10, 57)
    silent = np.full(offset.size, 1e-40)
    return {"offset": list(offset), "ring": {"total": list(silent)}, "ring_frequency": 0.94e9,
            "pump_current": list(silent), "filter_voltage": list(silent),
            "ring_bias_vctrl": list(silent), "regulator_voltage": list(silent), "k_vreg": 1e9}


def test_shares_add_as_squares_and_mash_idles_at_ten():
    sources = quiet_sources()
    fractional = model.jitter(blocks(), 16, 9.37, sources)
    shares = [fractional[f"{name}_ps_rms"] for name in model.SOURCES]
    assert fractional["total_ps_rms"] == pytest.approx(math.sqrt(sum(x * x for x in shares)))
    assert fractional["mash_ps_rms"] > 1
    assert fractional["ring_ps_rms"] < 1e-3
    assert "estimate" in fractional
    assert set(fractional["estimates"]) == set(model.SOURCES)
    integer = model.jitter(blocks(), 16, 10.0, sources)
    assert integer["mash_ps_rms"] == 0


def test_reference_share_matches_its_floor():
    # -150 dBc/Hz at 100 MHz through a loop of about 1.6 MHz: close to 0.1 ps
    result = model.jitter(blocks(), 16, 9.37, quiet_sources())
    assert 0.05 < result["reference_ps_rms"] < 0.2


def test_pump_share_follows_the_code_of_the_band():
    # white pump noise enters as (T / Icp)^2 inside the loop's band, so the share falls
    # as the code's current rises: code 0 against code 3 is 9 to 6
    sources = quiet_sources()
    sources["pump_current"] = [1e-46] * len(sources["offset"])
    pump = {code: [(6 + code) * 15e-6] * 2 for code in range(4)}
    shares = {}
    for table in ((0, 3, 3, 3), (3, 0, 0, 0)):
        coded = dataclasses.replace(blocks(), i_up=None, i_dn=None, pump_currents=pump,
                                    pump_table=list(table))
        shares[table[1]] = model.jitter(coded, 16, 9.37, sources)
    assert shares[0]["pump_ps_rms"] > shares[3]["pump_ps_rms"]
    assert shares[0]["crossover_hz"] < shares[3]["crossover_hz"]
    assert 1.2 < shares[0]["pump_ps_rms"] / shares[3]["pump_ps_rms"] < 1.6


def test_sources_without_a_spectrum_fail():
    sources = quiet_sources()
    del sources["pump_current"]
    with pytest.raises(model.NoiseModelError):
        model.jitter(blocks(), 16, 9.37, sources)
    sources = quiet_sources()
    sources["filter_voltage"] = sources["filter_voltage"][:-1]
    with pytest.raises(model.NoiseModelError):
        model.jitter(blocks(), 16, 9.37, sources)


# VREG GAIN

def held_record(low=0.91e9, high=0.93e9, conductance=0.9e-3, step=0.02):
    """A ring on a held VREG that steps up by step at GAIN_STEP_AT: its output, VREG and
    the held source's current, which is the ring's current negated."""
    time_axis = np.arange(0, 120e-9, 1e-12)
    after = time_axis >= bench.GAIN_STEP_AT
    frequency = np.where(after, high, low)
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * 1e-12)])
    vreg = 1.275 - step / 2 + step * np.clip((time_axis - bench.GAIN_STEP_AT) / bench.GAIN_EDGE, 0, 1)
    current = -(0.84e-3 + conductance * (vreg - 1.275))
    return time_axis, 0.65 + 0.6 * np.sin(phase), vreg, current


def test_held_gain_of_a_known_ring():
    held = bench.held_gain(*held_record())
    assert held["k_vreg"] == pytest.approx(1e9, rel=0.01)
    assert held["conductance"] == pytest.approx(0.9e-3, rel=0.01)
    assert held["current"] == pytest.approx(0.84e-3, rel=0.01)
    assert held["vreg"] == pytest.approx(1.275, abs=1e-3)
    assert held["frequency"] == pytest.approx(0.92e9, rel=0.002)


def test_held_gain_keeps_the_sign_of_a_falling_frequency():
    held = bench.held_gain(*held_record(low=0.93e9, high=0.91e9))
    assert held["k_vreg"] == pytest.approx(-1e9, rel=0.01)


def test_held_gain_without_a_step_fails():
    with pytest.raises(bench.NoiseError, match="moved"):
        bench.held_gain(*held_record(step=0.0))


def test_held_gain_with_the_current_sign_swapped_fails():
    time_axis, osc, vreg, current = held_record()
    with pytest.raises(bench.NoiseError, match="drew"):
        bench.held_gain(time_axis, osc, vreg, -current)


def test_held_gain_of_a_stopped_ring_fails():
    time_axis, _, vreg, current = held_record()
    with pytest.raises(bench.NoiseError):
        bench.held_gain(time_axis, np.full(time_axis.size, 0.6), vreg, current)


# OPERATING POINT

def operating_point_file(path, names, values):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


OP_NAMES = ["v(vdd)", "v(vref)", "v(vreg)", "v(ib_ldo)", "v(xldo.gp)", "v(xldo.ea)",
            "v(xldo.xrz.x0.rb)", "v(xvco.na)", "i(vdd)"]
OP_VALUES = [1.8, 1.2755, 1.2750, 0.888, 1.211, 0.95, 0.5, 0.9, -1e-3]


def test_operating_point_gives_the_preset(tmp_path):
    operating_point_file(tmp_path / "op.raw", OP_NAMES, OP_VALUES)
    nodes = bench.preset_nodes(bench.read_operating_point(tmp_path / "op.raw"))
    assert nodes == {"vref": 1.2755, "vreg": 1.2750, "ib_ldo": 0.888, "xldo.gp": 1.211,
                     "xldo.ea": 0.95}


def test_operating_point_without_vreg_fails(tmp_path):
    names = [name for name in OP_NAMES if name != "v(vreg)"]
    values = [value for name, value in zip(OP_NAMES, OP_VALUES) if name != "v(vreg)"]
    operating_point_file(tmp_path / "op.raw", names, values)
    with pytest.raises(bench.NoiseError, match="vreg"):
        bench.preset_nodes(bench.read_operating_point(tmp_path / "op.raw"))


def test_truncated_operating_point_fails(tmp_path):
    operating_point_file(tmp_path / "op.raw", OP_NAMES, OP_VALUES)
    text = (tmp_path / "op.raw").read_text().splitlines()
    (tmp_path / "op.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(bench.NoiseError):
        bench.read_operating_point(tmp_path / "op.raw")


def test_garbled_operating_point_fails(tmp_path):
    operating_point_file(tmp_path / "op.raw", OP_NAMES, OP_VALUES)
    text = (tmp_path / "op.raw").read_text().replace("\t2\tv(vreg)", "\tx\tv(vreg)")
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(bench.NoiseError):
        bench.read_operating_point(tmp_path / "op.raw")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(bench.NoiseError):
        bench.read_operating_point(tmp_path / "absent.raw")


# NOISE OUTPUT FILES

def raw_file(path, names, data, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode()
                           + np.asarray(data, dtype="<f8").tobytes())


NAMES = ["frequency", "inoise_spectrum", "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt",
         "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf", "onoise_spectrum"]


def good_data():
    frequency = np.geomspace(1e3, 1e9, 7)
    flicker = 1e-18 * 1e6 / frequency
    return np.column_stack([frequency, np.ones(7), flicker + 1e-22, flicker, flicker + 2e-22])


def test_noise_file_is_read(tmp_path):
    raw_file(tmp_path / "a.raw", NAMES, good_data())
    frequency, total, flicker = bench.noise_spectrum(tmp_path / "a.raw")
    assert frequency[0] == 1e3 and total[-1] == pytest.approx(1e-18 * 1e-3 + 2e-22)
    assert list(flicker) == ["onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt"]


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(bench.NoiseError):
        bench.noise_spectrum(tmp_path / "absent.raw")


def test_truncated_noise_file_fails(tmp_path):
    raw_file(tmp_path / "a.raw", NAMES, good_data())
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-12])
    with pytest.raises(bench.NoiseError):
        bench.noise_spectrum(tmp_path / "a.raw")


def test_garbled_noise_header_fails(tmp_path):
    raw_file(tmp_path / "a.raw", NAMES, good_data())
    blob = (tmp_path / "a.raw").read_bytes().replace(b"\t3\t", b"\tx\t")
    (tmp_path / "a.raw").write_bytes(blob)
    with pytest.raises(bench.NoiseError):
        bench.noise_spectrum(tmp_path / "a.raw")


def test_noise_file_without_output_fails(tmp_path):
    raw_file(tmp_path / "a.raw", NAMES[:-1], good_data()[:, :-1])
    with pytest.raises(bench.NoiseError):
        bench.noise_spectrum(tmp_path / "a.raw")


def test_negative_device_noise_fails(tmp_path):
    data = good_data()
    data[3, 2] = -1e-20
    raw_file(tmp_path / "a.raw", NAMES, data)
    with pytest.raises(bench.NoiseError, match="negative"):
        bench.noise_spectrum(tmp_path / "a.raw")


def test_complex_noise_file_fails(tmp_path):
    raw_file(tmp_path / "a.raw", NAMES, good_data(), flags="complex")
    with pytest.raises(bench.NoiseError):
        bench.noise_spectrum(tmp_path / "a.raw")


# PUMP NOISE DECK

@pytest.mark.parametrize("code, pins", [(0, ("0", "0")), (2, ("1.8", "0")), (1, ("0", "1.8"))])
def test_pump_noise_deck_drives_the_code(monkeypatch, code, pins):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    points = [{"na": 0.2, "nb": 1.0, "osc": 0.6}]
    text = bench.supply_deck("h.spice", "n.spice", 1.8, 17, 0.85, points, code)
    assert f"Vpc1 pc1_src 0 {pins[0]}\nXpc1 pc1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_1" in text
    assert f"Vpc0 pc0_src 0 {pins[1]}\nXpc0 pc0_src 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_1" in text
    assert "vmid_cp vctrl_cp pc1 pc0 sq_cp" in text

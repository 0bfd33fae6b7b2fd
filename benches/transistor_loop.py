"""Closed loop on transistors: writes the corner's deck, runs ngspice and judges lock."""

import argparse
import importlib.util
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
import presets  # noqa: E402
import pump  # noqa: E402
import settling  # noqa: E402
from mash import LATENCY, mash11  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

N0 = 9.37
REF_PERIOD = 10e-9
PHASE_ERROR = 1e-9            # REF ahead of FB at the first compared edge
# The modulator's pipeline divides by 8 for its first LATENCY FB edges after its reset at
# 2 ns, so no compared edge comes before that ends, with an FB period to spare.
MASH_FILL = 2e-9 + (LATENCY + 2) * 8 * REF_PERIOD / N0
PRE_RUN = 100e-9
HOLD_TIME = 2e-6              # judged after the model's settling time
LONGEST = 12e-6
# The ring runs slow in a transient by about 0.2% x (step / 30 ps)^2 (band 17, tt,
# benches/oscillator.py: -0.32% at 40 ps, -0.12% at 25 ps, -0.05% at 17 ps against
# 8 ps), which moves the settled VCTRL against the osc bench's curve.
MAX_STEP = 25e-12
LOCK_SETTLE = 40e-9           # off band plates settle before the loop's own lock point is read
LOCK_SPAN = 0.08              # VCTRL either side of the predicted lock point
SHARE_PER_VOLT = 0.15         # a band's nominal tuning, for the first guess only
VCTRL_AGREE = 30e-3
PUMP_TABLE = RESET_TABLE      # the logic's table from reset

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def pdk_path(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", *parts)


# DECK

def deck(env, preset, stop, ref_delay, pfd_on, step="5p", max_step=MAX_STEP, core="sq_core",
         includes=(), control=None):
    """The whole loop on transistors. core names the subcircuit placed as Xcore, includes
    adds files after sq_core's and control replaces the transient's control block."""
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    band = " ".join("vdd" if (preset["band"] >> bit) & 1 else "0" for bit in range(5, -1, -1))
    extra = "".join(f"\n.include {path}" for path in includes)
    return f"""* sinquad loop, {corner}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}
.include {ROOT / 'spice' / 'sq_core.spice'}{extra}

{cosim.loop_sources(vdd, ref_delay, pfd_on)}

* PUMP CODE OF THE BAND
{pump.code_pins(preset.get('code', pump_code(preset['band'], PUMP_TABLE)), vdd)}

* CORE
* Bias and regulator enables, HOLD, the quadrature reset and the band code
* are tied to the rails.
Xcore vdd 0 REF vdd vdd pfd_en 0 vdd {band} P2 P1 P0
+ FB I Q IB QB VCTRL VREG pc1 pc0 {core}

* SERIALIZER LOAD, 60 fF of gate and 30 fF of wire a phase
Cli I 0 90f
Clq Q 0 90f
Clib IB 0 90f
Clqb QB 0 90f

* REGULATOR AT THE RING'S RUNNING LOAD
* The operating point has the ring stopped in its balanced state, which draws a
* different current from VREG than the running ring. Bpreset makes up the
* difference, as measured with the osc bench's deck at the lock point, during
* the operating point only, so that sq_ldo's inner nodes start where they run.
* The ring's first two nodes are held apart in the operating point, as in that
* deck, whose ring current the preset was taken against, and sq_ckbuf's first
* stage is held low as there. Without the preset VREG
* dipped 32 mV in the first 100 ns at tt.
Bpreset VREG 0 i={preset['preset_current']:.6g}*max(0, 1 - time/20p)

.ic v(VCTRL)={preset['vctrl']:.5f} v(xcore.xlf.zero)={preset['zero']:.5f}
+ v(xcore.xvco.na)=0 v(xcore.xvco.nb)=1.0 v(xcore.xckbuf.a)=0

{control or cosim.loop_control(stop, max_step, step)}
"""


# RUNS

def ngspice(folder, name, text):
    path = Path(folder, name + ".spice")
    path.write_text(text)
    Path(folder, "loop.dat").unlink(missing_ok=True)
    started = time.monotonic()
    with open(Path(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    try:
        cosim.check_log(Path(folder, name + ".log").read_text(), f"{folder}/{name}.log")
    except cosim.CosimError as error:
        raise SystemExit(f"loop: {error}") from error
    if result.returncode != 0 or not Path(folder, "loop.dat").exists():
        raise SystemExit(f"loop: ngspice failed on {name}, see {folder}/{name}.log")
    return elapsed


def read_record(folder, stop):
    """REF, FB and VCTRL of a run, which must reach its stop time."""
    time_axis, columns = loop_measure.read_wrdata(Path(folder, "loop.dat"), ["ref", "fb", "vctrl"])
    # ngspice can abort a transient and still write what it has
    if time_axis[-1] < stop * (1 - 1e-6):
        raise SystemExit(f"loop: the record ends at {time_axis[-1]:.4g} s, before {stop:.4g} s")
    return time_axis, columns


def transient_cost(folder, name):
    """Seconds and time points of the transient analysis, from ngspice's own count."""
    figures = {}
    for line in Path(folder, name + ".log").read_text().splitlines():
        for key, label in (("seconds", "Transient analysis time"), ("points", "Transient timepoints")):
            if line.strip().startswith(label + " ="):
                figures[key] = float(line.split("=")[1])
    if len(figures) != 2:
        raise SystemExit(f"loop: no transient time in {folder}/{name}.log")
    return figures["seconds"], figures["points"]


# PRESETS FROM THE BLOCKS

def model_bench():
    """benches/model.py, loaded by path: the model's own folder holds a loop.py too."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure_presets(env, folder, log=print):
    """The search's band, its lock point and the model of the loop there, all at this corner.

    Only the search's trials at VMID, the chosen band at three VCTRL points near the
    predicted lock point and the regulator's part of the ring's gain at the lock point
    are simulated."""
    import oscillator
    import regulator_step
    bench = model_bench()
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    bench_env = {**env, "vdd": vdd, "folder": Path(folder)}
    target = N0 / REF_PERIOD

    vmid = oscillator.vmid(Path(folder, "vmid"), header, netlist, vdd)
    # The pump and the filter do not depend on the band, so they run in their own
    # ngspice processes beside the search.
    side = ThreadPoolExecutor(max_workers=2)
    charge_pump_run = side.submit(pump.measure, Path(folder, "pump"), header, netlist, vdd,
                                  vctrl_points=(), gain_errors=(),
                                  codes=pump.table_codes(PUMP_TABLE))
    filter_run = side.submit(bench.measure_filter, bench_env, Path(folder, "filter"), vmid)
    side.shutdown(wait=False)
    measure = bench.oscillator_runner(bench_env, folder)
    measured = {}

    def trial(code):
        # the seventh trial may revisit a band, which needs no second run
        if code not in measured:
            measured[code] = bench.search_round(measure, [(code, vmid)])[0]["frequency"]
        return measured[code]

    band, trials = presets.search(trial, N0)
    at_vmid = dict(trials)
    log(f"note: search trials at VMID {vmid:.4f} V: "
        + ", ".join(f"{code} {frequency / 1e9:.4f} GHz" for code, frequency in trials)
        + f"; band {band} kept")

    guess = presets.predicted_vctrl(vmid, at_vmid[band], target, SHARE_PER_VOLT)
    points = presets.bracket(measure, band, guess, target, LOCK_SPAN)
    curve_vctrl, _ = presets.lock_point(points, target)

    # The loop's own lock point, with the ring run at the loop's step and settled,
    # so that the run starts where it will settle.
    def measure_own(wanted):
        return measure(wanted, settle=LOCK_SETTLE,
                       fastest=1 / (oscillator.STEPS_PER_CYCLE * MAX_STEP))

    own = presets.bracket(measure_own, band, curve_vctrl, target, LOCK_SPAN)
    vctrl, vreg = presets.lock_point(own, target)
    if any("preset_current" not in point for point in own):
        raise presets.PresetError("the oscillator run gave no running-load preset")
    ordered = sorted(own, key=lambda point: point["vctrl"])
    preset_current = float(np.interp(vctrl, [point["vctrl"] for point in ordered],
                                     [point["preset_current"] for point in ordered]))
    log(f"note: lock point of band {band}: {curve_vctrl:.4f} V on the osc bench's curve, "
        f"{vctrl:.4f} V at the loop's {MAX_STEP * 1e12:g} ps step")

    # VREG's sag under the ring's current, which the curve holds only once settled
    regulator = regulator_step.measure(Path(folder, "regulator"), header, netlist, vdd, band,
                                       vctrl, vreg)
    log(f"note: regulator at the lock point: ring {regulator['vreg_gain'] / 1e9:.3f} GHz/V "
        f"on VREG, {regulator['current_slope'] * 1e6:.1f} uA/V on VCTRL; VREG peaks "
        f"{regulator['peak_resistance']:.1f} Ohm x the load step at "
        f"{regulator['peak_time'] * 1e9:.0f} ns, settles to {regulator['settled_resistance']:.2f} Ohm; "
        f"{regulator['seconds']:.0f} s; the ring follows VCTRL {regulator['control_lag'] * 1e9:.1f} ns late")

    charge_pump = charge_pump_run.result()
    r1, c1, c2 = filter_run.result()
    # The search's trial at VMID comes from another run, whose reading differs from the
    # bracket's by up to 0.1%. Near a bracket point that bent the curve: at ss_125C_1v71
    # a trial 6 mV from the centre point cut the model's gain at the lock point from 138
    # to 83 MHz/V. It extends the curve only from at least half a span away.
    curve = sorted([(point["vctrl"], point["frequency"]) for point in points]
                   + ([(vmid, at_vmid[band])] if all(abs(point["vctrl"] - vmid) >= LOCK_SPAN / 2
                                                     for point in points) else []))
    blocks = loop.Blocks(corner=env["SIGNOFF_CORNER"], ref_period=REF_PERIOD,
                         pump_currents=charge_pump["pump_currents"], pump_table=list(PUMP_TABLE),
                         reset_delay=charge_pump["reset_delay"], r1=r1, c1=c1, c2=c2, vmid=vmid,
                         curves={band: ([row[0] for row in curve], [row[1] for row in curve])},
                         vmid_frequency=loop.vmid_table(at_vmid), vmid_measured=sorted(at_vmid), vdd=vdd,
                         regulator={name: value for name, value in regulator.items()
                                    if name not in ("seconds", "control_lag")},
                         control_lag=regulator["control_lag"])
    blocks.save(Path(folder, "blocks.json"))
    return {"band": band, "code": blocks.code(band), "vctrl": vctrl, "zero": vctrl, "vreg": vreg,
            "vmid": vmid,
            "curve_vctrl": curve_vctrl, "preset_current": preset_current, "blocks": blocks,
            "regulator_minutes": regulator["seconds"] / 60}


def model_settling(blocks, band, phase_error=PHASE_ERROR):
    """Settling time of the model's phase step at N0, from the first compared REF edge."""
    cycles = int(LONGEST / REF_PERIOD)
    times, errors, _ = loop.phase_step(blocks, band, N0, phase_error, 0.0, cycles)
    return loop.settling(times, errors, loop.SETTLE_BAND)


# AGREEMENT WITH THE MODEL

def transistor_step(ref_edges, fb_edges):
    """16-cycle mean phase error less the MASH error, against time from the first compared REF edge."""
    edges, _, corrected = loop_measure.phase_errors(ref_edges, fb_edges, N0, REF_PERIOD)
    means = loop.running_mean(corrected)
    return edges[loop.MEAN_CYCLES - 1:] - ref_edges[0], means


def agreement(blocks, band, transistor, phase_error, vctrl_offset, mash_start):
    """Overshoot and settling of the model's step against the transistor run's, in percent."""
    times, errors = transistor
    # the model's record ends where the transistors' does, so that both keep the mean of
    # the modulator's error over the same cycles and judge the same tail
    cycles = int(round(times[-1] / REF_PERIOD)) + 1
    model_times, model_errors, _ = loop.phase_step(blocks, band, N0, phase_error, vctrl_offset,
                                                   cycles, mash_start=mash_start)
    measured = {"overshoot": loop.overshoot(times, errors),
                "settle": loop.settling(times, errors, loop.SETTLE_BAND)}
    modelled = {"overshoot": loop.overshoot(model_times, model_errors),
                "settle": loop.settling(model_times, model_errors, loop.SETTLE_BAND)}
    figures = {
        "overshoot_pct": measured["overshoot"], "model_overshoot_pct": modelled["overshoot"],
        "settle_us": measured["settle"] * 1e6, "model_settle_us": modelled["settle"] * 1e6,
        "overshoot_err_pct": relative_difference(modelled["overshoot"], measured["overshoot"]),
        "settle_err_pct": relative_difference(modelled["settle"], measured["settle"]),
    }
    return figures, (model_times, model_errors)


def comparison(time_axis, columns, vdd, stop, preset_vctrl, curve_vctrl, blocks, band):
    """Lock figures of a finished record and the model's step against it. Returns the
    figures, the transistor step and the model's, the steps None when not compared."""
    figures = loop_measure.judge(time_axis, columns["ref"], columns["fb"], columns["vctrl"],
                                 vdd, N0, REF_PERIOD, settle=stop - HOLD_TIME)
    ref_edges = loop_measure.rising_edges(time_axis, columns["ref"], vdd / 2)
    fb_edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)
    # REF was placed ahead of the first FB edge past the modulator's fill
    first = int(np.searchsorted(fb_edges, ref_edges[0]))
    phase_error = float(fb_edges[first] - ref_edges[0])
    figures["initial_phase_error_ps"] = phase_error * 1e12

    # settled VCTRL against the lock point that the oscillator's curve predicts
    figures["curve_vctrl_v"] = curve_vctrl
    figures["vctrl_agree_mv"] = (figures["vctrl_mean_v"] - curve_vctrl) * 1e3
    vctrl_offset = preset_vctrl - figures["vctrl_mean_v"]

    # divider ratios against the modulator, a check on the co-simulation
    judged = fb_edges[fb_edges >= stop - HOLD_TIME]
    mash_start = None
    try:
        ratios = loop_measure.divider_ratios(judged, N0, REF_PERIOD)
        expected = mash11(N0, fb_edges.size + 8)
        shift, figures["mash_errors"] = loop_measure.sequence_match(
            ratios, expected, max_shift=fb_edges.size - judged.size + 8,
            likely=fb_edges.size - judged.size)
        mash_start = shift - (fb_edges.size - judged.size) + first
    except loop_measure.OffFrequency as error:
        figures["note"] = f"{figures.get('note', '')} no modulator check: {error}".strip()

    # the model against the transistors, from the same phase error and VCTRL offset
    transistor, step = None, None
    if mash_start is not None and mash_start >= 0:
        try:
            transistor = transistor_step(ref_edges, fb_edges[first:])
            agreed, step = agreement(blocks, band, transistor, phase_error, vctrl_offset,
                                     mash_start)
            figures.update(agreed)
            figures["agree_vctrl_offset_mv"] = vctrl_offset * 1e3
        except (loop.NotSettled, loop_measure.RecordError, loop_measure.OffFrequency,
                ValueError, RuntimeError) as error:
            figures["note"] = f"{figures.get('note', '')} no model comparison: {error}".strip()
    return figures, transistor, step


def recompare(folder):
    """The comparison again from a finished run's folder, with the model as it is now.

    Reads blocks.json, loop.dat and the presets that the run printed in command.log."""
    folder = Path(folder)
    try:
        printed = dict(line.split(" = ", 1) for line in Path(folder, "command.log").read_text().splitlines()
                       if " = " in line and not line.startswith("note"))
        band, preset_vctrl = int(printed["preset_band"]), float(printed["preset_vctrl_v"])
        curve_vctrl, stop = float(printed["curve_vctrl_v"]), float(printed["stop_us"]) * 1e-6
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"loop: {folder}/command.log: {error}") from error
    try:
        blocks = loop.Blocks.load(Path(folder, "blocks.json"))
    except loop.BlocksError as error:
        raise SystemExit(f"loop: {error}") from error
    try:
        time_axis, columns = read_record(folder, stop)
    except loop_measure.RecordError as error:
        raise SystemExit(f"loop: {error}") from error
    figures, _, _ = comparison(time_axis, columns, blocks.vdd, stop, preset_vctrl, curve_vctrl,
                               blocks, band)
    return figures


def relative_difference(model, transistor):
    if transistor == 0:
        raise loop_measure.RecordError("the transistor figure is zero, so no relative difference")
    return abs(model - transistor) / abs(transistor) * 100


# TWO RUNS IN PLACE OF THE WHOLE LOOP
# The whole loop on transistors takes 36 to 39 minutes a corner in CI (doc/loop_timing.md),
# past the specification's 30, so two runs stand in its place: the settling run, with a
# behavioural oscillator and dividers fitted to this corner's measurements
# (benches/settling.py), and ten reference cycles of the whole loop on transistors, started
# at its lock point with FB late, which must count right and correct the right way.

CHECK_CYCLES = 10
# the ring's bias and VREG settle in 40 ns, before the first compared edge
RING_SETTLE = 40e-9
CHECK_SETTLE = max(RING_SETTLE, MASH_FILL)
CHECK_PRERUN = 100e-9
INVERTER_DELAY = 60e-12       # the REF receiver's two kit inverters


def rename_record(folder, name):
    Path(folder, "loop.dat").replace(Path(folder, name + ".dat"))


def reference_timing(folder, vdd, after=0.0):
    """REF's delay and the detector's enable for a pre-run's FB edges: REF PHASE_ERROR
    ahead of the first FB edge past after, the detector on from the edge before it."""
    time_axis, columns = read_record(folder, 2e-9)
    edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)
    # the first FB edge comes before the detector is on and is never compared
    index = max(1, int(np.searchsorted(edges, after, side="right")))
    if index >= edges.size:
        raise SystemExit(f"loop: no FB edge after {after * 1e9:g} ns with one before it in the pre-run")
    return edges[index] - PHASE_ERROR - INVERTER_DELAY, (edges[index - 1] + edges[index]) / 2


def ring_trim(folder, vdd, blocks, band, vctrl, after=RING_SETTLE):
    """VCTRL step that puts the ring of a pre-run on N0 x 100 MHz. The pre-run holds the
    detector off, so its FB edges past after run at the ring's own frequency at vctrl,
    and the band's measured curve turns the frequency error into VCTRL."""
    time_axis, columns = read_record(folder, 2e-9)
    edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < 4:
        raise SystemExit(f"loop: {edges.size} FB edges after {after * 1e9:g} ns in the pre-run, "
                         "the ring's frequency needs four")
    try:
        ratios = loop_measure.divider_ratios(edges, N0, REF_PERIOD)
    except loop_measure.OffFrequency as error:
        raise SystemExit(f"loop: pre-run: {error}") from error
    frequency = ratios.sum() / (edges[-1] - edges[0])
    gain = blocks.gain(band, vctrl)
    if not gain > 0:
        raise SystemExit(f"loop: band {band} does not rise with VCTRL at {vctrl:.4f} V")
    return (N0 / REF_PERIOD - frequency) / gain


def check_run(env, folder, preset, blocks, band):
    """Ten reference cycles of the whole loop on transistors from the loop's own lock point.

    The preset is the ring alone's lock point, and the whole loop's ring runs some mV
    away from it (vctrl_agree). A first pre-run measures that and the second starts on
    frequency, so that the check's phase gain comes from the pump's correction and not
    from where the check falls in the modulator's pattern."""
    vdd = float(env["SIGNOFF_VDD"])
    target = N0 / REF_PERIOD
    ngspice(folder, "check_trim", deck(env, preset, CHECK_PRERUN, 2e-9, CHECK_PRERUN))
    trim = ring_trim(folder, vdd, blocks, band, preset["vctrl"])
    preset = {**preset, "vctrl": preset["vctrl"] + trim, "zero": preset["zero"] + trim}
    ngspice(folder, "check_prerun", deck(env, preset, CHECK_PRERUN, 2e-9, CHECK_PRERUN))
    ref_delay, pfd_on = reference_timing(folder, vdd, CHECK_SETTLE)
    stop = float(f"{ref_delay + (CHECK_CYCLES + 0.5) * REF_PERIOD:.4e}")
    seconds = ngspice(folder, "check", deck(env, preset, stop, ref_delay, pfd_on))
    time_axis, columns = read_record(folder, stop)
    rename_record(folder, "check")
    try:
        figures = loop_measure.check_figures(
            time_axis, columns["ref"], columns["fb"], columns["vctrl"], vdd, N0, REF_PERIOD,
            ref_delay + INVERTER_DELAY, CHECK_CYCLES, mash11(N0, 400), target)
        check_lock_point(figures, blocks, band, preset["vctrl"])
    except (loop_measure.RecordError, loop.CycleSlip) as error:
        raise SystemExit(f"loop: check run: {error}") from error
    figures["trim_mv"] = trim * 1e3
    figures["seconds"] = seconds
    return figures


def check_lock_point(figures, blocks, band, start_vctrl):
    """Replaces the check figures' errors and MASH entry by the ring's lock point and the
    fit's misfit; a model follows only a run that counts as the modulator asks."""
    raw_errors, shift = figures.pop("raw_errors", None), figures.pop("mash_shift", None)
    if raw_errors is not None and figures["count_diff"] == 0 and figures["mash_errors"] == 0:
        figures["lock_vctrl_v"], rms = ring_lock_point(blocks, band, start_vctrl, raw_errors, shift)
        figures["fit_rms_ps"] = rms * 1e12
    else:
        figures["note"] = (f"{figures.get('note', '')} no lock point: the check run does not "
                           "count as the modulator asks").strip()
    return figures


def ring_lock_point(blocks, band, start_vctrl, raw_errors, shift, span=0.1):
    """VCTRL at which the check run's ring gives the target, through the model.

    The model is run from the check run's first phase error and MASH entry, from
    start_vctrl + x, and x is chosen so that its FB edges follow the check run's. A ring that
    needs delta more VCTRL than the curve for the same frequency behaves as the model started
    delta lower, so the ring's lock point is the model's less x."""
    from scipy.optimize import minimize_scalar
    raw = np.asarray(raw_errors, dtype=float)
    if raw.size < 4 or not np.all(np.isfinite(raw)):
        raise loop_measure.RecordError(f"{raw.size} check errors, the fit needs four finite ones")
    ratios = np.array(mash11(N0, shift + raw.size + 1)[shift:shift + raw.size], dtype=float)

    def misfit(offset):
        record = loop.run(blocks, band, ratios, start_vctrl + offset, raw[0])
        return float(np.sum((record.errors - raw) ** 2))

    fit = minimize_scalar(misfit, bounds=(-span, span), method="bounded",
                          options={"xatol": 1e-5})
    if not fit.success or abs(abs(fit.x) - span) < 1e-3:
        raise loop_measure.RecordError(f"no model start within {span * 1e3:g} mV follows the check run")
    rms = math.sqrt(fit.fun / raw.size)
    return loop.lock_vctrl(blocks, band, N0 / REF_PERIOD) - fit.x, rms


def check_passes(check):
    """The check run counts right, follows the modulator, and acts against its phase error."""
    return (check["count_diff"] == 0 and check["mash_errors"] == 0
            and check.get("correction_mv", 0) > 0 and check.get("phase_gain_ps", 0) > 0)


def settling_run(env, folder, blocks, band, stop):
    """The settling run from the model's lock point; its record stays as loop.dat."""
    vdd = float(env["SIGNOFF_VDD"])
    vctrl = loop.lock_vctrl(blocks, band, N0 / REF_PERIOD)
    try:
        ngspice(folder, "settling_prerun", settling.deck(env, blocks, band, vctrl, PRE_RUN, 2e-9,
                                                         PRE_RUN))
        ref_delay, pfd_on = reference_timing(folder, vdd, MASH_FILL)
        seconds = ngspice(folder, "settling", settling.deck(env, blocks, band, vctrl, stop,
                                                            ref_delay, pfd_on))
    except settling.SettlingError as error:
        raise SystemExit(f"loop: settling run: {error}") from error
    time_axis, columns = read_record(folder, stop)
    return vctrl, seconds, time_axis, columns


def two_runs(env, folder, preset, stop):
    """Figures of the settling run and the check run, and the lock decision of both."""
    vdd = float(env["SIGNOFF_VDD"])
    blocks, band = preset["blocks"], preset["band"]
    check = check_run(env, folder, preset, blocks, band)
    vctrl, seconds, time_axis, columns = settling_run(env, folder, blocks, band, stop)
    # the lock decision first, where the summary line of signoff sim shows it
    figures = {"locked": 0, "preset_band": band, "preset_vctrl_v": vctrl,
               "check_preset_vctrl_v": preset["vctrl"], "preset_vreg_v": preset["vreg"],
               "stop_us": stop * 1e6}
    judged, transistor, step = comparison(time_axis, columns, vdd, stop, vctrl,
                                          preset["curve_vctrl"], blocks, band)
    # the settling run's oscillator is the curve itself, so its VCTRL says nothing of the ring
    judged.pop("vctrl_agree_mv")
    notes = ["figures without check_ come from the settling run (behavioural oscillator and "
             "dividers, the rest on transistors); check_ figures and vctrl_agree_mv from ten "
             "reference cycles of the whole loop on transistors"]
    notes += [text for text in (judged.pop("note", None), check.pop("note", None)) if text]
    settled = judged.pop("locked")
    figures.update(judged)
    figures["settling_locked"] = settled
    figures.update({f"check_{name}": value for name, value in check.items() if name != "seconds"})
    if "lock_vctrl_v" in check:
        figures["vctrl_agree_mv"] = (check["lock_vctrl_v"] - preset["curve_vctrl"]) * 1e3
    figures["locked"] = int(bool(settled) and check_passes(check))
    figures["s_per_us"] = seconds / (stop * 1e6)
    figures["check_minutes"] = check["seconds"] / 60
    figures["note"] = "; ".join(notes)
    return figures, time_axis, columns, transistor, step


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", action="store_true", help="a 100 ns run for the time per step")
    parser.add_argument("--whole", action="store_true",
                        default=os.environ.get("SINQUAD_LOOP_WHOLE") == "1",
                        help="the whole loop on transistors until settled, in place of the two "
                             "runs (also SINQUAD_LOOP_WHOLE=1, as make loop-whole sets)")
    parser.add_argument("--recompare", metavar="FOLDER",
                        help="only compare the model with the record of a finished run in FOLDER")
    args = parser.parse_args(argv)
    if args.recompare:
        print(loop_measure.format_figures(recompare(args.recompare)))
        return 0
    started = time.monotonic()
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    try:
        cosim.stage(folder)
    except cosim.CosimError as error:
        raise SystemExit(f"loop: {error}") from error

    try:
        preset = measure_presets(env, folder)
        settle = model_settling(preset["blocks"], preset["band"])
    except (RuntimeError, ValueError, OSError) as error:
        raise SystemExit(f"loop: presets: {error}") from error
    # rounded as the deck writes it, so that the record's end can be checked
    stop = float(f"{min(settle + HOLD_TIME, LONGEST):.4e}")
    measured_minutes = (time.monotonic() - started) / 60

    if args.whole or args.timing:
        return whole_run(env, folder, preset, settle, stop, measured_minutes, started, args.timing)

    figures, time_axis, columns, transistor, step = two_runs(env, folder, preset, stop)
    # the model's settling time that set the stop, from the first MASH entry; the one
    # compared with the settling run is model_settle_us
    figures["stop_settle_us"] = settle * 1e6
    figures["presets_minutes"] = measured_minutes
    figures["regulator_minutes"] = preset["regulator_minutes"]
    figures["bench_minutes"] = (time.monotonic() - started) / 60
    print(loop_measure.format_figures(figures))
    title = "settling run: behavioural oscillator and dividers"
    plot(time_axis, columns, vdd, Path(folder, "lock.png"), title)
    if step is not None:
        plot_step(transistor, step, env["SIGNOFF_CORNER"], Path(folder, "step.png"), "settling run")
    return 0


def whole_run(env, folder, preset, settle, stop, measured_minutes, started, timing):
    """The whole loop on transistors from its own lock point until settled."""
    vdd = float(env["SIGNOFF_VDD"])
    # start REF about 1 ns ahead of the first FB edge past the modulator's fill
    ngspice(folder, "prerun", deck(env, preset, PRE_RUN, 2e-9, PRE_RUN))
    ref_delay, pfd_on = reference_timing(folder, vdd, MASH_FILL)

    if timing:
        wall = ngspice(folder, "timing", deck(env, preset, 100e-9, ref_delay, pfd_on))
        seconds, points = transient_cost(folder, "timing")
        print(f"timing_s_per_step = {seconds / points:.4g}")
        print(f"timing_points_per_ns = {points / 100:.4g}")
        print(f"timing_setup_s = {wall - seconds:.4g}")
        print(f"timing_predicted_min = {(wall - seconds + seconds * stop / 100e-9) / 60:.4g}")
        return 0

    seconds = ngspice(folder, "loop", deck(env, preset, stop, ref_delay, pfd_on))
    time_axis, columns = read_record(folder, stop)
    figures = {"preset_band": preset["band"], "preset_vctrl_v": preset["vctrl"],
               "preset_vreg_v": preset["vreg"], "stop_settle_us": settle * 1e6,
               "stop_us": stop * 1e6}
    judged, transistor, step = comparison(time_axis, columns, vdd, stop, preset["vctrl"],
                                          preset["curve_vctrl"], preset["blocks"], preset["band"])
    figures.update(judged)
    figures["s_per_us"] = seconds / (stop * 1e6)
    figures["presets_minutes"] = measured_minutes
    figures["regulator_minutes"] = preset["regulator_minutes"]
    figures["bench_minutes"] = (time.monotonic() - started) / 60
    print(loop_measure.format_figures(figures))
    plot(time_axis, columns, vdd, Path(folder, "lock.png"), "whole loop on transistors")
    if step is not None:
        plot_step(transistor, step, env["SIGNOFF_CORNER"], Path(folder, "step.png"), "transistors")
    return 0


def plot_step(transistor, model, corner, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3), dpi=80)
    axes.plot(transistor[0] * 1e6, transistor[1] * 1e12, lw=1, label=label)
    axes.plot(model[0] * 1e6, model[1] * 1e12, lw=1, ls="--", label="model")
    axes.axhline(0, color="0.6", lw=0.5)
    axes.set_xlabel("us from the first compared REF edge")
    axes.set_ylabel("16-cycle mean phase error, ps")
    axes.set_title(f"phase step, {corner}, N0 = {N0}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot(time_axis, columns, vdd, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the first FB edge comes before the detector is on and is never compared
    ref_edges = loop_measure.rising_edges(time_axis, columns["ref"], vdd / 2)
    fb_edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)[1:]
    try:
        fb_edges = fb_edges[loop_measure.on_frequency_from(fb_edges, N0, REF_PERIOD):]
        edges, raw, corrected = loop_measure.phase_errors(ref_edges, fb_edges, N0, REF_PERIOD)
    except loop_measure.OffFrequency:
        edges, raw, corrected = fb_edges, np.full(fb_edges.size, np.nan), None
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=80)
    grid, mean = loop_measure.running_mean(time_axis, columns["vctrl"], 16 * REF_PERIOD, REF_PERIOD / 50)
    top.plot(time_axis * 1e6, columns["vctrl"], lw=0.3, color="0.6", label="VCTRL")
    top.plot(grid * 1e6, mean, lw=1, label="16-cycle mean")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.set_title(title, fontsize=9)
    bottom.plot(edges * 1e6, raw * 1e9, ".", ms=1, color="0.6", label="FB - REF")
    if corrected is not None:
        bottom.plot(edges * 1e6, corrected * 1e9, lw=0.8, label="less MASH error")
    bottom.set_ylabel("ns")
    bottom.set_xlabel("us")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())

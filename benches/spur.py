"""Reference spur: detector, pump and filter in lock with the divider's MASH edges, and the oscillator's gain."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import loop_measure  # noqa: E402
import model  # noqa: E402
import oscillator  # noqa: E402
import pump  # noqa: E402
import regulator_step  # noqa: E402
from mash import settled  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

N0 = 9.37
REF_PERIOD = 10e-9
TARGET = N0 / REF_PERIOD
COARSE_BANDS = (0, 16, 32, 48, 63)   # brackets the target anywhere in the bank
COARSE_SLOWEST = 0.3e9           # Hz, sets the coarse runs' stop time; band 63 runs near 0.4 GHz at VMID at ss_125C_1v71, -40 C
KVCO_STEP = 0.05                 # V either side of the lock point
REF_START = 5e-9
SETTLE_CYCLES = 6                # R1 C2 is about 3.5 reference cycles
RECORD_CYCLES = 24
HARMONICS = 10
SAMPLES_PER_CYCLE = 400
EDGE_TOLERANCE = 20e-12
TABLE_ROUNDS = 4
PUMP_TABLE = RESET_TABLE             # the logic's table from reset


class SpurError(RuntimeError):
    pass


def pdk_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                "sky130_fd_sc_hd.spice")


# SPECTRUM

def harmonics(time_axis, value, start, frequency, cycles, count=HARMONICS):
    """Peak amplitudes of the first count harmonics of value over exactly cycles periods from
    start, after a straight line is taken out."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 1 or time_axis.shape != value.shape or time_axis.size < 2:
        raise SpurError("harmonics need matching time and value arrays and a whole cycle")
    stop = start + cycles / frequency
    if time_axis[0] > start or time_axis[-1] < stop * (1 - 1e-12):
        raise SpurError(f"record {time_axis[0]:.4g} to {time_axis[-1]:.4g} s does not hold "
                        f"{cycles} cycles from {start:.4g} s")
    samples = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(samples) / (SAMPLES_PER_CYCLE * frequency)
    sampled = np.interp(grid, time_axis, value)
    sampled = sampled - np.polyval(np.polyfit(grid - start, sampled, 1), grid - start)
    phase = 2j * np.pi * frequency * (grid - start)
    return np.array([2 * abs(np.mean(sampled * np.exp(-phase * order)))
                     for order in range(1, count + 1)])


def ripple(time_axis, vctrl, start, cycles=RECORD_CYCLES, frequency=1 / REF_PERIOD):
    """VCTRL ripple at the reference frequency and the sum of its harmonics (V, peak)."""
    if cycles < 20:
        raise SpurError(f"{cycles} reference cycles, at least 20 needed")
    amplitudes = harmonics(time_axis, vctrl, start, frequency, cycles)
    return {"ripple_fundamental": float(amplitudes[0]), "ripple_sum": float(amplitudes.sum()),
            "ripple_harmonics": amplitudes.tolist()}


def spur_dbc(kvco, amplitude, f_ref=1 / REF_PERIOD):
    """First sideband of narrowband FM by a tone of amplitude (V) at f_ref, through kvco (Hz/V)."""
    if kvco <= 0 or amplitude <= 0:
        raise SpurError(f"no spur from K_vco {kvco:.4g} Hz/V and ripple {amplitude:.4g} V")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


# OSCILLATOR GAIN

def nearest_band(results, target=TARGET):
    """The measured band whose frequency is nearest target."""
    if not results:
        raise SpurError("no band measured")
    best = min(results, key=lambda result: abs(result["frequency"] - target))
    return best["band"], best["frequency"]


def band_estimate(results, target=TARGET):
    """Band code for target, log-linear between the measured bands around it. The frequency
    falls as the code rises."""
    points = sorted((result["band"], result["frequency"]) for result in results)
    for (low_band, low_frequency), (high_band, high_frequency) in zip(points, points[1:]):
        if high_frequency <= target <= low_frequency:
            share = math.log(low_frequency / target) / math.log(low_frequency / high_frequency)
            return round(low_band + share * (high_band - low_band))
    return points[0][0] if target > points[0][1] else points[-1][0]


def lock_gain(results, target=TARGET):
    """VCTRL where the band reaches target and the gain (Hz/V), from two points around it."""
    if len(results) != 2:
        raise SpurError("the gain needs exactly two points")
    (v_low, f_low), (v_high, f_high) = sorted((r["vctrl"], r["frequency"]) for r in results)
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise SpurError(f"frequency does not rise with VCTRL ({f_low:.5g} to {f_high:.5g} Hz)")
    return v_low + (target - f_low) / kvco, kvco


def oscillator_gain(folder, header, netlist, vdd, temp):
    """Band nearest TARGET at VMID, its lock point, and K_vco from two points 2 KVCO_STEP apart
    around that point."""
    folder = Path(folder)
    vmid = oscillator.vmid(folder / "vmid", header, netlist, vdd, temp)
    coarse = oscillator.measure([(band, vmid) for band in COARSE_BANDS], folder / "coarse",
                                header, netlist, vdd, temp, slowest=COARSE_SLOWEST)
    guess = band_estimate(coarse, TARGET)
    bands = sorted({min(63, max(0, guess + step)) for step in (-1, 0, 1)})
    points = [(band, vmid) for band in bands] + [(guess, vmid + 2 * KVCO_STEP)]
    fine = oscillator.measure(points, folder / "fine", header, netlist, vdd, temp)
    at_vmid = fine[:-1] + coarse

    # Frequency falls monotonically with the code, so the nearest band is final
    # once both its neighbours are measured.
    for attempt in range(4):
        band, frequency = nearest_band(at_vmid, TARGET)
        measured = {result["band"] for result in at_vmid}
        if all(code in measured for code in (band - 1, band + 1) if 0 <= code <= 63):
            break
        if attempt == 3:
            raise SpurError("no band settles as the nearest to the target")
        estimate = band_estimate(at_vmid, TARGET)
        wanted = {band - 1, band + 1, estimate - 1, estimate, estimate + 1}
        missing = sorted(code for code in wanted if 0 <= code <= 63 and code not in measured)
        at_vmid += oscillator.measure([(code, vmid) for code in missing],
                                      folder / f"neighbours_{attempt}", header, netlist, vdd, temp)

    # The guessed band's slope sets where the chosen band's pair is placed.
    slope_pair = [result for result in fine if result["band"] == guess]
    lock, _ = lock_gain(slope_pair[-2:], TARGET - frequency + slope_pair[0]["frequency"])
    for attempt in range(2):
        vctrl = min(max(lock, 0.3 + KVCO_STEP), vdd - 0.3 - KVCO_STEP)
        points = [(band, vctrl - KVCO_STEP), (band, vctrl + KVCO_STEP)]
        pair = oscillator.measure(points, folder / f"gain_{attempt}", header, netlist, vdd, temp)
        lock, kvco = lock_gain(pair, TARGET)
        if abs(lock - vctrl) <= KVCO_STEP:
            break
    if not 0.3 < lock < vdd - 0.3:
        raise SpurError(f"band {band} locks at VCTRL {lock:.3f} V, outside the control range")
    return {"band": band, "vmid": vmid, "vmid_frequency": frequency, "vctrl_lock": lock,
            "kvco": kvco, "vreg": pair[0]["vreg"],
            "at_vmid": {result["band"]: result["frequency"] for result in at_vmid}}


# DIVIDER PATTERN

def words(count):
    """Divider words from the MASH, one a FB period."""
    return [ratio - 8 for ratio in settled(N0, count)]


def phase_errors(count, osc_period=REF_PERIOD / N0, ref_period=REF_PERIOD):
    """FB minus REF at each of count compared edges of a loop locked at N0 with no mean error,
    each FB period N[k] oscillator periods."""
    ratios = np.array([8 + word for word in words(count)], dtype=float)
    fb = np.concatenate(([0.0], np.cumsum(ratios[:-1]))) * osc_period
    errors = fb - ref_period * np.arange(count)
    return errors - errors.mean()


def edge_list(times, vdd, high, rise=100e-12):
    """PWL pairs of a clock rising at each time (its middle) and falling high seconds later."""
    points = ["0 0"]
    for edge in times:
        points.append(f"{edge - rise / 2:.6e} 0")
        points.append(f"{edge + rise / 2:.6e} {vdd}")
        points.append(f"{edge + high - rise / 2:.6e} {vdd}")
        points.append(f"{edge + high + rise / 2:.6e} 0")
    return "\n+ ".join(points)


# DECK

def deck(header, netlist, vdd, temp, vctrl, errors, stop, code):
    temperature = "" if temp is None else f".temp {temp}\n"
    ref_edges = REF_START + REF_PERIOD * np.arange(errors.size)
    fb = edge_list(ref_edges + errors, vdd, 4 * REF_PERIOD / N0)
    return f"""* sq_pfd, sq_cp and sq_lf in lock at N0 = {N0}
.include {header}
{temperature}.include {netlist}
.include {pdk_cells()}

* SUPPLY AND ENABLES
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vpfd pfd_src 0 {vdd}
Xpfd_en pfd_src 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
Vhold hold_src 0 0
Xhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* PUMP CODE OF THE BAND IN USE
{pump.code_pins(code, vdd)}

* BIAS, WITH THE REGULATOR AND A RING STAND-IN ON ITS OTHER OUTPUTS
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rring vreg 0 1.7k
Cring vreg 0 200f
Xpvco ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

* REFERENCE, 100 ps edges through a pad receiver's inverter pair
Vref ref_src 0 PULSE(0 {vdd} {REF_START - 50e-12:.6e} 100p 100p 4.9n 10n)
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* FEEDBACK EDGES OF THE LOCKED DIVIDER, through the same inverter pair
Vfb fb_src 0 PWL({fb})
Rfb fb_src fb_pad 50
Xfb1 fb_pad 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4

* DETECTOR, PUMP AND FILTER
Xpd vdd 0 ref fb pfd_en up upb dn dnb sq_pfd
Xcp vdd 0 up upb dn dnb ib_cp hold vmid vctrl pc1 pc0 sq_cp
Xlf vctrl 0 sq_lf

* WIRES BETWEEN BLOCKS
cw_ref_150um ref 0 15f
cw_fb_200um fb 0 20f
cw_vctrl_100um vctrl 0 10f
cw_vmid_150um vmid 0 15f
cw_ib_cp_150um ib_cp 0 15f
cw_up_30um up 0 3f
cw_upb_30um upb 0 3f
cw_dn_30um dn 0 3f
cw_dnb_30um dnb 0 3f

.ic v(vctrl)={vctrl:.5f} v(xlf.zero)={vctrl:.5f}

.control
set num_threads=1
set numdgt=12
option method=trap
tran 10p {stop:.6e} 0 20p
wrdata spur.dat v(vctrl) v(ref) v(fb)
quit
.endc
.end
"""


# LOCKED RUN

def locked_run(folder, header, netlist, vdd, temp, vctrl, band):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = SETTLE_CYCLES + RECORD_CYCLES + 1
    errors = phase_errors(cycles)
    stop = REF_START + cycles * REF_PERIOD
    path = folder / "spur.spice"
    path.write_text(deck(header, netlist, vdd, temp, vctrl, errors, stop,
                         pump_code(band, PUMP_TABLE)))
    (folder / "spur.dat").unlink(missing_ok=True)

    started = time.monotonic()
    with open(folder / "spur.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "spur.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpurError(f"ngspice exited {result.returncode}, see {folder}/spur.log")
    oscillator.check_log(text, temp)

    time_axis, data = loop_measure.read_wrdata(folder / "spur.dat", ["vctrl", "ref", "fb"])
    if time_axis[-1] < stop * (1 - 1e-6):
        raise SpurError(f"the record ends at {time_axis[-1]:.4g} s, before {stop:.4g} s")
    ref_edges = loop_measure.rising_edges(time_axis, data["ref"], vdd / 2)
    fb_edges = loop_measure.rising_edges(time_axis, data["fb"], vdd / 2)
    figures = judge(time_axis, data["vctrl"], ref_edges, fb_edges, errors)
    figures["seconds"] = seconds
    return figures


def judge(time_axis, vctrl, ref_edges, fb_edges, errors):
    """Pair REF with FB, check the pattern at the PFD's pins, and measure the ripple."""
    count = SETTLE_CYCLES + RECORD_CYCLES
    if ref_edges.size < count or fb_edges.size < count:
        raise SpurError(f"{ref_edges.size} REF and {fb_edges.size} FB edges, {count} needed")
    size = min(ref_edges.size, fb_edges.size, errors.size)
    measured = fb_edges[:size] - ref_edges[:size]
    departure = measured - errors[:size]
    if np.max(np.abs(departure - departure.mean())) > EDGE_TOLERANCE:
        raise SpurError(f"FB left the MASH pattern by {np.max(np.abs(departure)) * 1e12:.1f} ps")

    start = ref_edges[SETTLE_CYCLES] - REF_PERIOD / 2
    figures = ripple(time_axis, vctrl, start)
    window = (time_axis >= start) & (time_axis <= start + RECORD_CYCLES * REF_PERIOD)
    slope = np.polyfit(time_axis[window], vctrl[window], 1)[0]
    recorded = measured[SETTLE_CYCLES:SETTLE_CYCLES + RECORD_CYCLES]
    figures.update({
        "mean_phase_error": float(np.mean(recorded)),
        "rms_phase_error": float(np.sqrt(np.mean(recorded ** 2))),
        "vctrl_mean": float(np.mean(vctrl[window])),
        "vctrl_drift": float(slope),
    })
    return figures


# BANDS IN USE

def in_use(table, low=model.LOW_TARGET, high=model.HIGH_TARGET):
    """Bands the search keeps for targets 1 MHz apart from low to high: the VMID frequency
    nearest each."""
    targets = np.arange(low, high + 0.5e6, 1e6)
    return sorted({model.nearest(table, target) for target in targets})


def table_plan(at_vmid):
    """Bands still to be measured at VMID so that every code from one beyond the first band
    in use to one beyond the last is measured. Frequency falls as the code rises, so the
    nearest band is then the one the search keeps."""
    used = in_use(loop.vmid_table(at_vmid))
    wanted = range(max(0, used[0] - 1), min(loop.BANDS - 1, used[-1] + 1) + 1)
    return [band for band in wanted if band not in at_vmid]


def measure_table(measure_vmid, at_vmid, rounds=TABLE_ROUNDS):
    """VMID frequencies, the bands around those in use added in rounds."""
    at_vmid = dict(at_vmid)
    for _ in range(rounds):
        missing = table_plan(at_vmid)
        if not missing:
            return at_vmid
        at_vmid.update(measure_vmid(missing))
    raise SpurError(f"the bands in use are not all measured after {rounds} rounds")


def curves_from(results, bands, at_vmid, vmid):
    """(VCTRL, frequency) lists of each band, the curve runs' points with its VMID point."""
    curves = {}
    for band in bands:
        rows = [(result["vctrl"], result["frequency"]) for result in results
                if result["band"] == band and result["vctrl"] != vmid]
        if not rows or band not in at_vmid:
            raise SpurError(f"band {band} has no curve measured")
        rows = sorted(rows + [(vmid, at_vmid[band])])
        curves[band] = ([row[0] for row in rows], [row[1] for row in rows])
    return curves


# LOOP MARGINS

def loop_blocks(charge_pump, lowpass, vmid, at_vmid, curves, lag, vdd, label):
    """The loop's blocks as the model bench records them, from this run's measurements."""
    try:
        r1, c1, c2 = lowpass
        return loop.Blocks(corner=label, ref_period=REF_PERIOD,
                           pump_currents=charge_pump["pump_currents"], pump_table=list(PUMP_TABLE),
                           reset_delay=charge_pump["reset_delay"],
                           r1=r1, c1=c1, c2=c2, vmid=vmid, curves=curves,
                           vmid_frequency=loop.vmid_table(at_vmid),
                           vmid_measured=sorted(at_vmid), vdd=vdd, control_lag=lag)
    except (KeyError, TypeError, ValueError) as error:
        raise SpurError(f"loop blocks: {error!r}") from error


def band_margins(blocks, low=model.LOW_TARGET, high=model.HIGH_TARGET):
    """Crossover (Hz) and phase margin (deg) of every band in use, as the model bench forms
    them. A band that does not tune up, or a loop gain that does not fall, fails here."""
    try:
        rows, notes = loop.band_margins(blocks, low, high)
    except ValueError as error:
        raise SpurError(str(error)) from error
    if not rows:
        raise SpurError("no band in use has a point inside the control range")
    return rows, notes


def worst(rows):
    """The least and greatest crossover and the least phase margin, each with its row."""
    try:
        return loop.worst_margins(rows)
    except ValueError as error:
        raise SpurError(str(error)) from error


def ran_at(log, temp):
    try:
        oscillator.check_log(Path(log).read_text(errors="replace"), temp)
    except OSError as error:
        raise SpurError(f"{log}: {error.strerror}") from error


def loop_margins(folder, header, netlist, vdd, temp, gain, label):
    """Pump, filter, ring lag and the curves of the bands in use at this temperature,
    then the crossover and margin of each band in use."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vmid = gain["vmid"]

    # PUMP, FILTER AND RING LAG
    charge_pump = pump.measure(folder / "pump", header, netlist, vdd, vctrl_points=(),
                               gain_errors=(), codes=pump.table_codes(PUMP_TABLE))
    ran_at(folder / "pump" / "pump.log", temp)
    lowpass = model.measure_filter({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist},
                                   folder / "filter", vmid)
    ran_at(folder / "filter" / "filter.log", temp)
    ring = regulator_step.ring(folder / "ring", header, netlist, vdd, gain["band"],
                               gain["vctrl_lock"], gain["vreg"])
    ran_at(folder / "ring" / "ring.log", temp)

    # BANDS IN USE AT VMID
    runs = []

    def measure(points, slowest):
        runs.append(len(points))
        path = folder / f"osc_{len(runs) - 1}"
        # a band below its window is measured once more with the model bench's
        # slowest windows
        try:
            return oscillator.measure(points, path, header, netlist, vdd, temp, slowest=slowest)
        except oscillator.MeasureError:
            return oscillator.measure(points, path, header, netlist, vdd, temp,
                                      slowest=model.SEARCH_SLOWEST)

    def measure_vmid(bands):
        results = measure([(band, vmid) for band in bands], oscillator.SLOWEST)
        return {result["band"]: result["frequency"] for result in results}

    at_vmid = measure_table(measure_vmid, gain["at_vmid"])

    # CURVES
    curve_bands, points = model.curve_plan(loop.vmid_table(at_vmid), at_vmid, vmid)
    results = measure(points, model.CURVE_SLOWEST)
    curves = curves_from(results, curve_bands, at_vmid, vmid)

    blocks = loop_blocks(charge_pump, lowpass, vmid, at_vmid, curves, ring["control_lag"], vdd,
                         label)
    blocks.save(folder / "blocks.json")
    rows, notes = band_margins(blocks)
    return blocks, rows, notes


# BENCH

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"spur: {', '.join(missing)} not set")
    temp = os.environ.get("SIGNOFF_TEMP")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(temp) if temp else None)


FAILURES = (SpurError, oscillator.MeasureError, loop_measure.RecordError, pump.PumpError,
            model.BenchError, regulator_step.StepError)


point_pct = loop.point_pct
where = loop.where


def main():
    folder, header, netlist, vdd, temp = environment()
    label = os.environ.get("SIGNOFF_CORNER", "unnamed") + ("" if temp is None else f" at {temp:g} C")
    started = time.monotonic()
    try:
        gain = oscillator_gain(folder / "oscillator", header, netlist, vdd, temp)
        figures = locked_run(folder / "lock", header, netlist, vdd, temp, gain["vctrl_lock"],
                             gain["band"])
        spur = spur_dbc(gain["kvco"], figures["ripple_fundamental"])
    except FAILURES as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    # A failed margin stage leaves its own figures out with a note, so that their rows
    # fail and ref_spur is still judged.
    loop_started = time.monotonic()
    try:
        blocks, rows, notes = loop_margins(folder / "loop", header, netlist, vdd, temp, gain, label)
        extremes = worst(rows)
    except FAILURES as error:
        blocks, notes = None, [f"no loop margins: {error}"]
    loop_minutes = (time.monotonic() - loop_started) / 60
    minutes = (time.monotonic() - started) / 60

    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ripple_mv = {figures['ripple_sum'] * 1e3:.4f}")
    print(f"ripple_100mhz_mv = {figures['ripple_fundamental'] * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {gain['kvco'] / 1e6:.2f}")
    print(f"band = {gain['band']}")
    print(f"band_vmid_ghz = {gain['vmid_frequency'] / 1e9:.4f}")
    print(f"vctrl_lock = {gain['vctrl_lock']:.4f}")
    print(f"vctrl_mean = {figures['vctrl_mean']:.4f}")
    print(f"vctrl_drift_mv_per_us = {figures['vctrl_drift'] * 1e-3:.3f}")
    print(f"mean_phase_error_ps = {figures['mean_phase_error'] * 1e12:.2f}")
    print(f"rms_phase_error_ps = {figures['rms_phase_error'] * 1e12:.1f}")

    # LOOP AT THIS TEMPERATURE
    for note in notes:
        print(f"note: {note}")
    print(f"loop_minutes = {loop_minutes:.2f}")
    print(f"bench_minutes = {minutes:.2f}")
    if blocks is None:
        return 0
    bands = loop.bands_in_use(blocks, model.LOW_TARGET, model.HIGH_TARGET)
    print(f"# {label}: bands {bands[0]} to {bands[-1]} in use; "
          f"least crossover on {where(extremes['crossover_min'])}, "
          f"greatest on {where(extremes['crossover_max'])}, "
          f"least phase margin on {where(extremes['phase_margin_min'])}")
    for code, (i_up, i_dn) in loop.measured_pump(blocks).items():
        print(f"i_up_ua_code{code} = {i_up * 1e6:.3f}")
        print(f"i_dn_ua_code{code} = {i_dn * 1e6:.3f}")
    print(f"r1_kohm = {blocks.r1 / 1e3:.4f}")
    print(f"c1_pf = {blocks.c1 * 1e12:.3f}")
    print(f"c2_pf = {blocks.c2 * 1e12:.4f}")
    print(f"control_lag_ns = {blocks.control_lag * 1e9:.3f}")
    print(f"bands_in_use = {len(bands)}")
    for figure, name, key, scale in (("crossover_mhz_min", "crossover_min", "crossover", 1e-6),
                                     ("crossover_mhz_max", "crossover_max", "crossover", 1e-6),
                                     ("phase_margin_deg_min", "phase_margin_min", "margin", 1)):
        row = extremes[name]
        print(f"{figure} = {row[key] * scale:.4f}")
        print(f"{name}_band = {row['band']}")
        print(f"{name}_point_pct = {point_pct(row):.1f}")
        print(f"{name}_code = {row['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

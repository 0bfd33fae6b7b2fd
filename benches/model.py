import os

# Set before numpy loads: its BLAS pool would otherwise spread over every core.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import importlib.util  # noqa: E402
import math  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model", "tb"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import loop  # noqa: E402
import spread  # noqa: E402
from loop import Blocks  # noqa: E402
from pump_code import RESET_TABLE  # noqa: E402

REF_PERIOD = 10e-9
LOW_TARGET = 0.92e9
HIGH_TARGET = 1.04e9
BAND_STEP = 0.03                        # the plan's largest band step
SEARCH_TARGETS = 4                      # parts of a band step at each end
CURVE_POINTS = (0.45, 0.65, 1.05, 1.25)  # with VMID
# The windows of the curve runs, bands in use only. The slowest band in use runs 30%
# below its VMID frequency at VCTRL 0.45 V, 0.63 GHz at ff_n40C_1v89 and -40 C.
CURVE_SLOWEST = 0.6e9
SEARCH_SLOWEST = 0.3e9                  # a retried search round; band 63 runs near 0.4 GHz at VMID at ss_125C_1v71, -40 C
STEP_CHANNEL = 9.37                     # the transistor loop's channel
STEP_ERROR = 1e-9
STEP_CYCLES = 400
SPREAD_CHANNELS = (9.2, 10.4)
JITTER_CHANNELS = (9.21, 10.0)
PATTERN_CHANNEL = 9.37                  # FB up to about 1 ns either side of REF
PATTERN_CYCLES = 300
STARTUP_STOP = 12e-6
STARTUP_ENABLE = 1.5e-6
STARTUP_BAND = 0.01
PUMP_TABLE = RESET_TABLE                # the logic's table from reset


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["folder"] = Path(env["SIGNOFF_DIR"])
    return env


def kit_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                "sky130_fd_sc_hd.spice")


def ngspice(folder, name, text, outputs):
    """Runs one deck and checks that it wrote every output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        Path(folder, output).unlink(missing_ok=True)
    Path(folder, name + ".spice").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {folder / name}.spice")
    missing = [output for output in outputs if not Path(folder, output).exists()]
    if missing:
        raise BenchError(f"{folder / name}.spice wrote no {', '.join(missing)}")


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[0] < 4 or data.shape[1] != count:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {count}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data.T


# FILTER

def filter_deck(header, netlist, vmid):
    return f"""* sq_lf admittance from VCTRL
.include {header}
.include {netlist}
Vac vctrl 0 dc {vmid:.4f} ac 1
Xlf vctrl 0 sq_lf
.control
set num_threads=1
set wr_singlescale
set numdgt=10
ac dec 10 1k 1g
wrdata lf.dat i(vac)
quit
.endc
.end
"""


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of Y = s C2 + s C1 / (1 + s R1 C1) by least squares, relative to |Y|."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or admittance.shape != frequency.shape:
        raise BenchError("the filter fit needs at least six admittance points")
    s = 2j * np.pi * frequency
    low = admittance[0].imag / (2 * np.pi * frequency[0])
    high = admittance[-1].imag / (2 * np.pi * frequency[-1])
    if not (low > high > 0 and admittance[-1].real > 0):
        raise BenchError("the admittance does not look like R1 + C1 in parallel with C2")
    guess = np.log([1 / admittance[-1].real, low - high, high])

    def residual(values):
        r1, c1, c2 = np.exp(values)
        model = s * c2 + s * c1 / (1 + s * r1 * c1)
        miss = (model - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    fit = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.01:
        raise BenchError(f"the filter fit misses by {np.max(np.abs(residual(fit.x))):.3g}")
    return float(r1), float(c1), float(c2)


def measure_filter(env, folder, vmid):
    ngspice(folder, "filter", filter_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vmid),
            ["lf.dat"])
    frequency, real, imaginary = read_columns(Path(folder, "lf.dat"), 3)
    # the source's current flows into its own positive node
    return fit_filter(frequency, -(real + 1j * imaginary))


# START-UP

def startup_deck(header, netlist, vdd):
    return f"""* sq_bias and sq_ldo start-up, supply ramp then enable
.include {header}
.include {netlist}
.include {kit_cells()}

* SUPPLY AND ENABLE
* Every node starts discharged. EN rises through a kit buffer after the ramp.
Vdd vdd 0 pwl 0 0 1u {vdd}
Ven en_src 0 pwl 0 0 {STARTUP_ENABLE:.4g} 0 {STARTUP_ENABLE + 100e-12:.6g} {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo

* LOADS
* The ring is stood in for by its mean load, 1.7 kOhm with 200 fF, because an
* oscillating ring over 10 us costs more than the whole bench. VMID carries the
* filter's capacitance through HOLD, as in the band search.
Rring vreg 0 1.7k
Cring vreg 0 200f
Clf vmid 0 93p
Xpcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
Xpvco ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
cw_vreg_200um vreg 0 20f
cw_vref_100um vref 0 10f

.control
set num_threads=1
set wr_singlescale
set numdgt=8
option method=trap
tran 2n {STARTUP_STOP:.4g} uic
wrdata startup.dat v(en) v(vreg) v(vref) v(vmid)
quit
.endc
.end
"""


def startup_time(time_axis, enable, outputs, vdd, band=STARTUP_BAND, tail=1e-6):
    """Time from EN's rise to the last output settling within band of its final value
    (the mean of the last tail seconds), which must itself be steady."""
    time_axis = np.asarray(time_axis, dtype=float)
    rise = np.nonzero(np.asarray(enable) >= vdd / 2)[0]
    if rise.size == 0:
        raise BenchError("EN never rises in the start-up run")
    start = time_axis[rise[0]]
    latest = start
    for name, value in outputs.items():
        value = np.asarray(value, dtype=float)
        end = time_axis >= time_axis[-1] - tail
        final = value[end].mean()
        if final <= 0 or np.max(np.abs(value[end] - final)) > band * final / 4:
            raise BenchError(f"{name} has not settled by the end of the start-up run")
        outside = np.nonzero(np.abs(value - final) > band * final)[0]
        if outside.size:
            latest = max(latest, time_axis[min(outside[-1] + 1, time_axis.size - 1)])
    return float(latest - start)


def measure_startup(env, folder):
    ngspice(folder, "startup", startup_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                            env["vdd"]), ["startup.dat"])
    time_axis, enable, vreg, vref, vmid = read_columns(Path(folder, "startup.dat"), 5)
    return startup_time(time_axis, enable, {"vreg": vreg, "vref": vref, "vmid": vmid}, env["vdd"])


# BAND SEARCH

class Unmeasured(Exception):
    def __init__(self, band):
        super().__init__(band)
        self.band = band


def search(vmid_frequency, target):
    """sq_bandsearch on exact frequencies: six binary trials from band 32 and the
    neighbour of the last, keeping the nearer. Raises Unmeasured for a band not yet
    in vmid_frequency."""
    def frequency(band):
        if band not in vmid_frequency:
            raise Unmeasured(band)
        return vmid_frequency[band]

    code, band = 0, 32
    for trial in range(6):
        fast = frequency(band) > target
        if fast:
            code = band
        if trial == 5:
            last = band
            band = (62 if band == 63 else band + 1) if fast else band - 1
        else:
            band = (band if fast else code) | (16 >> trial)
    if abs(frequency(band) - target) >= abs(frequency(last) - target):
        return last
    return band


def search_targets():
    parts = np.arange(SEARCH_TARGETS + 1) / SEARCH_TARGETS
    low = LOW_TARGET * (1 + BAND_STEP) ** parts
    high = HIGH_TARGET / (1 + BAND_STEP) ** parts
    return sorted(np.concatenate((low, high)))


def measure_search(measure_vmid, targets):
    """VMID frequency of every band the search visits for targets, measured in rounds."""
    measured = {}
    for _ in range(8):
        wanted = set()
        for target in targets:
            try:
                search(measured, target)
            except Unmeasured as missing:
                wanted.add(missing.band)
        if not wanted:
            return measured
        measured.update(measure_vmid(sorted(wanted)))
    raise BenchError("the band search did not finish in eight rounds")


def nearest(vmid_frequency, target):
    table = np.asarray(vmid_frequency)
    return int(np.argmin(np.abs(np.log(table / target))))


# BLOCKS

def curve_plan(table, at_vmid, vmid):
    """Bands with a curve of their own, and the points still to measure: every band in
    use at VMID, and the two end bands and the middle one over the control range."""
    in_use = sorted({nearest(table, target)
                     for target in np.arange(LOW_TARGET, HIGH_TARGET + 1e6, 1e6)})
    curve_bands = sorted({in_use[0], in_use[len(in_use) // 2], in_use[-1]})
    points = [(band, vctrl) for band in curve_bands for vctrl in CURVE_POINTS]
    points += [(band, vmid) for band in in_use if band not in at_vmid]
    return curve_bands, points


def oscillator_runner(env, folder):
    """oscillator.measure() with a run folder of its own for each call."""
    import oscillator
    calls = []

    def measure(points, **options):
        calls.append(len(points))
        return oscillator.measure(points, Path(folder, f"osc_{len(calls) - 1}"),
                                  env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"],
                                  **options)

    return measure


def search_round(measure, points):
    """Search trials at VMID. The default window is sized for 0.7 GHz, which band 32
    misses with slow transistors or high capacitors, so a failed round is measured once
    more with windows for SEARCH_SLOWEST."""
    import oscillator
    try:
        return measure(points)
    except oscillator.MeasureError:
        return measure(points, slowest=SEARCH_SLOWEST)


def measure_blocks(env, folder=None, seconds=None):
    """Every block at the corner, as a Blocks record saved to blocks.json. The time of
    each stage goes into seconds when a dict is given."""
    import oscillator
    import pump
    folder = Path(folder or env["folder"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    seconds = {} if seconds is None else seconds

    started = time.monotonic()
    vmid = oscillator.vmid(folder / "vmid", header, netlist, vdd)
    charge_pump = pump.measure(folder / "pump", header, netlist, vdd, vctrl_points=(),
                               gain_errors=(), codes=pump.table_codes(PUMP_TABLE))
    seconds["pump"] = time.monotonic() - started

    started = time.monotonic()
    r1, c1, c2 = measure_filter(env, folder / "filter", vmid)
    startup = measure_startup(env, folder / "startup")
    seconds["filter_startup"] = time.monotonic() - started

    measure = oscillator_runner(env, folder)

    def measure_vmid(bands):
        results = search_round(measure, [(band, vmid) for band in bands])
        return {result["band"]: result["frequency"] for result in results}

    started = time.monotonic()
    at_vmid = measure_search(measure_vmid, search_targets())
    seconds["search"] = time.monotonic() - started
    table = loop.vmid_table(at_vmid)

    # bands in use, from the table: each at VMID, and the two end bands and the
    # middle one over the control range
    curve_bands, points = curve_plan(table, at_vmid, vmid)
    started = time.monotonic()
    # A band in use can run below CURVE_SLOWEST at VCTRL 0.45 V: band 17 did at ff devices,
    # 1.89 V, -40 C with high passives (doc/crossing.md), so a failed curve run is measured
    # once more with the search's slowest windows.
    try:
        results = measure(points, slowest=CURVE_SLOWEST)
    except oscillator.MeasureError:
        results = measure(points, slowest=SEARCH_SLOWEST)
    seconds["curves"] = time.monotonic() - started
    for result in results:
        if result["vctrl"] == vmid:
            at_vmid[result["band"]] = result["frequency"]
    curves = {}
    for band in curve_bands:
        rows = [(result["vctrl"], result["frequency"]) for result in results
                if result["band"] == band and result["vctrl"] != vmid]
        rows.append((vmid, at_vmid[band]))
        rows.sort()
        curves[band] = ([row[0] for row in rows], [row[1] for row in rows])

    blocks = Blocks(corner=env["SIGNOFF_CORNER"], ref_period=REF_PERIOD,
                    pump_currents=charge_pump["pump_currents"], pump_table=list(PUMP_TABLE),
                    reset_delay=charge_pump["reset_delay"], r1=r1, c1=c1, c2=c2, vmid=vmid,
                    curves=curves, vmid_frequency=loop.vmid_table(at_vmid),
                    vmid_measured=sorted(at_vmid), startup=startup, vdd=vdd)

    # sq_vco follows VCTRL through its converter's lag, measured at the step channel's
    # band and lock point with VREG held at what the nearest curve point read
    started = time.monotonic()
    blocks.control_lag = control_lag(env, folder, blocks, results)
    seconds["ring"] = time.monotonic() - started
    blocks.save(folder / "blocks.json")
    return blocks


def control_lag(env, folder, blocks, results):
    import regulator_step
    band = loop.nearest_band(blocks, STEP_CHANNEL / REF_PERIOD)
    vctrl = loop.lock_vctrl(blocks, band, STEP_CHANNEL / REF_PERIOD)
    nearest = min(results, key=lambda result: (abs(result["band"] - band), abs(result["vctrl"] - vctrl)))
    figures = regulator_step.ring(Path(folder, "ring"), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                  env["vdd"], band, vctrl, nearest["vreg"])
    return figures["control_lag"]


# MODEL FIGURES

def loop_figures(blocks):
    """Crossover and phase margin of every band in use at VMID and 5.3% either side, each
    with the pump of its band's code, and the worst of them with where each occurs."""
    try:
        rows, notes = loop.band_margins(blocks, LOW_TARGET, HIGH_TARGET)
    except loop.OutOfReach as error:
        return {}, [f"no loop margins: {error}"]
    figures = {}
    for row in rows:
        figures[f"crossover_mhz_b{row['band']}_{row['point']}"] = row["crossover"] / 1e6
        figures[f"phase_margin_deg_b{row['band']}_{row['point']}"] = row["margin"]
    if not rows:
        return figures, notes

    extremes = loop.worst_margins(rows)
    for figure, name, key, scale in (("crossover_mhz_min", "crossover_min", "crossover", 1e-6),
                                     ("crossover_mhz_max", "crossover_max", "crossover", 1e-6),
                                     ("phase_margin_deg_min", "phase_margin_min", "margin", 1)):
        row = extremes[name]
        figures[figure] = row[key] * scale
        figures[f"{name}_band"] = row["band"]
        figures[f"{name}_point_pct"] = loop.point_pct(row)
        figures[f"{name}_code"] = row["code"]
    bands = sorted({row["band"] for row in rows})
    notes.append(f"{blocks.corner}: bands {bands[0]} to {bands[-1]} in use; least crossover on "
                 f"{loop.where(extremes['crossover_min'])}, greatest on "
                 f"{loop.where(extremes['crossover_max'])}, least phase margin on "
                 f"{loop.where(extremes['phase_margin_min'])}")
    return figures, notes


def step_figures(blocks, folder):
    """Phase-step response at the loop bench's channel, from the band the search keeps."""
    band = loop.nearest_band(blocks, STEP_CHANNEL / REF_PERIOD)
    try:
        times, errors, vctrl = loop.phase_step(blocks, band, STEP_CHANNEL, STEP_ERROR, 0.0,
                                               STEP_CYCLES)
    except loop.OutOfReach as error:
        return {}, [f"no phase step at N0 = {STEP_CHANNEL}: {error}"]
    figures = {
        "step_band": band,
        "step_code": blocks.code(band),
        "step_lock_vctrl_v": loop.lock_vctrl(blocks, band, STEP_CHANNEL / REF_PERIOD),
        "step_overshoot_pct": loop.overshoot(times, errors),
    }
    notes = []
    try:
        figures["step_settle_us"] = loop.settling(times, errors, loop.SETTLE_BAND) * 1e6
    except loop.NotSettled as error:
        notes.append(f"the phase step does not settle in {STEP_CYCLES} cycles: {error}")
    plot_step(times, errors, vctrl, blocks, band, Path(folder, "step.png"))
    return figures, notes


def plot_step(times, errors, vctrl, blocks, band, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=80)
    top.plot(times * 1e6, vctrl, lw=1)
    top.set_ylabel("VCTRL, V")
    bottom.plot(times * 1e6, errors * 1e12, lw=1)
    bottom.axhline(0, color="0.6", lw=0.5)
    bottom.set_ylabel("phase error, ps")
    bottom.set_xlabel("us")
    top.set_title(f"model, {blocks.corner}, band {band}, N0 = {STEP_CHANNEL}, 16-cycle means", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def channel_name(n0):
    return f"{n0:g}".replace(".", "v")


def rtl_ratios(n0, count, folder):
    """Divider ratios from the RTL's sq_tri and sq_mash11 in Icarus, or None without sq_tri."""
    if not (ROOT / "rtl" / "sq_tri.sv").exists():
        return None
    return spread.rtl_ratios(n0, count, folder)


def spread_figures(blocks, folder):
    figures, notes = {}, []
    results = {}
    count = 4 * spread.TRIANGLE_CYCLES
    for n0 in SPREAD_CHANNELS:
        ratios = rtl_ratios(n0, count, Path(folder, f"spread_{channel_name(n0)}"))
        if ratios is None:
            notes.append("the triangle is the Python profile in model/spread.py, rtl/sq_tri.sv is not there")
        try:
            results[n0] = spread.figures(blocks, n0, ratios)
        except loop.OutOfReach as error:
            notes.append(f"no spread at N0 = {n0}: {error}")
            continue
        name = channel_name(n0)
        figures[f"spread_pct_{name}"] = results[n0]["spread_pct"]
        figures[f"peak_drop_db_{name}"] = results[n0]["peak_drop_db"]
        figures[f"spread_vctrl_min_v_{name}"] = results[n0]["vctrl_min"]
        figures[f"spread_vctrl_max_v_{name}"] = results[n0]["vctrl_max"]
    # worst: nearest a limit of 0.45 to 0.55, and the smallest drop; none when a
    # channel is missing
    if len(results) < len(SPREAD_CHANNELS):
        return figures, notes
    figures["spread_pct"] = min((result["spread_pct"] for result in results.values()),
                                key=lambda value: min(value - 0.45, 0.55 - value))
    figures["peak_drop_db"] = min(result["peak_drop_db"] for result in results.values())
    low = min(result["vctrl_min"] for result in results.values())
    high = max(result["vctrl_max"] for result in results.values())
    figures["spread_vctrl_inside"] = int(blocks.vctrl_min <= low and high <= blocks.vctrl_max)
    return figures, notes


def lock_figures(blocks_path):
    """Worst lock time over targets across a band step at both ends of the range, each
    with its own draw of the first REF edge against reset release."""
    if not (ROOT / "tb" / "lock_time.py").exists():
        return {}, ["no lock_us: tb/lock_time.py, which runs the RTL's search and detector "
                    "against the model, is not there yet"]
    lock_time = load_module("lock_time", ROOT / "tb" / "lock_time.py")
    worst, misses = None, []
    for seed, target in enumerate(search_targets(), 1):
        n0 = round(target * REF_PERIOD, 6)
        try:
            result = lock_time.lock_time(str(blocks_path), n0, seed=seed)
        except lock_time.LockTimeError as error:
            raise BenchError(f"lock time: {error}") from error
        if result["cal_fail"] or not math.isfinite(result["lock_us"]):
            misses.append(f"N0 = {n0} (band {result['band']}, cal_fail {result['cal_fail']})")
        elif worst is None or result["lock_us"] > worst["lock_us"]:
            worst = {**result, "n0": n0}
    # a target that never locks leaves lock_us out, so the row cannot pass
    if misses:
        return {}, [f"no lock_us: no lock within the run at {', '.join(misses)}"]
    figures = {"lock_us": worst["lock_us"], "lock_worst_n0": worst["n0"],
               "lock_worst_band": worst["band"]}
    return figures, []


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def jitter_figures(blocks, env, folder):
    if env["SIGNOFF_CORNER"] != "tt_27C_1v80":
        return {}, []
    if not (ROOT / "model" / "noise.py").exists() or not (ROOT / "benches" / "noise.py").exists():
        return {}, ["no jitter_ps_rms: model/noise.py or benches/noise.py is not there yet"]
    # model/noise.py and benches/noise.py share a name, so both are loaded by path
    noise_model = load_module("noise_model", ROOT / "model" / "noise.py")
    noise_bench = load_module("noise_bench", ROOT / "benches" / "noise.py")

    # the sources are measured once, at the busiest channel's lock point, to keep
    # the bench inside its time
    figures, notes, sources = {}, [], None
    for n0 in JITTER_CHANNELS:
        band = loop.nearest_band(blocks, n0 / REF_PERIOD)
        try:
            vctrl = loop.lock_vctrl(blocks, band, n0 / REF_PERIOD)
        except loop.OutOfReach as error:
            return {}, [f"no jitter_ps_rms: {error}"]
        if sources is None:
            sources = noise_bench.measure(Path(folder, f"noise_b{band}"), env["SIGNOFF_HEADER"],
                                          env["SIGNOFF_NETLIST"], env["vdd"], band, vctrl,
                                          n0 / REF_PERIOD, blocks.table)
        elif band != sources["band"]:
            notes.append(f"jitter at N0 = {n0} (band {band}) uses the ring's noise measured "
                         f"in band {sources['band']}")
        result = noise_model.jitter(blocks, band, n0, sources)
        name = channel_name(n0)
        noise_model.plot_phase_noise(blocks, band, n0, sources,
                                     Path(folder, f"phase_noise_{name}.png"),
                                     f"{env['SIGNOFF_CORNER']}, N0 = {n0}, band {band}, "
                                     f"{result['total_ps_rms']:.1f} ps rms (estimate)")
        for key, value in result.items():
            if key.endswith("_ps_rms"):
                figures[f"jitter_{key.removesuffix('_ps_rms')}_ps_rms_{name}"] = value
    values, remarks = channel_figures(blocks, env, folder, sources, noise_model)
    figures.update(values)
    notes += remarks
    figures["jitter_ps_rms"] = max(value for key, value in figures.items()
                                   if key.startswith("jitter_total") or key == "jitter_worst_ps_rms")
    return figures, notes


def channel_figures(blocks, env, folder, sources, noise_model):
    """The pump's charge curve under the modulator's pattern on transistors, then the
    time-domain loop with that curve at every channel: the worst channel's jitter, with
    the other sources from the noise model at its band, and the largest fractional spur."""
    import channels
    import pump_pattern
    band = loop.nearest_band(blocks, PATTERN_CHANNEL / REF_PERIOD)
    code = blocks.code(band)
    grid = channels.channel_grid()
    codes = sorted({blocks.code(loop.nearest_band(blocks, n0 / REF_PERIOD)) for n0 in grid})
    if codes != [code]:
        raise BenchError(f"the channels use pump codes {codes}, the pattern measures code {code}")
    pattern = pump_pattern.measure(Path(folder, "pattern"), env["SIGNOFF_HEADER"],
                                   env["SIGNOFF_NETLIST"], env["vdd"], blocks, band,
                                   PATTERN_CHANNEL, code, PATTERN_CYCLES)
    rows = channels.figures(channels.run(blocks, grid, channels.ChargeCurve(*pattern["curve"])),
                            REF_PERIOD)
    # the same loop with the pump's straight line, to tell its curve from the modulator
    straight = channels.figures(channels.run(blocks, grid, channels.ChargeCurve.line(
        pattern["slope"], pattern["offset"])), REF_PERIOD)
    for row in rows:
        shares = noise_model.jitter(blocks, row["band"], row["n0"], sources)
        other = sum(shares[f"{name}_ps_rms"] ** 2 for name in noise_model.SOURCES if name != "mash")
        row["total_ps_rms"] = math.sqrt(other + row["mash_ps_rms"] ** 2)
    worst = max(rows, key=lambda row: row["total_ps_rms"])
    spur = max(rows, key=lambda row: row["spur_dbc"])
    figures = {
        "pattern_slope_ua": pattern["slope"] * 1e6,
        "pattern_nonlinearity_pct": pattern["nonlinearity"] * 100,
        "pattern_residual_in_band_fs_rms": pattern["residual_in_band"] * 1e15,
        "pattern_minutes": pattern["seconds"] / 60,
        "channels": len(rows),
        "jitter_worst_ps_rms": worst["total_ps_rms"],
        "jitter_worst_n0": worst["n0"],
        "jitter_worst_mash_ps_rms": worst["mash_ps_rms"],
        "frac_spur_dbc": spur["spur_dbc"],
        "frac_spur_n0": spur["n0"],
        "frac_spur_offset_khz": spur["spur_offset_hz"] / 1e3,
        "frac_spur_straight_dbc": max(row["spur_dbc"] for row in straight),
        "mash_worst_straight_ps_rms": max(row["mash_ps_rms"] for row in straight),
        "mash_worst_ps_rms": max(row["mash_ps_rms"] for row in rows),
    }
    notes = [f"the channels' jitter and spurs take the pump's charge curve from {PATTERN_CYCLES} "
             f"cycles of the MASH pattern at N0 = {PATTERN_CHANNEL} in band {band}"]
    return figures, notes


def model_figures(blocks, env, folder):
    figures, notes = {}, []
    for part in (lambda: loop_figures(blocks),
                 lambda: step_figures(blocks, folder),
                 lambda: spread_figures(blocks, folder),
                 lambda: lock_figures(Path(folder, "blocks.json")),
                 lambda: jitter_figures(blocks, env, folder)):
        values, remarks = part()
        figures.update(values)
        notes += remarks
    return figures, notes


# REPORT

def block_figures(blocks):
    pump = {}
    for code, (i_up, i_dn) in loop.measured_pump(blocks).items():
        pump[f"i_up_ua_code{code}"] = i_up * 1e6
        pump[f"i_dn_ua_code{code}"] = i_dn * 1e6
    return {
        "vmid_v": blocks.vmid,
        **pump,
        "reset_delay_ps": blocks.reset_delay * 1e12,
        "r1_kohm": blocks.r1 / 1e3,
        "c1_pf": blocks.c1 * 1e12,
        "c2_pf": blocks.c2 * 1e12,
        "startup_us": blocks.startup * 1e6,
        "bands_measured_at_vmid": len(blocks.vmid_measured),
        **({} if blocks.control_lag is None else {"control_lag_ns": blocks.control_lag * 1e9}),
    }


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, float):
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
        else:
            lines.append(f"{name} = {value}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Blocks measured at the corner, then the loop model.")
    parser.add_argument("--blocks", help="a blocks.json to use instead of measuring")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = environment()
        folder = env["folder"]
        seconds = {}
        if args.blocks:
            blocks = Blocks.load(args.blocks)
            blocks.save(folder / "blocks.json")
        else:
            blocks = measure_blocks(env, folder, seconds)
        measured = time.monotonic()
        figures, notes = model_figures(blocks, env, folder)
        seconds["model"] = time.monotonic() - measured
    except (BenchError, loop.BlocksError, loop.CycleSlip, ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    report = {**block_figures(blocks), **figures}
    report.update({f"minutes_{stage}": value / 60 for stage, value in seconds.items()})
    report["bench_minutes"] = (time.monotonic() - started) / 60
    print(format_figures(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Closed loop on transistors: writes the corner's deck, runs ngspice and judges lock."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim  # noqa: E402
import loop_measure  # noqa: E402
from mash import mash11  # noqa: E402
N0 = 9.37
REF_PERIOD = 10e-9
PHASE_ERROR = 1e-9            # REF ahead of FB at the first compared edge
PRE_RUN = 30e-9
# The behavioural loop settles within 100 ps in 0.6 us, and the run stops
# 2 us after that. Phase error is judged from 1 us on.
STOP = 2.6e-6
SETTLE = 1.0e-6

# LOCK POINT PRESETS
# Band code, VCTRL and VREG that put the oscillator near N0 x 100 MHz. At tt
# they come from the tuning bench and the loop's own lock point. At ss and ff
# the band is interpolated from short runs of this deck with VCTRL held at
# 0.85 V, moved by the 0.3 V that the tt loop settles above that estimate.
PRESETS = {
    "tt_27C_1v80": {"band": 16, "vctrl": 1.0, "vreg": 1.38},
    "ss_125C_1v71": {"band": 8, "vctrl": 0.95, "vreg": 1.47},
    "ff_n40C_1v89": {"band": 22, "vctrl": 0.95, "vreg": 1.30},
}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def pdk_path(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", *parts)


# DECK

def deck(env, stop, ref_delay, pfd_on, step="5p"):
    corner = env["SIGNOFF_CORNER"]
    preset = PRESETS[corner]
    vdd = float(env["SIGNOFF_VDD"])
    band = " ".join("vdd" if (preset["band"] >> bit) & 1 else "0" for bit in range(5, -1, -1))
    return f"""* sinquad loop, {corner}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}
.include {ROOT / 'spice' / 'sq_core.spice'}

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE, 100 ps edges through a pad receiver's inverter pair
Vref ref_src 0 PULSE(0 {vdd} {ref_delay:.4e} 100p 100p 4.9n 10n)
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd REF sky130_fd_sc_hd__inv_4

* DETECTOR ENABLE
* The divider starts from an arbitrary state, so the detector is held off
* until its first FB edge has passed and compares from the second one on.
Vpfd pfd_src 0 PWL(0 0 {pfd_on:.4e} 0 {pfd_on + 100e-12:.4e} {vdd})
Xpfd pfd_src 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2

* MASH 1-1 ON CLK_FB
{cosim.lines()}

* CORE
* Bias and regulator enables, HOLD, the quadrature reset and the band code
* are tied to the rails.
Xcore vdd 0 REF vdd vdd pfd_en 0 vdd {band} P2 P1 P0
+ FB I Q IB QB VCTRL VREG sq_core

* SERIALIZER LOAD, 60 fF of gate and 30 fF of wire a phase
Cli I 0 90f
Clq Q 0 90f
Clib IB 0 90f
Clqb QB 0 90f

.ic v(VCTRL)={preset['vctrl']} v(xcore.xlf.zero)={preset['vctrl']} v(VREG)={preset['vreg']}

.control
set num_threads=1
option method=trap
* ngspice cuts trtol to 1 where XSPICE devices are present, which doubles the
* points of this run. The bridges carry only the modulator's word, so the usual
* 7 is kept.
option xtrtol=7
option abstol=1e-10 vntol=1e-5
save v(REF) v(FB) v(VCTRL)
* The maximum step stops the dac_bridge edges from forcing a step too small.
tran {step} {stop:.4e} 0 40p
rusage totiter trantime tranpoints traniter
set numdgt=12
wrdata loop.dat v(REF) v(FB) v(VCTRL)
quit
.endc
.end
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


def first_fb_edges(folder, vdd):
    time_axis, columns = read_record(folder, PRE_RUN)
    edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)
    if edges.size < 2:
        raise SystemExit("loop: fewer than two FB edges in the pre-run")
    return edges[0], edges[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--timing", action="store_true", help="a 100 ns run for the time per step")
    args = parser.parse_args(argv)
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    try:
        cosim.stage(folder)
    except cosim.CosimError as error:
        raise SystemExit(f"loop: {error}") from error

    # find the first two FB edges, then start REF about 1 ns ahead of the second
    ngspice(folder, "prerun", deck(env, PRE_RUN, 2e-9, PRE_RUN))
    first, second = first_fb_edges(folder, vdd)
    inverter_delay = 60e-12
    ref_delay = second - PHASE_ERROR - inverter_delay
    pfd_on = (first + second) / 2

    if args.timing:
        wall = ngspice(folder, "timing", deck(env, 100e-9, ref_delay, pfd_on))
        seconds, points = transient_cost(folder, "timing")
        print(f"timing_s_per_step = {seconds / points:.4g}")
        print(f"timing_points_per_ns = {points / 100:.4g}")
        print(f"timing_setup_s = {wall - seconds:.4g}")
        print(f"timing_predicted_min = {(wall - seconds + seconds * args.stop / 100e-9) / 60:.4g}")
        return 0

    seconds = ngspice(folder, "loop", deck(env, args.stop, ref_delay, pfd_on))
    time_axis, columns = read_record(folder, args.stop)
    figures = loop_measure.judge(time_axis, columns["ref"], columns["fb"], columns["vctrl"],
                                 vdd, N0, REF_PERIOD, settle=SETTLE)
    ref_edges = loop_measure.rising_edges(time_axis, columns["ref"], vdd / 2)
    fb_edges = loop_measure.rising_edges(time_axis, columns["fb"], vdd / 2)
    figures["initial_phase_error_ps"] = float(fb_edges[1] - ref_edges[0]) * 1e12

    # divider ratios against the modulator, a check on the co-simulation
    judged = fb_edges[fb_edges >= SETTLE]
    try:
        ratios = loop_measure.divider_ratios(judged, N0, REF_PERIOD)
        expected = mash11(N0, fb_edges.size + 8)
        figures["mash_errors"] = loop_measure.sequence_errors(
            ratios, expected, max_shift=fb_edges.size - judged.size + 8)
    except loop_measure.OffFrequency as error:
        figures["note"] = f"{figures.get('note', '')} no modulator check: {error}".strip()
    figures["s_per_us"] = seconds / (args.stop * 1e6)
    print(loop_measure.format_figures(figures))
    plot(time_axis, columns, vdd, Path(folder, "lock.png"))
    return 0


def plot(time_axis, columns, vdd, path):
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

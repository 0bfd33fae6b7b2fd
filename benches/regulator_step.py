import subprocess
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import oscillator

RING_STEP = 25e-12            # the loop deck's largest step, at which the ring runs as in the loop
RING_SETTLE = 40e-9           # off band plates settle
VREG_STEP = 5e-3
VREG_AT = 56e-9
VCTRL_STEP = 20e-3
VCTRL_AT = 82e-9
RING_STOP = 180e-9           # VCTRL's step settles within 98 ns at ss_125C_1v71, its slow tail near 140 ns
WINDOW = 16e-9                # each level is read over the last 16 ns before the next step
FORCE_RESISTANCE = 0.1
EDGE = 100e-12

LOAD_AT = 50e-9
LOAD_RECORD = 2.5e-6
LOAD_STEP_VCTRL = 40e-3       # the load step is the ring's current change for this much VCTRL
LDO_STEP = 0.5e-9
FIT_SPREAD = 0.05             # largest rms misfit of the recovery, in parts of its peak


class StepError(RuntimeError):
    pass


# RING AGAINST VREG AND VCTRL

def ring_deck(header, netlist, vdd, band, vctrl, vreg):
    bits = [(band >> bit) & 1 for bit in range(5, -1, -1)]
    codes = "\n".join(f"Vb{5 - index} b{5 - index}_src 0 {vdd * bit:g}\n"
                      f"Xb{5 - index} b{5 - index}_src 0 0 vddl vddl b{5 - index} sky130_fd_sc_hd__buf_1"
                      for index, bit in enumerate(bits))
    return f"""* sq_vco against VREG and VCTRL, band {band}
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
.include {oscillator.ROOT / 'spice' / 'sq_fbdiv.spice'}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddl vddl 0 {vdd}

* ENABLES, RESET AND BAND CODE FROM KIT BUFFERS
Ven en_src 0 {vdd}
Xen en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xrst rst_src 0 0 vddl vddl rstb sky130_fd_sc_hd__buf_2
{codes}

* FORCED VREG AND VCTRL
* Both are held through small resistors so that each steps at once. sq_ldo stays
* in place and sources most of the ring's current.
Vforce vreg_src 0 pwl(0 {vreg:.6g} {VREG_AT:.4g} {vreg:.6g} {VREG_AT + EDGE:.4g} {vreg + VREG_STEP:.6g})
Rforce vreg_src vreg {FORCE_RESISTANCE:g}
Vctrl vctrl_src 0 pwl(0 {vctrl:.6g} {VCTRL_AT:.4g} {vctrl:.6g} {VCTRL_AT + EDGE:.4g} {vctrl + VCTRL_STEP:.6g})
Rctrl vctrl_src vctrl 1

{oscillator.SURROUNDINGS}

* RING START, as in the osc bench
.ic v(xvco.na)=0 v(xvco.nb)=1.0
.option rshunt=1e12

.control
set num_threads=1
option method=trap
set wr_singlescale
set numdgt=10
optran 1 1 1 0 1n 0
tran {RING_STEP:.4g} {RING_STOP:.4g} 0 {RING_STEP:.4g}
wrdata ring.dat v(ck) v(vreg) v(vctrl) i(Vring)
quit
.endc
.end
"""


def level(time_axis, ck, vreg, vctrl, current, vdd, start, stop, cycles=oscillator.CYCLES):
    """Frequency over the whole multiples of cycles CK periods between start and stop,
    and the means of VREG, VCTRL and the ring's current over the same periods."""
    edges = oscillator.rising_edges(time_axis, ck, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    count = (edges.size - 1) // cycles * cycles
    if count < cycles:
        raise StepError(f"{edges.size} CK edges from {start * 1e9:g} to {stop * 1e9:g} ns")
    first, last = edges[0], edges[count]
    return {"frequency": count / (last - first),
            "vreg": oscillator.window_mean(time_axis, vreg, first, last),
            "vctrl": oscillator.window_mean(time_axis, vctrl, first, last),
            "current": oscillator.window_mean(time_axis, current, first, last)}


def ring_figures(time_axis, ck, vreg, vctrl, current, vdd):
    """The ring's frequency and current against VREG and VCTRL, from the three levels of
    the ring deck: held, VREG stepped, then VCTRL stepped as well."""
    held, vreg_up, vctrl_up = (level(time_axis, ck, vreg, vctrl, current, vdd, stop - WINDOW, stop)
                               for stop in (VREG_AT, VCTRL_AT, RING_STOP))
    vreg_change = vreg_up["vreg"] - held["vreg"]
    vctrl_change = vctrl_up["vctrl"] - vreg_up["vctrl"]
    if abs(vreg_change) < VREG_STEP / 2 or abs(vctrl_change) < VCTRL_STEP / 2:
        raise StepError(f"VREG moved {vreg_change * 1e3:.3g} mV and VCTRL "
                        f"{vctrl_change * 1e3:.3g} mV, not their steps")
    vreg_gain = (vreg_up["frequency"] - held["frequency"]) / vreg_change
    return {
        "frequency": held["frequency"],
        "ring_current": held["current"],
        "vreg": held["vreg"],
        "vreg_gain": vreg_gain,
        "vreg_sensitivity": vreg_gain / held["frequency"],
        "conductance": (vreg_up["current"] - held["current"]) / vreg_change,
        "current_slope": (vctrl_up["current"] - vreg_up["current"]) / vctrl_change,
        "vctrl_gain": (vctrl_up["frequency"] - vreg_up["frequency"]) / vctrl_change,
        "control_lag": control_lag(time_axis, ck, vdd, VCTRL_AT + EDGE / 2, vreg_up["frequency"],
                                   vctrl_up["frequency"] - vreg_up["frequency"], RING_STOP),
    }


def control_lag(time_axis, ck, vdd, step_at, before, change, end):
    """The ring's delay from a VCTRL step to its frequency, in seconds.

    The CK edges after the step are fitted, cycle by cycle, with a frequency that steps
    after a dead time and then follows a first-order lag,

        f(t) = f_before + df (1 - exp(-(t - step_at - dead) / tau)),  t > step_at + dead

    and the returned figure is dead + tau, the mean delay, which a first-order lag of that
    time constant shares. df starts from change, the settled levels' difference, and is
    fitted, since the last level may still be rising."""
    if not (np.isfinite(before) and before > 0 and np.isfinite(change) and change != 0):
        raise StepError(f"no frequency step ({change:.6g} Hz from {before:.6g} Hz)")
    edges = oscillator.rising_edges(time_axis, ck, vdd / 2)
    earlier = edges[edges <= step_at]
    edges = edges[(edges > step_at) & (edges <= end)]
    if earlier.size == 0 or edges.size < 8:
        raise StepError(f"too few CK edges around the VCTRL step at {step_at * 1e9:g} ns")
    at_step = before * (step_at - earlier[-1])
    since = edges - step_at
    counts = np.arange(1, edges.size + 1)

    # fitted in MHz and ns
    def misfit(x):
        df, tau, dead = x[0] * 1e6, x[1] * 1e-9, x[2] * 1e-9
        moving = np.clip(since - dead, 0, None)
        phase = at_step + before * since + df * (moving - tau * (1 - np.exp(-moving / tau)))
        return phase - counts

    span = since[-1] * 1e9
    fit = least_squares(misfit, [change / 1e6, span / 10, span / 50],
                        bounds=([-np.inf, span / 1e4, 0], [np.inf, span, span / 2]),
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or rms > 0.01:
        raise StepError(f"the ring's response to VCTRL is not a lag: {rms:.3g} cycles rms misfit")
    df, tau, dead = fit.x
    if df * change <= 0:
        raise StepError("the fitted frequency step has the wrong sign")
    return float((dead + tau) * 1e-9)


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StepError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != count + 1:
        raise StepError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {count + 1}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise StepError(f"{path}: a value is not finite or time does not increase")
    return [data[:, column] for column in range(count + 1)]


# REGULATOR AGAINST A LOAD STEP

def ldo_deck(header, netlist, vdd, current, conductance, vreg, step):
    return f"""* sq_ldo under a step of load current
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rcp vdd ib_cp 100k
Rvco vdd ib_vco 100k
cw_vreg_200um vreg 0 20f

* RING STAND-IN
* The ring's running current with its own conductance to VREG, both measured on
* the ring deck, and the step at {LOAD_AT * 1e9:g} ns. The operating point is then
* the regulator's running one.
Bload vreg 0 i={current:.6g}+{conductance:.6g}*(v(vreg)-{vreg:.6g})+{step:.6g}*min(max((time-{LOAD_AT:.4g})/{EDGE:.4g},0),1)

.control
set num_threads=1
option method=trap
set wr_singlescale
set numdgt=10
tran {LDO_STEP:.4g} {LOAD_AT + LOAD_RECORD:.4g} 0 {LDO_STEP:.4g}
wrdata ldo.dat v(vreg)
quit
.endc
.end
"""


def recovery(time_axis, vreg, step_time, step_current):
    """VREG after a step of load current as a settled part and two lags.

    The change from before the step is fitted as

        dV(t) = -dI (R_dc + r_slow exp(-t / tau_slow) + r_fast exp(-t / tau_fast)),
        r_fast = -(R_dc + r_slow)

    so that it starts from zero. Returns R_dc as settled_resistance, the unsettled
    part as lags [[r_slow, tau_slow], [r_fast, tau_fast]] (Ohm, s), and VREG before
    the step as loaded_vreg."""
    time_axis = np.asarray(time_axis, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != vreg.shape or time_axis.size < 20:
        raise StepError("a recovery needs at least 20 matching times and values")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(vreg))):
        raise StepError("a recovery value is not finite")
    if np.any(np.diff(time_axis) <= 0):
        raise StepError("recovery times do not increase")
    if not (np.isfinite(step_current) and step_current != 0):
        raise StepError(f"load step {step_current!r}")
    before = time_axis < step_time
    after = time_axis >= step_time
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 20:
        raise StepError("the record must hold the step and what follows it")
    start = float(np.mean(vreg[before][-max(2, np.count_nonzero(before) // 4):]))
    span = time_axis[-1] - step_time
    t = time_axis[after] - step_time
    per_amp = -(vreg[after] - start) / step_current
    peak = float(per_amp[np.argmax(np.abs(per_amp))])
    if peak == 0:
        raise StepError("VREG does not move with the load")

    def response(settled, slow, tau_slow, tau_fast):
        return (settled + slow * np.exp(-t / tau_slow) - (settled + slow) * np.exp(-t / tau_fast))

    def misfit(x):
        settled, slow, log_slow, log_fast = x
        return response(settled, slow, np.exp(log_slow), np.exp(log_fast)) - per_amp

    tail = float(np.mean(per_amp[t >= 0.9 * span]))
    peak_time = float(t[np.argmax(np.abs(per_amp))])
    guesses = [(tail, 1.5 * (peak - tail), np.log(max(peak_time, span / 200) * 2),
                np.log(max(peak_time, span / 200) / 3)),
               (tail, peak - tail, np.log(span / 10), np.log(span / 1000))]
    fits = [least_squares(misfit, guess, x_scale=[abs(peak), abs(peak), 1, 1],
                          bounds=([-np.inf, -np.inf, np.log(span / 1e5), np.log(span / 1e5)],
                                  [np.inf, np.inf, np.log(span), np.log(span)]))
            for guess in guesses]
    fit = min(fits, key=lambda result: result.cost)
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if rms > FIT_SPREAD * abs(peak):
        raise StepError(f"the recovery is not two lags: {rms:.3g} Ohm rms misfit against a "
                        f"{abs(peak):.3g} Ohm peak")
    settled, slow, log_slow, log_fast = fit.x
    lags = sorted([[float(slow), float(np.exp(log_slow))],
                   [float(-(settled + slow)), float(np.exp(log_fast))]], key=lambda lag: -lag[1])
    return {"settled_resistance": float(settled), "lags": lags, "loaded_vreg": start,
            "peak_resistance": peak, "peak_time": peak_time}


# RUNS

def ngspice(folder, name, text, output):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    Path(folder, output).unlink(missing_ok=True)
    Path(folder, name + ".spice").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise StepError(f"ngspice exited {result.returncode} on {folder / name}.spice")
    try:
        oscillator.check_log(Path(folder, name + ".log").read_text(errors="replace"))
    except oscillator.MeasureError as error:
        raise StepError(f"{folder / name}.log: {error}") from error
    if not Path(folder, output).exists():
        raise StepError(f"{folder / name}.spice wrote no {output}")
    return Path(folder, output)


def ring(folder, header, netlist, vdd, band, vctrl, vreg):
    """The ring's figures (ring_figures()) at one band and lock point, from the ring deck."""
    path = ngspice(folder, "ring", ring_deck(header, netlist, vdd, band, vctrl, vreg), "ring.dat")
    figures = ring_figures(*read_columns(path, 4), vdd)
    if not figures["current_slope"] > 0:
        raise StepError(f"the ring's current falls with VCTRL ({figures['current_slope']:.3g} A/V)")
    return figures


def measure(folder, header, netlist, vdd, band, vctrl, vreg):
    """The regulator's part of the ring's gain at one band and lock point.

    Returns the ring's figures (ring_figures()), the regulator's recovery (recovery())
    and seconds, the wall time of both runs."""
    started = time.monotonic()
    figures = ring(folder, header, netlist, vdd, band, vctrl, vreg)

    step = figures["current_slope"] * LOAD_STEP_VCTRL
    path = ngspice(folder, "ldo", ldo_deck(header, netlist, vdd, figures["ring_current"],
                                           figures["conductance"], figures["vreg"], step), "ldo.dat")
    time_axis, vreg_record = read_columns(path, 1)
    figures.update(recovery(time_axis, vreg_record, LOAD_AT, step))
    figures["load_step"] = step
    figures["seconds"] = time.monotonic() - started
    return figures

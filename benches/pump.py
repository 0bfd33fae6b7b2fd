"""Detector and pump on transistors: currents by pump code, reset pulse, leakage and gain around zero."""

import argparse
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

import loop_measure  # noqa: E402
from pump_code import CODES, RESET_TABLE, bits, units  # noqa: E402

REF_PERIOD = 10e-9
REF_START = 5e-9
# The pump dumps the idle side's current into VX, whose follower takes only
# a tenth of it, so with one side held on VX runs away and the current drifts
# after about 10 ns. Currents are read 2 to 4.5 ns after the switch turns on.
CURRENT_STOP = 12e-9
CURRENT_WINDOW = (2e-9, 4.5e-9)         # after the held side's rising edge
RESET_STOP = 30e-9
GAIN_ERRORS = (-0.4e-9, -0.2e-9, -0.1e-9, -0.05e-9, 0.0, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9)
GAIN_STOP = 50e-9
GAIN_WINDOW = (10e-9, 50e-9)            # four compared edges, each well inside
CENTRE_SPAN = 0.1e-9
SERIES_OHMS = 10


class PumpError(RuntimeError):
    pass


def pdk_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                "sky130_fd_sc_hd.spice")


# PUMP CODE PINS

def table_codes(table=RESET_TABLE):
    """The codes that a pump table sets, each once."""
    return sorted(set(table))


def code_pins(code, vdd, supply="vdd"):
    """PC1 and PC0 of a fixed code, each from a source through a kit buffer."""
    high, low = bits(code)
    return (f"Vpc1 pc1_src 0 {vdd * high:g}\n"
            f"Xpc1 pc1_src 0 0 {supply} {supply} pc1 sky130_fd_sc_hd__buf_1\n"
            f"Vpc0 pc0_src 0 {vdd * low:g}\n"
            f"Xpc0 pc0_src 0 0 {supply} {supply} pc0 sky130_fd_sc_hd__buf_1")


def code_name(code):
    return f"c{code}"


# DECK

def deck(header, netlist, vdd, vctrl_points, gain_errors=GAIN_ERRORS, codes=(RESET_TABLE[0],)):
    runs = []

    def code_lines(code):
        high, low = bits(code)
        return f"alterparam pc1={high}\nalterparam pc0={low}"

    first = codes[0]

    # bias point and leakage, both clocks stopped
    runs.append("op\necho RESULT vmid $&v(vmid)\nset vmid_op = $&v(vmid)")
    points = [(str(index), str(vctrl)) for index, vctrl in enumerate(vctrl_points)]
    for name, vctrl in points + [("vmid", "$vmid_op")]:
        runs.append(f"""alterparam vc={vctrl}
alterparam refon=0
alterparam fbon=0
{code_lines(first)}
reset
op
echo RESULT leak_{name} $&i(vset)
echo RESULT leakup_{name} $&v(up)
echo RESULT leakdn_{name} $&v(dn)""")

    # one side held on by the stopped clock of the other, at each VCTRL point at the
    # first code and at VMID at every code
    held = [(name, vctrl, first) for name, vctrl in points]
    held += [(f"vmid_{code_name(code)}", "$vmid_op", code) for code in codes]
    for name, vctrl, code in held:
        for side, refon, fbon in (("up", 1, 0), ("dn", 0, 1)):
            runs.append(f"""alterparam vc={vctrl}
alterparam refon={refon}
alterparam fbon={fbon}
alterparam lag=0
{code_lines(code)}
reset
tran 10p {CURRENT_STOP:.4e}
wrdata {side}_{name}.dat v(up) v(dn) i(vset)
destroy all""")

    # reset pulse and gain at VMID
    runs.append(f"""alterparam vc=$vmid_op
alterparam refon=1
alterparam fbon=1
alterparam lag=0
{code_lines(first)}
reset
tran 2p {RESET_STOP:.4e}
wrdata reset.dat v(up) v(dn) v(ref) v(fb)
destroy all""")
    for index, error in enumerate(gain_errors):
        runs.append(f"""alterparam lag={error:.4e}
reset
tran 10p {GAIN_STOP:.4e}
wrdata gain_{index}.dat v(up) v(dn) i(vset)
destroy all""")

    control = "\n\n".join(runs)
    pins = f"""Vpc1 pc1_src 0 {{{vdd}*pc1}}
Xpc1 pc1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_1
Vpc0 pc0_src 0 {{{vdd}*pc0}}
Xpc0 pc0_src 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_1"""
    clocks = f"""Vref ref_src 0 PULSE(0 {{{vdd}*refon}} {REF_START:.4e} 100p 100p 4.9n 10n)
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
Vfb fb_src 0 PULSE(0 {{{vdd}*fbon}} {{{REF_START:.4e}+lag}} 100p 100p 4.9n 10n)
Rfb fb_src fb_pad 50
Xfb1 fb_pad 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4"""
    params = f".param vc=0.85 lag=0 refon=1 fbon=1 pc1={bits(first)[0]} pc0={bits(first)[1]}"
    return fixture("sq_pfd and sq_cp, pump figures", header, netlist, vdd, params, pins, clocks,
                   "{vc}", f"""set numdgt=12
option method=trap

{control}

echo RESULT done 1""")


def fixture(title, header, netlist, vdd, params, pins, clocks, vctrl, control):
    """sq_pfd and sq_cp with their bias, VCTRL held through SERIES_OHMS; pins sets PC1 and
    PC0, clocks drives ref and fb, and control goes into the control block."""
    return f"""* {title}
.include {header}
.include {netlist}
.include {pdk_cells()}
{params}

* SUPPLY AND ENABLES
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vpfd pfd_src 0 {vdd}
Xpfd_en pfd_src 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
Vhold hold_src 0 0
Xhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* PUMP CODE, as the band bits reach the ring
{pins}

* BIAS, WITH THE REGULATOR AND A RING STAND-IN ON ITS OTHER OUTPUTS
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rring vreg 0 1.7k
Cring vreg 0 200f
Xpvco ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

* REFERENCE AND FEEDBACK, 100 ps edges through inverter pairs
{clocks}

* DEVICES UNDER TEST
Xpd vdd 0 ref fb pfd_en up upb dn dnb sq_pfd
Xcp vdd 0 up upb dn dnb ib_cp hold vmid vctrl pc1 pc0 sq_cp

* VCTRL HELD THROUGH A SMALL RESISTOR
Vset vset 0 {vctrl}
Rset vctrl vset {SERIES_OHMS}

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

* The detector's set nodes are dynamic and float while idle, and cold the operating point
* can leave them at mid-rail, so the side not clocked in a held run would read half on.
.ic v(xpd.up_setb)={vdd} v(xpd.dn_setb)={vdd}

.control
set num_threads=1
{control}
quit
.endc
.end
"""


# RESULTS

def parse_results(text, names):
    """Values of the RESULT lines named, as floats; every one must be present and finite."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "RESULT":
            if len(fields) != 3:
                raise PumpError(f"garbled result line: {line!r}")
            try:
                values[fields[1]] = float(fields[2])
            except ValueError as error:
                raise PumpError(f"garbled result line: {line!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise PumpError(f"no result for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise PumpError(f"{name} is not finite")
    return {name: values[name] for name in names}


def average(time_axis, value, start, stop):
    """Mean of value over [start, stop], trapezoidal, the window inside the record."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.size < 2 or time_axis[0] > start or time_axis[-1] < stop * (1 - 1e-9):
        raise PumpError(f"record {time_axis[0]:.3g} to {time_axis[-1]:.3g} s "
                        f"does not cover {start:.3g} to {stop:.3g} s")
    grid = np.union1d(time_axis[(time_axis > start) & (time_axis < stop)], [start, stop])
    sampled = np.interp(grid, time_axis, value)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def held_current(time_axis, up, dn, current, side, vdd, window=CURRENT_WINDOW):
    """Pump current with one side held on, over window after that side's first rising edge,
    positive for both sides.

    The held side must stay above 90% of vdd and the other below 10% for the whole window,
    and the current must flow the way that side pushes it."""
    if side not in ("up", "dn"):
        raise ValueError(side)
    on, off = (up, dn) if side == "up" else (dn, up)
    edges = loop_measure.rising_edges(time_axis, on, vdd / 2)
    if edges.size == 0:
        raise PumpError(f"{side} never rises")
    window = (edges[0] + window[0], edges[0] + window[1])
    inside = (np.asarray(time_axis) >= window[0]) & (np.asarray(time_axis) <= window[1])
    if not inside.any():
        raise PumpError("no samples in the current window")
    if np.min(np.asarray(on)[inside]) < 0.9 * vdd or np.max(np.asarray(off)[inside]) > 0.1 * vdd:
        raise PumpError(f"{side} is not the only side on in the current window")
    mean = average(time_axis, current, *window)
    value = mean if side == "up" else -mean
    if value <= 0:
        raise PumpError(f"{side} current {mean:.4g} A flows the wrong way")
    return value


def falling_edges(time_axis, value, threshold):
    return loop_measure.rising_edges(time_axis, -np.asarray(value, dtype=float), -threshold)


def reset_pulse(time_axis, up, dn, vdd):
    """Width of the overlap of UP and DN in the last complete pulse pair of the record."""
    threshold = vdd / 2
    rises = [loop_measure.rising_edges(time_axis, signal, threshold) for signal in (up, dn)]
    falls = [falling_edges(time_axis, signal, threshold) for signal in (up, dn)]
    widths = []
    for up_rise in rises[0]:
        dn_rise = rises[1][np.argmin(np.abs(rises[1] - up_rise))] if rises[1].size else None
        if dn_rise is None or abs(dn_rise - up_rise) > REF_PERIOD / 4:
            continue
        start = max(up_rise, dn_rise)
        ends = [edges[edges > start] for edges in falls]
        if ends[0].size == 0 or ends[1].size == 0:
            continue
        widths.append(min(ends[0][0], ends[1][0]) - start)
    if not widths:
        raise PumpError("no UP and DN pulse pair in the reset record")
    width = widths[-1]
    if width <= 0:
        raise PumpError(f"UP and DN do not overlap ({width:.3g} s)")
    return float(width)


def charge_per_cycle(time_axis, current, window=GAIN_WINDOW, period=REF_PERIOD):
    return average(time_axis, current, *window) * period


def gain(errors, charges, centre_span=CENTRE_SPAN):
    """Slope of charge against phase error over all points and within centre_span of zero,
    with a check that the charge rises with the error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < 3:
        raise PumpError("gain needs at least three matching errors and charges")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    slope, offset = np.polyfit(errors, charges, 1)
    centre = np.abs(errors) <= centre_span * (1 + 1e-9)
    if centre.sum() < 2:
        raise PumpError("fewer than two gain points near zero")
    centre_slope = np.polyfit(errors[centre], charges[centre], 1)[0]
    departure = np.max(np.abs(charges - (slope * errors + offset)))
    return {
        "gain_slope": float(slope),
        "gain_slope_centre": float(centre_slope),
        "gain_offset": float(offset),
        "gain_departure": float(departure),
        "gain_monotonic": bool(np.all(np.diff(charges) > 0)),
    }


def mismatch(i_up, i_dn):
    """Up minus down over their mean."""
    return 2 * (i_up - i_dn) / (i_up + i_dn)


def unit_departure(currents):
    """Largest departure of a code's current per unit from the mean over the codes, as a
    fraction, with currents {code: amps} of at least two codes."""
    if len(currents) < 2:
        raise PumpError("the units of the code need at least two codes")
    per_unit = {code: amps / units(code) for code, amps in currents.items()}
    mean = sum(per_unit.values()) / len(per_unit)
    if not (math.isfinite(mean) and mean > 0):
        raise PumpError(f"pump currents {currents!r} give no unit")
    return max(abs(value / mean - 1) for value in per_unit.values())


# RUN

def measure(folder, header, netlist, vdd, vctrl_points=(0.45, 0.85, 1.25), gain_errors=GAIN_ERRORS,
            codes=None):
    """Pump currents at each VCTRL point and at VMID, the reset pulse, leakage and gain.

    codes are the pump codes measured at VMID, the table's by default. The VCTRL points,
    leakage, reset pulse and gain are taken at the first of them. With no gain_errors the
    gain runs and figures are left out, for a caller that needs only the currents and the
    reset pulse.

    Keys: vctrl, i_up, i_dn, mismatch (lists by point), vmid, code, pump_currents
    ({code: [i_up, i_dn]} at VMID), i_up_vmid and i_dn_vmid (at code), reset_delay (s),
    leakage (A, worst magnitude with both clocks stopped, VMID included), leakage_points,
    gain_errors (s), gain_charges (C), gain_slope and gain_slope_centre (C/s), gain_offset (C),
    gain_departure (C), gain_monotonic, seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    vctrl_points = [float(point) for point in vctrl_points]
    codes = list(table_codes() if codes is None else codes)
    if not codes or len(set(codes)) != len(codes):
        raise PumpError(f"pump codes {codes!r} are not a list of distinct codes")
    for code in codes:
        try:
            bits(code)
        except ValueError as error:
            raise PumpError(str(error)) from error
    path = folder / "pump.spice"
    path.write_text(deck(header, netlist, vdd, vctrl_points, gain_errors, codes))
    for old in folder.glob("*.dat"):
        old.unlink()

    started = time.monotonic()
    with open(folder / "pump.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "pump.log").read_text()
    if result.returncode != 0:
        raise PumpError(f"ngspice exited {result.returncode}, see {folder}/pump.log")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise PumpError(f"ngspice: {errors[0].strip()}, see {folder}/pump.log")

    count = len(vctrl_points)
    stopped = [str(index) for index in range(count)] + ["vmid"]
    names = ["vmid", "done"]
    names += [f"{kind}_{name}" for name in stopped for kind in ("leak", "leakup", "leakdn")]
    values = parse_results(text, names)
    for name in stopped:
        if max(values[f"leakup_{name}"], values[f"leakdn_{name}"]) > 0.1 * vdd:
            where = "VMID" if name == "vmid" else f"{vctrl_points[int(name)]} V"
            raise PumpError(f"UP or DN is on with both clocks stopped at {where}")

    def record(name, columns):
        return loop_measure.read_wrdata(folder / f"{name}.dat", columns)

    currents = {}
    held = [str(index) for index in range(count)] + [f"vmid_{code_name(code)}" for code in codes]
    for name in held:
        for side in ("up", "dn"):
            time_axis, data = record(f"{side}_{name}", ["up", "dn", "i"])
            currents[side, name] = held_current(time_axis, data["up"], data["dn"], data["i"],
                                                side, vdd)

    time_axis, data = record("reset", ["up", "dn", "ref", "fb"])
    reset_delay = reset_pulse(time_axis, data["up"], data["dn"], vdd)

    charges = []
    for index in range(len(gain_errors)):
        time_axis, data = record(f"gain_{index}", ["up", "dn", "i"])
        charges.append(charge_per_cycle(time_axis, data["i"]))

    i_up = [currents["up", str(index)] for index in range(count)]
    i_dn = [currents["dn", str(index)] for index in range(count)]
    by_code = {code: [currents["up", f"vmid_{code_name(code)}"],
                      currents["dn", f"vmid_{code_name(code)}"]] for code in codes}
    leakage_points = [values[f"leak_{index}"] for index in range(count)]
    figures = {
        "vctrl": vctrl_points,
        "i_up": i_up,
        "i_dn": i_dn,
        "mismatch": [mismatch(up, dn) for up, dn in zip(i_up, i_dn)],
        "vmid": values["vmid"],
        "code": codes[0],
        "pump_currents": by_code,
        "i_up_vmid": by_code[codes[0]][0],
        "i_dn_vmid": by_code[codes[0]][1],
        "reset_delay": reset_delay,
        "leakage": max(abs(value) for value in leakage_points + [values["leak_vmid"]]),
        "leakage_points": leakage_points,
        "seconds": seconds,
    }
    if gain_errors:
        figures.update(gain_errors=list(gain_errors), gain_charges=charges)
        figures.update(gain(gain_errors, charges))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if None in (args.folder, args.header, args.netlist, args.vdd):
        parser.error("folder, header, netlist and vdd are needed")
    try:
        figures = measure(args.folder, args.header, args.netlist, args.vdd, codes=range(CODES))
        pump = figures["pump_currents"]
        departures = [unit_departure({code: pair[side] for code, pair in pump.items()})
                      for side in (0, 1)]
    except (PumpError, loop_measure.RecordError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    print(f"code = {figures['code']}")
    for index, vctrl in enumerate(figures["vctrl"]):
        label = f"{vctrl:.2f}".replace(".", "v")
        print(f"i_up_ua_{label} = {figures['i_up'][index] * 1e6:.3f}")
        print(f"i_dn_ua_{label} = {figures['i_dn'][index] * 1e6:.3f}")
        print(f"mismatch_pct_{label} = {figures['mismatch'][index] * 100:.3f}")
    print(f"vmid = {figures['vmid']:.4f}")
    for code, (up, dn) in pump.items():
        print(f"i_up_ua_vmid_{code_name(code)} = {up * 1e6:.3f}")
        print(f"i_dn_ua_vmid_{code_name(code)} = {dn * 1e6:.3f}")
        print(f"mismatch_pct_vmid_{code_name(code)} = {mismatch(up, dn) * 100:.3f}")
    print(f"unit_departure_pct_up = {departures[0] * 100:.3f}")
    print(f"unit_departure_pct_dn = {departures[1] * 100:.3f}")
    print(f"reset_delay_ps = {figures['reset_delay'] * 1e12:.1f}")
    print(f"leakage_na = {figures['leakage'] * 1e9:.4f}")
    for error, charge in zip(figures["gain_errors"], figures["gain_charges"]):
        print(f"charge_fc_{error * 1e12:+.0f}ps = {charge * 1e15:.3f}")
    print(f"gain_slope_ua = {figures['gain_slope'] * 1e6:.2f}")
    print(f"gain_slope_centre_ua = {figures['gain_slope_centre'] * 1e6:.2f}")
    print(f"gain_offset_fc = {figures['gain_offset'] * 1e15:.3f}")
    print(f"gain_departure_fc = {figures['gain_departure'] * 1e15:.3f}")
    print(f"gain_monotonic = {int(figures['gain_monotonic'])}")
    print(f"bench_minutes = {figures['seconds'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

SETTLE = 6e-9                 # ring and level shifter settle after the .ic
PRE_RUN = 8e-9                # ring's mean current for the regulator preset
CYCLES = 8
STEPS_PER_CYCLE = 50
FASTEST = 1.2e9               # sets the time step
SLOWEST = 0.7e9               # sets the stop time
VCTRL_RESISTANCE = 5.5e3      # sq_lf's R1
VCTRL_CAPACITANCE = 6.5e-12   # sq_lf's C2

# ngspice keeps going after these, so the log is read for them.
LOG_FAILURES = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|not found|cannot|"
    r"unknown (?:subckt|model|parameter)|could not", re.IGNORECASE)


class MeasureError(RuntimeError):
    pass


def pdk_path(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", *parts)


# DECK

def band_bits(band):
    if not 0 <= int(band) <= 63:
        raise MeasureError(f"band {band} is outside 0 to 63")
    return [(int(band) >> bit) & 1 for bit in range(5, -1, -1)]


def deck(points, header, netlist, vdd, temp=None, settle=SETTLE, cycles=CYCLES,
         slowest=SLOWEST, fastest=FASTEST, preset=True):
    """The whole run: one circuit, one transient a point, each written to point_<k>.txt."""
    step = 1 / (STEPS_PER_CYCLE * fastest)
    stop = settle + (cycles + 3) / slowest
    temperature = "" if temp is None else f".temp {temp}\n"
    first_band, first_vctrl = points[0]
    bits = band_bits(first_band)

    running = ["let extra = running - i(Vring)[0]", "set extra = \"$&extra\"", "destroy all",
               "alter Vpreset dc=$extra"]
    runs = []
    for index, (band, vctrl) in enumerate(points):
        lines = [f"alter Vb{5 - k} dc={vdd * bit}" for k, bit in enumerate(band_bits(band))]
        lines.append(f"alter Vctrl dc={float(vctrl):.6g}")
        if preset and index == 0:
            for _ in range(2):
                lines += [f"tran {step:.4g} {PRE_RUN:.4g} 0 {step:.4g}",
                          f"meas tran running avg i(Vring) from={PRE_RUN / 2:.4g} to={PRE_RUN:.4g}",
                          *running]
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata point_{index}.txt v(ck) v(vreg) i(Vdd) v(vmid) i(Vddck)"]
        if preset:
            # Each point's run sets the preset for the next, which is close.
            lines += [f"meas tran running avg i(Vring) from={settle:.4g} to={stop:.4g}", *running]
        else:
            lines.append("destroy all")
        runs.append("\n".join(lines))
    runs = "\n\n".join(runs)

    return f"""* sq_vco, sq_bias, sq_ldo and sq_ckbuf, {len(points)} operating points
.include {header}
{temperature}.include {netlist}
.include {pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}

* SUPPLIES
* Vdd feeds sq_bias and sq_ldo, and so the ring, Vddck the clock buffer.
* Buffers and loads sit on vddl.
Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddl vddl 0 {vdd}

* ENABLES AND RESET FROM KIT BUFFERS
Ven en_src 0 {vdd}
Xen en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xrst rst_src 0 0 vddl vddl rstb sky130_fd_sc_hd__buf_2

* BAND CODE
Vb5 band5_src 0 {vdd * bits[0]}
Xb5 band5_src 0 0 vddl vddl b5 sky130_fd_sc_hd__buf_1
Vb4 band4_src 0 {vdd * bits[1]}
Xb4 band4_src 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_1
Vb3 band3_src 0 {vdd * bits[2]}
Xb3 band3_src 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_1
Vb2 band2_src 0 {vdd * bits[3]}
Xb2 band2_src 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_1
Vb1 band1_src 0 {vdd * bits[4]}
Xb1 band1_src 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_1
Vb0 band0_src 0 {vdd * bits[5]}
Xb0 band0_src 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_1

* CONTROL VOLTAGE
* Held by a source behind the filter's R1, with C2 at the pin.
Vctrl vctrl_src 0 {float(first_vctrl):.6g}
Rctrl vctrl_src vctrl {VCTRL_RESISTANCE:g}
Cctrl vctrl 0 {VCTRL_CAPACITANCE:g}

* BIAS AND REGULATOR
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
* The pump's bias sink is loaded by a resistor from vddl.
Rcp vddl ib_cp 100k

* OSCILLATOR AND CLOCK BUFFER
* Vring is a current probe for the regulator preset below.
Vring vreg vreg_ring 0
Xvco vreg_ring 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
Xckbuf vddck vreg_ring 0 osc ck ckb ckfb sq_ckbuf

* QUADRATURE DIVIDER WITH THE SERIALIZER LOAD
Xqdiv vddl 0 ck ckb rstb phase_i phase_q phase_ib phase_qb sq_qdiv
Cphase_i phase_i 0 90f
Cphase_q phase_q 0 90f
Cphase_ib phase_ib 0 90f
Cphase_qb phase_qb 0 90f

* FEEDBACK DIVIDER AT /8
Vp p_src 0 0
Xp2 p_src 0 0 vddl vddl p2 sky130_fd_sc_hd__buf_1
Xp1 p_src 0 0 vddl vddl p1 sky130_fd_sc_hd__buf_1
Xp0 p_src 0 0 vddl vddl p0 sky130_fd_sc_hd__buf_1
Xfbdiv vddl 0 ckfb p2 p1 p0 fb sq_fbdiv
Cfb fb 0 20f

* WIRES BETWEEN BLOCKS
cw_vreg_200um vreg 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_vco_100um ib_vco 0 10f
cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f
cw_ckfb_80um ckfb 0 8f

* REGULATOR AT THE RING'S MEAN CURRENT
* The operating point has the ring stopped, so the regulator sees less than its
* running load and VREG starts high, then takes hundreds of ns to settle. Bpreset
* draws the difference during the operating point only and is gone 20 ps into
* the run. Its value is the ring's mean current in the previous run, or in a
* short pre-run for the first point, less its current in the operating point.
Vpreset preset 0 0
Bpreset vreg 0 i=v(preset)*max(0, 1 - time/20p)

* RING START
* The ring's only operating point is its balanced one, which Newton finds
* slowly and from which it starts late, so its first node is held low and its
* second high, below any VREG.
.ic v(xvco.na)=0 v(xvco.nb)=1.0

* A gate node behind a resistor (IB's filter in sq_vco) goes singular in source
* stepping while its diode is off, so every node gets 1 TOhm to ground.
.option rshunt=1e12

.control
set num_threads=1
option method=trap
set wr_singlescale
set numdgt=10
set extra = 0
{runs}
quit
.endc
.end
"""


# RECORD

def read_record(path):
    """Time, CK, VREG, current into the chain's supplies and VMID from one point's wrdata."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 6:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected 6")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3] + data[:, 5], data[:, 4]


def rising_edges(time_axis, value, threshold):
    """Times at which value crosses threshold going up, linearly interpolated."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.shape != value.shape or time_axis.size < 2:
        raise MeasureError("edge search needs matching time and value arrays")
    index = np.nonzero((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def window_mean(time_axis, value, start, stop):
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds fewer than two samples")
    return float(np.trapezoid(value[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def figures(time_axis, ck, vreg, current, vmid, vdd, settle=SETTLE, cycles=CYCLES):
    """Frequency over the first cycles after settle, and means over exactly those cycles."""
    edges = rising_edges(time_axis, ck, vdd / 2)
    edges = edges[edges > settle]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising CK edges after {settle * 1e9:g} ns, "
                           f"{cycles + 1} needed")
    start, stop = edges[0], edges[cycles]
    half = (start + stop) / 2
    return {
        "frequency": float(cycles / (stop - start)),
        "vreg": window_mean(time_axis, vreg, start, stop),
        "supply_current": -window_mean(time_axis, current, start, stop),
        "vmid": window_mean(time_axis, vmid, start, stop),
        "vreg_drift": float(window_mean(time_axis, vreg, half, stop)
                            - window_mean(time_axis, vreg, start, half)) / (stop - start) * 2,
    }


def check_log(text, temp=None):
    bad = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise MeasureError("ngspice log: " + " | ".join(bad[:5]))
    if temp is not None:
        seen = {float(value) for value in re.findall(r"analysis at TEMP = ([-+.\deE]+)", text)}
        if seen != {float(temp)}:
            raise MeasureError(f"ngspice ran at temperature {sorted(seen)}, not {temp}")


# RUN

def run(points, folder, header, netlist, vdd, temp=None, name="oscillator", **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise MeasureError("no operating points")
    for index in range(len(points)):
        Path(folder, f"point_{index}.txt").unlink(missing_ok=True)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck(points, header, netlist, vdd, temp, **{
        key: value for key, value in options.items()
        if key in ("settle", "cycles", "slowest", "fastest", "preset")}))
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}, see {folder / name}.log")
    check_log(log_text, temp)
    return points, seconds


def measure(points, folder, header, netlist, vdd, temp=None, **options):
    """Frequency, VREG, supply current and VMID at each (band, vctrl) point.

    One ngspice process runs every point in turn. Each dict holds band, vctrl,
    frequency (Hz, from CK rising edges after the settling time), vreg (V),
    supply_current (A, the mean from the chain's VDD, which feeds sq_bias,
    sq_ldo and so sq_vco, and sq_ckbuf), vmid (V, sq_bias's VMID at this
    corner and temperature) and vreg_drift (V/s over the counted cycles, a
    check that the regulator has settled). With temp, the deck sets that
    temperature after the header. Options: settle (s), cycles, slowest and
    fastest (Hz, for the stop time and step), vreg_start (V, VREG's initial
    condition). Any failure raises MeasureError. The run's wall time in seconds
    is left in measure.seconds.
    """
    settle = options.get("settle", SETTLE)
    cycles = options.get("cycles", CYCLES)
    points, seconds = run(points, folder, header, netlist, vdd, temp, **options)
    results = []
    for index, (band, vctrl) in enumerate(points):
        path = Path(folder, f"point_{index}.txt")
        if not path.exists():
            raise MeasureError(f"no record for band {band} at VCTRL {vctrl} V ({path})")
        try:
            values = figures(*read_record(path), vdd, settle=settle, cycles=cycles)
        except MeasureError as error:
            raise MeasureError(f"band {band} at VCTRL {vctrl} V: {error}") from error
        results.append({"band": band, "vctrl": vctrl, **values})
    measure.seconds = seconds
    return results


def vmid(folder, header, netlist, vdd, temp=None):
    """VMID of sq_bias at the corner, from an operating point of sq_bias alone (V).

    measure() also returns it with every point, as vmid.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperature = "" if temp is None else f".temp {temp}\n"
    out = folder / "vmid.txt"
    out.unlink(missing_ok=True)
    (folder / "vmid.spice").write_text(f"""* VMID of sq_bias
.include {header}
{temperature}.include {netlist}
.include {pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Rcp vdd ib_cp 100k
Rldo vdd ib_ldo 100k
Rvco vdd ib_vco 100k
.control
set num_threads=1
op
echo "vmid = $&v(vmid)" > vmid.txt
quit
.endc
.end
""")
    with open(folder / "vmid.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "vmid.spice"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}, see {folder}/vmid.log")
    check_log((folder / "vmid.log").read_text(errors="replace"), temp)
    try:
        value = float(out.read_text().split("=")[1])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"no VMID in {out}") from error
    if not 0.3 < value < vdd - 0.3:
        raise MeasureError(f"VMID {value} V is not inside the control range")
    return value

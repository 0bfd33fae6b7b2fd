"""Noise sources of the loop at one corner, from ngspice: the ring's impulse sensitivity and
device noise, the pump, the filter, the ring's bias and the regulator."""

import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import oscillator  # noqa: E402
import pump as charge_pump  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

# model/noise.py has this file's name, so it is loaded by its path.
_spec = importlib.util.spec_from_file_location("noise_model", ROOT / "model" / "noise.py")
noise_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_model)

NODES = ("na", "nb", "osc")        # ring nodes, as named inside sq_vco
KICKS = 24
KICK_SPACING = 4                   # ring cycles from one kick to the next
KICK_CHARGE = 3e-15                # C, about 2% of a ring node's swing charge
KICK_EDGE = 2e-12
KICK_TOP = 6e-12
SETTLE = 20e-9
STEPS_PER_CYCLE = 100
PRERUN_STEPS = 50
PRERUN_STOP = 150e-9
GAIN_STEP = 10e-3                  # V, VREG is held this far below and then above its point
GAIN_STEP_AT = 60e-9
GAIN_EDGE = 1e-9
GAIN_SETTLE = 15e-9                # after the start and after the step
GAIN_STOP = 120e-9
LOAD_GUESS = 0.8e-3                # A, the ring's current for the first operating point
VREG_GUESS = 1.3                   # V, sets the stand-in's slope with LOAD_GUESS
VREG_AGREEMENT = 5e-3              # V, first and final operating points of VREG
BIAS_POINTS = 16
SWEEP_POINTS = 8                   # a decade
SWEEP_START = 1e3
SWEEP_STOP = 10e9
FILTER_SHUNT = 1e9                 # noiseless DC path for the filter's floating node

# ngspice keeps going after these, so the log is read for them.
LOG_FAILURES = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|not found|cannot|"
    r"unknown (?:subckt|model|parameter)|could not|no convergence", re.IGNORECASE)


class NoiseError(RuntimeError):
    pass


def kit_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                "sky130_fd_sc_hd.spice")


def band_bits(band):
    if not 0 <= int(band) <= 63:
        raise NoiseError(f"band {band} is outside 0 to 63")
    return [(int(band) >> bit) & 1 for bit in range(5, -1, -1)]


def band_code(band, vdd, supply="vdd"):
    return "\n".join(
        f"Vb{5 - k} band{5 - k}_src 0 {vdd * bit}\n"
        f"Xb{5 - k} band{5 - k}_src 0 0 {supply} {supply} b{5 - k} sky130_fd_sc_hd__buf_1"
        for k, bit in enumerate(band_bits(band)))


# RING TRANSIENTS

def chain(header, netlist, vdd, band, vctrl, preset=None, held_vreg=None):
    """The ring with its bias, regulator, clock buffer and divider load. preset holds node
    voltages for .ic, and held_vreg a source value that stands for sq_ldo."""
    if held_vreg is None:
        regulator = "Xldo vdd 0 en vref ib_ldo vreg sq_ldo"
    else:
        regulator = f"Rldo vddl ib_ldo 100k\nVvreg vreg 0 {held_vreg}"
    presets = "".join(f".ic v({node})={value:.6f}\n" for node, value in (preset or {}).items())
    return f""".include {header}
.include {netlist}
.include {kit_cells()}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* ENABLES AND RESET FROM KIT BUFFERS
Ven en_src 0 {vdd}
Xen en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xrst rst_src 0 0 vddl vddl rstb sky130_fd_sc_hd__buf_2

* BAND CODE
{band_code(band, vdd, 'vddl')}

* CONTROL VOLTAGE
* The loop filter's C2 holds VCTRL at the ring's rate, so a source stands for it.
Vctrl vctrl 0 {vctrl}

* BIAS AND REGULATOR
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
{regulator}
Rcp vddl ib_cp 100k

* OSCILLATOR AND CLOCK BUFFER
Xvco vreg 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf

{oscillator.QUADRATURE_LOAD}

* FEEDBACK DIVIDER INPUT
* sq_fbdiv draws nothing from VREG and cannot reach the ring past the buffer,
* so a capacitor for its first cell's clock gates (11.4 um by 0.15 um) stands
* for it and keeps the divider's switching out of the run.
Cfbdiv ckfb 0 25f

* WIRES BETWEEN BLOCKS
cw_vreg_200um vreg 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_vco_100um ib_vco 0 10f
cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f
cw_ckfb_80um ckfb 0 8f

* RING START
.ic v(xvco.na)=0 v(xvco.nb)={vdd}

* CLOCK BUFFER START
* Its first stage's output is held low, as in the osc bench's deck.
.ic v(xckbuf.a)=0
{presets}"""


def kick_wave(times):
    """PWL of unit trapezoids whose area is KICK_EDGE + KICK_TOP seconds."""
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} 1",
                   f"{start + KICK_EDGE + KICK_TOP:.6e} 1",
                   f"{start + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    return "Vkick kick 0 pwl(" + " ".join(points) + ")"


def kick_sources():
    return "\n".join(f"Gkick_{node} 0 {node_path(node)} kick 0 0" for node in NODES)


def node_path(node):
    return "osc" if node == "osc" else f"xvco.{node}"


RECORDED = ["v(osc)", "v(xvco.na)", "v(xvco.nb)", "v(xvco.vbn)", "v(xvco.vbp)", "v(vreg)",
            "v(ib_vco)"]


def prerun_deck(header, netlist, vdd, band, vctrl, frequency_guess, preset):
    step = 1 / (PRERUN_STEPS * frequency_guess)
    return f"""* sq_vco period from the regulator's settled point, band {band}, VCTRL {vctrl} V
{chain(header, netlist, vdd, band, vctrl, preset=preset)}
.control
set num_threads=1
set wr_singlescale
set numdgt=12
option method=trap
tran {step:.4e} {PRERUN_STOP:.4e} 0 {step:.4e}
wrdata prerun.txt v(osc) v(vreg)
quit
.endc
.end
"""


def gain_deck(header, netlist, vdd, band, vctrl, vreg, frequency_guess):
    """The ring and its clock buffer on a held VREG, stepped from below to above vreg."""
    step = 1 / (PRERUN_STEPS * frequency_guess)
    low, high = vreg - GAIN_STEP, vreg + GAIN_STEP
    held = (f"pwl(0 {low:.6f} {GAIN_STEP_AT:.4e} {low:.6f} "
            f"{GAIN_STEP_AT + GAIN_EDGE:.4e} {high:.6f})")
    return f"""* sq_vco frequency and current on a held VREG, band {band}, VCTRL {vctrl} V
{chain(header, netlist, vdd, band, vctrl, held_vreg=held)}
.control
set num_threads=1
set wr_singlescale
set numdgt=12
option method=trap
tran {step:.4e} {GAIN_STOP:.4e} 0 {step:.4e}
wrdata gain.txt v(osc) v(vreg) i(vvreg)
quit
.endc
.end
"""


def regulator_deck(header, netlist, vdd, band, vctrl, vreg, current, conductance):
    """sq_bias and sq_ldo loaded by the ring's mean current and its incremental conductance,
    both noiseless. The ring stays on IB_VCO with its own supply held at vreg."""
    rest = current - vreg * conductance
    return f"""* sq_bias and sq_ldo at the ring's mean current, band {band}
.include {header}
.include {netlist}
.include {kit_cells()}

Vdd vdd 0 dc {vdd} ac 1
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
{band_code(band, vdd)}

* BIAS AND REGULATOR
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rcp vdd ib_cp 100k
cw_vreg_200um vreg 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_vco_100um ib_vco 0 10f

* RING AS A LOAD
* Its mean current and slope come from the held-VREG run. A noiseless resistor
* carries the slope, so the ring's own noise is not counted here.
Rring vreg 0 {1 / conductance:.6g} noisy=0
Iring vreg 0 {rest:.6e}

* RING ON IB_VCO
Vring vring 0 {vreg:.6f}
Vctrl vctrl 0 {vctrl}
Xvco vring 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco

.control
set num_threads=1
set sqrnoise
op
set filetype=ascii
write operating_point.raw
set filetype=binary
noise v(vreg) Vdd {sweep()}
setplot noise1
write regulator.raw
quit
.endc
.end
"""


def kick_deck(header, netlist, vdd, band, vctrl, period, kick_times, stop, preset):
    step = period / STEPS_PER_CYCLE
    gain = KICK_CHARGE / (KICK_EDGE + KICK_TOP)
    runs = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
            f"wrdata reference.txt {' '.join(RECORDED)}\ndestroy all"]
    for node in NODES:
        runs.append("\n".join(
            [f"alter @gkick_{other}[gain]={gain if other == node else 0:.6e}" for other in NODES]
            + [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata kick_{node}.txt v(osc)",
               "destroy all"]))
    runs = "\n\n".join(runs)
    return f"""* sq_vco impulse sensitivity, band {band}, VCTRL {vctrl} V, {len(kick_times)} kicks
{chain(header, netlist, vdd, band, vctrl, preset=preset)}
* CHARGE KICKS
{kick_wave(kick_times)}
{kick_sources()}

.control
set num_threads=1
set wr_singlescale
set numdgt=12
option method=trap
* Every run keeps the kick source, so their time steps agree until the first kick.
{runs}
quit
.endc
.end
"""


# NOISE DECKS

def sweep():
    return f"dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}"


def core_deck(header, netlist, vdd, band, vctrl, points):
    """sq_vco with its nodes, bias lines and supply held at each bias point in turn. The
    current in each node's holding source is that node's noise current, device by device."""
    runs = []
    for index, point in enumerate(points):
        holds = [f"alter Vhold_{name} dc={point[name]:.6f}" for name in point]
        for node in NODES:
            runs.append("\n".join(holds + [
                "destroy all", f"noise v(sense_{node}) Vhold_{node} {sweep()} 1",
                "setplot noise1", f"write core_{index}_{node}.raw"]))
    runs = "\n\n".join(runs)
    first = points[0]
    return f"""* sq_vco device noise at {len(points)} bias points of its cycle, band {band}
.include {header}
.include {netlist}
.include {kit_cells()}

Vdd vdd 0 {vdd}
{band_code(band, vdd)}
Vctrl vctrl 0 {vctrl}

* RING AND ITS CLOCK BUFFER
Xvco vreg 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf
Cck ck 0 100f
Cckb ckb 0 100f
Cckfb ckfb 0 20f

* HOLDING SOURCES
* The bias lines and VREG are held as well, so that their noise, which the
* bias and regulator shares carry, is not counted here again.
Vhold_na xvco.na 0 dc {first['na']:.6f} ac 1
Vhold_nb xvco.nb 0 dc {first['nb']:.6f} ac 1
Vhold_osc osc 0 dc {first['osc']:.6f} ac 1
Vhold_vbn xvco.vbn 0 {first['vbn']:.6f}
Vhold_vbp xvco.vbp 0 {first['vbp']:.6f}
Vhold_vreg vreg 0 {first['vreg']:.6f}
Vhold_ib ib_vco 0 {first['ib']:.6f}
Hsense_na sense_na 0 Vhold_na 1
Hsense_nb sense_nb 0 Vhold_nb 1
Hsense_osc sense_osc 0 Vhold_osc 1

.control
set num_threads=1
set sqrnoise
set filetype=binary
{runs}
quit
.endc
.end
"""


def supply_deck(header, netlist, vdd, band, vctrl, points, code):
    """The ring's bias lines with the ring held at each bias point, the pump at code with
    both sides on, and the filter alone."""
    runs = []
    for index, point in enumerate(points):
        holds = [f"alter Vring_{name} dc={point[name]:.6f}" for name in NODES]
        runs.append("\n".join(holds + [
            "destroy all", f"noise v(xvco.vbp, vreg) Vctrl {sweep()}",
            "setplot noise1", f"write bias_{index}.raw"]))
    runs.append(f"destroy all\nnoise v(sense_cp) Vcp {sweep()}\nsetplot noise1\nwrite pump.raw")
    runs.append(f"destroy all\nnoise v(vctrl_lf) Vlf {sweep()}\nsetplot noise1\nwrite filter.raw")
    runs = "\n\n".join(runs)
    first = points[0]
    return f"""* Ring bias, pump and filter noise, band {band}, VCTRL {vctrl} V
.include {header}
.include {netlist}
.include {kit_cells()}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
{band_code(band, vdd)}

* RING BIAS AND REGULATOR
* The ring's nodes are held at a bias point, the rest of the chain is free.
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rcp vdd ib_cp 100k
Vctrl vctrl 0 dc {vctrl} ac 1
Xvco vreg 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf
Cck ck 0 100f
Cckb ckb 0 100f
Cckfb ckfb 0 20f
Vring_na xvco.na 0 {first['na']:.6f}
Vring_nb xvco.nb 0 {first['nb']:.6f}
Vring_osc osc 0 {first['osc']:.6f}
cw_vreg_200um vreg 0 20f
cw_ib_vco_100um ib_vco 0 10f

* PUMP WITH BOTH SIDES ON, AS DURING THE RESET PULSE
Xbias_cp vdd 0 en ib_cp_cp ib_ldo_cp ib_vco_cp vref_cp vmid_cp sq_bias
Rldo_cp vdd ib_ldo_cp 100k
Rvco_cp vdd ib_vco_cp 100k
Von on_src 0 {vdd}
Xup on_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xupb on_src 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Xdn on_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
Xdnb on_src 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
Vhold hold_src 0 0
Xhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
{charge_pump.code_pins(code, vdd)}
Xcp vdd 0 up upb dn dnb ib_cp_cp hold vmid_cp vctrl_cp pc1 pc0 sq_cp
Vcp vctrl_cp 0 dc {vctrl} ac 1
Hsense_cp sense_cp 0 Vcp 1

* FILTER ALONE
* Its VCTRL node has no DC path of its own, so a noiseless resistor gives one.
Xlf vctrl_lf 0 sq_lf
Rlf vctrl_lf lf_src {FILTER_SHUNT:g} noisy=0
Vlf lf_src 0 dc {vctrl} ac 1

.control
set num_threads=1
set sqrnoise
set filetype=binary
{runs}
quit
.endc
.end
"""


# RECORDS

def read_wrdata(path, count):
    """Time and count value columns of a wrdata file written with wr_singlescale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != count + 1:
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: time does not increase")
    return data[:, 0], [data[:, column] for column in range(1, count + 1)]


def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot, by name."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise NoiseError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise NoiseError(f"{path}: not a real plot")
    if count != len(names) or points < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} declared, "
                         f"{points} points")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


PRESET_NODE = re.compile(r"v\(((?:xbias|xldo)\.[a-z0-9_]+|vref|vreg|ib_ldo)\)")


def read_operating_point(path):
    """Node voltages of an ASCII ngspice raw file with one operating point, by name."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) != 3 or parts[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    values = [line.split()[-1] for line in lines[values_at:values_at + count]]
    if len(values) != count or not lines[values_at].split()[:1] == ["0"]:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise NoiseError(f"{path}: a value is not finite")
    return dict(zip(names, numbers))


def preset_nodes(operating_point):
    """The regulator's and the bias cell's own nodes, VREF, VREG and IB_LDO, for .ic."""
    nodes = {}
    for name, value in operating_point.items():
        match = PRESET_NODE.fullmatch(name)
        if match:
            nodes[match.group(1)] = value
    for needed in ("vreg", "vref", "xldo.gp"):
        if needed not in nodes:
            raise NoiseError(f"the operating point has no {needed}")
    return nodes


def noise_spectrum(path):
    """Frequency, total output noise (V^2/Hz) and the flicker part of it from a noise raw file.

    A negative density anywhere is refused, because the kit's models give some fully-on
    devices a negative thermal noise, which would cancel real noise in the sum."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no {name}")
    frequency = vectors["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not increase")
    negative = [name for name, value in vectors.items()
                if name.startswith("onoise") and np.any(value < 0)]
    if negative:
        raise NoiseError(f"{path}: negative noise density in {', '.join(negative[:3])}")
    flicker = {name[:-len("1overf") - 1]: value for name, value in vectors.items()
               if name.startswith("onoise") and name.endswith("1overf")}
    return frequency, vectors["onoise_spectrum"], flicker


# MEASUREMENTS

def ngspice(folder, name, text, expected):
    path = Path(folder, name + ".spice")
    path.write_text(text)
    for output in expected:
        Path(folder, output).unlink(missing_ok=True)
    started = time.monotonic()
    with open(Path(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = Path(folder, name + ".log").read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited {result.returncode}, see {folder}/{name}.log")
    bad = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise NoiseError(f"{folder}/{name}.log: " + " | ".join(bad[:5]))
    missing = [output for output in expected if not Path(folder, output).exists()]
    if missing:
        raise NoiseError(f"{name} wrote no {', '.join(missing[:3])}")
    return seconds


def rising_edges(time_axis, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def period_after(time_axis, osc, start):
    level = 0.5 * (osc[time_axis > start].max() + osc[time_axis > start].min())
    edges = rising_edges(time_axis, osc, level)
    edges = edges[edges > start]
    if edges.size < 6:
        raise NoiseError(f"{edges.size} ring edges after {start * 1e9:g} ns")
    return float(np.mean(np.diff(edges))), edges, level


def window_mean(time_axis, value, start, stop):
    cumulative = np.concatenate([[0], np.cumsum(np.diff(time_axis) * 0.5 * (value[1:] + value[:-1]))])
    return float((np.interp(stop, time_axis, cumulative) - np.interp(start, time_axis, cumulative))
                 / (stop - start))


def held_gain(time_axis, osc, vreg, current, step_at=GAIN_STEP_AT):
    """dF/dVREG (Hz/V), the ring's mean current (A) and its slope (S) from the held run.

    Whole cycles before the step and after it are compared. current is the held source's
    own, so the ring draws its negative."""
    windows = [(GAIN_SETTLE, step_at), (step_at + GAIN_EDGE + GAIN_SETTLE, time_axis[-1])]
    frequency, volts, amperes = [], [], []
    for start, stop in windows:
        _, edges, _ = period_after(time_axis, osc, start)
        edges = edges[edges < stop]
        if edges.size < 10:
            raise NoiseError(f"{edges.size} ring edges from {start * 1e9:g} to {stop * 1e9:g} ns")
        frequency.append((edges.size - 1) / (edges[-1] - edges[0]))
        volts.append(window_mean(time_axis, vreg, edges[0], edges[-1]))
        amperes.append(-window_mean(time_axis, current, edges[0], edges[-1]))
    span = volts[1] - volts[0]
    if span < 1e-3:
        raise NoiseError(f"VREG moved {span * 1e3:.3g} mV across the step")
    conductance = (amperes[1] - amperes[0]) / span
    if not min(amperes) > 0 or not conductance > 0:
        raise NoiseError(f"the ring drew {amperes[0]:.3g} A and {amperes[1]:.3g} A on "
                         f"{volts[0]:.4g} V and {volts[1]:.4g} V")
    return {"k_vreg": float((frequency[1] - frequency[0]) / span),
            "current": float(np.mean(amperes)), "conductance": float(conductance),
            "vreg": float(np.mean(volts)), "span": float(span),
            "frequency": float(np.mean(frequency))}


def bias_points(time_axis, columns, edges):
    """Node voltages at BIAS_POINTS even phases of the cycle between two rising edges."""
    start, period = edges[0], edges[1] - edges[0]
    names = ("osc", "na", "nb", "vbn", "vbp", "vreg", "ib")
    points = []
    for index in range(BIAS_POINTS):
        moment = start + index * period / BIAS_POINTS
        points.append({name: float(np.interp(moment, time_axis, column))
                       for name, column in zip(names, columns)})
    return np.arange(BIAS_POINTS) / BIAS_POINTS, points


def measure(folder, header, netlist, vdd, band, vctrl, frequency_guess=1e9, table=RESET_TABLE):
    """Every noise source of the loop at the corner of header, for the ring at band and vctrl,
    with the pump at the code that table sets for band.

    The result is a dict of plain lists (JSON) that model.noise.jitter takes as its sources.
    Every spectrum is one-sided. Any failure raises NoiseError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vctrl, band = float(vdd), float(vctrl), int(band)
    seconds = {}

    # regulator at a guessed load, then the ring on a held VREG there
    # The ring's frequency and current are taken on both sides of a small step of
    # VREG, so the gain is a slope at the point and not across a settling swing.
    seconds["regulator_guess"] = ngspice(folder, "regulator_guess", regulator_deck(
        header, netlist, vdd, band, vctrl, VREG_GUESS, LOAD_GUESS, LOAD_GUESS / VREG_GUESS),
        ["operating_point.raw"])
    first_vreg = preset_nodes(read_operating_point(folder / "operating_point.raw"))["vreg"]
    seconds["gain"] = ngspice(folder, "gain", gain_deck(
        header, netlist, vdd, band, vctrl, first_vreg, frequency_guess), ["gain.txt"])
    time_axis, (osc, vreg_wave, held_current) = read_wrdata(folder / "gain.txt", 3)
    held = held_gain(time_axis, osc, vreg_wave, held_current)

    # regulator at the ring's own current, and its noise there
    seconds["regulator"] = ngspice(folder, "regulator", regulator_deck(
        header, netlist, vdd, band, vctrl, held["vreg"], held["current"], held["conductance"]),
        ["operating_point.raw", "regulator.raw"])
    preset = preset_nodes(read_operating_point(folder / "operating_point.raw"))
    if abs(preset["vreg"] - first_vreg) > VREG_AGREEMENT:
        raise NoiseError(f"VREG moved from {first_vreg:.4f} V to {preset['vreg']:.4f} V "
                         f"between the guessed and the measured load")
    regulator_offset, regulator, _ = noise_spectrum(folder / "regulator.raw")

    # ring edges from the settled point
    # The kick deck starts from the same preset as the pre-run, so the pre-run's edges
    # place the kicks.
    seconds["prerun"] = ngspice(folder, "prerun", prerun_deck(
        header, netlist, vdd, band, vctrl, frequency_guess, preset), ["prerun.txt"])
    time_axis, (osc, vreg_wave) = read_wrdata(folder / "prerun.txt", 2)
    _, edges, _ = period_after(time_axis, osc, SETTLE)
    needed = 1 + KICKS * KICK_SPACING + 2
    if edges.size < needed:
        raise NoiseError(f"the pre-run holds {edges.size} ring cycles, {needed} are needed")
    settled = (time_axis >= edges[0]) & (time_axis <= edges[needed - 1])
    vreg_drift = float(np.ptp(vreg_wave[settled]))
    period = float(np.mean(np.diff(edges[:needed])))

    # kicks at spread phases, KICK_SPACING cycles apart
    kick_times = []
    for index in range(KICKS):
        cycle = 1 + index * KICK_SPACING
        kick_times.append(edges[cycle] + (index / KICKS) * (edges[cycle + 1] - edges[cycle]))
    stop = edges[needed - 1] + period
    seconds["kicks"] = ngspice(folder, "kicks", kick_deck(
        header, netlist, vdd, band, vctrl, period, kick_times, stop, preset),
        ["reference.txt"] + [f"kick_{node}.txt" for node in NODES])
    time_axis, columns = read_wrdata(folder / "reference.txt", len(RECORDED))
    reference_osc = columns[0]
    level = 0.5 * (reference_osc[time_axis > SETTLE].max() + reference_osc[time_axis > SETTLE].min())
    isf = {}
    for node in NODES:
        kicked_time, (kicked_osc,) = read_wrdata(folder / f"kick_{node}.txt", 1)
        kicked = np.interp(time_axis, kicked_time, kicked_osc)
        phases, sensitivity = noise_model.impulse_sensitivity(
            time_axis, reference_osc, kicked, kick_times, KICK_CHARGE, level,
            kick_width=2 * KICK_EDGE + KICK_TOP)
        isf[node] = sensitivity.tolist()
    isf["phase"] = phases.tolist()
    # the ring's frequency and bias points are taken over the kicks, where the ISF was
    _, ring_edges, _ = period_after(time_axis, reference_osc, SETTLE)
    window = ring_edges[(ring_edges >= kick_times[0]) & (ring_edges <= kick_times[-1])]
    ring_period = float(np.mean(np.diff(window)))
    middle = int(np.argmin(abs(ring_edges - 0.5 * (kick_times[0] + kick_times[-1]))))
    phase_points, points = bias_points(time_axis, columns, ring_edges[middle:middle + 2])

    # device noise at the bias points
    seconds["core_noise"] = ngspice(folder, "core_noise", core_deck(
        header, netlist, vdd, band, vctrl, points),
        [f"core_{index}_{node}.raw" for index in range(len(points)) for node in NODES])
    core = {node: [] for node in NODES}
    for index in range(len(points)):
        for node in NODES:
            frequency, total, flicker = noise_spectrum(folder / f"core_{index}_{node}.raw")
            core[node].append({"total": total.tolist(),
                               "flicker": {name: value.tolist() for name, value in flicker.items()}})
    offset = frequency
    if regulator_offset.shape != offset.shape or not np.allclose(regulator_offset, offset):
        raise NoiseError("regulator.raw: frequency points differ from the ring's")

    seconds["supply_noise"] = ngspice(folder, "supply_noise", supply_deck(
        header, netlist, vdd, band, vctrl, points, pump_code(band, table)),
        [f"bias_{index}.raw" for index in range(len(points))] + ["pump.raw", "filter.raw"])
    bias = []
    for index in range(len(points)):
        vectors = read_raw(folder / f"bias_{index}.raw")
        check_frequency(vectors, offset, f"bias_{index}.raw")
        bias.append(vectors["inoise_spectrum"])
    _, pump, _ = noise_spectrum(folder / "pump.raw")
    _, filter_noise, _ = noise_spectrum(folder / "filter.raw")

    ring = noise_model.ring_phase_noise(offset, 1 / ring_period, isf, phase_points, core)
    return {
        "band": band,
        "vctrl": vctrl,
        "vdd": vdd,
        "ring_frequency": 1 / ring_period,
        "vreg": float(np.mean([point["vreg"] for point in points])),
        "offset": offset.tolist(),
        "ring": {key: value.tolist() if isinstance(value, np.ndarray) else value
                 for key, value in ring.items()},
        "isf": isf,
        "bias_points": points,
        "pump_current": pump.tolist(),
        "filter_voltage": filter_noise.tolist(),
        "ring_bias_vctrl": np.mean(bias, axis=0).tolist(),
        "regulator_voltage": regulator.tolist(),
        "k_vreg": held["k_vreg"],
        "vreg_gain_span": held["span"],
        "ring_current": held["current"],
        "ring_conductance": held["conductance"],
        "held_frequency": held["frequency"],
        "regulator_vreg": preset["vreg"],
        "regulator_vref": preset["vref"],
        "vreg_drift": vreg_drift,
        "seconds": seconds,
    }


def check_frequency(vectors, offset, name):
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise NoiseError(f"{name}: no frequency or input noise")
    if vectors["frequency"].shape != offset.shape or not np.allclose(vectors["frequency"], offset):
        raise NoiseError(f"{name}: frequency points differ from the ring's")
    if np.any(vectors["inoise_spectrum"] < 0):
        raise NoiseError(f"{name}: negative input noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--frequency", type=float, default=1e9, help="Hz, a first guess")
    parser.add_argument("--out", help="JSON file for the sources")
    args = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist", "vdd") if getattr(args, name) is None]
    if missing:
        raise SystemExit(f"noise: no {', '.join(missing)}")
    started = time.monotonic()
    try:
        sources = measure(args.folder, args.header, args.netlist, args.vdd, args.band,
                          args.vctrl, args.frequency)
    except (NoiseError, noise_model.NoiseModelError) as error:
        raise SystemExit(f"noise: {error}") from error
    if args.out:
        Path(args.out).write_text(json.dumps(sources) + "\n")
    print(f"ring_frequency_ghz = {sources['ring_frequency'] / 1e9:.5g}")
    print(f"ring_vreg_v = {sources['vreg']:.4g}")
    print(f"k_vreg_mhz_per_v = {sources['k_vreg'] / 1e6:.4g}")
    print(f"ring_current_ma = {sources['ring_current'] * 1e3:.4g}")
    print(f"ring_conductance_ms = {sources['ring_conductance'] * 1e3:.4g}")
    print(f"regulator_vreg_v = {sources['regulator_vreg']:.4g}")
    print(f"vreg_drift_mv = {sources['vreg_drift'] * 1e3:.3g}")
    for name, value in noise_model.spot_figures(sources).items():
        print(f"{name} = {value:.4g}")
    print(f"noise_minutes = {(time.monotonic() - started) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VCO_SCHEMATIC = ROOT / "xschem" / "sq_vco.sch"     # the band plates are read from it

SETTLE = 40e-9                # ring bias, VREG, level shifter and off band plates settle after the operating point
STEP_SETTLE = 2e-9            # ring settles after a band step that turns plates on only
PLATE_SETTLE = 0.25e-9        # added per um2 of band plate that a step turns off
PRE_RUN = 8e-9                # ring's mean current for the regulator preset
CYCLES = 4                    # the quadrature divider repeats its load every 4 cycles
MARGIN = 1.0                  # cycles of slack at the end of each band window
UNSTEADY = 0.1                # largest spread of the counted periods
STEPS_PER_CYCLE = 50
# At 50 steps a cycle the trapezoidal rule runs the ring about 0.11% slow, and the error
# grows with the square of the frequency. The bands in use stay below 1.3 GHz, and band 0
# at ff_n40C_1v89 reads about 0.3% slow. A shorter step would lengthen every run.
FASTEST = 1.2e9               # sets the time step
SLOWEST = 0.7e9               # each band's window when none is expected: bands near the range at VMID
EDGE = 20e-12                 # band code source edge, ahead of the kit buffers
VCTRL_RESISTANCE = 5.16e3     # sq_lf's R1
VCTRL_CAPACITANCE = 3.73e-12  # sq_lf's C2

# ngspice keeps going after these, so the log is read for them.
LOG_FAILURES = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|not found|cannot|"
    r"unknown (?:subckt|model|parameter)|could not|failed -|iteration limit", re.IGNORECASE)


# sq_qdiv on vddl with the serializer load, and the wires on the clock buffer's outputs
QUADRATURE_LOAD = """* QUADRATURE DIVIDER WITH THE SERIALIZER LOAD
Xqdiv vddl 0 ck ckb rstb phase_i phase_q phase_ib phase_qb sq_qdiv
Cphase_i phase_i 0 90f
Cphase_q phase_q 0 90f
Cphase_ib phase_ib 0 90f
Cphase_qb phase_qb 0 90f"""
CLOCK_WIRES = """cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f
cw_ckfb_80um ckfb 0 8f"""

# Bias, regulator, ring and clock buffer, and the wires between them, in every deck
# that runs the ring.
RING = """* BIAS AND REGULATOR
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
* The pump's bias sink is loaded by a resistor from vddl.
Rcp vddl ib_cp 100k

* OSCILLATOR AND CLOCK BUFFER
* Vring measures the current that the ring and the clock buffer draw from VREG.
Vring vreg vreg_ring 0
Xvco vreg_ring 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
Xckbuf vddck vreg_ring 0 osc ck ckb ckfb sq_ckbuf"""
BLOCK_WIRES = """cw_vreg_200um vreg 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_vco_100um ib_vco 0 10f"""

# The ring with the quadrature divider and its serializer load and the feedback divider at /8
SURROUNDINGS = f"""{RING}

{QUADRATURE_LOAD}

* FEEDBACK DIVIDER AT /8
Vp p_src 0 0
Xp2 p_src 0 0 vddl vddl p2 sky130_fd_sc_hd__buf_1
Xp1 p_src 0 0 vddl vddl p1 sky130_fd_sc_hd__buf_1
Xp0 p_src 0 0 vddl vddl p0 sky130_fd_sc_hd__buf_1
Xfbdiv vddl 0 ckfb p2 p1 p0 fb sq_fbdiv
Cfb fb 0 20f

* WIRES BETWEEN BLOCKS
{BLOCK_WIRES}
{CLOCK_WIRES}"""

# The ring alone for sq_vco's own row, with the clock buffer's outputs loaded by the
# gates that sq_qdiv and sq_fbdiv hang on them (20 and 36 um of gate at 0.15 um on CK
# and CKB, 12 um on CKFB), wires included.
RING_ALONE = f"""{RING}

* CLOCK BUFFER LOADS
Cck ck 0 40f
Cckb ckb 0 66f
Cckfb ckfb 0 25f

* WIRES BETWEEN BLOCKS
{BLOCK_WIRES}"""


class MeasureError(RuntimeError):
    pass


def pdk_path(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", *parts)


# PLAN

def band_bits(band):
    if not 0 <= int(band) <= 63:
        raise MeasureError(f"band {band} is outside 0 to 63")
    return [(int(band) >> bit) & 1 for bit in range(5, -1, -1)]


def plate_areas(path=VCO_SCHEMATIC):
    """MIM area of each band bit of sq_vco (um2), summed over its band capacitors CB<bit>."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no band plates: {error}") from error
    areas = {}
    for attributes in re.findall(r"^C \{sky130_fd_pr/cap_mim_m3_1\.sym\}[^{]*\{([^}]*)\}", text,
                                 re.MULTILINE):
        values = dict(re.findall(r"(\w+)=(\S+)", attributes))
        bit = re.fullmatch(r"CB(\d)[A-Z]?", values.get("name", ""))
        if bit:
            area = float(values["W"]) * float(values["L"]) * int(values.get("MF", 1))
            areas[int(bit.group(1))] = areas.get(int(bit.group(1)), 0.0) + area
    if sorted(areas) != list(range(6)):
        raise MeasureError(f"{path}: band plates for bits {sorted(areas)}, expected 0 to 5")
    return areas


PLATES = plate_areas()


def step_settle_time(before, after, step_settle=STEP_SETTLE):
    """Settling after a step from code before to after.

    A plate switched off starts at ground and its hold device pulls it to its
    running level in tens of ns, so a step that turns plates off waits longer,
    in proportion to their capacitance."""
    off = sum(PLATES[bit] for bit in PLATES if (before >> bit) & 1 and not (after >> bit) & 1)
    return step_settle + PLATE_SETTLE * off


class Segment:
    """One band inside a VCTRL level's transient, from start to stop, read after settle."""

    def __init__(self, band, start, settle, stop):
        self.band, self.start, self.settle, self.stop = band, start, settle, stop


def plan(points, expected=None, settle=SETTLE, step_settle=STEP_SETTLE, cycles=CYCLES,
         slowest=SLOWEST):
    """One transient for each VCTRL level, lowest first, stepping its bands in code order.

    Each band gets its settling time (settle after the operating point, else
    step_settle_time()) and cycles + MARGIN periods at its expected frequency
    (slowest when none is given). Returns [(vctrl, [Segment])]."""
    if expected is None:
        expected = [slowest] * len(points)
    if len(expected) != len(points):
        raise MeasureError(f"{len(expected)} expected frequencies for {len(points)} points")
    lowest = {}
    for (band, vctrl), frequency in zip(points, expected):
        if not frequency > 0:
            raise MeasureError(f"expected frequency {frequency} for band {band} is not positive")
        band_bits(band)
        key = (vctrl, band)
        lowest[key] = min(lowest.get(key, frequency), frequency)
    levels = []
    for vctrl in sorted({vctrl for _, vctrl in points}):
        segments, start = [], 0.0
        for band in sorted(band for level, band in lowest if level == vctrl):
            wait = settle if not segments else step_settle_time(segments[-1].band, band, step_settle)
            length = wait + (cycles + MARGIN) / lowest[(vctrl, band)]
            segments.append(Segment(band, start, start + wait, start + length))
            start += length
        levels.append((vctrl, segments))
    return levels


# DECK

def band_sources(segments, vdd):
    """PWL for each code bit, switching at the start of each segment."""
    sources = []
    for bit in range(6):
        name = 5 - bit
        values = [vdd * band_bits(segment.band)[bit] for segment in segments]
        pairs = [(0.0, values[0])]
        for segment, before, after in zip(segments[1:], values, values[1:]):
            if after != before:
                pairs += [(segment.start, before), (segment.start + EDGE, after)]
        wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)
        sources.append(f"Vb{name} band{name}_src 0 pwl({wave})")
    return sources


def deck(points, header, netlist, vdd, temp=None, expected=None, settle=SETTLE,
         step_settle=STEP_SETTLE, cycles=CYCLES, slowest=SLOWEST, fastest=FASTEST, preset=True,
         surroundings=SURROUNDINGS):
    """The whole run: one circuit, one transient a VCTRL level, each written to level_<k>.txt."""
    levels = plan(points, expected, settle, step_settle, cycles, slowest)
    step = 1 / (STEPS_PER_CYCLE * fastest)
    temperature = "" if temp is None else f".temp {temp}\n"

    running = ["let extra = running - i(Vring)[0]", "set extra = \"$&extra\"", "destroy all",
               "alter Vpreset dc=$extra"]
    runs = []
    for index, (vctrl, segments) in enumerate(levels):
        first = segments[0]
        lines = [f"alter Vctrl dc={vctrl:.6g}"]
        for line in band_sources(segments, vdd):
            name, _, _, wave = line.split(" ", 3)
            lines.append(f"alter @{name}[pwl] = [ {wave[4:-1]} ]")
        if preset and index == 0:
            for _ in range(2):
                lines += [f"tran {step:.4g} {PRE_RUN:.4g} 0 {step:.4g}",
                          f"meas tran running avg i(Vring) from={PRE_RUN / 2:.4g} to={PRE_RUN:.4g}",
                          *running]
        lines += [f"tran {step:.4g} {segments[-1].stop:.6g} 0 {step:.4g}",
                  f"wrdata level_{index}.txt v(ck) v(vreg) i(Vdd) v(vmid) i(Vddck)"]
        if preset:
            # The first band's mean running current at this level presets the
            # next level, which starts from the same band.
            lines += [f"meas tran running avg i(Vring) from={first.settle:.6g} to={first.stop:.6g}",
                      *running, f"echo preset_current_{index} = $extra"]
        else:
            lines.append("destroy all")
        runs.append("\n".join(lines))
    runs = "\n\n".join(runs)
    sources = "\n".join(band_sources(levels[0][1], vdd))

    divider = f".include {ROOT / 'spice' / 'sq_fbdiv.spice'}\n" if "sq_fbdiv" in surroundings else ""

    return f"""* sq_vco, sq_bias, sq_ldo and sq_ckbuf, {len(points)} operating points
.include {header}
{temperature}.include {netlist}
.include {pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
{divider}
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
* Each bit steps through the level's bands at the segment starts.
{sources}
Xb5 band5_src 0 0 vddl vddl b5 sky130_fd_sc_hd__buf_1
Xb4 band4_src 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_1
Xb3 band3_src 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_1
Xb2 band2_src 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_1
Xb1 band1_src 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_1
Xb0 band0_src 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_1

* CONTROL VOLTAGE
* Held by a source behind the filter's R1, with C2 at the pin.
Vctrl vctrl_src 0 {levels[0][0]:.6g}
Rctrl vctrl_src vctrl {VCTRL_RESISTANCE:g}
Cctrl vctrl 0 {VCTRL_CAPACITANCE:g}

{surroundings}

* REGULATOR AT THE RING'S MEAN CURRENT
* The operating point has the ring stopped, so the regulator sees less than its
* running load and VREG starts high, then takes hundreds of ns to settle. Bpreset
* draws the difference during the operating point only and is gone 20 ps into
* the run. Its value is the ring's mean current in the previous run, or in a
* short pre-run for the first level, less its current in the operating point.
Vpreset preset 0 0
Bpreset vreg 0 i=v(preset)*max(0, 1 - time/20p)

* RING START
* The ring's only operating point is its balanced one, which Newton finds
* slowly and from which it starts late, so its first node is held low and its
* second high, below any VREG.
.ic v(xvco.na)=0 v(xvco.nb)=1.0

* CLOCK BUFFER START
* sq_ckbuf's input sits at its own trip point, so in the operating point every
* stage behind it, sq_fbdiv's cells too, is balanced, and Newton fails at some
* corners. Its first stage's output is held low instead; the input's bias
* settles in a few ns.
.ic v(xckbuf.a)=0

* A gate node behind a resistor goes singular in source stepping while its diode
* is off, so every node gets 1 TOhm to ground.
.option rshunt=1e12

.control
set num_threads=1
option method=trap
set wr_singlescale
set numdgt=10
set extra = 0
optran 1 1 1 0 1n 0
{runs}
quit
.endc
.end
"""


# RECORD

def read_record(path):
    """Time, CK, VREG, current into the chain's supplies and VMID from one level's wrdata."""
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


def figures(time_axis, ck, vreg, current, vmid, vdd, settle=SETTLE, cycles=CYCLES, stop=None):
    """Frequency over the first cycles after settle (and before stop), and means over
    exactly those cycles."""
    edges = rising_edges(time_axis, ck, vdd / 2)
    edges = edges[edges > settle]
    if stop is not None:
        edges = edges[edges < stop]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising CK edges after {settle * 1e9:g} ns, "
                           f"{cycles + 1} needed")
    periods = np.diff(edges[:cycles + 1])
    if periods.max() > (1 + UNSTEADY) * periods.min():
        raise MeasureError(f"CK periods from {periods.min() * 1e9:.4g} to {periods.max() * 1e9:.4g} ns "
                           f"after {settle * 1e9:g} ns, not steady")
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

DECK_OPTIONS = ("expected", "settle", "step_settle", "cycles", "slowest", "fastest", "preset",
                "surroundings")


def run(points, folder, header, netlist, vdd, temp=None, name="oscillator", **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not points:
        raise MeasureError("no operating points")
    for old in folder.glob("level_*.txt"):
        old.unlink()
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck(points, header, netlist, vdd, temp, **{
        key: value for key, value in options.items() if key in DECK_OPTIONS}))
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}, see {folder / name}.log")
    check_log(log_text, temp)
    return seconds


def measure(points, folder, header, netlist, vdd, temp=None, **options):
    """Frequency, VREG, supply current and VMID at each (band, vctrl) point.

    One ngspice process runs one transient for each VCTRL level and steps the
    band code through the kit buffers inside it, so the operating point is
    solved once a level. Each dict holds band, vctrl, frequency (Hz, from CK
    rising edges after the settling time), vreg (V), supply_current (A, the
    mean from the chain's VDD, which feeds sq_bias, sq_ldo and so sq_vco, and
    sq_ckbuf), vmid (V, sq_bias's VMID at this corner and temperature) and
    vreg_drift (V/s over the counted cycles, a check that the regulator has
    settled), in the order of points. With temp, the deck sets that
    temperature after the header. Options: expected (Hz for each point, a
    frequency the ring will not fall below, which sets that band's window),
    slowest (Hz, the same for every point without expected), fastest (Hz, sets
    the time step), settle and step_settle (s, after the operating point and
    after a band step), cycles. Any failure raises MeasureError, and an
    operating point that does not converge fails without ngspice's transient
    fallback. The run's wall time in seconds is left in measure.seconds.
    """
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    expected = options.get("expected")
    levels = plan(points, expected, options.get("settle", SETTLE),
                  options.get("step_settle", STEP_SETTLE), options.get("cycles", CYCLES),
                  options.get("slowest", SLOWEST))
    cycles = options.get("cycles", CYCLES)
    seconds = run(points, folder, header, netlist, vdd, temp, **options)

    found = {}
    for index, (vctrl, segments) in enumerate(levels):
        path = Path(folder, f"level_{index}.txt")
        if not path.exists():
            raise MeasureError(f"no record for VCTRL {vctrl} V ({path})")
        record = read_record(path)
        for segment in segments:
            try:
                found[(segment.band, vctrl)] = figures(*record, vdd, settle=segment.settle,
                                                       cycles=cycles, stop=segment.stop)
            except MeasureError as error:
                raise MeasureError(f"band {segment.band} at VCTRL {vctrl} V: {error}") from error
    # The ring's running current less its current in the operating point, at
    # each level's first band: what a deck of the same ring must draw from VREG
    # in its operating point to start the regulator at its running load.
    log_path = Path(folder, "oscillator.log")
    log_text = log_path.read_text() if log_path.exists() else ""
    preset = {int(index): float(value) for index, value in
              re.findall(r"^preset_current_(\d+) = ([-+.\deE]+)\s*$", log_text, re.MULTILINE)}
    measure.seconds = seconds
    results = []
    for band, vctrl in points:
        result = {"band": band, "vctrl": vctrl, **found[(band, vctrl)]}
        level = [index for index, (level_vctrl, _) in enumerate(levels) if level_vctrl == vctrl][0]
        if level in preset:
            result["preset_current"] = preset[level]
        results.append(result)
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
optran 1 1 1 0 1n 0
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

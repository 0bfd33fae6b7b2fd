import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop_measure  # noqa: E402
import oscillator  # noqa: E402
from mash import settled  # noqa: E402

RATIOS = list(range(8, 16))
HELD = 2                                  # FB periods each ratio is held
MASH_CHANNELS = ((9.37, 20), (13.37, 20))
SETTLE = 24                               # input periods before anything is judged
MARGIN = 2 * 16                           # input periods, up to an FB period lost at each end
TOLERANCE = 0.05                          # input periods
STEPS_PER_PERIOD = 25
READ_AHEAD = 50e-12                       # P is read this long before an FB edge

# P moves 0.15 ns after FB, the logic's earliest. Its latest, 2 ns, is a fixed
# time that takes a growing share of the retiming window as CK speeds up, so a
# search run with it would find a limit of the logic's timing, not the chain's.
LOGIC_DELAY = 0.15e-9

SIGNALS = ["ck", "ckfb", "phase_i", "fb", "p2", "p1", "p0"]
CLOCKS = (("ck", "CK", 1), ("ckfb", "CKFB", 1), ("phase_i", "I", 4))
RECORD = "chain.dat"
# The kit's netlists are read wrongly without ngbehavior=hsa, which signoff's
# start-up lines or a .spiceinit in the run folder must set.
BEHAVIOUR = re.compile(r"^Note: Compatibility modes selected:.*\bhs\b.*\ba\b", re.MULTILINE)


class ChainError(RuntimeError):
    pass


# SEQUENCE

def sequence(held=HELD, channels=MASH_CHANNELS):
    """Ratios the stand-in presents, one an FB period: each of 8 to 15 held, then MASH runs
    past the modulator's pipeline fill."""
    ratios = [n for n in RATIOS for _ in range(held)]
    for n0, count in channels:
        ratios += settled(n0, count)
    return ratios


def stop_time(frequency, ratios):
    return (SETTLE + sum(ratios) + MARGIN) / frequency


# DECK

def ring(lane, bits):
    """A ring of XSPICE flip-flops on FB that shows bits[k] on r{lane}_0 after the k-th edge."""
    length = len(bits)
    lines = []
    for index in range(length):
        start = bits[(length - index) % length]
        source = f"r{lane}_{(index - 1) % length}"
        lines.append(f"A{lane}_{index} {source} fbd NULL NULL r{lane}_{index} NULL ff{start}")
    lines.append(f"Ab{lane} [r{lane}_0] [p{lane}_logic] to_analog")
    lines.append(f"Xb{lane} p{lane}_logic 0 0 vdd vdd p{lane} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def stand_in(ratios, vdd, delay):
    """The logic's P outputs: word k = ratios[k] - 8 after the k-th FB edge, on a ring."""
    words = [ratio - 8 for ratio in ratios]
    if min(words) < 0 or max(words) > 7:
        raise ChainError(f"a ratio outside {RATIOS[0]} to {RATIOS[-1]}")
    lanes = "\n\n".join(ring(lane, [(word >> lane) & 1 for word in words]) for lane in (2, 1, 0))
    return f"""* LOGIC STAND-IN
* Rings of flip-flops on FB present word k after the k-th FB edge, through
* kit buffers as the logic's outputs would.
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model ff0 d_dff clk_delay={delay:.4e} rise_delay=1p fall_delay=1p ic=0
.model ff1 d_dff clk_delay={delay:.4e} rise_delay=1p fall_delay=1p ic=1
Afb [fb] [fbd] to_digital

{lanes}"""


def deck(header, netlist, vdd, vreg, frequency, ratios, delay=LOGIC_DELAY):
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    return f"""* sq_ckbuf, sq_qdiv and sq_fbdiv at {frequency / 1e9:.4f} GHz
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vreg vreg 0 {vreg}
Vrst rstb 0 {vdd}

* RING OUTPUT
* At band 0's top the ring swings from rail to rail of VREG and spends 52% of
* a period between 10 and 90% of its swing, a sine 59%, so the sine is the
* harder input. It starts at its mean, where the AC-coupled buffer sits in the
* operating point, so the coupling capacitor needs no time to charge.
Vosc osc 0 SIN({vreg / 2:.6g} {vreg / 2:.6g} {frequency:.6g})

* CLOCK BUFFER
Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf

{oscillator.QUADRATURE_LOAD}

* FEEDBACK DIVIDER, FB LOADED BY THE PFD AND THE LOGIC CLOCK
Xfbdiv vdd 0 ckfb p2 p1 p0 fb sq_fbdiv
Cfb fb 0 20f

* WIRES BETWEEN BLOCKS
{oscillator.CLOCK_WIRES}

{stand_in(ratios, vdd, delay)}

.control
set num_threads=1
* The stand-in's XSPICE devices make ngspice drop trtol to 1 for the whole
* circuit, which cuts the step below the fixed one at every edge. xtrtol keeps
* the default of the decks without them.
set xtrtol=7
set numdgt=12
option method=trap
tran {step:.5e} {stop_time(frequency, ratios):.5e} 0 {step:.5e}
wrdata {RECORD} {' '.join(f'v({name})' for name in SIGNALS)}
quit
.endc
.end
"""


# CHECK

def counted(time_axis, fb, p2, p1, p0, vdd, frequency, skipped=0, settle=0.0):
    """Each FB period in input periods beside the word read just before the edge that starts it.

    The retiming loads a word after one FB edge and uses it from the next. Edges
    before settle and the first skipped periods after it are left out."""
    edges = loop_measure.rising_edges(time_axis, fb, vdd / 2)
    edges = edges[edges >= settle]
    periods = np.diff(edges) * frequency
    rows = []
    for index in range(skipped, periods.size):
        read_at = edges[index] - READ_AHEAD
        bits = [np.interp(read_at, time_axis, signal) > vdd / 2 for signal in (p2, p1, p0)]
        word = 4 * bits[0] + 2 * bits[1] + bits[2]
        rows.append((8 + word, float(periods[index])))
    return rows


def miscounted(rows, tolerance=TOLERANCE):
    return [(want, got) for want, got in rows if abs(got - want) > tolerance]


def clock_periods(edges, start, stop, cycles, frequency, tolerance=TOLERANCE):
    """Wrong and judged periods of a clock that must rise every `cycles` input periods.

    A gap longer than a period between start and the first edge, or between the
    last edge and stop, counts as one more wrong period."""
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return 1, 1
    periods = np.diff(edges) * frequency
    wrong = int(np.count_nonzero(np.abs(periods - cycles) > tolerance))
    judged = periods.size
    for gap in ((edges[0] - start) * frequency, (stop - edges[-1]) * frequency):
        if gap > cycles + tolerance:
            wrong += 1
            judged += 1
    return wrong, judged


def judge(time_axis, data, vdd, frequency, length, stop=None, tolerance=TOLERANCE):
    """Whether CK, CKFB, I and FB count right over the record after SETTLE input periods.

    length is the stand-in's sequence length, and FB must be judged over at
    least that many periods. With stop, a record that ends before it raises
    ChainError."""
    missing = [name for name in SIGNALS if name not in data]
    if missing:
        raise ChainError(f"record has no {', '.join(missing)}")
    start = SETTLE / frequency
    end = float(time_axis[-1])
    if stop is not None and end < stop - 1 / (STEPS_PER_PERIOD * frequency):
        raise ChainError(f"record ends at {end * 1e9:.3f} ns, the run was to {stop * 1e9:.3f} ns")
    if end < start + (RATIOS[-1] + 1) / frequency:
        raise ChainError(f"record of {end * 1e9:.3f} ns is too short to judge")

    why = []
    wrong = judged = 0
    for name, label, cycles in CLOCKS:
        edges = loop_measure.rising_edges(time_axis, data[name], vdd / 2)
        bad, count = clock_periods(edges, start, end, cycles, frequency, tolerance)
        wrong += bad
        judged += count
        if bad:
            why.append(f"{bad} of {count} {label} periods wrong")

    rows = counted(time_axis, data["fb"], data["p2"], data["p1"], data["p0"], vdd, frequency,
                   settle=start)
    bad = len(miscounted(rows, tolerance))
    if bad:
        why.append(f"{bad} of {len(rows)} FB periods wrong")
    judged += len(rows)
    edges = loop_measure.rising_edges(time_axis, data["fb"], vdd / 2)
    if edges.size == 0 or (end - edges[-1]) * frequency > RATIOS[-1] + tolerance:
        why.append("FB stops")
        bad += 1
        judged += 1
    wrong += bad
    if len(rows) < length:
        why.append(f"{len(rows)} FB periods judged, {length} needed")
    covered = sorted({want for want, _ in rows})
    absent = [ratio for ratio in RATIOS if ratio not in covered]
    if absent:
        why.append("no FB period at ratio " + ", ".join(str(ratio) for ratio in absent))
    return {"frequency": float(frequency), "right": not why, "periods": judged, "wrong": wrong,
            "fb_periods": len(rows), "why": ", ".join(why)}


# RUN

def read_record(path):
    try:
        time_axis, data = loop_measure.read_wrdata(path, SIGNALS)
    except loop_measure.RecordError as error:
        raise ChainError(str(error)) from error
    if time_axis.size < 2:
        raise ChainError(f"{path}: {time_axis.size} rows")
    return time_axis, data


def run(folder, header, netlist, vdd, vreg, frequency, delay=LOGIC_DELAY, ratios=None):
    """One ngspice run of the chain at frequency (Hz), judged by judge(), with its wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ratios = sequence() if ratios is None else ratios
    path = folder / "chain.spice"
    path.write_text(deck(header, netlist, vdd, vreg, frequency, ratios, delay))
    (folder / RECORD).unlink(missing_ok=True)
    started = time.monotonic()
    with open(folder / "chain.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        raise ChainError(f"ngspice exited {result.returncode}, see {folder / 'chain.log'}")
    log = (folder / "chain.log").read_text(errors="replace")
    try:
        oscillator.check_log(log)
    except oscillator.MeasureError as error:
        raise ChainError(f"{folder}: {error}") from error
    if not BEHAVIOUR.search(log):
        raise ChainError(f"{folder}: ngspice ran without ngbehavior=hsa")
    if not (folder / RECORD).exists():
        raise ChainError(f"no record, see {folder / 'chain.log'}")
    time_axis, data = read_record(folder / RECORD)
    found = judge(time_axis, data, vdd, frequency, len(ratios), stop_time(frequency, ratios))
    return {**found, "seconds": seconds}


def highest(folder, header, netlist, vdd, vreg, start, step=1.06, steps=5, runner=run):
    """Highest frequency the chain counted right at, searched from start, and every run's result.

    Right at start, the frequency goes up by the factor step until a run is
    wrong, else down until one is right, for at most steps runs after the
    first. The highest is None when no run was right. A ChainError carries the
    results before it as .results."""
    if step <= 1 or steps < 0:
        raise ValueError(f"step {step} must be above 1 and steps {steps} not negative")
    folder = Path(folder)
    results = []

    def right_at(frequency):
        name = f"{len(results):02d}_{frequency / 1e6:.0f}mhz"
        try:
            result = runner(folder / name, header, netlist, vdd, vreg, frequency)
        except ChainError as error:
            error.results = list(results)
            raise
        results.append(result)
        return bool(result["right"])

    found = start if right_at(start) else None
    factor = step if found is not None else 1 / step
    frequency = start
    for _ in range(steps):
        frequency *= factor
        if right_at(frequency):
            found = frequency
            if factor < 1:
                break
        elif factor > 1:
            break
    return found, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest input frequency at which sq_ckbuf, "
                                     "sq_qdiv and sq_fbdiv count right.")
    parser.add_argument("header", help="corner header with models and .temp")
    parser.add_argument("netlist", help="file that includes the leaf cells")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vreg", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="first frequency, Hz")
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--folder", default="chain")
    args = parser.parse_args(argv)

    try:
        found, results = highest(args.folder, Path(args.header).resolve(),
                                 Path(args.netlist).resolve(), args.vdd, args.vreg, args.start,
                                 steps=args.steps)
    except ChainError as error:
        print(f"chain_speed: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"chain at {result['frequency'] / 1e9:.4f} GHz: "
              f"{'right' if result['right'] else 'wrong'}, {result['wrong']} of "
              f"{result['periods']} periods wrong, {result['seconds']:.1f} s"
              f"{', ' + result['why'] if result['why'] else ''}")
    print("chain_highest_ghz = " + ("none" if found is None else f"{found / 1e9:.4f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

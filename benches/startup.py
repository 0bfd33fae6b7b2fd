"""Cold start of sq_core from a supply ramp, the enables in the sequencer's order, no preset."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _folder in ("benches", "model"):
    if str(ROOT / _folder) not in sys.path:
        sys.path.insert(0, str(ROOT / _folder))

import loop_measure  # noqa: E402
import pump  # noqa: E402
import quad  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

REF_PERIOD = 10e-9
RAMP = 1e-6
STOP = 12e-6
BANDS = (0, 63)
# sq_seq: two flops of reset synchroniser and the state register, then the states BIAS,
# REGULATOR and OSCILLATOR. Each lasts its wait plus one REF cycle, because its timer
# starts from 0 on entry. en_vco reaches no analog pin, since the ring runs once VREG is
# up, so EN_LDO is the last enable it sees. The sequence starts at the end of the ramp,
# where the logic's reset is released and ENABLE is taken as already written.
TO_BIAS = 3
BIAS_WAIT = 99
REGULATOR_WAIT = 511
OSCILLATOR_WAIT = 99
KICK_AFTER_LDO = 2e-6
KICK_CHARGE = 20e-15
FINAL = 0.5e-6                # VREG's final value is its mean over the run's last 0.5 us
DRIFT_SPAN = 2e-6
SWING_LOW, SWING_HIGH = 0.2, 0.8   # of VREG, for a full-swing cycle of the ring
# The run judges levels that settle over microseconds, not the ring's frequency, so its
# tolerance is loose: VREG's last value at reltol 3e-3 was within 0.1 mV of the default's at
# tt_27C_1v80 in bands 0 and 63, for a quarter of the time points.
RELTOL = 3e-3
MAX_STEP = 200e-12
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


class StartupError(RuntimeError):
    pass


# SEQUENCE

def enable_times(release):
    """EN_BIAS, EN_LDO and QDIV_RSTB rise after the logic's reset is released at release (s)."""
    bias = release + TO_BIAS * REF_PERIOD
    ldo = bias + (BIAS_WAIT + 1) * REF_PERIOD
    qdiv = ldo + (REGULATOR_WAIT + OSCILLATOR_WAIT + 2) * REF_PERIOD
    return {"en_bias": bias, "en_ldo": ldo, "qdiv_rstb": qdiv}


def band_pins(band):
    if not 0 <= band < 64:
        raise StartupError(f"band {band} outside 0 to 63")
    return " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(5, -1, -1))


# DECK

def deck(header, netlist, vdd, band, stop=STOP, table=RESET_TABLE):
    times = enable_times(RAMP)
    enables = "\n".join(
        f"V{name} {name}_src 0 pwl(0 0 {at:.6e} 0 {at + 100e-12:.6e} {vdd})\n"
        f"X{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"
        for name, at in times.items())
    kick = times["en_ldo"] + KICK_AFTER_LDO
    return f"""* sq_core cold start, band {band}
.include {header}
.include {netlist}
.include {pump.pdk_cells()}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}
.include {ROOT / 'spice' / 'sq_core.spice'}

* SUPPLY RAMP AND REFERENCE
* Every node starts at 0 V with the supply. The logic's reset is released at the end
* of the ramp, and REF runs from the start.
Vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})
Vref ref_src 0 PULSE(0 {vdd} 3n 100p 100p 4.9n {REF_PERIOD:.4g})
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd REF sky130_fd_sc_hd__inv_4
Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* ENABLES, as sq_seq sets them
{enables}

* PUMP CODE OF THE BAND
{pump.code_pins(pump_code(band, table), vdd)}

* CORE
* HOLD high and PFD_EN low, as through the search; P = 7 divides by 15.
Xcore vdd 0 REF en_bias en_ldo lo hi qdiv_rstb {band_pins(band)} hi hi hi
+ FB I Q IB QB VCTRL VREG pc1 pc0 sq_core

* SERIALIZER LOAD
{quad.serializer_load(supply="vdd")}

* One charge kick on the ring's first node once VREG is up, in place of device noise.
Ikick 0 xcore.xvco.na pulse(0 {KICK_CHARGE / 1e-9:.4g} {kick:.6e} 100p 100p 1n 1)
.option rshunt=1e12 reltol={RELTOL:g}

.control
set num_threads=1
option method=trap
save v(en_ldo) v(VREG) v(xcore.vref) v(xcore.osc)
tran {MAX_STEP:.4g} {stop:.4e} 0 {MAX_STEP:.4g}
set numdgt=15
wrdata startup.dat v(en_ldo) v(VREG) v(xcore.vref) v(xcore.osc)
quit
.endc
.end
"""


# MEASUREMENT

def window_mean(time_axis, value, start, stop):
    return pump.average(time_axis, value, start, stop)


def first_full_swing(time_axis, osc, vreg, after):
    """Time of the ring's first rising crossing of SWING_HIGH x VREG after it was below
    SWING_LOW x VREG, both after the time given; None if it never swings."""
    time_axis = np.asarray(time_axis, dtype=float)
    osc = np.asarray(osc, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    later = time_axis >= after
    low = later & (osc < SWING_LOW * vreg)
    if not low.any():
        return None
    start = np.argmax(low)
    high = np.nonzero((osc[start:] > SWING_HIGH * vreg[start:]) & (vreg[start:] > 0))[0]
    if high.size == 0:
        return None
    return float(time_axis[start + high[0]])


def ring_frequency(time_axis, osc, vreg, start, stop):
    """Frequency of the ring from its crossings of VREG / 2 in [start, stop], Hz; 0 if it
    does not run there."""
    level = np.asarray(vreg, dtype=float) / 2
    edges = loop_measure.rising_edges(time_axis, np.asarray(osc, dtype=float) - level, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        return 0.0
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def figures(time_axis, enable, vreg, vref, osc, vdd, stop=STOP):
    """VREG's error against VREF at the end, its drift, peak and the ring's start.

    VREF is the level the regulator holds VREG at, since MN5 takes VREG itself."""
    time_axis = np.asarray(time_axis, dtype=float)
    if time_axis[-1] < stop * (1 - 1e-6):
        raise StartupError(f"record ends at {time_axis[-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    rises = loop_measure.rising_edges(time_axis, enable, vdd / 2)
    if rises.size == 0:
        raise StartupError("EN_LDO never rises")
    enabled = float(rises[0])
    end = (stop - FINAL, stop)
    vreg_final = window_mean(time_axis, vreg, *end)
    vref_final = window_mean(time_axis, vref, *end)
    earlier = window_mean(time_axis, vreg, stop - DRIFT_SPAN - FINAL, stop - DRIFT_SPAN)
    swing = first_full_swing(time_axis, osc, vreg, enabled)
    frequency = ring_frequency(time_axis, osc, vreg, *end)
    return {
        "vreg_error": vreg_final - vref_final,
        "vreg": vreg_final,
        "vref": vref_final,
        "vreg_drift": (vreg_final - earlier) / DRIFT_SPAN,
        "vreg_peak": float(np.max(np.asarray(vreg)[time_axis >= enabled])),
        "start": None if swing is None else swing - enabled,
        "runs": frequency > 0,
        "frequency": frequency,
    }


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise StartupError("no values to choose from")
    return max(values, key=abs)


# RUN

def run(folder, header, netlist, vdd, band):
    folder = Path(folder)
    seconds = quad.ngspice(folder, "startup", deck(header, netlist, vdd, band),
                           outputs=("startup.dat",))
    time_axis, data = loop_measure.read_wrdata(folder / "startup.dat",
                                               ["en", "vreg", "vref", "osc"])
    result = figures(time_axis, data["en"], data["vreg"], data["vref"], data["osc"], vdd)
    result["seconds"] = seconds
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=int, nargs="+", default=list(BANDS))
    args = parser.parse_args(argv)
    env = quad.environment("startup", NAMES)
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()
    results = {}
    try:
        for band in args.bands:
            results[band] = run(Path(env["SIGNOFF_DIR"], f"band{band}"), env["SIGNOFF_HEADER"],
                                env["SIGNOFF_NETLIST"], vdd, band)
    except (StartupError, quad.BenchError, loop_measure.RecordError, pump.PumpError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for band, result in results.items():
        print(f"vreg_error_mv_b{band} = {result['vreg_error'] * 1e3:.3f}")
        print(f"vreg_v_b{band} = {result['vreg']:.4f}")
        print(f"vref_v_b{band} = {result['vref']:.4f}")
        print(f"vreg_drift_mv_per_us_b{band} = {result['vreg_drift'] * 1e-3:.4f}")
        print(f"vreg_peak_v_b{band} = {result['vreg_peak']:.4f}")
        print(f"ring_runs_b{band} = {int(result['runs'])}")
        print(f"ring_ghz_b{band} = {result['frequency'] / 1e9:.4f}")
        if result["start"] is None:
            print(f"note: band {band}: the ring made no full-swing cycle after EN_LDO")
        else:
            print(f"start_us_b{band} = {result['start'] * 1e6:.3f}")
        print(f"run_minutes_b{band} = {result['seconds'] / 60:.2f}")
    print(f"vreg_error_mv = {worst(r['vreg_error'] for r in results.values()) * 1e3:.3f}")
    print(f"ring_runs = {int(all(result['runs'] for result in results.values()))}")
    starts = [result["start"] for result in results.values()]
    if all(start is not None for start in starts):
        print(f"start_us = {max(starts) * 1e6:.3f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

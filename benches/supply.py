"""Phase jitter of the four phases for a 10 MHz sine on VDD, with VCTRL held by the loop filter."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_measure  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402
import phase_measure  # noqa: E402
import presets  # noqa: E402
import pump  # noqa: E402
import quad  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

N0 = 9.37
REF_PERIOD = 10e-9
TARGET = N0 / REF_PERIOD
SINE_FREQUENCY = 10e6
SINE_PP = 20e-3
SERIES_RESISTANCE = 2.0       # package and board from the supply to the IP's VDD
SINE_PERIODS = 10
# VREF of sq_bias, and VREG behind it, settle from the operating point with a time
# constant of about 0.65 us at ss_125C_1v71. After 100 ns they still drifted by
# 0.2 mV/us, which the straight-line fit of the edges read as 27 ps of jitter.
SETTLE = 1.1e-6
PRE_RUN = 150e-9              # the ring's running current is read over its last sine period
STEPS_PER_CYCLE = 200
SEARCH_ROUNDS = 3
LOCK_SPAN = 0.08              # VCTRL either side of the first guess of the lock point
SHARE_PER_VOLT = 0.15         # a band's nominal tuning, for that guess only
RELEASE = 5.3e-9
RUN_PAST = 1e-9              # the record ends past the window, never at its rounded end
RING_BIAS = "v(xvco.vbn)"     # the ring's NMOS bias line
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_CORNER")


class SupplyError(RuntimeError):
    pass


# BAND AND CONTROL VOLTAGE

def search_band(measure_vmid, n0=N0, rounds=SEARCH_ROUNDS):
    """The band that the search keeps for n0, with the fewest oscillator runs.

    measure_vmid takes band codes and returns {band: frequency at VMID}. The ends of
    both B5 halves predict every code, the search runs on the prediction, and the
    bands it visits are measured together. It then runs again on those readings until
    every band it visits has been measured. Returns the band, its trials as
    (band, frequency) and every reading."""
    measured = dict(measure_vmid(osc.SEED_BANDS))
    for _ in range(rounds):
        predicted = osc.predict(measured)
        band, trials = presets.search(lambda code: predicted[code], n0)
        missing = sorted({code for code, _ in trials} - set(measured))
        if not missing:
            return band, trials, measured
        measured.update(measure_vmid(missing))
    raise SupplyError(f"the search still visits unmeasured bands after {rounds} rounds")


def lock_point(measure, band, vmid, frequency_at_vmid, target=TARGET):
    """VCTRL, VREG and the regulator's preset current where band gives target."""
    guess = presets.predicted_vctrl(vmid, frequency_at_vmid, target, SHARE_PER_VOLT)
    points = presets.bracket(measure, band, guess, target, LOCK_SPAN)
    vctrl, vreg = presets.lock_point(points, target)
    if any("preset_current" not in point for point in points):
        raise SupplyError("the oscillator run gave no running-load preset")
    ordered = sorted(points, key=lambda point: point["vctrl"])
    current = float(np.interp(vctrl, [point["vctrl"] for point in ordered],
                              [point["preset_current"] for point in ordered]))
    return vctrl, vreg, current


# DECK

def timing(frequency, sine_frequency=SINE_FREQUENCY, settle=SETTLE, periods=SINE_PERIODS):
    """Time step for the oscillator, and the judged window's start and stop (s)."""
    if frequency <= 0 or periods < 1:
        raise SupplyError(f"no window from {frequency} Hz and {periods} sine periods")
    return 1 / (STEPS_PER_CYCLE * frequency), settle, settle + periods / sine_frequency


def band_ties(band):
    """Band bits as the nets of a kit tie cell, B5 first."""
    return " ".join("hi" if bit else "lo" for bit in oscillator.band_bits(band))


def deck(header, netlist, vdd, band, vctrl, preset_current, vreg, frequency=TARGET,
         resistance=SERIES_RESISTANCE, amplitude=SINE_PP / 2, sine_frequency=SINE_FREQUENCY,
         table=RESET_TABLE):
    step, _, stop = timing(frequency, sine_frequency)
    coarse = 4 * step
    return f"""* sq_bias, sq_ldo, sq_vco, sq_ckbuf and sq_qdiv with a sine on VDD, VCTRL held
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}

* SUPPLIES
* The IP's VDD comes through the supply's series resistance from a source
* carrying the sine. The logic's ties, the reset buffer and the loads sit on Vddl.
* The sine starts at zero phase, so the operating point sits at the mean supply.
* Started at its peak, the slow bias filters (1 to 2 us) took the operating point
* 10 mV high and drifted back through the whole window.
Vsupply supply 0 sin({vdd} {amplitude:.6g} {sine_frequency:.6g} 0 0 0)
Rsupply supply vdd {resistance:g}
Vddl vddl 0 {vdd}

* LOGIC LEVELS
Xtie 0 0 vddl vddl hi lo sky130_fd_sc_hd__conb_1
{quad.reset_source(RELEASE, vdd)}

* BIAS AND REGULATOR
* Vib only measures the ring's bias current.
Xbias vdd 0 hi ib_cp ib_ldo ib_vco_bias vref vmid sq_bias
Vib ib_vco_bias ib_vco 0
Xldo vdd 0 hi vref ib_ldo vreg sq_ldo

* OSCILLATOR AND CLOCK BUFFER
* Vring only measures the ring's current from VREG.
Vring vreg vreg_ring 0
Xvco vreg_ring 0 vctrl ib_vco {band_ties(band)} osc sq_vco
Xckbuf vdd vreg_ring 0 osc ck ckb ckfb sq_ckbuf
{quad.kit_inverter("divider_input", 8)}
Xckfb ckfb vddl 0 divider_input

* QUADRATURE DIVIDER AND SERIALIZER LOAD
Xqdiv vdd 0 ck ckb rstb i q ib qb sq_qdiv
{quad.serializer_load()}

* PUMP OFF AND FILTER
* UP and DN low, HOLD low: the filter alone holds VCTRL from its preset.
{pump.code_pins(pump_code(band, table), vdd, "vddl")}
Xcp vdd 0 lo hi lo hi ib_cp lo vmid vctrl pc1 pc0 sq_cp
Xlf vctrl 0 sq_lf

* WIRES BETWEEN BLOCKS
cw_vreg_200um vreg 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_cp_150um ib_cp 0 15f
cw_ib_ldo_50um ib_ldo 0 5f
cw_ib_vco_100um ib_vco 0 10f
cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f
cw_ckfb_80um ckfb 0 8f

* REGULATOR AT THE RING'S RUNNING LOAD
* The operating point has the ring stopped, and sq_ldo settles over microseconds
* from a load that differs from the running one, which a straight-line fit of the
* edges takes as jitter. Bpreset draws the ring's running current less its
* stopped current during the operating point only, and is gone 20 ps into the run.
* It starts from the oscillator runs' figure, without which the operating point
* finds VREG far too low, and a pre-run at this deck's own load refines it.
Vpreset preset 0 {preset_current:.6g}
Bpreset vreg 0 i=v(preset)*max(0, 1 - time/20p)

* PRESETS
* The filter's nodes start at the lock point. The ring's first node is held low
* and its second high, below any VREG, so that it starts at once, and sq_ckbuf's
* first stage low, as in the osc bench's deck.
.ic v(vctrl)={vctrl:.5f} v(xlf.zero)={vctrl:.5f} v(xvco.na)=0 v(xvco.nb)=1.0 v(xckbuf.a)=0

* From its default start the operating point can leave sq_ldo off its regulating
* state with the extracted sq_qdiv in the deck (VREG 0.95 V, falling through the
* run), so VREG's first guess is the oscillator runs' VREG at the lock point.
.nodeset v(vreg)={vreg:.4f}
.option rshunt=1e12

.control
set num_threads=1
option method=trap
set numdgt=10
save all {RING_BIAS}
optran 1 1 1 0 1n 0
tran {coarse:.4g} {PRE_RUN:.4g} 0 {coarse:.4g}
meas tran running avg i(Vring) from={PRE_RUN - 1 / sine_frequency:.4g} to={PRE_RUN:.4g}
let extra = running - i(Vring)[0]
set extra = "$&extra"
echo "refined_preset = $extra"
destroy all
alter Vpreset dc=$extra
tran {step:.4g} {stop + RUN_PAST:.6g} 0 {step:.4g}
wrdata phases.txt v(i) v(q) v(ib) v(qb)
wrdata supply.txt v(vdd) v(vreg) i(Vib) v(vctrl) {RING_BIAS}
quit
.endc
.end
"""


# FIGURES

def tone(time_axis, value, frequency, start, periods, samples_per_period=2000):
    """Amplitude (peak), phase, mean and slope (per s) of value's tone at frequency over
    whole periods from start, by a least-squares fit of a mean, a slope and the tone."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.shape != value.shape or time_axis.size < 2 or periods < 1:
        raise SupplyError("a tone needs matching time and value arrays and a whole period")
    stop = start + periods / frequency
    if time_axis[0] > start or time_axis[-1] < stop * (1 - 1e-12):
        raise SupplyError(f"record {time_axis[0]:.4g} to {time_axis[-1]:.4g} s does not hold "
                          f"{periods} periods from {start:.4g} s")
    grid = start + np.arange(periods * samples_per_period) / (samples_per_period * frequency)
    sampled = np.interp(grid, time_axis, value)
    angle = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(angle), np.sin(angle)])
    (mean, slope, cosine, sine), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return (float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine)), float(mean),
            float(slope))


def rejection_db(input_amplitude, input_mean, output_amplitude, output_mean=None):
    """Input's tone over output's in dB. With output_mean, both as shares of their means."""
    if input_amplitude <= 0 or output_amplitude <= 0:
        raise SupplyError(f"no rejection from tones of {input_amplitude:.4g} and {output_amplitude:.4g}")
    if output_mean is None:
        return 20 * math.log10(input_amplitude / output_amplitude)
    if input_mean == 0 or output_mean == 0:
        raise SupplyError("a relative rejection needs non-zero means")
    return 20 * math.log10((input_amplitude / abs(input_mean)) / (output_amplitude / abs(output_mean)))


def headroom(vdd_tone, vreg_tone, frequency=SINE_FREQUENCY, points=720):
    """VDD less VREG at the instant of the sine's lowest VDD, from the two fitted tones."""
    angle = np.linspace(0, 2 * np.pi, points, endpoint=False)

    def wave(fitted):
        amplitude, phase, mean = fitted[:3]
        return mean + amplitude * np.cos(angle + phase)

    vdd_wave = wave(vdd_tone)
    lowest = int(np.argmin(vdd_wave))
    return float(vdd_wave[lowest] - wave(vreg_tone)[lowest])


def supply_figures(time_axis, columns, start, periods=SINE_PERIODS, frequency=SINE_FREQUENCY):
    """VREG, headroom and the rejections to VREG and to the ring's bias line VBN."""
    vdd_tone = tone(time_axis, columns["vdd"], frequency, start, periods)
    vreg_tone = tone(time_axis, columns["vreg"], frequency, start, periods)
    ib_tone = tone(time_axis, columns["ib"], frequency, start, periods)
    vbn_tone = tone(time_axis, columns["vbn"], frequency, start, periods)
    vctrl_tone = tone(time_axis, columns["vctrl"], frequency, start, periods)
    return {
        "vdd_ripple_mv_pp": 2e3 * vdd_tone[0],
        "vreg_v": vreg_tone[2],
        "headroom_v": headroom(vdd_tone, vreg_tone, frequency),
        "vreg_rejection_db": rejection_db(vdd_tone[0], vdd_tone[2], vreg_tone[0]),
        "vbn_rejection_db": rejection_db(vdd_tone[0], vdd_tone[2], vbn_tone[0]),
        "ib_pin_rejection_db": rejection_db(vdd_tone[0], vdd_tone[2], ib_tone[0], ib_tone[2]),
        "ib_vco_ua": abs(ib_tone[2]) * 1e6,
        "vbn_v": vbn_tone[2],
        "vctrl_v": vctrl_tone[2],
        "vctrl_ripple_uv_pp": 2e6 * vctrl_tone[0],
        "vreg_drift_mv_per_us": vreg_tone[3] * 1e3 / 1e6,
    }


def phase_tone_pp(edges, frequency=SINE_FREQUENCY):
    """Peak-to-peak of the edges' tone at frequency, after the straight-line fit (s)."""
    edges = np.asarray(edges, dtype=float)
    number = np.arange(edges.size, dtype=float)
    residual = edges - np.polyval(np.polyfit(number, edges, 1), number)
    angle = 2 * np.pi * frequency * edges
    basis = np.column_stack([np.ones_like(edges), np.cos(angle), np.sin(angle)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return 2 * math.hypot(cosine, sine)


def read_supply(path):
    try:
        time_axis, columns = loop_measure.read_wrdata(path, ["vdd", "vreg", "ib", "vctrl", "vbn"])
    except loop_measure.RecordError as error:
        raise SupplyError(str(error)) from error
    return time_axis, columns


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, help="skip the search and use this band")
    parser.add_argument("--vctrl", type=float, help="with --band, skip the lock point too")
    parser.add_argument("--preset-current", type=float, default=0.0,
                        help="with --vctrl, the regulator's preset current (A)")
    parser.add_argument("--vreg", type=float, default=1.25,
                        help="with --vctrl, VREG's first guess for the operating point (V)")
    args = parser.parse_args(argv)
    env = quad.environment("supply", NAMES)
    started = time.monotonic()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    runs = []

    def measure(points, **options):
        runs.append(len(points))
        return oscillator.measure(points, folder / f"osc_{len(runs) - 1}", header, netlist, vdd,
                                  **options)

    try:
        vmid = oscillator.vmid(folder / "vmid", header, netlist, vdd)

        def measure_vmid(bands):
            floors = [osc.SEED_FLOOR.get(band, osc.SLOW_RETRY * osc.LOW) for band in bands]
            results = measure([(band, vmid) for band in bands], expected=floors)
            return {result["band"]: result["frequency"] for result in results}

        if args.band is None:
            band, trials, _ = search_band(measure_vmid)
            print("# search trials at VMID " + ", ".join(
                f"{code} {frequency / 1e9:.4f} GHz" for code, frequency in trials)
                + f"; band {band} kept")
            at_vmid = dict(trials)[band]
        else:
            band = args.band
        if args.vctrl is None:
            if args.band is not None:
                at_vmid = measure_vmid([band])[band]
            vctrl, vreg, preset_current = lock_point(measure, band, vmid, at_vmid)
        else:
            vctrl, preset_current, vreg = args.vctrl, args.preset_current, args.vreg
        search_minutes = (time.monotonic() - started) / 60

        quad.ngspice(folder, "supply", deck(header, netlist, vdd, band, vctrl, preset_current, vreg),
                     temp, ["phases.txt", "supply.txt"])
        _, start, stop = timing(TARGET)
        time_axis, columns = read_supply(folder / "supply.txt")
        figures = quad.measure(folder, vdd, start, stop, jitter=True)
        figures.update(supply_figures(time_axis, columns, start))
        edges = phase_measure.phase_edges(*phase_measure.read_record(folder / "phases.txt"),
                                          vdd / 2, start, stop)
        for phase in phase_measure.PHASES:
            figures[f"jitter_{phase.lower()}_tone_pp_ps"] = 1e12 * phase_tone_pp(edges[phase][0])
    except (oscillator.MeasureError, presets.PresetError, osc.BenchError, quad.BenchError,
            phase_measure.PhaseError, SupplyError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    figures["frequency_ghz"] = 4e3 / figures["period_ps"]
    figures["band"] = band
    figures["vctrl_preset_v"] = vctrl
    figures["series_resistance_ohm"] = SERIES_RESISTANCE
    figures["search_minutes"] = search_minutes
    figures["bench_minutes"] = (time.monotonic() - started) / 60
    print(f"# {env['SIGNOFF_CORNER']}: band {band} at VCTRL {vctrl:.4f} V, "
          f"{SINE_PP * 1e3:g} mV pp at {SINE_FREQUENCY / 1e6:g} MHz through "
          f"{SERIES_RESISTANCE:g} Ohm, worst phase {figures['jitter_worst_phase']}")
    names = (["jitter_pp_ps"] + [f"jitter_{phase.lower()}_pp_ps" for phase in phase_measure.PHASES]
             + [f"jitter_{phase.lower()}_tone_pp_ps" for phase in phase_measure.PHASES]
             + ["vreg_v", "headroom_v", "vreg_rejection_db", "vbn_rejection_db",
                "ib_pin_rejection_db", "ib_vco_ua", "vbn_v",
                "vreg_drift_mv_per_us", "vdd_ripple_mv_pp", "vctrl_v", "vctrl_ripple_uv_pp",
                "frequency_ghz"]
             + quad.SPACING_FIGURES + quad.DUTY_FIGURES
             + ["band", "vctrl_preset_v", "series_resistance_ohm", "search_minutes", "bench_minutes"])
    quad.print_figures(figures, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())

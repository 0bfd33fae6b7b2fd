"""Quadrature spacing of sq_qdiv clocked by sq_ckbuf, one mismatch sample a run."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
import phase_measure  # noqa: E402

FREQUENCY = 1.0e9
STEPS_PER_CYCLE = 200
EDGE = 50e-12                 # source edges ahead of the kit inverter
SOURCE_RESISTANCE = 50
RING_LOAD = 1.7e3             # the ring's mean current from VREG, 0.8 mA at 1.35 V
RELEASE = 6.3e-9              # CK's period is within 0.1 ps of the source's after 6 ns
SETTLE_CYCLES = 1             # output cycles after the release before the count
COUNT_CYCLES = 3              # output cycles measured, steady within 0.01 ps
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_CORNER")


class BenchError(RuntimeError):
    pass


def environment(bench, names=NAMES):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


# LOADS
# Each phase drives 60 fF of gate and 30 fF of wire. The gate is the devices of
# the kit's inv_16, inv_12 and inv_1 (29 fingers) as one inverter, which takes the
# same charge (57.7 fF for inv_16 with inv_12, from 0 to 1.8 V at tt) at one model
# evaluation instead of 58. Loads sit on the bench's own supply.

def kit_inverter(name, fingers):
    """An inverter of the kit's sc_hd devices (0.65 and 1 um fingers) as one instance each."""
    return (f".subckt {name} A VDD VSS\n"
            f"XMN y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65 * fingers:.4g} l=0.15 nf={fingers}\n"
            f"XMP y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={fingers} l=0.15 nf={fingers}\n"
            ".ends")


def serializer_load(phases=("i", "q", "ib", "qb"), supply="vddl"):
    lines = [kit_inverter("serializer_input", 29)]
    for phase in phases:
        lines += [f"Xgate_{phase} {phase} {supply} 0 serializer_input",
                  f"cw_{phase}_300um {phase} 0 30f"]
    return "\n".join(lines)


def reset_source(release, vdd, supply="vddl"):
    """RSTB as the sequencer's register gives it: released once, asynchronous to CK."""
    return (f"Vrst rst_src 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {vdd})\n"
            f"Xrst rst_src 0 0 {supply} {supply} rstb sky130_fd_sc_hd__buf_2")


def timing(frequency=FREQUENCY, release=RELEASE, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Time step, the measured window's start and stop, and the run's stop (s)."""
    if frequency <= 0 or settle < 1 or count < phase_measure.MIN_CYCLES:
        raise BenchError(f"no window from {frequency} Hz, {settle} and {count} cycles")
    output = 4 / frequency
    start = release + settle * output
    stop = start + (count + 1) * output
    return 1 / (STEPS_PER_CYCLE * frequency), start, stop, stop + 0.5 / frequency


def control(step, stop, record="phases.txt"):
    return f""".control
set num_threads=1
option method=trap
set numdgt=10
optran 1 1 1 0 1n 0
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {record} v(i) v(q) v(ib) v(qb)
quit
.endc
.end"""


# DECK

def deck(header, netlist, vdd, frequency=FREQUENCY, release=RELEASE):
    step, _, _, stop = timing(frequency, release)
    period = 1 / frequency
    return f"""* sq_ckbuf driving sq_qdiv and the serializer load
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}

* SUPPLIES
* Vdd feeds the IP, Vddl the bench's kit gates and the serializer load.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* BIAS AND REGULATOR
Ven en_src 0 {vdd}
Xen en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
Xbias vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
Xldo vdd 0 en vref ib_ldo vreg sq_ldo
Rcp vddl ib_cp 100k
Rvco vddl ib_vco 100k
* The ring's current from VREG, so that VREG and the OSC swing are those of a running ring.
Rring vreg 0 {RING_LOAD:g}
cw_vreg_200um vreg 0 20f

* OSCILLATOR OUTPUT
* A kit inverter on VREG gives OSC the ring's swing, driven through a source
* resistance by a {frequency / 1e9:g} GHz pulse.
Vosc osc_src 0 pulse(0 {vdd} 0 {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6g} {period:.6g})
Rosc osc_src osc_in {SOURCE_RESISTANCE}
Xosc osc_in 0 0 vreg vreg osc sky130_fd_sc_hd__inv_2
cw_osc_50um osc 0 5f

* CLOCK BUFFER
* CKFB drives sq_fbdiv's first cell, about 17 fF of gate, here inv_8's devices.
Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf
{kit_inverter("divider_input", 8)}
Xckfb ckfb vddl 0 divider_input
cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f
cw_ckfb_80um ckfb 0 8f

* QUADRATURE DIVIDER
{reset_source(release, vdd)}
Xqdiv vdd 0 ck ckb rstb i q ib qb sq_qdiv

* SERIALIZER LOAD
{serializer_load()}

{control(step, stop)}
"""


# RUN

def ngspice(folder, name, text, temp=None, outputs=()):
    """Runs a deck in folder, checks its log and that it wrote every output anew;
    seconds of wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        Path(folder, output).unlink(missing_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / name}.log")
    try:
        oscillator.check_log((folder / f"{name}.log").read_text(errors="replace"), temp)
    except oscillator.MeasureError as error:
        raise BenchError(f"{folder / name}.log: {error}") from error
    missing = [output for output in outputs if not Path(folder, output).exists()]
    if missing:
        raise BenchError(f"{path} wrote no {', '.join(missing)}")
    return time.monotonic() - started


def measure(folder, vdd, start, stop, record="phases.txt", jitter=False):
    time_axis, columns = phase_measure.read_record(Path(folder, record))
    if time_axis[-1] < stop:
        raise BenchError(f"{record} ends at {time_axis[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    return phase_measure.figures(time_axis, columns, vdd, start, stop, jitter=jitter)


def print_figures(figures, names):
    for name in names:
        print(f"{name} = {figures[name]:.6g}")


SPACING_FIGURES = [f"err_{name}_ps" for name in phase_measure.SPACINGS]
DUTY_FIGURES = [f"duty_{phase.lower()}_pct" for phase in phase_measure.PHASES]


def main():
    env = environment("quad")
    started = time.monotonic()
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    _, start, stop, _ = timing()
    try:
        ngspice(folder, "quad", deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd), temp,
                ["phases.txt"])
        figures = measure(folder, vdd, start, stop)
    except (BenchError, phase_measure.PhaseError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1
    print(f"# {env['SIGNOFF_CORNER']} seed {os.environ.get('SIGNOFF_SEED', 'none')}: "
          f"{figures['cycles']} output cycles, worst spacing {figures['worst_spacing']}")
    print_figures(figures, SPACING_FIGURES + ["err_worst_ps"] + DUTY_FIGURES + ["period_ps"])
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

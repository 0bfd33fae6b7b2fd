"""sq_bias with sq_cp as its IB_CP load, from a cold supply, against a copy's operating point."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dev"))

import pump_currents  # noqa: E402

RAMPS = (1e-6, 20e-9)
ENABLE_AT = 2e-6
STOP = 12e-6
SETTLED = (10e-6, 12e-6)
KICK_OFF = 0.1                          # start-up node, V, once the core runs
SETTLE_LIMIT = 0.01                     # IB_CP within 1% of the copy's operating point


class StartError(RuntimeError):
    pass


def blocks(suffix, supply):
    return f"""Xen{suffix} en_src{suffix} 0 0 {supply} {supply} en{suffix} sky130_fd_sc_hd__buf_2
Xlow{suffix} 0 0 0 {supply} {supply} zero{suffix} sky130_fd_sc_hd__buf_2
Xhigh{suffix} 0 0 0 {supply} {supply} one{suffix} sky130_fd_sc_hd__inv_2
Xbias{suffix} {supply} 0 en{suffix} ib_cp_pin{suffix} ib_ldo{suffix} ib_vco{suffix} vref{suffix} vmid{suffix} sq_bias
Vib{suffix} ib_cp{suffix} ib_cp_pin{suffix} 0
Rldo{suffix} {supply} ib_ldo{suffix} 10k
Rvco{suffix} {supply} ib_vco{suffix} 10k
Xcp{suffix} {supply} 0 zero{suffix} one{suffix} zero{suffix} one{suffix} ib_cp{suffix} zero{suffix} vmid{suffix} vctrl{suffix} one{suffix} one{suffix} sq_cp
Vset{suffix} vctrl{suffix} 0 0.85
cw_ib_cp_150um{suffix} ib_cp{suffix} 0 15f
cw_vmid_150um{suffix} vmid{suffix} 0 15f"""


def deck(corner, temperature, build, ramp):
    vdd = pump_currents.CORNERS[corner]
    return f"""* sq_bias start-up with sq_cp, {corner}, {temperature} C, supply ramp {ramp:g} s
.include {ROOT / 'build' / 'corner' / (corner + '.spice')}
.temp {temperature}
.include {build / 'sc_hd.spice'}
.include {build / 'sq_bias.spice'}
.include {build / 'sq_cp.spice'}

* COLD START, SUPPLY RAMP THEN EN THROUGH A KIT BUFFER, PUMP IDLE AT CODE 3
Vdd vdd 0 pwl 0 0 {ramp:g} {vdd}
Ven en_src 0 pwl 0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 100e-12:g} {vdd}
{blocks("", "vdd")}

* COPY ON A STEADY SUPPLY, FOR THE OPERATING POINT
Vdd_op vdd_op 0 {vdd}
Ven_op en_src_op 0 {vdd}
{blocks("_op", "vdd_op")}

.control
set num_threads=1
op
echo RESULT op_ib_cp $&i(vib_op)

* At the default reltol the held source's current drifts 2% in 10 us while every node
* stands still, so the start is judged at 1e-5.
option reltol=1e-5
tran 10n {STOP:g} uic
wrdata start.dat i(vib) v(xbias.stp)
quit
.endc
.end
"""


def judge(time_axis, current, kick, reference, window=SETTLED):
    """Mean IB_CP over the settled window against the copy's operating point, and the
    start-up node's highest value there. The run passes when both are close."""
    time_axis = np.asarray(time_axis, dtype=float)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    if inside.sum() < 2 or time_axis[-1] < window[1] * (1 - 1e-9):
        raise StartError(f"record ends at {time_axis[-1]:.3g} s, before {window[1]:.3g} s")
    if not (math.isfinite(reference) and reference > 0):
        raise StartError(f"operating point IB_CP {reference:.4g} A is not a sink current")
    settled = float(np.mean(np.asarray(current, dtype=float)[inside]))
    error = settled / reference - 1
    highest_kick = float(np.max(np.asarray(kick, dtype=float)[inside]))
    return settled, error, highest_kick


def run(corner, temperature, ramp, folder, build):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pump_currents.SPICEINIT)
    (folder / "start.dat").unlink(missing_ok=True)
    path = folder / "start.spice"
    path.write_text(deck(corner, temperature, build, ramp))
    with open(folder / "start.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "start.log").read_text()
    if result.returncode != 0 or not (folder / "start.dat").exists():
        raise StartError(f"ngspice failed, see {folder}/start.log")
    values = pump_currents.parse_results(text, ["op_ib_cp"])
    data = np.loadtxt(folder / "start.dat", ndmin=2)
    if data.shape[1] != 4:
        raise StartError(f"{folder}/start.dat has {data.shape[1]} columns, expected 4")
    return judge(data[:, 0], data[:, 1], data[:, 3], values["op_ib_cp"]) + (values["op_ib_cp"],)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(pump_currents.CORNERS), action="append")
    parser.add_argument("--build", default=str(ROOT / "build"),
                        help="folder of the leaf netlists and sc_hd.spice")
    parser.add_argument("--folder", default=".")
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()

    failed = False
    print("| corner | end | supply ramp | IB_CP settled (uA) | against operating point | "
          "start-up node (mV) |")
    print("|---|---|---|---|---|---|")
    for corner in args.corner or list(pump_currents.CORNERS):
        for temperature in pump_currents.ENDS:
            for ramp in RAMPS:
                folder = Path(args.folder, f"{corner}_{temperature}C_{ramp * 1e9:.0f}ns")
                settled, error, kick, reference = run(corner, temperature, ramp, folder, build)
                failed |= abs(error) > SETTLE_LIMIT or kick > KICK_OFF
                print(f"| {corner} | {temperature} C | {ramp * 1e9:.0f} ns | {settled * 1e6:.3f} | "
                      f"{100 * error:+.3f}% | {kick * 1e3:.1f} |")
    print("result = " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

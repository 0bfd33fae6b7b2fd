#!/usr/bin/env python3
"""Tuning curves of sq_vco loaded by sq_ckbuf and sq_qdiv, frequency taken from CK."""

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
VMID = 0.85
VCTRL_SWEEP = [round(0.45 + 0.1 * step, 2) for step in range(9)]
SETTLE = 20e-9
CYCLES = 16


SPEED = {"tt_27C_1v80": 1.0, "ss_125C_1v71": 0.7, "ff_n40C_1v89": 1.3}


def guess(code, vctrl, corner):
    return 1.2e9 * SPEED[corner] * 0.98 ** code * (1 + 0.5 * (vctrl - VMID))


def deck(code, vctrl, corner, where, data=None, vreg=1.3):
    """One operating point. Includes are relative to the folder the deck is written to."""
    build = os.path.relpath(os.path.join(ROOT, "build"), where)
    frequency = guess(code, vctrl, corner)
    tmax = 1 / (50 * 1.2 * frequency)
    tstop = SETTLE + (CYCLES + 3) / (0.75 * frequency)
    bits = "\n".join(
        f"VB{bit} bin{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
        f"XB{bit} bin{bit} 0 0 vddq vddq b{bit} sky130_fd_sc_hd__buf_1" for bit in range(5, -1, -1))
    dump = f"wrdata {data} v(ck) v(ckb) i(vreg) i(vddc)" if data else ""
    return f"""* sq_vco and sq_ckbuf, band {code}, VCTRL {vctrl} V, {corner}
.include {build}/corner/{corner}.spice
.include {build}/sc_hd.spice
.include {build}/sq_vco.spice
.include {build}/sq_ckbuf.spice
.include {build}/sq_qdiv.spice
.option method=trap

* SUPPLIES
* VREG stands in for sq_ldo, IB for the 10 uA sink of sq_bias
VREG vreg 0 {vreg}
VDDC vddc 0 {{vdd}}
VDDQ vddq 0 {{vdd}}
IIB ib 0 10u
VCTRL vctrl 0 {vctrl}

* BAND CODE FROM KIT BUFFERS
{bits}

* OSCILLATOR AND CLOCK BUFFER
XV vreg 0 vctrl ib b5 b4 b3 b2 b1 b0 osc sq_vco
XC vddc vreg 0 osc ck ckb ckfb sq_ckbuf
CFB ckfb 0 10f

* QUADRATURE DIVIDER WITH THE SERIALIZER LOAD
VRST rstin 0 pwl(0 0 3n 0 3.1n {{vdd}})
XBR rstin 0 0 vddq vddq rstb sky130_fd_sc_hd__buf_2
XQD vddq 0 ck ckb rstb phase_i phase_q phase_ib phase_qb sq_qdiv
CI phase_i 0 90f
CQ phase_q 0 90f
CIB phase_ib 0 90f
CQB phase_qb 0 90f

.ic v(xv.na)=0 v(xv.nb)=1.3

.control
set num_threads=1
tran {tmax:.3g} {tstop:.3g} 0 {tmax:.3g}
meas tran t_first when v(ck)=0.9 rise=1 td={SETTLE:g}
meas tran t_last when v(ck)=0.9 rise={CYCLES + 1} td={SETTLE:g}
let f_ghz = {CYCLES}/(t_last - t_first)/1e9
echo "f_ghz = $&f_ghz"
{dump}
.endc
.end
"""


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def measure(path, vdd):
    table = np.loadtxt(path)
    time, ck, ckb = table[:, 0], table[:, 1], table[:, 3]
    ireg, idd = -table[:, 5], -table[:, 7]
    level = vdd / 2
    rise = crossings(time, ck, level, True)
    rise = rise[rise > SETTLE][:CYCLES + 1]
    if len(rise) < CYCLES + 1:
        return None
    start, stop = rise[0], rise[-1]
    period = (stop - start) / CYCLES
    fall = crossings(time, ck, level, False)
    fall = fall[(fall > start) & (fall < stop)]
    bfall = crossings(time, ckb, level, False)
    brise = crossings(time, ckb, level, True)
    skew_rise = [bfall[np.argmin(abs(bfall - t))] - t for t in rise[:-1]]
    skew_fall = [brise[np.argmin(abs(brise - t))] - t for t in fall]
    window = (time >= start) & (time <= stop)
    average = lambda current: np.trapezoid(current[window], time[window]) / (stop - start)
    return {
        "f": 1 / period,
        "duty": float(np.mean(fall - rise[:len(fall)]) / period),
        "skew_rise_ps": float(np.mean(skew_rise) * 1e12),
        "skew_fall_ps": float(np.mean(skew_fall) * 1e12),
        "ivreg_ma": float(average(ireg) * 1e3),
        "ivdd_ma": float(average(idd) * 1e3),
    }


VDD = {"tt_27C_1v80": 1.8, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}


def run(point, corner, run_dir):
    code, vctrl = point
    name = f"vco_{corner}_{code}_{vctrl:.2f}"
    data = os.path.join(run_dir, name + ".txt")
    with open(os.path.join(run_dir, name + ".spice"), "w") as handle:
        handle.write(deck(code, vctrl, corner, run_dir, data=name + ".txt"))
    result = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data):
        return point, None
    return point, measure(data, VDD[corner])


def sweep(points, corner, run_dir, jobs):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for (code, vctrl), figures in pool.map(lambda point: run(point, corner, run_dir), points):
            results[(code, vctrl)] = figures
            shown = "failed" if figures is None else f"{figures['f'] / 1e9:.4f} GHz"
            print(f"band {code:2d} VCTRL {vctrl:.2f}: {shown}", flush=True)
    return results


def report(results, curves):
    at_mid = {code: results[(code, VMID)]["f"] for code in range(64) if results.get((code, VMID))}
    codes = sorted(at_mid)
    steps = [abs(at_mid[a] / at_mid[b] - 1) for a, b in zip(codes, codes[1:]) if b == a + 1]
    worst = max(range(len(codes) - 1), key=lambda k: abs(at_mid[codes[k]] / at_mid[codes[k + 1]] - 1))
    print(f"span at VMID = {max(at_mid.values()) / min(at_mid.values()):.3f}")
    print(f"band {codes[0]} at VMID = {at_mid[codes[0]] / 1e9:.4f} GHz, band {codes[-1]} = {at_mid[codes[-1]] / 1e9:.4f} GHz")
    print(f"worst band step = {100 * max(steps):.2f} % (bands {codes[worst]} to {codes[worst + 1]})")
    monotonic = all(at_mid[a] > at_mid[b] for a, b in zip(codes, codes[1:]))
    print(f"frequency falls with every code = {monotonic}")
    for code in curves:
        f = [results.get((code, v)) for v in VCTRL_SWEEP]
        if any(x is None for x in f):
            print(f"band {code}: curve incomplete")
            continue
        f = np.array([x["f"] for x in f])
        mid = f[VCTRL_SWEEP.index(VMID)]
        k_vco = (f[VCTRL_SWEEP.index(0.95)] - f[VCTRL_SWEEP.index(0.75)]) / 0.2
        print(f"band {code}: tuning {100 * (f[-1] / f[0] - 1):.2f} %, below VMID {100 * (1 - f[0] / mid):.2f} %, "
              f"above {100 * (f[-1] / mid - 1):.2f} %, K_vco at VMID {k_vco / 1e6:.0f} MHz/V, "
              f"{f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz")
    return at_mid


def plot(results, curves, at_mid, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for code in curves:
        points = [(v, results[(code, v)]["f"] / 1e9) for v in VCTRL_SWEEP if results.get((code, v))]
        left.plot(*zip(*points), marker=".", label=f"band {code}")
    left.axhspan(0.91, 1.04, color="0.9")
    left.set_xlabel("VCTRL (V)")
    left.set_ylabel("frequency (GHz)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    codes = sorted(at_mid)
    right.semilogy(codes, [at_mid[c] / 1e9 for c in codes], ".")
    right.axhspan(0.91, 1.04, color="0.9")
    right.set_xlabel("band code")
    right.set_ylabel("frequency at VMID (GHz)")
    right.grid(alpha=0.3, which="both")
    figure.suptitle("sq_vco with sq_ckbuf, schematic, tt_27C_1v80", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "run", "vco"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mid-only", action="store_true")
    parser.add_argument("--curves", default="0,16,31,32,48,63")
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "tuning_tt.png"))
    parser.add_argument("--vreg", type=float, default=1.3)
    args = parser.parse_args()
    os.makedirs(args.run, exist_ok=True)

    # EVERY CODE AT VMID
    results = sweep([(code, VMID) for code in range(64)], args.corner, args.run, args.jobs)
    if args.mid_only:
        report(results, [])
        return

    # WHOLE CURVES, AND THE BAND NEAREST 0.937 GHZ
    at_mid = {code: results[(code, VMID)]["f"] for code in range(64) if results.get((code, VMID))}
    target = min(at_mid, key=lambda code: abs(at_mid[code] - 0.937e9))
    curves = sorted(set(int(c) for c in args.curves.split(",")) | {target})
    points = [(code, v) for code in curves for v in VCTRL_SWEEP if v != VMID]
    results.update(sweep(points, args.corner, args.run, args.jobs))
    at_mid = report(results, curves)

    f = np.array([results[(target, v)]["f"] for v in VCTRL_SWEEP])
    vctrl = float(np.interp(0.937e9, f, VCTRL_SWEEP))
    mid = results[(target, VMID)]
    print(f"band for 0.937 GHz = {target}, VCTRL there = {vctrl:.3f} V")
    print(f"sq_vco supply current at band {target}, VMID = {mid['ivreg_ma']:.3f} mA ({1.3 * mid['ivreg_ma']:.2f} mW)")
    print(f"sq_ckbuf supply current at band {target}, VMID = {mid['ivdd_ma']:.3f} mA ({VDD[args.corner] * mid['ivdd_ma']:.2f} mW)")
    print(f"CK/CKB skew at band {target}, VMID = {mid['skew_rise_ps']:.1f} ps (CK rising), "
          f"{mid['skew_fall_ps']:.1f} ps (CK falling), CK duty cycle = {100 * mid['duty']:.2f} %")
    with open(os.path.join(args.run, f"tune_{args.corner}.json"), "w") as handle:
        json.dump({f"{c} {v}": r for (c, v), r in results.items()}, handle, indent=1)
    if args.corner == "tt_27C_1v80":
        plot(results, curves, at_mid, args.plot)


if __name__ == "__main__":
    sys.exit(main())

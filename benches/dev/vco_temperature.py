#!/usr/bin/env python3
"""sq_vco over temperature with the osc bench's deck: gain ratios, VMID drift, hold and range."""

import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
import oscillator  # noqa: E402

CORNERS = {"tt_27C_1v80": 1.80, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}
ENDS = (-40.0, 125.0)
QUICK_BANDS = (2, 20, 40)
CELLS = ("sq_bias", "sq_ldo", "sq_vco", "sq_ckbuf", "sq_qdiv", "sq_div23", "sq_pret")
START_LINES = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
               "set ngbehavior=hsa")


# NETLIST AND START-UP FILE

def cell_netlist(folder, vco=None, bias=None):
    """The osc bench's cells, sq_qdiv and sq_vco extracted, sq_vco from vco and sq_bias from bias
    when given."""
    lines = ["* cells of the osc bench"]
    for cell in CELLS:
        path = ROOT / "build" / f"{cell}.spice"
        if cell in ("sq_qdiv", "sq_vco"):
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if cell == "sq_vco" and vco:
            path = Path(vco).resolve()
        if cell == "sq_bias" and bias:
            path = Path(bias).resolve()
        if not path.exists():
            raise SystemExit(f"vco_temperature: {path} is missing (make netlist, signoff extract)")
        lines.append(f'.include "{path}"')
    netlist = Path(folder, "cells.spice")
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def start_lines(folder):
    """signoff's ngspice start-up lines, read through SPICE_USERINIT_DIR."""
    Path(folder, ".spiceinit").write_text("\n".join(START_LINES) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())


def header(corner):
    path = ROOT / "build" / "corner" / f"{corner}.spice"
    if not path.exists():
        raise SystemExit(f"vco_temperature: {path} is missing (make headers)")
    return str(path)


# QUICK FIGURES

def quick_end(corner, temp, folder, netlist, bands):
    """VMID gain of each band and band 0's top at one temperature end."""
    vdd = CORNERS[corner]
    vmid = oscillator.vmid(Path(folder, "vmid"), header(corner), netlist, vdd, temp=temp)
    levels = osc.slope_vctrl(vmid)
    points = [(band, level) for band in bands for level in levels] + [(0, osc.VCTRL_MAX)]
    results = oscillator.measure(points, Path(folder, "ring"), header(corner), netlist, vdd,
                                 temp=temp, expected=[0.45e9] * len(points))
    gains, at_mid = {}, {}
    for band in bands:
        curve = osc.Curve(band, *zip(*[(r["vctrl"], r["frequency"]) for r in results
                                       if r["band"] == band and r["vctrl"] in levels]))
        gains[band] = curve.gain(vmid) / 1e6
        at_mid[band] = curve.at(vmid)
    top = next(r for r in results if r["band"] == 0 and r["vctrl"] == osc.VCTRL_MAX)
    current = np.mean([r["supply_current"] for r in results if abs(r["vctrl"] - round(vmid, 4)) < 1e-6])
    return {"vmid": vmid, "gain": gains, "at_mid": at_mid, "top": top["frequency"],
            "current": float(current)}


def quick(corner, folder, netlist, bands):
    ends = {temp: quick_end(corner, temp, Path(folder, f"t{temp:g}"), netlist, bands)
            for temp in ENDS}
    cold, hot = ends[ENDS[0]], ends[ENDS[1]]
    ratios, _ = osc.gain_ratios(cold["gain"], hot["gain"], *ENDS)
    lines = [f"{corner}: VMID {cold['vmid']:.4f} V cold, {hot['vmid']:.4f} V hot"]
    for band in bands:
        lines.append(f"  band {band:2d}: gain {cold['gain'][band]:6.1f} / {hot['gain'][band]:6.1f} MHz/V, "
                     f"ratio {ratios[band]:.3f}, "
                     f"VMID {cold['at_mid'][band] / 1e9:.4f} / {hot['at_mid'][band] / 1e9:.4f} GHz, "
                     f"drift {100 * (hot['at_mid'][band] / cold['at_mid'][band] - 1):+.2f}%")
    lines.append(f"  band 0 at 1.25 V: {cold['top'] / 1e9:.4f} / {hot['top'] / 1e9:.4f} GHz; "
                 f"chain current at VMID {1e3 * cold['current']:.3f} / {1e3 * hot['current']:.3f} mA")
    return "\n".join(lines), ends


# FULL FIGURES, AS THE OSC BENCH FORMS THEM

def full_end(corner, temp, folder, netlist):
    """The osc bench's figures at one end of a corner, without the chain-speed search."""
    vdd = CORNERS[corner]
    other_temp = ENDS[1] if temp == ENDS[0] else ENDS[0]
    head = header(corner)
    folder = Path(folder)

    def run(name, wanted, floor, temp=temp):
        expected = [floor(band) for band, _ in wanted]
        try:
            return oscillator.measure(wanted, folder / name, head, netlist, vdd, temp=temp,
                                      expected=expected)
        except oscillator.MeasureError as error:
            if "rising CK edges" not in str(error):
                raise
            return oscillator.measure(wanted, folder / f"{name}_long", head, netlist, vdd, temp=temp,
                                      expected=[osc.SLOW_RETRY * value for value in expected],
                                      settle=2 * oscillator.SETTLE)

    vmid = oscillator.vmid(folder / "vmid", head, netlist, vdd, temp=temp)
    seeds = run("seed", [(band, vmid) for band in osc.SEED_BANDS], osc.SEED_FLOOR.get)
    at_mid = {r["band"]: r["frequency"] for r in seeds}
    bands = osc.bands_for_range(osc.predict(at_mid))

    def floor(band):
        return osc.FLOOR * osc.predict(at_mid)[band]

    levels = osc.curve_vctrl(vmid)
    gained = osc.gain_bands(bands)
    wanted = [(band, v) for band in bands for v in levels]
    wanted += [(band, v) for band in gained for v in osc.gain_vctrl(vmid)]
    if osc.FASTEST_BAND not in bands:
        wanted.append((osc.FASTEST_BAND, osc.VCTRL_MAX))
    results = run("curves", wanted, floor)
    fastest = next(r for r in results if r["band"] == osc.FASTEST_BAND
                   and abs(r["vctrl"] - osc.VCTRL_MAX) < 1e-6)
    for extra in range(3):
        curves = {band: osc.Curve(band, *zip(*[(r["vctrl"], r["frequency"]) for r in results
                                               if r["band"] == band])) for band in bands}
        for band in bands:
            at_mid[band] = curves[band].at(vmid)
        if extra == 2:
            break
        more = []
        if max(curves[b].high for b in bands) < osc.HIGH and bands[0] > 0:
            more.append(bands[0] - 1)
        if min(curves[b].low for b in bands) > osc.LOW and bands[-1] < 63:
            more.append(bands[-1] + 1)
        more = [band for band in more if band not in bands]
        if not more:
            break
        results += run(f"curves_{extra + 1}", [(band, v) for band in more for v in levels], floor)
        bands = sorted(set(bands) | set(more), key=lambda band: -osc.predict(at_mid)[band])

    at_mid_used = {band: at_mid[band] for band in bands}
    targets = np.linspace(osc.LOW, osc.HIGH, osc.TARGETS)
    kept = sorted({osc.chosen_band(at_mid_used, target) for target in targets})
    ends = run("other_temperature",
               [(band, v) for band in kept for v in (osc.VCTRL_MIN, osc.TOP_APPROACH, osc.VCTRL_MAX)],
               lambda band: 0.9 * osc.FLOOR * at_mid[band], temp=other_temp)
    other = {band: osc.end_frequencies(ends, band) for band in kept}

    other_vmid = oscillator.vmid(folder / "other_vmid", head, netlist, vdd, temp=other_temp)
    measured = run("other_gain", [(band, v) for band in gained for v in osc.slope_vctrl(other_vmid)],
                   lambda band: 0.9 * osc.FLOOR * at_mid[band], temp=other_temp)
    other_gains = {}
    for band in gained:
        curve = osc.Curve(band, *zip(*[(r["vctrl"], r["frequency"]) for r in measured
                                       if r["band"] == band]))
        other_gains[band] = osc.gain_figures(curve, other_vmid)["vmid"]

    figures = {"vmid_v": vmid, "other_vmid_v": other_vmid}
    figures["f_low_ghz"] = min(curve.low for curve in curves.values()) / 1e9
    figures["f_high_ghz"] = max(curve.high for curve in curves.values()) / 1e9
    figures["range_top_margin_pct"], figures["range_bottom_margin_pct"] = osc.range_margins(
        figures["f_low_ghz"] * 1e9, figures["f_high_ghz"] * 1e9)
    figures["f_fastest_ghz"] = fastest["frequency"] / 1e9
    figures["overlap_pct"], *_ = osc.least_overlap(curves, bands)
    margin, target, held = osc.hold_margin(at_mid_used, other, targets)
    figures["temp_hold_margin_pct"] = margin
    figures["hold_band"] = held
    ordered = sorted(bands, key=lambda band: -at_mid[band])
    steps = [100 * (at_mid[a] / at_mid[b] - 1) for a, b in zip(ordered, ordered[1:])]
    figures["step_max_pct"] = max(steps) if steps else float("nan")
    figures["bands"] = f"{ordered[0]} to {ordered[-1]}"
    vmid_gains = {}
    for band in ordered:
        if curves[band].vctrl.size >= 5:
            gains = osc.gain_figures(curves[band], vmid)
            vmid_gains[band] = gains["vmid"]
            figures[f"gain_b{band}_vmid_mhz_per_v"] = gains["vmid"]
            figures[f"gain_b{band}_offset_share"] = min(gains["minus"], gains["plus"]) / gains["vmid"]
            figures[f"gain_b{band}_other_vmid_mhz_per_v"] = other_gains[band]
            figures[f"f_b{band}_vmid_ghz"] = at_mid[band] / 1e9
    figures["tuning_below_min_pct"] = min(100 * (1 - curves[b].low / at_mid[b]) for b in bands)
    figures["tuning_above_min_pct"] = min(100 * (curves[b].high / at_mid[b] - 1) for b in bands)
    ratios, (ratio, band) = osc.gain_ratios(vmid_gains, other_gains, temp, other_temp)
    for each, value in ratios.items():
        figures[f"gain_ratio_b{each}"] = value
    figures["gain_ratio_max"] = ratio
    mid_points = [r for r in results if abs(r["vctrl"] - round(vmid, 4)) < 1e-6]
    figures["chain_current_ma"] = 1e3 * float(np.mean([r["supply_current"] for r in mid_points]))
    figures["vreg_v"] = float(np.mean([r["vreg"] for r in mid_points]))
    return figures


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--vco", help="sq_vco netlist in place of build/extracted/sq_vco.spice")
    parser.add_argument("--run", default=str(ROOT / "build" / "run" / "vco_temperature"))
    parser.add_argument("--full", action="store_true", help="the osc bench's figures at both ends")
    parser.add_argument("--bands", default=",".join(map(str, QUICK_BANDS)),
                        help="bands for every corner, or CORNER=B,B;CORNER=B for each")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs is 1 to 3")
    folder = Path(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_lines(folder)
    netlist = cell_netlist(folder, args.vco)

    if args.full:
        tasks = [(corner, temp) for corner in args.corner for temp in ENDS]

        def one(task):
            corner, temp = task
            try:
                return task, full_end(corner, temp, folder / corner / f"t{temp:g}", netlist)
            except (oscillator.MeasureError, osc.BenchError) as error:
                return task, {"error": str(error)}

        found = {}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for (corner, temp), figures in pool.map(one, tasks):
                found[f"{corner} {temp:g}"] = figures
                print(f"{corner} at {temp:g} C", flush=True)
                for name, value in figures.items():
                    shown = f"{value:.6g}" if isinstance(value, float) else value
                    print(f"  {name} = {shown}", flush=True)
        (folder / "full.json").write_text(json.dumps(found, indent=1))
        return 1 if any("error" in figures for figures in found.values()) else 0

    if "=" in args.bands:
        picked = dict(item.split("=") for item in args.bands.split(";"))
    else:
        picked = {corner: args.bands for corner in args.corner}
    unknown = set(picked) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corner {', '.join(sorted(unknown))}")
    corners = [corner for corner in args.corner if corner in picked]

    def one(corner):
        bands = [int(band) for band in picked[corner].split(",")]
        try:
            return quick(corner, folder / corner, netlist, bands)
        except (oscillator.MeasureError, osc.BenchError) as error:
            return f"{corner}: failed, {error}", None

    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for text, ends in pool.map(one, corners):
            print(text, flush=True)
            failed |= ends is None
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

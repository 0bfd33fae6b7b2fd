#!/usr/bin/env python3
"""sq_vco's range ends, VMID drift and the bend of its tuning curves, on a given netlist."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "dev"))

import osc  # noqa: E402
import oscillator  # noqa: E402
import vco_temperature  # noqa: E402

BANDS = (8, 24, 40, 56)
LEVELS = (0.45, 0.65, 1.05, 1.25)      # with VMID, the spline's points for the offset gains


# RUNS

def curves_at(folder, netlist, temp, bands):
    """VMID frequency and the gains at VMID and 5.3% either side, every band, tt_27C_1v80."""
    header = vco_temperature.header("tt_27C_1v80")
    vmid = oscillator.vmid(folder / "vmid", header, netlist, 1.8, temp=temp)
    levels = sorted({*LEVELS, round(vmid, 4)})
    points = [(band, level) for band in bands for level in levels]
    results = oscillator.measure(points, folder / "ring", header, netlist, 1.8, temp=temp,
                                 expected=[0.3e9] * len(points))
    found = {}
    for band in bands:
        curve = osc.Curve(band, *zip(*[(r["vctrl"], r["frequency"]) for r in results
                                       if r["band"] == band]))
        found[band] = {"f": curve.at(vmid), **osc.gain_figures(curve, vmid)}
    return found


def top(folder, netlist, temp):
    """Band 0 at VCTRL 1.25 V, ss_125C_1v71, approached from 1.05 V as the ring-alone bench does;
    the whole point, with its VREG and supply current."""
    points = [(0, osc.TOP_APPROACH), (0, osc.VCTRL_MAX)]
    results = oscillator.measure(points, folder, vco_temperature.header("ss_125C_1v71"), netlist,
                                 1.71, temp=temp, expected=[0.6e9] * 2)
    return results[-1]


def bottom(folder, netlist, temp):
    """Band 63 at VCTRL 0.45 V, ff_n40C_1v89."""
    results = oscillator.measure([(63, osc.VCTRL_MIN)], folder, vco_temperature.header("ff_n40C_1v89"),
                                 netlist, 1.89, temp=temp, expected=[0.25e9])
    return results[0]["frequency"]


def measure_all(folder, netlist, bands):
    """The curves at tt_27C_1v80, the top at ss_125C_1v71 and the bottom at ff_n40C_1v89, both
    temperature ends, six runs at once."""
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        for temp in (-40, 125):
            jobs["curves", temp] = pool.submit(curves_at, folder / f"tt{temp}", netlist, temp, bands)
            jobs["top", temp] = pool.submit(top, folder / f"ss{temp}", netlist, temp)
            jobs["bottom", temp] = pool.submit(bottom, folder / f"ff{temp}", netlist, temp)
        return {key: job.result() for key, job in jobs.items()}


# REPORT

def report(found, bands):
    lines = [f"band 0 at 1.25 V, ss_125C_1v71: {found['top', -40]['frequency'] / 1e9:.4f} / "
             f"{found['top', 125]['frequency'] / 1e9:.4f} GHz; band 63 at 0.45 V, ff_n40C_1v89: "
             f"{found['bottom', -40] / 1e9:.4f} / {found['bottom', 125] / 1e9:.4f} GHz"]
    for temp in (-40, 125):
        parts = [f"b{band} {value['f'] / 1e9:.3f} GHz, {value['vmid']:.0f} MHz/V, "
                 f"{value['minus'] / value['vmid']:.2f} below, {value['plus'] / value['vmid']:.2f} above"
                 for band, value in found["curves", temp].items()]
        lines.append(f"tt_27C_1v80 at {temp} C: " + "; ".join(parts))
    cold, hot = found["curves", -40], found["curves", 125]
    lines.append("drift -40 to 125 C: " + ", ".join(
        f"b{band} {100 * (hot[band]['f'] / cold[band]['f'] - 1):+.1f}%" for band in bands))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", default=str(ROOT / "build" / "extracted" / "sq_vco.spice"))
    parser.add_argument("--run", default=str(ROOT / "build" / "run" / "vco_bend"))
    parser.add_argument("--bands", default=",".join(map(str, BANDS)))
    args = parser.parse_args(argv)
    bands = [int(band) for band in args.bands.split(",")]
    folder = Path(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vco_temperature.start_lines(folder)
    netlist = vco_temperature.cell_netlist(folder, args.vco)

    try:
        found = measure_all(folder, netlist, bands)
    except (oscillator.MeasureError, osc.BenchError) as error:
        print(f"vco_bend: {error}", file=sys.stderr)
        return 1
    print(report(found, bands))
    return 0


if __name__ == "__main__":
    sys.exit(main())

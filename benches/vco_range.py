"""Tuning range of sq_vco alone: the fastest band at the top of the control range and the slowest at its foot."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
import oscillator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FASTEST, SLOWEST = 0, 63
# The ring's surroundings are fixtures from their schematics, as the ring sees them in
# the loop; signoff's netlist holds sq_vco alone.
FIXTURES = ("sq_bias", "sq_ldo", "sq_ckbuf")
# Windows sized below any corner's frequency at these points, so no run needs a retry.
FLOOR = {SLOWEST: 0.25e9, FASTEST: 0.6e9}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"vco_range: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def cells(folder, netlist, build=ROOT / "build"):
    """A netlist of the fixtures' schematics and signoff's sq_vco, written into folder."""
    lines = []
    for cell in FIXTURES:
        path = Path(build, f"{cell}.spice")
        if not path.exists():
            raise oscillator.MeasureError(f"{path} is missing (make netlist)")
        lines.append(f'.include "{path}"')
    if not Path(netlist).exists():
        raise oscillator.MeasureError(f"{netlist} is missing")
    lines.append(f'.include "{netlist}"')
    path = Path(folder, "cells.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def points():
    """The slowest band at VCTRL_MIN first, then the fastest after a level at TOP_APPROACH.

    The level at TOP_APPROACH presets the regulator near the top's load, as in the osc bench,
    which found the top 1.3 to 2.3% fast when preset from the foot."""
    return [(SLOWEST, osc.VCTRL_MIN), (FASTEST, osc.TOP_APPROACH), (FASTEST, osc.VCTRL_MAX)]


def ends(results):
    """Lowest and highest frequency of the range, from measure()'s results (Hz)."""
    found = {}
    for result in results:
        found[(result["band"], round(result["vctrl"], 6))] = result["frequency"]
    try:
        return found[(SLOWEST, round(osc.VCTRL_MIN, 6))], found[(FASTEST, round(osc.VCTRL_MAX, 6))]
    except KeyError as error:
        raise oscillator.MeasureError(f"no frequency for band and VCTRL {error}") from error


def figures(low, high):
    if not 0 < low < high:
        raise oscillator.MeasureError(f"range ends {low:g} and {high:g} Hz are not ordered")
    top, bottom = osc.range_margins(low, high)
    return {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9, "range_top_pct": top,
            "range_bottom_pct": bottom, "range_margin_pct": min(top, bottom)}


def main():
    env = environment()
    started = time.monotonic()
    wanted = points()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        netlist = cells(folder / "ring", env["SIGNOFF_NETLIST"])
        results = oscillator.measure(
            wanted, folder / "ring", env["SIGNOFF_HEADER"], netlist,
            float(env["SIGNOFF_VDD"]), expected=[FLOOR[band] for band, _ in wanted],
            surroundings=oscillator.RING_ALONE)
        found = figures(*ends(results))
    except oscillator.MeasureError as error:
        print(f"vco_range: {error}", file=sys.stderr)
        return 1
    found["bench_minutes"] = (time.monotonic() - started) / 60
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Tuning range of sq_vco alone: the fastest band at the top of the control range and the slowest at its foot."""

import os
import re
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
RING = ("NA", "NB", "OSC")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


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


# RING WIRING

def farads(text):
    """A SPICE number with an optional scale suffix (1e-15, 2.5f, 0.001p)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise oscillator.MeasureError(f"capacitor value {text!r} is not a number")
    return float(match[1]) * SCALE[match[2] or ""]


def wiring(netlist):
    """Capacitance (fF) of each ring node in the extracted sq_vco, by the net at the other end.

    A schematic holds no capacitor card inside sq_vco and gives an empty split."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise oscillator.MeasureError(f"{netlist}: {error}") from error
    split = {node: {} for node in RING}
    inside = seen = carded = False
    for line in lines:
        fields = line.split()
        card = fields[0].lower() if fields else ""
        if card == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "sq_vco"
            seen = seen or inside
        elif card == ".ends":
            inside = False
        elif inside and card.startswith("c"):
            if len(fields) < 4:
                raise oscillator.MeasureError(f"capacitor card {line.strip()!r} has no value")
            carded = True
            first, second = fields[1].upper(), fields[2].upper()
            femtofarads = farads(fields[3]) * 1e15
            for near, far in ((first, second), (second, first)):
                if near in split and near != far:
                    split[near][far] = split[near].get(far, 0.0) + femtofarads
    if not seen:
        raise oscillator.MeasureError(f"{netlist} holds no subcircuit sq_vco")
    if not carded:
        return {}
    bare = [node for node in RING if not split[node]]
    if bare:
        raise oscillator.MeasureError(f"no capacitor on ring node {', '.join(bare)} in {netlist}")
    return split


def wire_figures(split):
    found = {f"wire_{node.lower()}_ff": sum(split[node].values()) for node in RING}
    found["wire_ring_max_ff"] = max(found.values())
    return found


def wire_lines(split):
    """One line a ring node, its nets largest first."""
    lines = []
    for node in RING:
        nets = sorted(split[node].items(), key=lambda item: (-item[1], item[0]))
        parts = ", ".join(f"{net} {value:.2f}" for net, value in nets)
        lines.append(f"vco_range: {node} {sum(split[node].values()):.2f} fF: {parts}")
    return lines


def main():
    env = environment()
    started = time.monotonic()
    wanted = points()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        wires = wiring(env["SIGNOFF_NETLIST"])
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
    if wires:
        found.update(wire_figures(wires))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for line in wire_lines(wires) if wires else ["vco_range: no wire in a schematic netlist"]:
        print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Resized rings tried on sq_vco's extraction, before they are drawn.

Each device of the extracted ring is scaled in place, so a trial keeps the drawn
wire and costs one run of vco_bend's jobs instead of a drawing. The wire of a
ring drawn at the new sizes will be somewhat larger, so a trial's figures are
an upper bound on its speed.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "dev"))

import osc  # noqa: E402
import oscillator  # noqa: E402
import vco_bend  # noqa: E402
import vco_temperature  # noqa: E402

RING = {"na", "nb", "OSC"}
KIT = "sky130_fd_pr__"
SCALED = ("w", "ad", "as", "pd", "ps")
CLASSES = ("MIM", "CD", "RC", "RF", "RIB", "MPS", "MP", "MQ", "MN", "MNS", "MB", "MH", "MPF",
           "CIB", "MPC", "MPCC", "MND", "MNM", "MPD", "MNC", "MPB")


class ScreenError(Exception):
    pass


# DEVICE CLASSES
# Named after the schematic's devices; the extraction numbers every finger on its own.

def device_class(tokens):
    model = next((token for token in tokens if token.startswith(KIT)), None)
    if model is None:
        raise ScreenError(f"no kit device on line: {' '.join(tokens)}")
    if "cap_mim" in model:
        return "MIM" if RING & set(tokens[1:3]) else "CD"
    if "res_" in model:
        ends = set(tokens[1:3])
        return "RC" if "deg" in ends else "RF" if "vbn" in ends else "RIB"
    if len(tokens) < 6:
        raise ScreenError(f"transistor with too few terminals: {' '.join(tokens)}")
    drain, gate, source = tokens[1:4]
    pmos = "pfet" in model
    ends = {drain, source}
    if gate in RING:
        if not pmos:
            return "MN"
        return "MP" if model.endswith("_lvt") else "MQ"
    if gate.startswith("B"):
        return "MH" if pmos else "MB"
    rules = [("vbp", "ps", "MPS"), ("vbn", "ns", "MNS")]
    for bias, node, name in rules:
        if gate == bias and any(end.startswith(node) for end in ends):
            return name
    if gate == "ibf":
        return "CIB" if ends == {"VREG"} else "MPF"
    if gate == "vbpc":
        return "MPC" if "vbpc" in ends else "MPCC"
    if gate == "vbn":
        return "MNM" if "vbp" in ends else "MND"
    if gate == "vbp":
        return "MPD"
    if gate == "VCTRL":
        return "MNC"
    if gate == "IB":
        return "MPB"
    raise ScreenError(f"device of no known class: {' '.join(tokens)}")


# EDITS

def scaled(line, keys, factor):
    def times(match):
        return f"{match.group(1)}={float(match.group(2)) * factor:.5g}"
    pattern = r"\b(" + "|".join(keys) + r")=([0-9.eE+-]+)"
    return re.sub(pattern, times, line)


def edit(text, scale=None, cut=(), wire=1.0, diffusion_rc=None):
    """The extracted netlist with each class's width times its factor (area for MIMs,
    length for resistors), the classes in cut with VBN tied to VREG, the ring
    nodes' wire times wire, and RC as an n+ diffusion resistor 0.42 um wide and
    diffusion_rc um long when given."""
    scale = scale or {}
    unknown = (set(scale) | set(cut)) - set(CLASSES)
    if unknown:
        raise ScreenError(f"no such class: {', '.join(sorted(unknown))}")
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx":
            kind = device_class(tokens)
            factor = scale.get(kind, 1.0)
            if kind in ("MIM", "CD"):
                line = scaled(line, ("w", "l"), math.sqrt(factor))
            elif kind in ("RC", "RF", "RIB"):
                line = scaled(line, ("l",), factor)
            else:
                line = scaled(line, SCALED, factor)
            if kind == "RC" and diffusion_rc:
                line = f"{tokens[0]} {tokens[1]} {tokens[2]} VSS {KIT}res_generic_nd w=0.42 l={diffusion_rc:g}"
            if kind in cut:
                line = " ".join("VREG" if token == "vbn" else token for token in line.split())
        elif tokens and tokens[0][0] in "Cc" and wire != 1.0 and RING & set(tokens[1:3]):
            tokens[3] = f"{float(tokens[3]) * wire:.5g}"
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def run(folder, vco, bias=None, bands=vco_bend.BANDS):
    """vco_bend's six runs on the edited ring, with sq_bias from bias when given."""
    folder.mkdir(parents=True, exist_ok=True)
    vco_temperature.start_lines(folder)
    netlist = vco_temperature.cell_netlist(folder, vco, bias)
    found = vco_bend.measure_all(folder, netlist, bands)
    supply = "; ".join(f"ss_125C_1v71 top at {temp} C: VREG {found['top', temp]['vreg']:.4f} V, "
                       f"{found['top', temp]['supply_current'] * 1e3:.3f} mA" for temp in (-40, 125))
    return vco_bend.report(found, bands) + "\n" + supply


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("trial", help='JSON, e.g. {"scale": {"MN": 2.5}, "cut": ["MPF"]}')
    parser.add_argument("--vco", default=str(ROOT / "build" / "extracted" / "sq_vco.spice"))
    parser.add_argument("--bias", help="an sq_bias netlist in place of build/sq_bias.spice")
    parser.add_argument("--run", default=str(ROOT / "build" / "run" / "vco_screen"))
    parser.add_argument("--bands", default=",".join(map(str, vco_bend.BANDS)))
    args = parser.parse_args(argv)
    folder = Path(args.run).resolve()
    try:
        trial = json.loads(args.trial)
        vco = folder / "sq_vco.spice"
        folder.mkdir(parents=True, exist_ok=True)
        vco.write_text(edit(Path(args.vco).read_text(), **trial))
        bands = [int(band) for band in args.bands.split(",")]
        print(run(folder, vco, args.bias, bands))
    except (ScreenError, json.JSONDecodeError, TypeError, ValueError, OSError,
            oscillator.MeasureError, osc.BenchError) as error:
        print(f"vco_screen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

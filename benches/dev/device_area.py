"""Summed device area of each leaf cell's netlist: gates, MIM plates and resistor bodies."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("sq_bias", "sq_ldo", "sq_vco", "sq_ckbuf", "sq_qdiv", "sq_div23", "sq_pret", "sq_pfd",
         "sq_cp", "sq_lf")
RESISTOR_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
DEVICE = re.compile(r"sky130_fd_pr__(\w+)")
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def device_area(line):
    """(kind, um2) of one instance line, or None for a line that holds no kit device."""
    match = DEVICE.search(line)
    if not match or not line[:1].lower() == "x":
        return None
    name = match.group(1)
    values = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
    count = values.get("mult", 1) * values.get("m", 1) * values.get("mf", 1)
    if name.startswith(("nfet", "pfet")):
        return "gate", values["w"] * values["l"] * count
    if name.startswith("cap_mim"):
        return "mim", values["w"] * values["l"] * count
    if name.startswith(("res_high_po", "res_xhigh_po")):
        width = RESISTOR_WIDTH[name.rsplit("_", 1)[1]]
        return "resistor", width * values["l"] * count
    return "other", 0.0


def cell_areas(path):
    totals = {"gate": 0.0, "mim": 0.0, "resistor": 0.0, "other": 0.0}
    for line in Path(path).read_text().splitlines():
        found = device_area(line)
        if found:
            totals[found[0]] += found[1]
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    print(f"{'cell':10s} {'gate um2':>10s} {'MIM um2':>10s} {'resistor um2':>13s}")
    for cell in CELLS:
        path = Path(args.folder, f"{cell}.spice")
        if not path.is_file():
            print(f"{path}: no netlist, run make netlist", file=sys.stderr)
            return 1
        area = cell_areas(path)
        print(f"{cell:10s} {area['gate']:10.1f} {area['mim']:10.1f} {area['resistor']:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Maps sq_logic to sky130_fd_sc_hd with Yosys and refuses any latch."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ("sq_logic", "sq_regs", "sq_seq", "sq_bandsearch", "sq_lockdet", "sq_tri", "sq_mash11")
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
LATCH_TYPES = re.compile(r"^\$(_?DLATCH|dlatch|adlatch|dlatchsr)", re.IGNORECASE)
LATCH_CELLS = re.compile(r"sky130_fd_sc_hd__(dl|lpflow_inputisolatch)")


class SynthesisError(RuntimeError):
    pass


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthesisError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not path.is_file():
        raise SynthesisError(f"{path}: no such Liberty file")
    return path


def statistics(path):
    try:
        design = json.loads(Path(path).read_text())["design"]
        counts = {name: int(count) for name, count in design["num_cells_by_type"].items()}
        return counts, float(design.get("area", 0.0))
    except (OSError, ValueError, KeyError) as error:
        raise SynthesisError(f"{path}: no cell statistics ({error})") from error


def synthesise(folder, sources=SOURCES, top="sq_logic"):
    """Writes folder/<top>.v and returns the mapped cell counts and area. Raises
    SynthesisError on a failed run or on any latch, generic or mapped."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise SynthesisError(f"{source}: no such source")
    library = liberty()
    netlist = folder / f"{top}.v"
    generic, mapped = folder / "generic.json", folder / "mapped.json"
    for path in (netlist, generic, mapped):
        path.unlink(missing_ok=True)
    script = "; ".join([
        f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
        f"synth -top {top} -flatten",
        # yosys-slang turns an incomplete always_comb into a loop, not a $dlatch
        "check -assert",
        f"tee -q -o {generic} stat -json",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library} -dont_use sky130_fd_sc_hd__lpflow_*",
        "opt_clean",
        f"tee -q -o {mapped} stat -json -liberty {library}",
        f"write_verilog -noattr {netlist}",
    ])
    log = folder / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        text = log.read_text() if log.is_file() else ""
        if "found logic loop" in text:
            raise SynthesisError("a combinational loop (latch) in the design")
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SynthesisError(f"yosys failed: {' '.join(tail)}")

    generic_counts, _ = statistics(generic)
    latches = {name: count for name, count in generic_counts.items() if LATCH_TYPES.match(name)}
    counts, area = statistics(mapped)
    latches.update({name: count for name, count in counts.items() if LATCH_CELLS.search(name)})
    if LATCH_CELLS.search(netlist.read_text()):
        latches.setdefault("latch cell in the netlist", 1)
    if latches:
        netlist.unlink()
        raise SynthesisError(f"latches: {latches}")
    return counts, area


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args(argv)
    try:
        counts, area = synthesise(args.folder)
    except SynthesisError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    flops = sum(count for name, count in counts.items() if "__df" in name)
    print(f"cells = {sum(counts.values())}")
    print(f"flip_flops = {flops}")
    print(f"area_um2 = {area:.0f}")
    print("latches = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())

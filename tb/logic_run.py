"""Builds sq_logic for cocotb on Icarus and runs one case of tb/logic_cases.py
in a process of its own."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ("sq_logic", "sq_regs", "sq_seq", "sq_bandsearch", "sq_lockdet", "sq_tri", "sq_mash11")
RTL = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
BLOCKS = ROOT / "tests" / "cases" / "logic_blocks_tt.json"


def runner(folder):
    from cocotb_tools.runner import get_runner
    icarus = get_runner("icarus")
    icarus.build(sources=RTL, hdl_toplevel="sq_logic", build_dir=folder, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), log_file=Path(folder) / "build.log")
    return icarus


def run_case(folder, case, blocks=BLOCKS, environment=None, timeout=600):
    """Result of one case as the case wrote it, or a failure with its reason
    when the simulation gave none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{case}.json"
    result_path.unlink(missing_ok=True)
    env = dict(os.environ)
    env.update({"LOGIC_CASE": case, "LOGIC_RESULT": str(result_path), "LOGIC_BLOCKS": str(blocks)})
    env.update(environment or {})
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "tb"), env.get("PYTHONPATH")]))
    # cocotb rewrites the asserts of every imported file unless told otherwise,
    # which triples the start-up time with scipy loaded.
    env["COCOTB_REWRITE_ASSERTION_FILES"] = "logic_cases.py"
    start = time.time()
    try:
        completed = subprocess.run([sys.executable, __file__, str(folder), case], env=env,
                                   capture_output=True, text=True, timeout=timeout)
        reason = f"simulation exited with {completed.returncode}: " + \
            " ".join((completed.stderr or completed.stdout).strip().splitlines()[-2:])
    except subprocess.TimeoutExpired:
        reason = f"simulation still running after {timeout} s"
    seconds = time.time() - start
    try:
        result = json.loads(result_path.read_text())
    except (OSError, ValueError):
        result = {"case": case, "passed": False, "reason": f"no result: {reason}", "figures": {},
                  "simulated_us": 0.0}
    result["seconds"] = seconds
    return result


def main():
    folder, case = Path(sys.argv[1]), sys.argv[2]
    icarus = runner(folder)
    icarus.test(test_module="logic_cases", hdl_toplevel="sq_logic", test_dir=folder,
                build_dir=folder,
                extra_env={name: os.environ[name] for name in
                           ("PYTHONPATH", "COCOTB_REWRITE_ASSERTION_FILES")},
                results_xml=str(folder / f"{case}.xml"), log_file=folder / f"{case}.log")


if __name__ == "__main__":
    main()

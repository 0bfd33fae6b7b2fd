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


def run_case(folder, case, blocks=BLOCKS, environment=None, timeout=600, module="logic_cases",
             prefix="LOGIC", paths=()):
    """Result of one case of module as the case wrote it, or a failure with its reason
    when the simulation gave none. The case reads its name, result path and blocks from
    the variables PREFIX_CASE, PREFIX_RESULT and PREFIX_BLOCKS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{case}.json"
    result_path.unlink(missing_ok=True)
    env = dict(os.environ)
    env.update({f"{prefix}_CASE": case, f"{prefix}_RESULT": str(result_path),
                f"{prefix}_BLOCKS": str(blocks)})
    env.update(environment or {})
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "tb"), *map(str, paths),
                                                      env.get("PYTHONPATH")]))
    # cocotb rewrites the asserts of every imported file unless told otherwise,
    # which triples the start-up time with scipy loaded.
    env["COCOTB_REWRITE_ASSERTION_FILES"] = f"{module}.py"
    start = time.time()
    try:
        completed = subprocess.run([sys.executable, __file__, str(folder), case, module], env=env,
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


async def recorded(name, result_path, work):
    """Awaits work, whose value is the case's figures, and writes the case's result
    whatever happens. A failure is raised again for cocotb."""
    from cocotb.simtime import get_sim_time
    result = {"case": name, "passed": False, "reason": "", "figures": {}}
    wall = time.time()
    try:
        result["figures"] = await work
        result["passed"] = True
    except AssertionError as failure:
        result["reason"] = str(failure)
        raise
    except Exception as failure:
        result["reason"] = f"{type(failure).__name__}: {failure}"
        raise
    finally:
        result["simulated_us"] = get_sim_time(unit="us")
        result["seconds"] = time.time() - wall
        Path(result_path).write_text(json.dumps(result, indent=1) + "\n")


def main():
    folder, case = Path(sys.argv[1]), sys.argv[2]
    module = sys.argv[3] if len(sys.argv) > 3 else "logic_cases"
    icarus = runner(folder)
    icarus.test(test_module=module, hdl_toplevel="sq_logic", test_dir=folder,
                build_dir=folder,
                extra_env={name: os.environ[name] for name in
                           ("PYTHONPATH", "COCOTB_REWRITE_ASSERTION_FILES")},
                results_xml=str(folder / f"{case}.xml"), log_file=folder / f"{case}.log")


if __name__ == "__main__":
    main()

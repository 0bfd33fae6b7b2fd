"""Runs one case of tb/sw_cases.py on sq_logic in Icarus, in a process of its own."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic_run import BLOCKS, runner  # noqa: E402

FOLDER = ROOT / "build" / "sw" / "sim"
SLOW_FASTEST = 0.59e9              # every band too slow for 0.92 GHz, so the search fails


def slow_blocks(folder=FOLDER):
    import synthetic_blocks
    path = Path(folder) / "slow_blocks.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    synthetic_blocks.blocks(fastest=SLOW_FASTEST).save(path)
    return path


def run_case(case, folder=FOLDER, blocks=BLOCKS, timeout=300):
    """Result of one case as the case wrote it, or a failure with its reason
    when the simulation gave none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{case}.json"
    result_path.unlink(missing_ok=True)
    env = dict(os.environ)
    env.update({"SW_CASE": case, "SW_RESULT": str(result_path), "SW_BLOCKS": str(blocks)})
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "tb"), str(ROOT / "sw"),
                                                      env.get("PYTHONPATH")]))
    env["COCOTB_REWRITE_ASSERTION_FILES"] = "sw_cases.py"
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
    icarus.test(test_module="sw_cases", hdl_toplevel="sq_logic", test_dir=folder,
                build_dir=folder,
                extra_env={name: os.environ[name] for name in
                           ("PYTHONPATH", "COCOTB_REWRITE_ASSERTION_FILES")},
                results_xml=str(folder / f"{case}.xml"), log_file=folder / f"{case}.log")


if __name__ == "__main__":
    main()

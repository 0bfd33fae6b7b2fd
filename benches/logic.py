"""Logic bench: every case of sq_logic against the loop model in cocotb, and the
reset test in Icarus."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic_cases import CASES  # noqa: E402
from logic_run import BLOCKS, RTL, run_case, runner  # noqa: E402

RESET_TEST = ROOT / "tb" / "sq_logic_reset_tb.sv"


def reset_test(folder):
    """The Icarus reset test as a case result."""
    binary = folder / "reset.vvp"
    start = time.time()
    result = {"case": "reset_no_unknown", "passed": False, "figures": {}, "simulated_us": 0.0}
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_TEST),
                            *map(str, RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        result["reason"] = "iverilog: " + build.stderr.strip().splitlines()[-1]
    else:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             timeout=300)
        lines = run.stdout.strip().splitlines()
        passed = run.returncode == 0 and any(line.startswith("PASS") for line in lines)
        finish = re.search(r"\$finish called at (\d+) \(1ps\)", run.stdout)
        if finish:
            result["simulated_us"] = int(finish.group(1)) * 1e-6
        result["passed"] = passed
        result["reason"] = "" if passed else " ".join(lines[-3:]) or f"vvp exited {run.returncode}"
    result["seconds"] = time.time() - start
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                       str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--blocks", default=str(BLOCKS))
    parser.add_argument("--case", action="append", choices=list(CASES),
                        help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    start = time.time()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(args.blocks).is_file():
        print(f"logic: {args.blocks}: no such Blocks file", file=sys.stderr)
        return 1
    try:
        runner(folder / "sim")
    except Exception as error:              # the bench itself cannot run
        print(f"logic: build failed: {error}", file=sys.stderr)
        return 1

    results = [reset_test(folder)]
    for case in args.case or CASES:
        results.append(run_case(folder / "sim", case, blocks=Path(args.blocks).resolve()))

    for result in results:
        state = "pass" if result["passed"] else "FAIL"
        figures = ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                            for name, value in result.get("figures", {}).items())
        print(f"# {result['case']:<24} {state}  {result.get('simulated_us', 0):6.1f} us simulated"
              f" in {result['seconds']:5.1f} s  {figures}")
    failed = [result for result in results if not result["passed"]]
    for result in failed:
        print(f"failed case {result['case']}: {result['reason']}")
    (folder / "summary.json").write_text(json.dumps(results, indent=1) + "\n")

    print(f"cases = {len(results)}")
    print(f"failures = {len(failed)}")
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

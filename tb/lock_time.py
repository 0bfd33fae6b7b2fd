"""Lock time of sq_logic against the loop model: from reset release to lock,
start-up wait, band search and acquisition included."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_run import run_case  # noqa: E402

LIMIT = 80e-6                     # simulated time before a run counts as not locked


class LockTimeError(RuntimeError):
    pass


def lock_time(blocks_path, n0, spread=False, seed=1, start_delay=None, folder=None):
    """dict of lock_us (inf when no lock within 80 us), band and cal_fail.

    seed draws the phase of the first REF edge against reset release when
    start_delay (s) is not given. Raises LockTimeError when the simulation
    gives no result."""
    if not Path(blocks_path).is_file():
        raise LockTimeError(f"{blocks_path}: no such Blocks file")
    environment = {"LOGIC_N0": repr(float(n0)), "LOGIC_SPREAD": "1" if spread else "0",
                   "LOGIC_SEED": str(int(seed)), "LOGIC_LIMIT": repr(LIMIT)}
    if start_delay is not None:
        environment["LOGIC_START_DELAY"] = repr(float(start_delay))
    with tempfile.TemporaryDirectory(prefix="lock_time_") as scratch:
        result = run_case(folder or scratch, "lock_time", blocks=Path(blocks_path).resolve(),
                          environment=environment)
    if not result.get("passed"):
        raise LockTimeError(f"N0 = {n0}: {result.get('reason')}")
    figures = result["figures"]
    return {"lock_us": float(figures["lock_us"]), "band": int(figures["band"]),
            "cal_fail": int(figures["cal_fail"]), "seconds": result["seconds"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks")
    parser.add_argument("n0", type=float)
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--start-delay", type=float)
    args = parser.parse_args(argv)
    try:
        result = lock_time(args.blocks, args.n0, args.spread, args.seed, args.start_delay)
    except LockTimeError as error:
        print(f"lock_time: {error}", file=sys.stderr)
        return 1
    print(f"lock_us = {result['lock_us']:.3f}" if math.isfinite(result["lock_us"])
          else "lock_us = inf")
    print(f"band = {result['band']}")
    print(f"cal_fail = {result['cal_fail']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

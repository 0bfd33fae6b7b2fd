"""Runs one case of tb/sw_cases.py on sq_logic in Icarus, in a process of its own."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_run  # noqa: E402
from logic_run import BLOCKS  # noqa: E402

FOLDER = ROOT / "build" / "sw" / "sim"
SLOW_FASTEST = 0.59e9              # every band too slow for 0.92 GHz, so the search fails


def slow_blocks(folder=FOLDER):
    import synthetic_blocks
    path = Path(folder) / "slow_blocks.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    synthetic_blocks.blocks(fastest=SLOW_FASTEST).save(path)
    return path


def run_case(case, folder=FOLDER, blocks=BLOCKS, timeout=300):
    """Result of one case of tb/sw_cases.py, run as the logic's cases are."""
    return logic_run.run_case(folder, case, blocks, timeout=timeout, module="sw_cases",
                              prefix="SW", paths=[ROOT / "sw"])

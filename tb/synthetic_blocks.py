"""Writes tests/cases/logic_blocks_tt.json, a synthetic typical-like Blocks record for
the logic bench: it is made up here and measured from nothing.

64 bands start at 1.18 GHz at VMID and fall 1.7% a band. Each band tunes +-7%
linearly over VCTRL 0.45 to 1.25 V about VMID = 0.85 V. The pump, filter, reset
delay and start-up are the first cut's values."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from loop import Blocks  # noqa: E402

PATH = ROOT / "tests" / "cases" / "logic_blocks_tt.json"

BANDS = 64
FASTEST = 1.18e9
BAND_STEP = 0.017
VMID = 0.85
TUNING = 0.07                       # at either end of the control range
VCTRL_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)


def blocks(fastest=FASTEST):
    curves = {}
    for band in range(BANDS):
        centre = fastest * (1 - BAND_STEP) ** band
        frequency = [centre * (1 + TUNING * (v - VMID) / 0.4) for v in VCTRL_POINTS]
        curves[band] = (list(VCTRL_POINTS), frequency)
    return Blocks(corner="synthetic_tt", ref_period=10e-9, i_up=100e-6, i_dn=100e-6,
                  reset_delay=400e-12, r1=5.5e3, c1=86.8e-12, c2=6.5e-12, vmid=VMID,
                  curves=curves, startup=3e-6)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else PATH
    blocks().save(path)
    print(path)


if __name__ == "__main__":
    main()

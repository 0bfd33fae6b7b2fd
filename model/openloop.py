"""Open-loop gain of the charge-pump loop, its 0 dB crossover and phase margin."""

import argparse
import math

import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, r1, c1, c2, kvco, n):
    """Loop gain at frequency f: pump gain Icp/2pi, filter, oscillator 2pi Kvco/s, divider 1/N."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * filter_impedance(s, r1, c1, c2) * 2 * np.pi * kvco / s / n


def crossover(icp, r1, c1, c2, kvco, n):
    """0 dB crossover in Hz and phase margin in degrees."""
    if min(icp, r1, c1, c2, kvco, n) <= 0:
        raise ValueError("every loop parameter must be positive")
    fc = brentq(lambda f: abs(open_loop(f, icp, r1, c1, c2, kvco, n)) - 1, 1e3, 1e9)
    margin = 180 + math.degrees(np.angle(open_loop(fc, icp, r1, c1, c2, kvco, n)))
    return fc, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, required=True, help="A")
    parser.add_argument("--r1", type=float, required=True, help="Ohm")
    parser.add_argument("--c1", type=float, required=True, help="F")
    parser.add_argument("--c2", type=float, required=True, help="F")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--n", type=float, required=True)
    args = parser.parse_args(argv)
    fc, margin = crossover(args.icp, args.r1, args.c1, args.c2, args.kvco, args.n)
    print(f"crossover_mhz = {fc / 1e6:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")


if __name__ == "__main__":
    main()

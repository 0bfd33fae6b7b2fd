"""Runs sq_loop_cosim between an adc_bridge on FB and kit buffers on P2 P1 P0 with a
100 MHz FB, and checks the buffered p sequence against model/mash.py."""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import cosim  # noqa: E402
import loop_measure  # noqa: E402
import mash  # noqa: E402

DECK = """\
sq_loop_cosim through adc_bridge, dac_bridge and kit buffers
.include {build}/corner/{corner}.spice
.include {build}/sc_hd.spice

* SUPPLY AND CLOCKS
vdd VDD 0 {{vdd}}
vfb fb_src 0 pulse(0 {{vdd}} 5n 100p 100p 4.9n 10n)
xfb1 fb_src 0 0 VDD VDD fb_b sky130_fd_sc_hd__inv_2
xfb2 fb_b 0 0 VDD VDD FB sky130_fd_sc_hd__inv_2

* CO-SIMULATION AND BUFFERS TO THE DIVIDER
COSIM
* sq_div23 P input and 50 um of wire
cp2 P2 0 7f
cp1 P1 0 7f
cp0 P0 0 7f

.control
set num_threads=1
* The maximum step is given: without it the dac_bridge edges stop the run
* with a timestep too small at the second falling edge of FB.
tran 5p {stop} 0 20p
wrdata {data} v(FB) v(P2) v(P1) v(P0)
.endc
.end
"""


def run(n0, cycles, folder, vvp, build, corner):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "chain.spice")
    data = os.path.join(folder, "chain.dat")
    stop = f"{(cycles + 1) * 10}n"
    with open(deck, "w") as handle:
        text = DECK.format(build=os.path.relpath(build, folder), corner=corner, stop=stop,
                           data="chain.dat")
        handle.write(text.replace("COSIM", cosim.lines(cosim.stage(folder, vvp))))
    if os.path.exists(data):
        os.remove(data)
    with open(os.path.join(folder, "chain.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "chain.spice"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "chain.log")) as log:
        cosim.check_log(log.read(), f"{folder}/chain.log")
    if result.returncode != 0 or not os.path.exists(data):
        raise SystemExit(f"ngspice failed, see {folder}/chain.log")
    return np.loadtxt(data)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n0", type=float, default=9.37)
    parser.add_argument("--cycles", type=int, default=64)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--vvp", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--corner", default="tt_27C_1v80")
    args = parser.parse_args()

    columns = run(args.n0, args.cycles, os.path.abspath(args.folder),
                  os.path.abspath(args.vvp), os.path.abspath(args.build), args.corner)
    time, fb = columns[:, 0], columns[:, 1]
    bits = columns[:, 3], columns[:, 5], columns[:, 7]
    vdd = fb.max()

    # P AFTER EACH FB EDGE
    # Each p is read 4 ns after its FB edge, and the delay to the last P
    # edge is taken from the FB crossing.
    edges = loop_measure.rising_edges(time, fb, vdd / 2)
    p_values, delays = [], []
    for edge in edges:
        sample = np.searchsorted(time, edge + 4e-9)
        if sample >= time.size:
            break
        p_values.append(sum(int(bit[sample] > vdd / 2) << (2 - index)
                            for index, bit in enumerate(bits)))
        window = (time > edge) & (time < edge + 4e-9)
        crossings = [time[window][np.nonzero(np.diff(np.sign(bit[window] - vdd / 2)))[0]]
                     for bit in bits]
        last = max((c[-1] for c in crossings if c.size), default=None)
        if last is not None:
            delays.append(last - edge)

    expected = [ratio - 8 for ratio in mash.mash11(args.n0, len(p_values))]
    print(f"fb_edges = {len(p_values)}")
    print(f"p = {' '.join(map(str, p_values))}")
    print(f"model = {' '.join(map(str, expected))}")
    if delays:
        print(f"fb_to_p_delay_ps = {max(delays) * 1e12:.1f}")
    if p_values != expected:
        print("mismatch = 1")
        return 1
    print("mismatch = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())

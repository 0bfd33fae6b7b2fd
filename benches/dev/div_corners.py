"""sq_fbdiv at one corner: every ratio held, then the MASH pattern, with P moved by a logic stand-in on FB."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import chain_speed  # noqa: E402
import loop_measure  # noqa: E402

CORNERS = {"tt_27C_1v80": 1.80, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}

# At least 1.3 times the fastest band at VMID (band 0 at 1.165, 1.087 and 1.478 GHz)
FREQUENCIES = {"tt_27C_1v80": 1.55e9, "ss_125C_1v71": 1.42e9, "ff_n40C_1v89": 2.1e9}

# The logic moves P 0.13 to 2 ns after FB, so both ends are run.
LOGIC_DELAYS = (0.15e-9, 2.0e-9)

HELD_REPEATS = 3
MASH_CHANNELS = ((9.37, 40), (13.37, 24))
SKIPPED = 3                              # FB periods from the divider's arbitrary start


def sequence():
    return chain_speed.sequence(HELD_REPEATS, MASH_CHANNELS)


# DECK

def deck(corner, frequency, logic_delay, ratios):
    vdd = CORNERS[corner]
    period = 1 / frequency
    stop = (sum(ratios) + 12 * 15) * period
    return f"""* sq_fbdiv at {corner}, {frequency / 1e9:.3f} GHz, P moved {logic_delay * 1e9:.2f} ns after FB
.include {ROOT / 'build' / 'corner' / (corner + '.spice')}
.include {ROOT / 'build' / 'sc_hd.spice'}
.include {ROOT / 'build' / 'sq_div23.spice'}
.include {ROOT / 'build' / 'sq_pret.spice'}
.include {ROOT / 'spice' / 'sq_fbdiv.spice'}

Vdd vdd 0 {vdd}
Vdiv vddd 0 {vdd}

* CLOCK THROUGH A KIT INVERTER PAIR
Vck ck_src 0 PULSE(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})
Xck1 ck_src 0 0 vdd vdd ck_n sky130_fd_sc_hd__inv_2
Xck2 ck_n 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* DIVIDER, FB LOADED BY THE PFD AND THE LOGIC CLOCK
Xdiv vddd 0 ck p2 p1 p0 fb sq_fbdiv
Cfb fb 0 20f

{chain_speed.stand_in(ratios, vdd, logic_delay)}

.control
set num_threads=1
set numdgt=12
option method=trap
tran {period / 50:.5e} {stop:.5e}
wrdata div.dat v(fb) v(p2) v(p1) v(p0)
quit
.endc
.end
"""


def run(corner, frequency, logic_delay, folder):
    folder.mkdir(parents=True, exist_ok=True)
    ratios = sequence()
    path = folder / "div.spice"
    path.write_text(deck(corner, frequency, logic_delay, ratios))
    (folder / "div.dat").unlink(missing_ok=True)
    started = time.monotonic()
    with open(folder / "div.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    if result.returncode != 0 or not (folder / "div.dat").exists():
        raise SystemExit(f"div_corners: ngspice failed, see {folder}/div.log")
    time_axis, data = loop_measure.read_wrdata(folder / "div.dat", ["fb", "p2", "p1", "p0"])
    rows = chain_speed.counted(time_axis, data["fb"], data["p2"], data["p1"], data["p0"],
                               CORNERS[corner], frequency, skipped=SKIPPED)
    if not rows:
        raise SystemExit(f"div_corners: no FB period counted, see {folder}/div.dat")
    return rows, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--frequency", type=float, help="CK in Hz, 1.3 times the fastest band")
    parser.add_argument("--folder", default=".")
    args = parser.parse_args(argv)
    frequency = args.frequency or FREQUENCIES[args.corner]

    failed = False
    for logic_delay in LOGIC_DELAYS:
        folder = Path(args.folder, f"{args.corner}_{frequency / 1e9:.2f}g_{logic_delay * 1e12:.0f}ps")
        rows, seconds = run(args.corner, frequency, logic_delay, folder)
        wrong = chain_speed.miscounted(rows)
        covered = sorted({want for want, _ in rows})
        # a run cut short must not pass on the periods it has
        passed = not wrong and covered == list(range(8, 16)) and len(rows) >= len(sequence())
        failed |= not passed
        print(f"corner = {args.corner}, ck_ghz = {frequency / 1e9:.3f}, "
              f"p_after_fb_ns = {logic_delay * 1e9:.2f}")
        print("counted = " + " ".join(f"{got:.2f}" for _, got in rows))
        print("wanted  = " + " ".join(f"{want}" for want, _ in rows))
        print(f"periods = {len(rows)}, wrong = {len(wrong)}, ratios = {covered[0]}..{covered[-1]}, "
              f"minutes = {seconds / 60:.2f}")
        print("result = " + ("pass" if passed else "FAIL"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""R1, C1 and C2 of sq_lf for a crossover and phase margin."""

import argparse
import dataclasses
import math
import sys


def check(name, value, allow_zero=False):
    if not (isinstance(value, (int, float)) and math.isfinite(value)
            and (value > 0 or (allow_zero and value == 0))):
        raise ValueError(f"{name} = {value!r} is not a positive number")
    return float(value)


def lead_needed(crossover, phase_margin, ref_period, control_lag=0.0):
    """Phase lead (rad) that the zero and pole must give at the crossover: the margin, the
    sample-and-hold's wc T / 2 and the ring's atan(wc lag)."""
    wc = 2 * math.pi * crossover
    return math.radians(phase_margin) + wc * ref_period / 2 + math.atan(wc * control_lag)


def design(icp, kvco, n, crossover, phase_margin, ref_period, control_lag=None):
    """(R1, C1, C2) for a type II, third-order loop that crosses over at crossover (Hz) with
    phase_margin (deg). icp in A, kvco in Hz/V.

        L(s) = Icp Kvco / (N s) Z(s) H(s) G(s)
        Z(s) = (1 + s R1 C1) / (s C (1 + s R1 Cs)),  C = C1 + C2,  Cs = C1 C2 / C
        H(s) = (1 - exp(-s T)) / (s T),  G(s) = 1 / (1 + s lag)

    The zero wz = 1 / (R1 C1) and the pole wp = 1 / (R1 Cs) = b wz sit at wc / sqrt(b)
    and wc sqrt(b), where their lead peaks, and that lead covers the margin and the phase
    of H and G:

        atan(sqrt(b)) - atan(1 / sqrt(b)) = PM + wc T / 2 + atan(wc lag)
        sqrt(b) = tan(pi / 4 + lead / 2)

    |L(j wc)| = 1 then sets the capacitance:

        C = Icp Kvco sqrt(b) |H(j wc)| |G(j wc)| / (N wc^2)
        C2 = C / b,  C1 = C - C2,  R1 = sqrt(b) / (wc C1)"""
    icp = check("icp", icp)
    kvco = check("kvco", kvco)
    n = check("n", n)
    crossover = check("crossover", crossover)
    phase_margin = check("phase_margin", phase_margin)
    ref_period = check("ref_period", ref_period)
    lag = 0.0 if control_lag is None else check("control_lag", control_lag, allow_zero=True)

    wc = 2 * math.pi * crossover
    lead = lead_needed(crossover, phase_margin, ref_period, lag)
    if not 0 < lead < math.pi / 2:
        raise ValueError(f"a zero and a pole cannot lead by {math.degrees(lead):.1f} deg")
    root = math.tan(math.pi / 4 + lead / 2)
    spread = root ** 2

    half = wc * ref_period / 2
    hold = math.sin(half) / half
    lagged = 1 / math.hypot(1, wc * lag)
    total = icp * kvco * root * hold * lagged / (n * wc ** 2)
    c2 = total / spread
    c1 = total - c2
    r1 = root / (wc * c1)
    return r1, c1, c2


# FROM A BLOCKS RECORD

def from_blocks(blocks, band, crossover, phase_margin, vctrl=None, code=None):
    """The filter for band at VCTRL (VMID by default), with the pump of its code, the ring's
    gain and N there, and the record's reference period and control lag."""
    vctrl = blocks.vmid if vctrl is None else vctrl
    pump = blocks.pump(band) if code is None else blocks.pump_at(code)
    icp = (pump[0] + pump[1]) / 2
    kvco = blocks.gain(band, vctrl)
    n = blocks.frequency(band, vctrl) * blocks.ref_period
    return design(icp, kvco, n, crossover, phase_margin, blocks.ref_period, blocks.control_lag)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossover", type=float, required=True, help="Hz")
    parser.add_argument("--margin", type=float, required=True, help="deg")
    parser.add_argument("--blocks", help="a blocks.json to take Icp, K_vco, N, T and the lag from")
    parser.add_argument("--band", type=int, help="band of the record")
    parser.add_argument("--code", type=int, help="pump code, the record's table by default")
    parser.add_argument("--icp", type=float, help="A")
    parser.add_argument("--kvco", type=float, help="Hz/V")
    parser.add_argument("--n", type=float)
    parser.add_argument("--ref-period", type=float, default=10e-9, help="s")
    parser.add_argument("--lag", type=float, help="ring's control lag, s")
    args = parser.parse_args(argv)

    try:
        if args.blocks:
            from loop import Blocks, BlocksError, margins
            if args.band is None:
                parser.error("--blocks needs --band")
            try:
                blocks = Blocks.load(args.blocks)
                r1, c1, c2 = from_blocks(blocks, args.band, args.crossover, args.margin,
                                         code=args.code)
                check_loop = dataclasses.replace(blocks, r1=r1, c1=c1, c2=c2)
                crossover, margin = margins(check_loop, args.band, blocks.vmid, args.code)
            except BlocksError as error:
                raise ValueError(str(error)) from error
        else:
            if None in (args.icp, args.kvco, args.n):
                parser.error("give --blocks and --band, or --icp, --kvco and --n")
            r1, c1, c2 = design(args.icp, args.kvco, args.n, args.crossover, args.margin,
                                args.ref_period, args.lag)
            crossover, margin = None, None
    except ValueError as error:
        print(f"filter_design: {error}", file=sys.stderr)
        return 1

    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_khz = {1 / (2 * math.pi * r1 * c1) / 1e3:.1f}")
    print(f"pole_mhz = {(c1 + c2) / (2 * math.pi * r1 * c1 * c2) / 1e6:.3f}")
    if crossover is not None:
        print(f"model_crossover_mhz = {crossover / 1e6:.4f}")
        print(f"model_phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

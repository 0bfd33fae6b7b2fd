"""Bit-exact model of sq_mash11, the MASH 1-1 that sets the feedback divider."""

import argparse
import sys

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
# sq_mash11 is pipelined, so p shows its reset value 0 on the first seven
# edges and then the MASH 1-1 sequence.
LATENCY = 7
# sq_mash11's start state: acc1 at 9/16 and acc2 at 1/4 of the modulus, acc1
# left at 0 for an integer channel so that it stays idle. From a zero state the
# pattern at 3/8 repeats in 16 cycles with a line at 6.25 MHz that the loop
# passes; from this one it repeats in 8 (note "MASH 1-1 lines at the eighths").
ACC1_START = 9 << 20
ACC2_START = 1 << 22


class SequenceError(ValueError):
    pass


def split(n0):
    """Integer part and 24-bit fraction word of the ratio n0."""
    word = round(n0 * MODULUS)
    n_int, fraction = divmod(word, MODULUS)
    if not 9 <= n_int <= 13:
        raise ValueError(f"ratio {n0} outside 9 to 13")
    return n_int, fraction


def mash11(n0, count, n_int=None, fraction=None):
    """Divider ratios N[k] = 8 + p[k], where p[k] is loaded on the k-th
    clk_fb rising edge after reset is released. n0 is ignored when both
    words are given."""
    return [8] * min(count, LATENCY) + settled(n0, count - LATENCY, n_int, fraction)


def settled(n0, count, n_int=None, fraction=None):
    """The ratios of mash11 once its pipeline has filled, without its
    first LATENCY entries."""
    if n_int is None or fraction is None:
        n_int, fraction = split(n0)
    return settled_words([(n_int, fraction)] * count)


def settled_words(words):
    """The same with the words changing from cycle to cycle, ratio k from word k.
    The start state follows the first word's fraction."""
    if not words:
        return []
    acc1 = ACC1_START if words[0][1] else 0
    acc2 = ACC2_START
    carry2_last = 0
    ratios = []
    for n_int, fraction in words:
        acc1 += fraction
        carry1, acc1 = divmod(acc1, MODULUS)
        acc2 += acc1
        carry2, acc2 = divmod(acc2, MODULUS)
        ratios.append(n_int + carry1 + carry2 - carry2_last)
        carry2_last = carry2
    return ratios


# RECORDED SEQUENCES

def read_p(path):
    """p values, one decimal integer from 0 to 7 a line, as a testbench or
    bench writes them."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror}") from error
    if not lines:
        raise SequenceError(f"{path}: empty")
    values = []
    for number, line in enumerate(lines, 1):
        if not line.isdigit() or int(line) > 7:
            raise SequenceError(f"{path}:{number}: not a 3-bit p value: {line!r}")
        values.append(int(line))
    return values


def first_mismatch(p_values, n0, **words):
    """Index of the first p that differs from the model, or None."""
    ratios = mash11(n0, len(p_values), **words)
    for index, (p, ratio) in enumerate(zip(p_values, ratios)):
        if 8 + p != ratio:
            return index
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("n0", type=float)
    parser.add_argument("--words", action="store_true",
                        help="print the integer and fraction words and stop")
    parser.add_argument("--count", type=int, default=32)
    parser.add_argument("--check", metavar="FILE",
                        help="compare recorded p values with the model")
    args = parser.parse_args(argv)

    if args.words:
        print(*split(args.n0))
        return 0

    if args.check:
        try:
            p_values = read_p(args.check)
        except SequenceError as error:
            print(error, file=sys.stderr)
            return 1
        index = first_mismatch(p_values, args.n0)
        if index is not None:
            expected = mash11(args.n0, index + 1)[index] - 8
            print(f"{args.check}: p[{index}] = {p_values[index]}, model {expected}",
                  file=sys.stderr)
            return 1
        print(f"{len(p_values)} p values equal the model at N0 = {args.n0}")
        return 0

    print(*(ratio - 8 for ratio in mash11(args.n0, args.count)), sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""MASH 1-1 sequence, bit for bit as the RTL produces it."""

import argparse
import sys

FRACTION_BITS = 16
MODULUS = 1 << FRACTION_BITS
NINT_RANGE = (26, 28)
PRESCALE = 16
PIPELINE_EDGES = 2


def check_frac(frac):
    """Raise ValueError unless frac is a 16-bit NFRAC."""
    if not isinstance(frac, int) or not 0 <= frac < MODULUS:
        raise ValueError(f"frac must be an integer from 0 to {MODULUS - 1}, not {frac!r}")


def check_settings(nint, frac):
    """Raise ValueError unless nint and frac are settings the RTL accepts."""
    if not isinstance(nint, int) or not NINT_RANGE[0] <= nint <= NINT_RANGE[1]:
        raise ValueError(f"nint must be an integer from {NINT_RANGE[0]} to {NINT_RANGE[1]}, not {nint!r}")
    check_frac(frac)


def mash_output(frac, count):
    """Return y for the first count div_clk edges at which the MASH runs.

    Element 0 is the value registered at the first edge after the
    synchronised run is seen high. The second stage adds the first stage's
    registered residue and y is formed from registered carries, so the
    sequence is the textbook MASH 1-1 PIPELINE_EDGES edges later. The first
    state period of the textbook sequence sums exactly to its share of frac.
    """
    check_frac(frac)
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")

    acc1 = acc2 = 0
    carry1 = carry2 = 0
    carry1_delayed = carry2_delayed = 0
    sequence = []
    for _ in range(count):
        sequence.append(carry1_delayed + carry2 - carry2_delayed)

        # registers at the edge
        sum1 = acc1 + frac
        sum2 = acc2 + acc1
        carry1_delayed, carry2_delayed = carry1, carry2
        acc1, carry1 = sum1 % MODULUS, sum1 >> FRACTION_BITS
        acc2, carry2 = sum2 % MODULUS, sum2 >> FRACTION_BITS
    return sequence


def divider_ratios(nint, frac, count):
    """Return the divider ratio Nint + y for each of count edges."""
    check_settings(nint, frac)
    return [nint + y for y in mash_output(frac, count)]


def divider_codes(nint, frac, count):
    """Return p = ratio - 16, the code the divider chain takes."""
    return [ratio - PRESCALE for ratio in divider_ratios(nint, frac, count)]


def state_period(frac):
    """Return the number of edges after which the accumulators repeat.

    The update is a bijection on the accumulator pair, so the orbit returns to
    the cleared state. For odd frac it is 131072 edges long, and the search is
    bounded at twice that.
    """
    check_frac(frac)
    acc1 = acc2 = 0
    for edges in range(1, 4 * MODULUS + 1):
        acc1, acc2 = (acc1 + frac) % MODULUS, (acc2 + acc1) % MODULUS
        if acc1 == 0 and acc2 == 0:
            return edges
    raise RuntimeError("the accumulators did not repeat within the search bound")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nint", type=int, default=27)
    parser.add_argument("--frac", type=int, default=49152)
    parser.add_argument("--count", type=int, default=32)
    parser.add_argument("--codes", action="store_true", help="print p instead of y")
    args = parser.parse_args(argv)

    # print one value a line
    if args.codes:
        values = divider_codes(args.nint, args.frac, args.count)
    else:
        check_settings(args.nint, args.frac)
        values = mash_output(args.frac, args.count)
    sys.stdout.write("".join(f"{value}\n" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())

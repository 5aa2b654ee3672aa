"""Dithered MASH 1-1 sequence, bit for bit as the RTL produces it."""

import argparse
import fractions
import functools
import sys

import numpy as np

FRACTION_BITS = 16
MODULUS = 1 << FRACTION_BITS
ACCUMULATOR_BITS = FRACTION_BITS + 1
ACCUMULATOR_MODULUS = 1 << ACCUMULATOR_BITS
NINT_RANGE = (26, 28)
PRESCALE = 16
PIPELINE_EDGES = 2
FIRST_START = 0xAAAA


def check_frac(frac):
    """Raise ValueError unless frac is a 16-bit NFRAC."""
    if not isinstance(frac, (int, np.integer)) or isinstance(frac, bool) or not 0 <= frac < MODULUS:
        raise ValueError(f"frac must be an integer from 0 to {MODULUS - 1}, not {frac!r}")


def check_settings(nint, frac):
    """Raise ValueError unless nint and frac are settings the RTL accepts."""
    if (not isinstance(nint, (int, np.integer)) or isinstance(nint, bool)
            or not NINT_RANGE[0] <= nint <= NINT_RANGE[1]):
        raise ValueError(f"nint must be an integer from {NINT_RANGE[0]} to {NINT_RANGE[1]}, not {nint!r}")
    check_frac(frac)


def is_whole(frac):
    """True at NFRAC 0, where the MASH runs in integer mode with its accumulators held clear."""
    check_frac(frac)
    return frac == 0


def accumulator_input(frac):
    """The first accumulator's input: 2F + 1, or 0 in integer mode."""
    return 0 if is_whole(frac) else 2 * int(frac) + 1


def first_start(frac):
    """The first accumulator's value while held: 0xAAAA, or 0 in integer mode."""
    return 0 if is_whole(frac) else FIRST_START


def mean_ratio(nint, frac):
    """Mean divider ratio NINT + (2F + 1) / 2^17, exactly NINT at NFRAC 0 (float)."""
    return nint + accumulator_input(frac) / ACCUMULATOR_MODULUS


def exact_mean_ratio(nint, frac):
    """Mean divider ratio as an exact fraction."""
    return nint + fractions.Fraction(accumulator_input(frac), ACCUMULATOR_MODULUS)


def output_array(frac, count):
    """Return y for the first count div_clk edges at which the MASH runs, as an int64 array.

    Element 0 is the value registered at the first edge after the synchronised
    run is seen high. Both accumulators are 17 bits wide, the first starts at
    0xAAAA (FIRST_START) and adds 2F + 1 at every edge. The second stage adds
    the first stage's registered residue and y is formed from registered
    carries, so y[k] = c1[k - 2] + c2[k - 1] - c2[k - 2], where c1[j] and c2[j]
    are the carries out of edge j. At NFRAC 0 both accumulators stay clear and
    y is 0 on every edge. The running sums are taken in int64, which holds
    them for any count below about 7e13.
    """
    step = accumulator_input(frac)
    start = first_start(frac)
    if not isinstance(count, (int, np.integer)) or isinstance(count, bool) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")

    # carries of both stages at each edge
    edge = np.arange(count + 1, dtype=np.int64)
    first = start + edge * step
    carry1 = np.diff(first // ACCUMULATOR_MODULUS)
    residue_sum = np.concatenate(([0], np.cumsum(first[:-1] % ACCUMULATOR_MODULUS)))
    carry2 = np.diff(residue_sum // ACCUMULATOR_MODULUS)

    # registered carries into y
    sequence = np.zeros(count, dtype=np.int64)
    sequence[2:] += carry1[:count - 2]
    sequence[1:] += carry2[:count - 1]
    sequence[2:] -= carry2[:count - 2]
    return sequence


def mash_output(frac, count):
    """Return y for the first count div_clk edges at which the MASH runs, as a list."""
    return output_array(frac, count).tolist()


def divider_ratios(nint, frac, count):
    """Return the divider ratio Nint + y for each of count edges."""
    check_settings(nint, frac)
    return [int(nint) + y for y in mash_output(frac, count)]


def divider_codes(nint, frac, count):
    """Return p = ratio - 16, the code the divider chain takes."""
    return [ratio - PRESCALE for ratio in divider_ratios(nint, frac, count)]


@functools.lru_cache(maxsize=None)
def state_period(frac):
    """Return the number of edges after which the accumulators repeat.

    The update is a bijection on the accumulator pair, so the orbit returns to
    the held state. The input 2F + 1 is odd, so the orbit is 2^18 edges long
    for every NFRAC but 0, where the held state never moves and the period is
    one edge. The search is bounded at twice 2^18.
    """
    step = accumulator_input(frac)
    start = first_start(frac)
    edge = np.arange(1, 4 * ACCUMULATOR_MODULUS + 1, dtype=np.int64)
    acc1 = (start + edge * step) % ACCUMULATOR_MODULUS
    acc2 = np.cumsum((start + (edge - 1) * step) % ACCUMULATOR_MODULUS) % ACCUMULATOR_MODULUS
    cleared = np.flatnonzero((acc1 == start) & (acc2 == 0))
    if len(cleared) == 0:
        raise RuntimeError("the accumulators did not repeat within the search bound")
    return int(edge[cleared[0]])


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

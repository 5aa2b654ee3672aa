"""Judge the co-simulation check decks against the MASH model."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
import mash  # noqa: E402

PRINT_LINE = re.compile(r"^(\w+) = (\S+)$")
SYNC_EDGES = 2
# a code registered on one div_clk edge sets the period after it, in the transistor
# divider and in the behavioural one
DIVIDER_LATENCY = 1
ROUNDING_LIMIT = 0.05
PHASE_SPAN = 2.0


class CheckError(Exception):
    pass


def read_prints(text):
    """Return {name: [values]} from ngspice print lines, in the order printed.

    Only the print form (one space either side of "=") is read, so the
    measure echoes are skipped. A measure that failed leaves the -1 that the
    deck set before it, which is refused here.
    """
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line.strip())
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError as error:
            raise CheckError(f"unreadable value in {line.strip()!r}") from error
        if number < 0:
            raise CheckError(f"a measure failed: {line.strip()!r}")
        values.setdefault(match.group(1), []).append(number)
    return values


def single(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise CheckError(f"expected one {name}, found {len(found)}")
    return found[0]


def first_running_edge(edges, run_time):
    """Index of the first edge at which the MASH runs: two after run is seen."""
    later = [index for index, edge in enumerate(edges) if edge > run_time]
    if not later:
        raise CheckError("no edge after run rises")
    return later[0] + SYNC_EDGES


def check_divider(values, nint, frac):
    """Compare each div_clk period with the MASH ratio and the span with N.

    Returns a dict of results and raises CheckError on any failure.
    """
    vco_period = single(values, "vco_period")
    run_time = single(values, "run_time")
    edges = values.get("edge", [])
    if len(edges) < 3 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise CheckError("div_clk edges are missing or out of order")
    if vco_period <= 0:
        raise CheckError("the oscillator period is not positive")

    # every period from the first one that the running MASH sets
    start = first_running_edge(edges, run_time) + DIVIDER_LATENCY
    count = len(edges) - 1 - start
    if count <= mash.PIPELINE_EDGES:
        raise CheckError("no whole period after the MASH's pipeline fills")

    # each period in vco cycles against the model
    cycles = [(edges[i + 1] - edges[i]) / vco_period for i in range(start, start + count)]
    worst_rounding = max(abs(c - round(c)) for c in cycles)
    if worst_rounding > ROUNDING_LIMIT:
        raise CheckError(f"a period is {worst_rounding:.3f} vco cycles off a whole count")
    expected = mash.divider_ratios(nint, frac, count)
    mismatches = sum(round(c) != e for c, e in zip(cycles, expected))

    # Judge the span once the pipeline has filled against the model's periods, and against
    # the mean ratio within the two vco cycles that a MASH 1-1's running phase can span.
    first = start + mash.PIPELINE_EDGES
    periods = start + count - first
    span = (edges[start + count] - edges[first]) / vco_period
    span_error = span - sum(expected[mash.PIPELINE_EDGES:])
    drift = span - periods * mash.mean_ratio(nint, frac)

    # held periods before the MASH runs
    held = [(edges[i + 1] - edges[i]) / vco_period for i in range(max(start - SYNC_EDGES, 0), start)]
    held_mismatches = sum(round(c) != nint for c in held)

    return {
        "periods": count,
        "mismatches": mismatches,
        "held_mismatches": held_mismatches,
        "mean_ratio": span / periods,
        "span_error": span_error,
        "drift": drift,
        "worst_rounding": worst_rounding,
        "passed": (mismatches == 0 and held_mismatches == 0 and abs(span_error) < 0.5
                   and abs(drift) <= PHASE_SPAN + ROUNDING_LIMIT),
    }


def check_codes(values, nint, frac):
    """Compare the code after each div_clk edge with the model's codes."""
    run_time = single(values, "run_time")
    edges = values.get("edge", [])
    codes = values.get("code", [])
    if len(edges) != len(codes) or len(edges) < 3:
        raise CheckError(f"{len(edges)} edges and {len(codes)} codes")
    if any(abs(code - round(code)) > 0.01 for code in codes):
        raise CheckError("a code sample fell on a transition")

    # held codes, then the running codes
    start = first_running_edge(edges, run_time)
    count = len(codes) - start
    if count < 1:
        raise CheckError("no code after the MASH starts")
    held = [round(code) for code in codes[start - SYNC_EDGES:start]]
    running = [round(code) for code in codes[start:]]
    expected = mash.divider_codes(nint, frac, count)
    mismatches = sum(a != b for a, b in zip(running, expected))
    held_mismatches = sum(code != nint - mash.PRESCALE for code in held)

    return {
        "codes": count,
        "mismatches": mismatches,
        "held_mismatches": held_mismatches,
        "first_codes": running[:16],
        "passed": mismatches == 0 and held_mismatches == 0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["divider", "codes"])
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--nint", type=int, default=27)
    parser.add_argument("--frac", type=int, default=49152)
    args = parser.parse_args(argv)

    print(f"reading {args.log}")
    try:
        values = read_prints(args.log.read_text())
        if args.kind == "divider":
            result = check_divider(values, args.nint, args.frac)
            print(f"div_clk periods compared with the MASH: {result['periods']}, "
                  f"mismatches {result['mismatches']}, held mismatches {result['held_mismatches']}")
            print(f"mean ratio {result['mean_ratio']:.6f} for N {mash.mean_ratio(args.nint, args.frac):.6f}, "
                  f"span error {result['span_error']:+.4f} and drift {result['drift']:+.3f} vco periods")
        else:
            result = check_codes(values, args.nint, args.frac)
            print(f"codes compared with the MASH: {result['codes']}, "
                  f"mismatches {result['mismatches']}, held mismatches {result['held_mismatches']}")
            print("first running codes: " + " ".join(str(code) for code in result["first_codes"]))
    except (CheckError, OSError, ValueError) as error:
        print(f"check failed: {error}")
        return 1

    print("check passed" if result["passed"] else "check FAILED")
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())

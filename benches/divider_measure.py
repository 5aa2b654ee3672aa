"""Divider period counting"""

import waveforms

RATIOS = range(25, 31)
PERIODS = 10
LOW_PERIODS = 3
BASE = 16
SEGMENTS = 2
STEP = 0.05
COLUMNS = ("time", "v(clkp)", "v(clkn)", "v(div_clk)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "i(vdiv)")


class MeasureError(Exception):
    pass


def read_wave(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale into named columns, as lists."""
    table = waveforms.read_table(path, MeasureError)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    columns = {name: values.tolist() for name, values in table.items()}
    time = columns["time"]
    if len(time) < 3:
        raise MeasureError(f"{path} holds too few points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} time does not increase")
    return columns


def rising_crossings(time, values, level):
    """Times where values rise through level, linearly interpolated."""
    crossings = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return crossings


def sample(time, values, at):
    """Value at time at, by bisection and linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"sample time {at} outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def input_period(time, clkp, clkn):
    """Mean input period from the rising crossings of clkp - clkn."""
    difference = [p - n for p, n in zip(clkp, clkn)]
    edges = rising_crossings(time, difference, 0.0)
    if len(edges) < 20:
        raise MeasureError(f"only {len(edges)} input clock edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def input_segments(time, clkp, clkn, step=STEP):
    """Spans of constant input frequency as (start, end, mean period).

    A new span starts where one input cycle differs from the mean of the span so far
    by more than step.
    """
    difference = [p - n for p, n in zip(clkp, clkn)]
    edges = rising_crossings(time, difference, 0.0)
    if len(edges) < 20:
        raise MeasureError(f"only {len(edges)} input clock edges")

    # group the cycles by frequency
    groups = [[edges[0], edges[1]]]
    for edge in edges[2:]:
        group = groups[-1]
        mean = (group[-1] - group[0]) / (len(group) - 1)
        if abs((edge - group[-1]) - mean) > step * mean:
            groups.append([group[-1], edge])
        else:
            group.append(edge)

    # keep spans long enough to count in
    segments = []
    for group in groups:
        if len(group) >= 20:
            segments.append((group[0], group[-1], (group[-1] - group[0]) / (len(group) - 1)))
    return segments


def cycles(time, div_clk, bits, period, vdd, span=None):
    """Each div_clk period as (start, length in input periods, ratio set for it).

    The cells take p at or before the div_clk edge that starts a cycle, before the
    register can change it, so a cycle runs at the value p held just before its start.
    With span = (first, last), only periods lying wholly inside it are returned.
    """
    edges = rising_crossings(time, div_clk, 0.5 * vdd)
    result = []
    for start, end in zip(edges, edges[1:]):
        at = start - 2.0 * period
        if at < time[0]:
            continue
        if span is not None and not (span[0] <= at and end <= span[1]):
            continue
        code = 0
        for weight, bit in enumerate(bits):
            if sample(time, bit, at) > 0.5 * vdd:
                code += 1 << weight
        result.append((start, (end - start) / period, BASE + code))
    return result


def count_errors(cycle_list, ratios=RATIOS, periods=PERIODS):
    """Wrong periods among every one of each ratio, and those missing below periods, with a report per ratio.

    Every period is judged, so the last one at a ratio, in which the next value's late bits
    move, is never left out.
    """
    errors = 0
    report = {}
    for ratio in ratios:
        lengths = [length for _, length, expected in cycle_list if expected == ratio]
        wrong = sum(1 for length in lengths if abs(length - ratio) > 0.5)
        missing = max(0, periods - len(lengths))
        errors += wrong + missing
        report[ratio] = (lengths, wrong, missing)
    return errors, report


def mean_current(time, current, start, end):
    """Time-averaged current drawn from a source between start and end (positive out of it)."""
    if not start < end:
        raise MeasureError("empty averaging window")
    area = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], end)
        if right <= left:
            continue
        mid_left = sample(time, current, left)
        mid_right = sample(time, current, right)
        area += 0.5 * (mid_left + mid_right) * (right - left)
    return -area / (end - start)

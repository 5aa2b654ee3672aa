"""Start-up sequence and bank search."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from model import mash
from model import timedomain as td

SETTLE_CYCLES = 64
ENABLE_CYCLES = 16
WAIT_CYCLES = 4
COUNT_CYCLES = 256
SEARCH_BITS = 5
START_CODE = 16
BANK_STEP_HZ = 25e6
LOCK_TOLERANCE_PPM = 10.0
LOCK_WINDOW_CYCLES = 128
SETTLE_LIMIT_CYCLES = 1500
N_SWEEP = (26.6667, 28.00)

# NINT x 2^16 + NFRAC that the logic accepts: NINT 26 with NFRAC 43691, the step nearest 4.000 GHz
# with the dither, up to NINT 28 in integer mode
RATIO_UNITS = (1747627, 1835008)


def ratio_accepted(nint, frac):
    """True when the logic takes NINT and NFRAC; it refuses a pair outside RATIO_UNITS."""
    mash.check_settings(nint, frac)
    return RATIO_UNITS[0] <= nint * mash.MODULUS + frac <= RATIO_UNITS[1]


def check_ratio(nint, frac):
    if not ratio_accepted(nint, frac):
        raise ValueError(f"N = {td.ratio_value(nint, frac):.6f} lies outside the range the logic accepts, "
                         f"NINT 26 with NFRAC 43691 to NINT 28 with NFRAC 0")


def half_step(reference_hz=150e6, bank_step_hz=BANK_STEP_HZ):
    """Half a bank step in the search's comparison units: 256 counts times 2^16, over fref."""
    return round(COUNT_CYCLES * mash.MODULUS * bank_step_hz / (2 * reference_hz))


def count_hz(nint, reference_hz=150e6):
    """Oscillator frequency that one count of div_clk stands for over the count window."""
    return nint * reference_hz / COUNT_CYCLES


def residual_bound_hz(nint, reference_hz=150e6, bank_step_hz=BANK_STEP_HZ):
    """Largest distance from the target to the chosen code's mid-rail frequency.

    div_clk is counted against the reference asynchronously, so a count is uncertain by one.
    A decision can then go the wrong way whenever the target lies within one count of its
    threshold, and one count is about 0.6 of a step, so the search rounds to the nearer code
    only to within half a step plus one count.
    """
    return bank_step_hz / 2 + count_hz(nint, reference_hz)


def count_target(nint, frac):
    """The search's target 256 N 2^16 for the MASH's mean ratio N, an integer as in the logic.

    The dither adds 128 to 256 (Nint 2^16 + F) at every NFRAC but 0, where N is exactly Nint.
    """
    target = COUNT_CYCLES * mash.MODULUS * mash.exact_mean_ratio(nint, frac)
    if target.denominator != 1:
        raise ValueError(f"the target at NINT {nint}, NFRAC {frac} is not a whole number of units")
    return int(target)


def keep_bit(count, nint, frac, offset):
    """True when the count is still above the target less half a bank step.

    The target is 256 N / Nint. Both sides are scaled by Nint 2^16, so the comparison is in
    integers: count Nint 2^16 > 256 N 2^16 - offset. The frequency falls as the code rises, so a
    count above the threshold asks for the bit to stay set.
    """
    return count * nint * mash.MODULUS > count_target(nint, frac) - offset


def beyond_target(count, nint, frac, code):
    """True when the count at an end code still lies beyond the target on that end's side."""
    scaled, target = count * nint * mash.MODULUS, count_target(nint, frac)
    return scaled > target if code == 31 else scaled < target


def held_search(plant, nint, frac, counter_phase, offset=None):
    """Reset release to the search's end with the detector held: the loop, the chosen code, the
    trial codes, their counts and the reference cycle after the last step."""
    offset = half_step(plant.reference_hz) if offset is None else offset
    loop = td.Loop(plant, START_CODE, vtune=plant.vmid, phase_s=counter_phase * plant.period)
    loop.hold = True
    loop.count_divided_edges((SETTLE_CYCLES + ENABLE_CYCLES) * plant.period, nint)
    code, trials, counts, cycle = search(loop, nint, frac, offset, SETTLE_CYCLES + ENABLE_CYCLES)
    return loop, code, trials, counts, cycle


def read_codes(plant, nint, frac, counter_phase):
    """Every code whose mid-rail frequency the search reads at NINT and NFRAC from one counter phase.

    These are the trials, and code 0 when the search clears every bit, since it is counted once more.
    """
    check_ratio(nint, frac)
    _, code, trials, _, _ = held_search(plant, nint, frac, counter_phase)
    return set(trials) | {code}


def phase_settings(nint, frac, phases=16, seed=1):
    """(nint, frac, counter_phase) for each of chosen_codes' seeded counter phases."""
    generator = np.random.default_rng(seed)
    return [(nint, frac, float(phase)) for phase in generator.random(phases)]


def chosen_codes(plant, nint, frac, phases=16, seed=1):
    """Codes the search ends on at NINT and NFRAC over seeded counter phases, held at vmid."""
    check_ratio(nint, frac)
    return sorted({held_search(plant, *setting)[1] for setting in phase_settings(nint, frac, phases, seed)})


@dataclass
class Startup:
    code: int
    cal_fail: bool
    counts: list
    trials: list
    release_s: float
    lock_time_s: float
    vtune: float
    trace: object


def search(loop, nint, frac, offset, start_cycle):
    """Five search steps from reference cycle start_cycle, each set a bit, wait 4, count 256.

    Returns the chosen code, the trial codes, their counts and the cycle after the last step.
    """
    period = loop.plant.period
    code, trials, counts = 0, [], []
    cycle = start_cycle
    for bit in reversed(range(SEARCH_BITS)):
        trial = code | (1 << bit)
        loop.code = trial

        # settle on the trial code, then count div_clk between two reference edges
        loop.count_divided_edges((cycle + WAIT_CYCLES) * period, nint)
        count = loop.count_divided_edges((cycle + WAIT_CYCLES + COUNT_CYCLES) * period, nint)
        trials.append(trial)
        counts.append(count)
        if keep_bit(count, nint, frac, offset):
            code = trial
        cycle += WAIT_CYCLES + COUNT_CYCLES
    loop.code = code
    return code, trials, counts, cycle


def startup(plant, nint, frac, counter_phase, offset=None, settle_cycles=SETTLE_LIMIT_CYCLES,
            window=LOCK_WINDOW_CYCLES, tolerance_ppm=LOCK_TOLERANCE_PPM):
    """Reset release to lock, with the divider's phase at counter_phase of a reference period.

    Time 0 is the reference edge of reset release. vtune and every filter node start at vmid
    under hold. The oscillator is enabled at code 16 after 64 cycles and the search starts
    16 cycles later. A search ending at code 31 is judged on its last count; one ending at
    code 0 counts once more at code 0 before it is judged, since code 0 was never tried.
    """
    check_ratio(nint, frac)
    if not 0 <= counter_phase < 1:
        raise ValueError(f"counter_phase must lie in [0, 1), not {counter_phase!r}")
    missing = set(range(32)) - set(plant.curves)
    if missing:
        raise td.PlantError(f"the search needs a curve for every code; missing {sorted(missing)}")
    period = plant.period

    # bias settling, the oscillator's start at code 16 and the bank search, all held
    loop, code, trials, counts, cycle = held_search(plant, nint, frac, counter_phase, offset)
    cal_fail = False
    if code == 31:
        cal_fail = beyond_target(counts[-1], nint, frac, code)
    elif code == 0:
        loop.count_divided_edges((cycle + WAIT_CYCLES) * period, nint)
        count = loop.count_divided_edges((cycle + WAIT_CYCLES + COUNT_CYCLES) * period, nint)
        trials.append(0)
        counts.append(count)
        cal_fail = beyond_target(count, nint, frac, code)
        cycle += WAIT_CYCLES + COUNT_CYCLES
    if cal_fail:
        return Startup(code, True, counts, trials, math.nan, math.inf, loop.vtune, None)

    # release the detector and the MASH on the falling reference edge
    release = (cycle + 0.5) * period
    edges = (cycle + 1 + np.arange(settle_cycles)) * period
    ratios = mash.divider_ratios(nint, frac, settle_cycles + 4)
    trace = td.drive(loop, edges, ratios, release, held_ratio=nint)
    ratio = td.ratio_value(nint, frac)
    error = td.oscillator_error_ppm(trace, ratio, plant.reference_hz, window)
    try:
        lock = trace.reference_edges[0] + td.settle_time_s(trace.reference_edges, error, window, tolerance_ppm)
    except RuntimeError:
        lock = math.inf
    return Startup(code, False, counts, trials, release, lock, loop.vtune, trace)


def lock_time_s(plant, nint, frac, counter_phase, **options):
    """Reset release to the frequency staying within 10 ppm (s), and the search's chosen code."""
    result = startup(plant, nint, frac, counter_phase, **options)
    return result.lock_time_s, result.code


def sweep_settings(count, low=N_SWEEP[0], high=N_SWEEP[1], seed=1):
    """count (nint, frac, counter_phase) cases spread evenly over N, with seeded counter phases."""
    generator = np.random.default_rng(seed)
    settings = []
    for ratio in np.linspace(low, high, count):
        units = round(ratio * mash.MODULUS)
        nint, frac = divmod(units, mash.MODULUS)
        if nint > mash.NINT_RANGE[1]:
            nint, frac = mash.NINT_RANGE[1], 0
        settings.append((int(nint), int(frac), float(generator.random())))
    return settings


def worst_lock_time(plant, cases=24, seed=1, **options):
    """Worst lock time over the N sweep N_SWEEP with at most `cases` start-ups.

    Returns the worst lock time (s), its (nint, frac, counter_phase) and every result. A
    case with cal_fail counts as never locking.
    """
    if not isinstance(cases, int) or cases < 2:
        raise ValueError("the sweep needs at least two cases")
    results = []
    for nint, frac, phase in sweep_settings(cases, seed=seed):
        result = startup(plant, nint, frac, phase, **options)
        print(f"N = {td.ratio_value(nint, frac):.5f}, counter phase {phase:.3f}: code {result.code}, "
              f"lock {result.lock_time_s * 1e6:.2f} us")
        results.append(((nint, frac, phase), result))
    worst = max(results, key=lambda item: item[1].lock_time_s)
    return worst[1].lock_time_s, worst[0], results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst lock time over the N sweep on the design's straight-line plant")
    parser.add_argument("--cases", type=int, default=24)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    worst, (nint, frac, phase), results = worst_lock_time(td.linear_plant(), cases=args.cases, seed=args.seed)
    print(f"lock_us = {worst * 1e6:.3f}")
    print(f"worst_case = N {td.ratio_value(nint, frac):.5f}, counter phase {phase:.3f}")
    print(f"cal_fail_cases = {sum(result.cal_fail for _, result in results)}")
    return 0 if math.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())

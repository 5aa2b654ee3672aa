"""Edge, phase and lock measurements of the closed-loop bench."""

import numpy as np

import waveforms
from model import timedomain

SEARCH_EDGES = 64
LEAD_EDGES = 8


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by 'time' and the requested names. A missing file raises
    FileNotFoundError; a missing column and anything waveforms.read_rows refuses raise ValueError.
    """
    columns = waveforms.read_table(path, ValueError, missing=FileNotFoundError)
    table = {"time": columns["time"]}
    for name in names:
        if name.lower() not in columns:
            raise ValueError(f"{path}: no column {name}")
        table[name] = columns[name.lower()]
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge minus reference edge for each reference edge that has a feedback edge within half a period."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(feedback_edges) == 0:
        raise ValueError("no feedback edges")
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def aligned_ratios(ratios, offset, count, lead_ratio):
    """Ratios of count divided edges, the first one being ratios[offset].

    A negative offset means that the MASH's sequence starts -offset edges into the run, and
    the edges before it count lead_ratio.
    """
    if not -LEAD_EDGES <= offset:
        raise ValueError(f"the MASH cannot start {-offset} edges into the run")
    lead = [lead_ratio] * max(-offset, 0)
    start = max(offset, 0)
    body = list(ratios[start:start + count - len(lead)])
    if len(lead) + len(body) < count:
        raise ValueError(f"{len(ratios)} ratios do not cover {count} edges from offset {offset}")
    return lead + body


def quantisation_phase(times, errors, ratios, ratio_mean, fit_cycles, search=SEARCH_EDGES):
    """The MASH's own accumulated phase at each paired edge, aligned to the run.

    errors[k] belongs to the k-th divided edge after release, which ended a period of
    ratios[k + offset]. The offset (-LEAD_EDGES to search - 1) is the one that leaves the
    straightest residue over the last fit_cycles edges, and the one nearest 0 on a tie, as at
    a whole ratio. A negative offset covers a run whose MASH starts after its first divided
    edges, which then count the ratio's integer part. Returns the phase (s) and the offset.
    """
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    count = len(errors)
    if len(ratios) < count + search - 1:
        raise ValueError(f"{len(ratios)} ratios do not cover {count} edges and {search} offsets")
    if not 3 <= fit_cycles <= count:
        raise ValueError(f"cannot fit {fit_cycles} of {count} edges")
    reference_hz = 1 / (times[-1] - times[0]) * (count - 1)
    tail = times[-fit_cycles:] - times[-fit_cycles]
    best = None
    for offset in sorted(range(-LEAD_EDGES, search), key=abs):
        sequence = aligned_ratios(ratios, offset, count, int(np.floor(ratio_mean)))
        quantisation = timedomain.mash_phase_s(sequence, ratio_mean, reference_hz)
        residue = (errors - quantisation)[-fit_cycles:]
        line = np.polyval(np.polyfit(tail, residue, 1), tail)
        spread = float(np.sum((residue - line) ** 2))
        if best is None or spread < best[0]:
            best = (spread, offset, quantisation)
    return best[2], best[1]


def window_frequency_error_ppm(reference_edges, feedback_edges, period, cycles, ratios, ratio_mean):
    """Frequency error of the feedback clock over the last `cycles` paired edges (ppm).

    The phase error less the MASH's replayed quantisation phase is fitted by least squares,
    so the judgement holds at any fraction. The sign is that of the phase error's slope:
    positive when the feedback falls further behind. Edges are paired in order from release,
    and a slip before the window shifts the whole window by whole periods, which are taken
    out. Returns the error and the window's phase errors. Raises if a feedback edge is half
    a period or more from its reference edge in the window (a slip there).
    """
    times, errors = paired_errors(reference_edges, feedback_edges, period)
    if len(errors) < cycles:
        raise ValueError("fewer edge pairs than the window needs")
    # Count a slip during acquisition as whole periods, so the window holds the detector's own pairing.
    errors = errors - np.round(np.median(errors[-cycles:]) / period) * period
    if np.any(np.abs(errors[-cycles:]) >= period / 2):
        raise ValueError("a feedback edge is missing in the window: the loop slipped")
    quantisation, _ = quantisation_phase(times, errors, ratios, ratio_mean, cycles)
    residue = (errors - quantisation)[-cycles:]
    slope = np.polyfit(times[-cycles:] - times[-cycles], residue, 1)[0]
    return float(slope * 1e6), errors[-cycles:]


def count_errors(oscillator_edges, divider_edges, ratios):
    """Divider periods whose count of oscillator edges differs from the commanded ratio.

    ratios[k] is the ratio of the period that starts at divider_edges[k]. A missing
    divider edge shows as a period with the sum of two counts, so it counts as an error.
    """
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(divider_edges) < 2:
        raise ValueError("fewer than two divider edges")
    if len(ratios) < len(divider_edges) - 1:
        raise ValueError("fewer commanded ratios than divider periods")
    errors = 0
    for k in range(len(divider_edges) - 1):
        count = np.count_nonzero((oscillator_edges >= divider_edges[k]) & (oscillator_edges < divider_edges[k + 1]))
        errors += int(count != ratios[k])
    return errors


def correction_sign_right(initial_error, vtune_change, kvco_sign=1):
    """True when the tuning voltage moved so as to reduce a feedback lag (positive error) or lead.

    A late feedback clock (positive error) needs a higher oscillator frequency, so vtune
    must move in the sign of the oscillator gain.
    """
    if initial_error == 0 or vtune_change == 0:
        raise ValueError("a zero error or change has no sign")
    return np.sign(initial_error) * kvco_sign == np.sign(vtune_change)


def paired_errors(reference_edges, feedback_edges, period):
    """Feedback minus reference edge, pairing edges in order from the first reference edge.

    Pairing by order keeps a large error during acquisition apart from a slip; the
    first feedback edge taken is the first one later than half a period before the
    first reference edge.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    later = feedback_edges[feedback_edges > reference_edges[0] - period / 2]
    count = min(len(reference_edges), len(later))
    if count < 2:
        raise ValueError("fewer than two edge pairs")
    return reference_edges[:count], later[:count] - reference_edges[:count]


def settling_time(reference_edges, feedback_edges, period, cycles, tolerance_ppm, ratios, ratio_mean,
                  fit_cycles=128):
    """Time of the reference edge after which every window of `cycles` periods is within tolerance.

    Each window's frequency error is the least-squares slope of the phase error less the
    MASH's replayed phase, aligned over the last fit_cycles edges. Raises if the last
    window misses.
    """
    times, errors = paired_errors(reference_edges, feedback_edges, period)
    if len(errors) < max(cycles, fit_cycles) + 1:
        raise ValueError("too few cycles to judge settling")
    quantisation, _ = quantisation_phase(times, errors, ratios, ratio_mean, fit_cycles)
    slope = timedomain.sliding_slope(times, errors - quantisation, cycles)
    outside = np.nonzero(np.abs(slope) * 1e6 > tolerance_ppm)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(slope) - 1:
        raise ValueError("the loop has not settled by the end of the run")
    return float(times[outside[-1] + cycles])


def cycle_frequencies(oscillator_edges, reference_edges):
    """Mean oscillator frequency over each reference period (Hz), from its rising edges inside the period.

    Returns one value for each pair of consecutive reference edges, each the number of whole
    oscillator cycles between the period's first and last edge over their distance. Raises
    when a period holds fewer than two oscillator edges or the edges are out of order.
    """
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < 2:
        raise ValueError("fewer than two reference edges")
    if not (np.all(np.isfinite(oscillator_edges)) and np.all(np.isfinite(reference_edges))):
        raise ValueError("an edge time is not finite")
    if np.any(np.diff(oscillator_edges) <= 0) or np.any(np.diff(reference_edges) <= 0):
        raise ValueError("edge times must rise")
    frequencies = []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        inside = oscillator_edges[(oscillator_edges >= start) & (oscillator_edges < stop)]
        if len(inside) < 2:
            raise ValueError(f"the period from {start * 1e9:.3f} ns holds {len(inside)} oscillator edges")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def worst_ppm(frequencies, target_hz, first, last):
    """Signed error against target_hz (ppm) of the cycle furthest from it among cycles first to last.

    Cycles count from 1, so first = 3 and last = 10 take frequencies[2:10].
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if not target_hz > 0:
        raise ValueError("the target frequency must be positive")
    if not 1 <= first <= last:
        raise ValueError(f"cycles {first} to {last} are no range")
    if len(frequencies) < last:
        raise ValueError(f"{len(frequencies)} cycles do not reach cycle {last}")
    errors = (frequencies[first - 1:last] / target_hz - 1) * 1e6
    if not np.all(np.isfinite(errors)):
        raise ValueError("a cycle's frequency is not finite")
    return float(errors[np.argmax(np.abs(errors))])


def cycle_means(time, value, reference_edges):
    """Time mean of a node over each reference period, by the trapezoidal rule on the samples inside it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < 2 or np.any(np.diff(reference_edges) <= 0):
        raise ValueError("the periods need two or more rising reference edges")
    means = []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"too few samples in the period from {start * 1e9:.3f} ns")
        times, values = time[inside], value[inside]
        means.append(float(np.trapezoid(values, times) / (times[-1] - times[0])))
    return np.array(means)


def referred_frequencies(frequencies, vtunes, curve_vtunes, curve_frequencies, at_vtune):
    """Each cycle's frequency moved along the tuning curve from the cycle's vtune to at_vtune.

    This takes out the loop's own correction, which moves vtune, and leaves the oscillator's
    offset from its curve as it would be at at_vtune. The curve is the parabola through the
    three fitted points nearest at_vtune, because straight pieces between points 175 mV
    apart miss a curve that bends by 10 MHz/V over the window by up to 50 ppm.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    curve_vtunes = np.asarray(curve_vtunes, dtype=float)
    curve_frequencies = np.asarray(curve_frequencies, dtype=float)
    if len(frequencies) != len(vtunes):
        raise ValueError("one vtune is needed for each cycle")
    if len(curve_vtunes) != len(curve_frequencies) or len(curve_vtunes) < 3 or np.any(np.diff(curve_vtunes) <= 0):
        raise ValueError("the curve needs three or more points in rising vtune")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(vtunes)) and np.isfinite(at_vtune)):
        raise ValueError("a cycle's frequency or vtune is not finite")
    low, high = curve_vtunes[0], curve_vtunes[-1]
    if np.any(vtunes < low) or np.any(vtunes > high) or not low <= at_vtune <= high:
        raise ValueError("a vtune lies outside the fitted curve")
    nearest = np.sort(np.argsort(np.abs(curve_vtunes - at_vtune))[:3])
    parabola = np.polyfit(curve_vtunes[nearest] - at_vtune, curve_frequencies[nearest], 2)
    return frequencies - (np.polyval(parabola, vtunes - at_vtune) - parabola[-1])

# Reference spur and pump measurements

import math

import numpy as np

import waveforms

# samples per period for the coherent sum
GRID = 512


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale into {name: array}."""
    return waveforms.read_table(path, MeasureError)


def whole_periods(frequency, start, stop):
    """Number of periods between start and stop, which must be a whole number."""
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    count = (stop - start) * frequency
    periods = round(count)
    if periods < 1 or abs(count - periods) > 1e-6:
        raise MeasureError(f"the span holds {count:.6f} periods, not a whole number")
    return periods


def coherent_component(t, v, frequency, start, stop, detrend=False):
    """Amplitude and phase (rad, cosine reference at start) of the component at exactly frequency.

    The span from start to stop must hold a whole number of periods, and the samples must cover it.
    Samples are interpolated onto a uniform grid, so uneven simulator steps do not weigh in. With
    detrend, the least-squares straight line over the span is taken out first, so a slow drift of a
    loop still settling does not read as ripple.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays must match and hold two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    periods = whole_periods(frequency, start, stop)
    slack = 1e-4 / frequency
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(f"the waveform spans {t[0]:.4g} s to {t[-1]:.4g} s, not {start:.4g} s to {stop:.4g} s")
    count = periods * GRID
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, t, v)
    if detrend:
        samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    rotation = np.exp(-2j * math.pi * np.arange(count) / GRID)
    coefficient = 2.0 * np.sum(samples * rotation) / count
    return float(abs(coefficient)), float(np.angle(coefficient))


def spur_dbc(kvco_hz_per_v, amplitude_v, fref_hz):
    """Narrowband FM sideband of a tuning ripple: 20 log10(Kvco A / (2 fref))."""
    if not kvco_hz_per_v > 0:
        raise MeasureError(f"the oscillator gain {kvco_hz_per_v} Hz/V is not positive")
    if not fref_hz > 0:
        raise MeasureError("the reference frequency must be positive")
    if not amplitude_v > 0:
        raise MeasureError(f"the ripple amplitude {amplitude_v} V is not positive")
    return 20.0 * math.log10(kvco_hz_per_v * amplitude_v / (2.0 * fref_hz))


def rising_edges(t, v, level):
    """Times where v crosses level going up, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def count_pulses(t, v, level, start, stop):
    """Rising crossings of level between start and stop."""
    edges = rising_edges(t, v, level)
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def static_phase(t, ref, fb, level, start, stop, period):
    """Mean delay of each feedback rising edge after the nearest reference rising edge, between start and stop."""
    ref_edges = rising_edges(t, ref, level)
    fb_edges = rising_edges(t, fb, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError("fewer than two reference or feedback edges in the window")
    delays = []
    for edge in fb_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        if abs(edge - nearest) < 0.5 * period:
            delays.append(edge - nearest)
    if len(delays) < 2:
        raise MeasureError("fewer than two feedback edges pair with a reference edge")
    return float(np.mean(delays))


def integral(t, v, start, stop):
    """Trapezoidal integral of v from start to stop, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the span {start:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def tuning_slope(vtunes, frequencies, at):
    """Oscillator gain in Hz/V at vtune = at, from a parabola through the three nearest points."""
    x = np.asarray(vtunes, dtype=float)
    y = np.asarray(frequencies, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError("the tuning curve needs three points or more")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("tuning voltages must rise")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:.3f} V lies outside the tuning curve")
    nearest = np.sort(np.argsort(np.abs(x - at))[:3])
    fit = np.polyfit(x[nearest], y[nearest], 2)
    return float(np.polyval(np.polyder(fit), at))


def locking_voltage(vtunes, frequencies, target):
    """vtune where the tuning curve reaches target, by linear interpolation on a rising curve."""
    x = np.asarray(vtunes, dtype=float)
    y = np.asarray(frequencies, dtype=float)
    if x.size < 2 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise MeasureError("the tuning curve needs two or more rising voltages")
    if np.any(np.diff(y) <= 0):
        raise MeasureError("the tuning curve does not rise with vtune")
    if not y[0] <= target <= y[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {y[0] / 1e9:.4f} to {y[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, y, x))


def largest_deviation(values, reference):
    """Largest |values - reference| over the samples."""
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if values.size == 0 or values.shape != reference.shape:
        raise MeasureError("the deviation needs matching, non-empty waveforms")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(reference))):
        raise MeasureError("the waveform holds a value that is not finite")
    return float(np.max(np.abs(values - reference)))


def best_trim(net_currents):
    """Trim code whose net UP minus DN current is smallest in size."""
    net = np.asarray(net_currents, dtype=float)
    if net.size != 8 or not np.all(np.isfinite(net)):
        raise MeasureError("the trim search needs a finite net current at each of the eight codes")
    return int(np.argmin(np.abs(net)))


def nearest_mid_rail(reach, vdd):
    """Bank code whose locking voltage lies nearest vdd / 2, from {code: volts}."""
    if not reach:
        raise MeasureError("no bank code reaches the target frequency inside the tuning window")
    return min(reach, key=lambda code: (abs(reach[code] - vdd / 2), code))

"""Linear phase-domain model of the charge-pump loop."""

import math

import numpy as np
from scipy import optimize, signal

REFERENCE_HZ = 150e6

# filter of the design
FILTER = {"r1": 10.9e3, "c1": 47.4e-12, "c2": 2.35e-12, "r3": 10e3, "c3": 1.0e-12}


def filter_impedance(s, r1, c1, c2, r3, c3):
    """Transimpedance from pump current to vtune, with C2 and the R3 C3 pole."""
    zero_branch = r1 + 1 / (s * c1)
    pole_branch = r3 + 1 / (s * c3)
    node = 1 / (s * c2 + 1 / zero_branch + 1 / pole_branch)
    return node / (1 + s * r3 * c3)


def open_loop_gain(frequency, pump_current, kvco, ratio, **filter_values):
    """Open-loop gain at frequency (Hz); kvco in Hz/V, so the 2 pi of the detector cancels."""
    values = FILTER | filter_values
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return pump_current * kvco * filter_impedance(s, **values) / (ratio * s)


def crossover(pump_current, kvco, ratio, **filter_values):
    """Unity-gain frequency (Hz) and phase margin (deg) of the exact open-loop gain."""
    if pump_current <= 0 or kvco <= 0 or ratio <= 0:
        raise ValueError("pump current, oscillator gain and ratio must be positive")

    def magnitude_db(log_frequency):
        return 20 * np.log10(abs(open_loop_gain(10 ** log_frequency, pump_current, kvco, ratio, **filter_values)))

    log_fc = optimize.brentq(magnitude_db, 3, 9)
    fc = 10 ** log_fc
    phase = np.degrees(np.angle(open_loop_gain(fc, pump_current, kvco, ratio, **filter_values)))
    return fc, 180 + phase


def closed_loop_system(pump_current, kvco, ratio, **filter_values):
    """Continuous-time transfer function from reference phase to divided phase."""
    v = FILTER | filter_values
    r1, c1, c2, r3, c3 = v["r1"], v["c1"], v["c2"], v["r3"], v["c3"]

    # filter admittance at the pump node as a ratio of polynomials in s
    # Zin = 1 / (s c2 + s c1 / (1 + s r1 c1) + s c3 / (1 + s r3 c3))
    a = np.poly1d([r1 * c1, 1])
    b = np.poly1d([r3 * c3, 1])
    admittance_num = np.poly1d([c2, 0]) * a * b + np.poly1d([c1, 0]) * b + np.poly1d([c3, 0]) * a
    admittance_den = a * b
    # Z = Zin / (1 + s r3 c3)
    z_num = admittance_den
    z_den = admittance_num * b
    gain = pump_current * kvco / ratio
    open_num = gain * z_num
    open_den = z_den * np.poly1d([1, 0])
    closed_num = open_num
    closed_den = open_den + open_num
    return signal.TransferFunction(closed_num.coeffs, closed_den.coeffs)


def settling_time(pump_current, kvco, ratio, frequency_step_ppm=1000.0, tolerance_ppm=10.0, span=20e-6, **filter_values):
    """Time for the frequency error after a reference frequency step to stay within tolerance (s)."""
    system = closed_loop_system(pump_current, kvco, ratio, **filter_values)
    time = np.linspace(0, span, 200001)

    # a frequency step is a phase ramp; the output frequency follows the step response of the same system
    _, response = signal.step(system, T=time)
    error_ppm = np.abs(1 - response) * frequency_step_ppm
    outside = np.nonzero(error_ppm > tolerance_ppm)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise RuntimeError("the loop does not settle within the span")
    return float(time[outside[-1] + 1])


# open loop from a measured filter response
def sampled_open_loop(frequency, impedance, pump_current, kvco, ratio):
    """Open-loop gain Icp Kvco Z(f) / (N s) on the frequencies of a measured transimpedance Z."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 2:
        raise ValueError("the filter response needs matching frequency and impedance records")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the filter response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the filter response's frequencies must be positive and rising")
    if pump_current <= 0 or kvco <= 0 or ratio <= 0:
        raise ValueError("pump current, oscillator gain and ratio must be positive")
    return pump_current * kvco * impedance / (ratio * 2j * np.pi * frequency)


def sampled_crossover(frequency, impedance, pump_current, kvco, ratio):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop on a measured filter response.

    The crossing is interpolated in log frequency against the gain in dB. The loop must cross
    exactly once inside the record.
    """
    gain = sampled_open_loop(frequency, impedance, pump_current, kvco, ratio)
    level = 20 * np.log10(np.abs(gain))
    above = level > 0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if above[-1] or not above[0] or len(crossings) != 1:
        raise ValueError("the open loop does not cross unity exactly once inside the filter response")
    index = crossings[0]
    share = level[index] / (level[index] - level[index + 1])
    log_f = np.log10(frequency)
    fc = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
    phase = np.unwrap(np.angle(gain))
    at_fc = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180 + np.degrees(at_fc)
    return float(fc), float((margin + 180) % 360 - 180)


def nearest_to_limits(values, low, high):
    """The value with the least room to the nearer of low and high (negative room when outside)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("the worst needs at least one finite value")
    if not low < high:
        raise ValueError("the limits are given highest first")
    return min(values, key=lambda value: min(value - low, high - value))

"""Phase noise and jitter of the closed loop."""

import math

import numpy as np

from model import mash

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC = -150.0
JITTER_BAND_HZ = (10e3, 40e6)
OFFSET_HZ = 1e6
MASH_RECORD = 2 * mash.ACCUMULATOR_MODULUS


def mash_closed_form(frequency, reference_hz):
    """Phase noise of the second-order MASH at the oscillator, before the loop (rad^2/Hz, as L(f))."""
    frequency = np.asarray(frequency, dtype=float)
    return (2 * np.pi) ** 2 / (12 * reference_hz) * (2 * np.sin(np.pi * frequency / reference_hz)) ** 2


def sequence_lines(offsets, mean, reference_hz):
    """Spectral lines of a periodic divider sequence's quantisation phase at the oscillator.

    offsets holds y over exactly one or more whole periods and mean its mean. The phase after
    divided period k is 2 pi times the running sum of y - mean in oscillator cycles, so the DFT
    of the record gives its lines without leakage. Returns the line frequencies (Hz) and the
    power of each line on one side of the carrier (rad^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("the divider sequence needs at least two finite values")
    phase = 2 * np.pi * np.cumsum(offsets - mean)
    if abs(phase[-1]) > 1e-6 * len(offsets):
        raise ValueError(f"the record does not hold whole periods of mean {mean}")
    spectrum = np.fft.rfft(phase - phase.mean()) / len(offsets)
    frequency = np.arange(len(spectrum)) * reference_hz / len(offsets)
    return frequency[1:], np.abs(spectrum[1:]) ** 2


def mash_lines(nint, frac, reference_hz, count=MASH_RECORD):
    """Lines of the MASH's quantisation phase at the oscillator (Hz, rad^2 on one side), from the RTL's
    sequence over count edges once the pipeline has filled.

    The dithered sequence repeats every 2^18 edges for every NFRAC, so count must hold whole state
    periods. At 150 MHz the lines are then 572 Hz apart, well inside the jitter band's lower end.
    """
    mash.check_settings(nint, frac)
    if not isinstance(count, int) or count <= 0 or count % mash.state_period(frac):
        raise ValueError(f"a record of {count} edges holds no whole state period of frac {frac}")
    offsets = mash.output_array(frac, count + mash.PIPELINE_EDGES)[mash.PIPELINE_EDGES:]
    return sequence_lines(offsets, mash.mean_ratio(nint, frac) - nint, reference_hz)


def fraction_sweep(low, high, step, depth=7):
    """Settings (nint, frac) for the ratios from low in steps of step, both ends, and every
    NINT + k / 2^depth from low to high, sorted and without repeats.

    The undithered MASH put its strongest lines at the fractions k / 2^m, which a decimal step
    misses, so every one of them down to 2^-depth is swept too.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high and step > 0):
        raise ValueError(f"the sweep needs low < high and a positive step, not {low}, {high}, {step}")
    if not isinstance(depth, int) or not 0 <= depth <= mash.FRACTION_BITS:
        raise ValueError(f"depth must be an integer from 0 to {mash.FRACTION_BITS}, not {depth!r}")
    scale = 1 << depth
    ratios = list(np.arange(low, high, step)) + [low, high]
    ratios += [units / scale for units in range(math.ceil(low * scale), math.floor(high * scale) + 1)]
    settings = set()
    for ratio in ratios:
        nint, frac = divmod(round(ratio * mash.MODULUS), mash.MODULUS)
        if nint > mash.NINT_RANGE[1]:
            nint, frac = mash.NINT_RANGE[1], 0
        mash.check_settings(int(nint), int(frac))
        settings.add((int(nint), int(frac)))
    return sorted(settings)


def worst_of(settings, score):
    """The largest score over settings and the setting that gives it; the first one on a tie.

    A score of -inf stands for nothing to measure, such as the spur of a whole ratio.
    """
    worst = None
    for setting in settings:
        value = float(score(setting))
        if math.isnan(value) or value == math.inf:
            raise ValueError(f"the score at {setting} is {value}")
        if worst is None or value > worst[0]:
            worst = (value, setting)
    if worst is None:
        raise ValueError("the sweep has no settings")
    return worst


def line_density(frequency, power, reference_hz, count=MASH_RECORD, bands_per_decade=10):
    """Mean density (rad^2/Hz) of the lines in bands of 1/bands_per_decade decade, with the band centres."""
    spacing = reference_hz / count
    edges = 10 ** np.arange(np.floor(np.log10(frequency[0])), np.log10(frequency[-1]), 1 / bands_per_decade)
    centres, densities = [], []
    for low, high in zip(edges, edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.count_nonzero(inside) >= 4:
            centres.append(math.sqrt(low * high))
            densities.append(power[inside].mean() / spacing)
    return np.array(centres), np.array(densities)


def closed_loop(open_loop):
    """Reference-to-output (low-pass, DC gain 1) and oscillator-to-output (high-pass) responses."""
    open_loop = np.asarray(open_loop, dtype=complex)
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def integrate_jitter_s(frequency, phase_noise, carrier_hz, band=JITTER_BAND_HZ):
    """rms jitter (s) of L(f) (rad^2/Hz, linear) integrated over band on both sides of the carrier."""
    frequency, phase_noise = np.asarray(frequency, dtype=float), np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the phase noise needs rising frequencies and one value each")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)):
        raise ValueError("the phase noise must be finite and not negative")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise ValueError("the phase noise does not span the jitter band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    variance = 2 * np.trapezoid(phase_noise[inside], frequency[inside])
    return math.sqrt(variance) / (2 * np.pi * carrier_hz)


def mash_jitter_s(lines, power, frequency, low_pass, carrier_hz, band=JITTER_BAND_HZ):
    """rms jitter (s) of MASH lines (Hz, rad^2 on one side) through the low-pass response on the grid frequency."""
    lines, power = np.asarray(lines, dtype=float), np.asarray(power, dtype=float)
    frequency, gain = np.asarray(frequency, dtype=float), np.abs(np.asarray(low_pass))
    if lines.shape != power.shape or frequency.shape != gain.shape or len(frequency) < 2:
        raise ValueError("the MASH lines or the loop response do not match their frequencies")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise ValueError("the loop response does not span the jitter band")
    inside = (lines >= band[0]) & (lines <= band[1])
    weight = np.interp(np.log(lines[inside]), np.log(frequency), gain)
    return math.sqrt(2 * np.sum(power[inside] * weight**2)) / (2 * np.pi * carrier_hz)


def pump_density(frequency, states, reset_fraction, single_fraction, reference_hz):
    """Output current noise of a locked pump (A^2/Hz) on frequency, from its noise in each state.

    states holds the densities on frequency with both sources on ("both"), one on ("single") and
    both off ("off"). Both are on for reset_fraction of the period and one is on for
    single_fraction, which carries the offset current's charge back.

    Each state's floor above half the reference is broadband noise, which the pump samples, so
    it adds in power weighted by the state's share of the period. The rest (flicker and the bias
    lines' noise) is slow against the period, so it moves each pulse's charge as a whole and
    scales with the share's square. A source's slow noise is the same in every state it conducts
    in, so these parts add in amplitude, which bounds them from above.
    """
    frequency = np.asarray(frequency, dtype=float)
    if set(states) != {"both", "single", "off"}:
        raise ValueError("the pump noise needs the states both, single and off")
    arrays = {name: np.asarray(values, dtype=float) for name, values in states.items()}
    if any(values.shape != frequency.shape for values in arrays.values()) or len(frequency) < 2:
        raise ValueError("the pump's noise densities must match the frequency grid")
    if not all(np.all(np.isfinite(values)) and np.all(values >= 0) for values in arrays.values()):
        raise ValueError("the pump's noise densities must be finite and not negative")
    if np.any(np.diff(frequency) <= 0) or frequency[-1] < reference_hz:
        raise ValueError("the pump's noise must rise in frequency and reach the reference")
    if not (0 <= reset_fraction <= 1 and 0 <= single_fraction <= 1 and reset_fraction + single_fraction <= 1):
        raise ValueError("the pump's on fractions must lie in one period")
    shares = {"both": reset_fraction, "single": single_fraction, "off": 1 - reset_fraction - single_fraction}
    fast = frequency >= reference_hz / 2
    broadband, slow = 0.0, 0.0
    for name, values in arrays.items():
        floor = float(values[fast].min())
        broadband = broadband + shares[name] * floor
        slow = slow + shares[name] * np.sqrt(values - np.minimum(values, floor))
    return broadband + slow**2


def oscillator_profile(core, corner_hz, slow=None, offset=OFFSET_HZ):
    """Free-running L(f) in dBc/Hz as a function of frequency, from densities at offset.

    core is the core's phase density (rad^2/Hz, one side) at offset, which falls as 1/f^2 and as
    1/f^3 below corner_hz. slow maps each slow source to (density at offset, shape), where shape
    is None for a white source or (frequencies, ratios) giving its voltage noise power relative
    to offset; its phase density falls as 1/f^2 times that ratio.
    """
    if not (core >= 0 and corner_hz >= 0 and offset > 0 and math.isfinite(core) and math.isfinite(corner_hz)):
        raise ValueError("the core density and its corner must be finite and not negative")
    sources = []
    for name, (density, shape) in (slow or {}).items():
        if not (math.isfinite(density) and density >= 0):
            raise ValueError(f"the density of {name} must be finite and not negative")
        if shape is not None:
            points, ratios = (np.asarray(item, dtype=float) for item in shape)
            if (points.ndim != 1 or points.shape != ratios.shape or len(points) < 2 or np.any(np.diff(points) <= 0)
                    or not np.all(np.isfinite(ratios)) or np.any(ratios < 0) or points[0] <= 0):
                raise ValueError(f"the shape of {name} needs rising frequencies and finite ratios")
            shape = (points, ratios)
        sources.append((density, shape))

    def level(frequency):
        frequency = np.asarray(frequency, dtype=float)
        total = core * (offset / frequency) ** 2 * (1 + corner_hz / frequency) / (1 + corner_hz / offset)
        for density, shape in sources:
            ratio = 1.0 if shape is None else np.exp(np.interp(np.log(frequency), np.log(shape[0]), np.log(np.maximum(shape[1], 1e-300))))
            total = total + density * (offset / frequency) ** 2 * ratio
        return 10 * np.log10(total / 2)

    return level


def dbc(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


def jitter_budget(frequency, open_loop, ratio, reference_hz, pump_current, kvco, pump_noise, filter_noise,
                  oscillator, nint, frac, reference_floor_dbc=REFERENCE_FLOOR_DBC, mash_jitter=None):
    """Each source's L(f) at the output (rad^2/Hz) on the grid frequency, and their jitter (s).

    open_loop is the open-loop gain on frequency. pump_noise is the pump's output current noise
    (A^2/Hz, one-sided) and filter_noise the open-loop voltage noise on vtune (V^2/Hz, one-sided),
    both on frequency. oscillator is a function of frequency (Hz) returning the free-running
    oscillator's L(f) in dBc/Hz. The MASH term is its line spectrum from the RTL's sequence,
    each line weighted by the loop at its own frequency, unless mash_jitter (s) is given.
    """
    frequency = np.asarray(frequency, dtype=float)
    free_running = np.asarray(oscillator(frequency), dtype=float)
    if free_running.shape != frequency.shape:
        raise ValueError("the oscillator's phase noise does not match the frequency grid")
    low_pass, high_pass = closed_loop(open_loop)
    carrier = ratio * reference_hz
    sources = {
        "reference": ratio**2 * 10 ** (reference_floor_dbc / 10) * np.abs(low_pass) ** 2,
        "pump": np.asarray(pump_noise) / 2 * (2 * np.pi * ratio / pump_current) ** 2 * np.abs(low_pass) ** 2,
        "filter": np.asarray(filter_noise) / 2 * (kvco / frequency) ** 2 * np.abs(high_pass) ** 2,
        "oscillator": 10 ** (free_running / 10) * np.abs(high_pass) ** 2,
    }
    for name, values in sources.items():
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} noise does not match the frequency grid")
    jitter = {name: integrate_jitter_s(frequency, values, carrier) for name, values in sources.items()}

    # MASH lines through the loop
    if mash_jitter is None:
        mash_jitter = mash_jitter_s(*mash_lines(nint, frac, reference_hz), frequency, low_pass, carrier)
    jitter["mash"] = float(mash_jitter)
    jitter["total"] = math.sqrt(sum(value**2 for value in jitter.values()))
    return sources, jitter


def largest_spur_dbc(nint, frac, frequency, low_pass, reference_hz, lines=None):
    """Largest fractional spur at the output (dBc) and its offset (Hz): each MASH line below fref / 2
    through the loop's low-pass response on the grid frequency. lines takes mash_lines' result where
    it is at hand. At NFRAC 0 the MASH runs in integer mode and has no line, which gives -inf dBc at
    no offset (nan)."""
    lines, power = mash_lines(nint, frac, reference_hz) if lines is None else lines
    below = (lines < reference_hz / 2) & (lines >= frequency[0]) & (lines <= frequency[-1])
    gain = np.interp(np.log(lines[below]), np.log(frequency), np.abs(np.asarray(low_pass)))
    level = power[below] * gain**2
    if mash.is_whole(frac):
        return -math.inf, math.nan
    index = int(np.argmax(level))
    return float(10 * np.log10(level[index])), float(lines[below][index])

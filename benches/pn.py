# Oscillator phase noise estimate

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

import oscillator

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

OFFSET_HZ = 1e6
TARGETS_HZ = (4.0e9, 4.2e9)

# kicks for the impulse sensitivity function, and the bench's own count, one at each bias point
KICKS = 20
BENCH_KICKS = 16
KICK_SPACING = 10
KICK_CHARGE = 30e-15
KICK_WIDTH = 4e-12
# crossings skipped after each kick while the amplitude recovers
RECOVERY = 5
# Largest time steps of the kick run and of the slow sources' runs. Twice either step moved the
# core's or vref's share by 0.3 to 0.4 dB, because trap's frequency error grows with the step.
KICK_STEP = "2p"
SHIFT_STEP = "5p"

# bias points of the cycle for .noise, and every harmonic of f0 that they resolve
NOISE_PHASES = 16
HARMONICS = NOISE_PHASES // 2
# harmonics in the comparison sum that stops at 2 f0
SHORT_HARMONICS = 2
# tankn counts the same as tankp
SIDES = 2
# The core's density is also read at ten times the offset, where its flicker has fallen tenfold
# and the flat part below the hv gate's pole (near 20 MHz) has not.
FLICKER_RATIO = 10

# the coil as the core sees it (models/coil.spice, Q set at 4.1 GHz)
COIL_HENRY = 1e-9
COIL_Q = 10.0
COIL_Q_HZ = 4.1e9

# moves of the slow sources for their sensitivities
SHIFT_V = 0.02
SEGMENT_NS = 80.0
# Lengths of the segments after the varactor bias's move up and after its return in a full run.
# The frequency settles within 5 ns of the return (fitted time constants 1.6 to 4.9 ns at every
# corner), but at slow the move up leaves a tail of about 8 ns, and 30 ns there put the bias's
# sensitivity 15% low. The run starts from the kick run's end, because the short setting run leaves
# the regulator settling with 23 ns at slow. A shortened run keeps its own length, because at fast a 30 ns return
# segment inside a 38 ns plan failed its later-half check.
BIAS_SEGMENTS_NS = (50.0, 30.0)
# tail of the kick run whose mean state starts the sensitivity run
STATE_WINDOW_NS = 2.0
# A later setting's segments last this many of the regulator's time constants fitted at the first
# setting, within SHORTEST_SEGMENT_NS and SEGMENT_NS, because the slow corner needs all of 80 ns
# while tt settles about four times faster.
SEGMENT_TAUS = 4.0
SHORTEST_SEGMENT_NS = 30.0
# Fit each segment from 15 ns after its move, because the regulator's first response at the slow
# corner is not a single exponential. The fit takes the frequency over runs of 4 cycles.
FIT_SKIP_NS = 15.0
FIT_CYCLES = 4
# bound on a segment's fit, a share of its move but never under the floor
FIT_TOLERANCE = 0.05
FIT_FLOOR_HZ = 200e3
MIN_SPAN_TAUS = 1.5
WINDOW_NS = 3.0

# The supply is outside the IP, so its noise is assumed, not simulated: 10 nV/rtHz at 1 MHz,
# the floor of a quiet low-dropout regulator.
SUPPLY_NOISE = 10e-9

TANK_GROUPS = ("coil", "core")
SLOW_GROUPS = ("vref", "regulator", "varactor_bias", "supply")
GROUPS = TANK_GROUPS + SLOW_GROUPS


class MeasureError(oscillator.MeasureError):
    pass


# measurement

def to_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a single-sided phase density in rad^2/Hz."""
    if not phase_density > 0:
        raise MeasureError("phase density must be positive")
    return 10.0 * math.log10(phase_density / 2.0)


def slow_source_density(sensitivity, density, offset=OFFSET_HZ):
    """Phase density in rad^2/Hz at offset from a source of density V/rtHz moving f by sensitivity Hz/V."""
    if not (math.isfinite(sensitivity) and math.isfinite(density)) or density < 0 or offset <= 0:
        raise MeasureError("slow source needs a finite sensitivity, a density of zero or more and a positive offset")
    return (sensitivity * density / offset) ** 2


def kick_steps(edges, kicks, recovery=RECOVERY):
    """Timing step of the rising crossings at each kick, in s.

    edges: rising crossing times in order. kicks: kick times in order, at least 2 + recovery periods
    apart. A line of one slope with a step at the kick is fitted to the crossings from recovery
    periods after the kick before through the next kick, so a slow drift of the period cancels. The
    first kick looks back as far as the kicks' spacing.
    A positive step is a delay.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(edges) < 4 or len(kicks) < 1:
        raise MeasureError("kick steps need crossings and kicks")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("crossings and kicks must rise")
    period = float(np.median(np.diff(edges)))
    bounds = list(kicks) + [edges[-1] + period]
    steps = []
    for index, kick in enumerate(kicks):
        begin = kicks[index - 1] if index else kick - (kicks[1] - kicks[0] if len(kicks) > 1 else kick - edges[0])
        before = edges[(edges > begin + recovery * period) & (edges < kick)]
        after = edges[(edges > kick + recovery * period) & (edges < bounds[index + 1])]
        if len(before) < 2 or len(after) < 2:
            raise MeasureError(f"kick {index} has too few settled crossings on one side")
        times = np.concatenate([before, after])
        counts = np.concatenate([np.searchsorted(edges, before), np.searchsorted(edges, after)])
        matrix = np.column_stack([np.ones_like(times), counts, np.r_[np.zeros(len(before)), np.ones(len(after))]])
        solution = np.linalg.lstsq(matrix, times, rcond=None)[0]
        steps.append(float(solution[2]))
    return np.array(steps)


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle, 0 to 1 from the last rising crossing before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(edges, kick) - 1
        if index < 0 or index + 1 >= len(edges):
            raise MeasureError("a kick lies outside the crossings")
        phases.append((kick - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(phases)


def periodic_interp(phases, values, points):
    """Values at points (0 to 1) from samples at phases over one period, linear and wrapping."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if len(phases) < 3 or np.any(np.diff(phases) <= 0):
        raise MeasureError("the samples need three distinct phases")
    return np.interp(np.asarray(points, dtype=float) % 1.0, phases, values, period=1.0)


def harmonic_amplitude(values, harmonic):
    """Amplitude of one harmonic of samples spread evenly over a period: the mean for harmonic 0
    and for the highest one that the samples resolve (half their count), otherwise the peak of its
    cosine."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or harmonic < 0 or len(values) < max(2 * harmonic, 3) or not np.all(np.isfinite(values)):
        raise MeasureError(f"harmonic {harmonic} needs at least {max(2 * harmonic, 3)} finite samples over the period")
    turns = np.arange(len(values)) / len(values)
    mean = abs(complex(np.mean(values * np.exp(-2j * math.pi * harmonic * turns))))
    return mean if harmonic == 0 or 2 * harmonic == len(values) else 2.0 * mean


def harmonic_weight(harmonic, points):
    """Share of a harmonic's squared amplitude that is its mean square over the cycle, so that the
    weighted sum over every harmonic of points samples is their mean square."""
    return 1.0 if harmonic == 0 or 2 * harmonic == points else 0.5


def harmonic_phase_density(isf, densities, frequency, offset=OFFSET_HZ):
    """Phase density in rad^2/Hz at offset from one noisy node, one part for each harmonic.

    isf: timing shift per charge (s/C) at each bias point, evenly spread over a period. densities:
    one row for each harmonic n from 0, the single-sided noise current density (A^2/Hz) injected
    at each bias point, read at the offset for n = 0 and at n f0 otherwise. With a row for every
    harmonic up to half the points and one density throughout, the parts add up to the cycle's
    mean of isf^2 times the density.
    """
    isf = np.asarray(isf, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[1] != len(isf) or len(isf) < 3:
        raise MeasureError("one sensitivity and one density for each harmonic are needed at each bias point")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasureError("noise densities must be finite and not negative")
    if not (frequency > 0 and offset > 0):
        raise MeasureError("frequency and offset must be positive")

    # Weight the root density before taking the coefficient, so a source that only speaks in part
    # of the cycle keeps its own timing against the sensitivity.
    scale = (frequency / offset) ** 2
    parts = []
    for harmonic, density in enumerate(densities):
        amplitude = harmonic_amplitude(isf * np.sqrt(density), harmonic)
        parts.append(scale * amplitude ** 2 * harmonic_weight(harmonic, len(isf)))
    return np.array(parts)


def flicker_share(isf, at_offset, decade_up, ratio=FLICKER_RATIO):
    """Share of the mean coefficient's part at the offset that is flicker.

    at_offset, decade_up: noise current density (A^2/Hz) at each bias point at the offset and at
    ratio times it. The flicker falls by ratio between them and the rest is taken as flat, so
    each splits into its flicker and its flat part, and each part gets its own mean coefficient.
    """
    isf, at_offset, decade_up = (np.asarray(item, dtype=float) for item in (isf, at_offset, decade_up))
    if not len(isf) == len(at_offset) == len(decade_up) or len(isf) < 3 or not ratio > 1:
        raise MeasureError("the flicker share needs both densities at each bias point")
    if not (np.all(np.isfinite(at_offset)) and np.all(np.isfinite(decade_up))) or np.any(at_offset < 0) \
            or np.any(decade_up < 0):
        raise MeasureError("noise densities must be finite and not negative")
    flicker = np.clip((at_offset - decade_up) * ratio / (ratio - 1), 0.0, at_offset)
    flat = at_offset - flicker
    flicker_part = harmonic_amplitude(isf * np.sqrt(flicker), 0) ** 2
    flat_part = harmonic_amplitude(isf * np.sqrt(flat), 0) ** 2
    if flicker_part + flat_part == 0:
        return 0.0
    return flicker_part / (flicker_part + flat_part)


def flicker_corner(white_part, flicker_part, offset=OFFSET_HZ):
    """Offset where the 1/f^3 part equals the 1/f^2 part, from their values at offset."""
    if not white_part > 0 or flicker_part < 0:
        raise MeasureError("no white part, or a negative flicker part")
    return offset * flicker_part / white_part


def tank_limit(frequency, swing, temperature, offset=OFFSET_HZ, inductance=COIL_HENRY, quality=COIL_Q,
               quality_hz=COIL_Q_HZ):
    """Single-sideband phase noise in dBc/Hz of the coil's own loss at a differential peak swing,
    kT / (Rp C^2 A^2 (2 pi df)^2), with C from the frequency and Rp from the coil's Q at it."""
    if not (frequency > 0 and swing > 0 and offset > 0 and temperature > -273.15):
        raise MeasureError("the tank limit needs a positive frequency, swing and offset")
    omega = 2 * math.pi * frequency
    series = 2 * math.pi * quality_hz * inductance / quality
    parallel = ((omega * inductance) ** 2 + series ** 2) / series
    capacitance = 1.0 / (omega ** 2 * inductance)
    thermal = BOLTZMANN * (temperature + 273.15)
    return 10.0 * math.log10(thermal / (parallel * capacitance ** 2 * swing ** 2 * (2 * math.pi * offset) ** 2))


def tank_groups(isf, devices, decade_up, coil, frequency, offset=OFFSET_HZ, short=SHORT_HARMONICS):
    """Phase densities in rad^2/Hz at offset of the coil and the core devices, from their readings.

    isf: timing shift per charge (s/C) at each bias point. devices: the core's noise current
    density into tankp (A^2/Hz), one row for each harmonic from 0 as harmonic_phase_density takes
    them. decade_up: the core's density at FLICKER_RATIO times the offset at each bias point. coil:
    the coil's density at each harmonic, the same at every bias point, zero for harmonic 0.
    Both sides of the tank count alike, and every harmonic given is summed.

    Returns density_core, density_coil, density_tank (both), flicker_core (the core's 1/f^3 part),
    corner_hz (where that part meets the rest of density_tank), noise_factor ((coil + devices) /
    coil of the part from near f0), and density_core_short, density_coil_short and
    density_tank_short, the same sums stopped at short f0.
    """
    devices = np.asarray(devices, dtype=float)
    coil = np.asarray(coil, dtype=float)
    if devices.ndim != 2 or coil.shape != (len(devices),) or len(devices) < 2:
        raise MeasureError("the core and the coil need a reading at the offset and at f0 or more, one each")
    core_parts = SIDES * harmonic_phase_density(isf, devices, frequency, offset)
    coil_parts = SIDES * harmonic_phase_density(isf, np.outer(coil, np.ones(len(isf))), frequency, offset)
    if not coil_parts[1] > 0:
        raise MeasureError("the coil gives no noise near f0")

    flicker = float(core_parts[0]) * flicker_share(isf, devices[0], decade_up)
    white = float(np.sum(core_parts) + np.sum(coil_parts)) - flicker
    result = {"density_core": float(np.sum(core_parts)), "density_coil": float(np.sum(coil_parts)),
              "flicker_core": flicker, "corner_hz": flicker_corner(white, flicker, offset),
              "noise_factor": float((coil_parts[1] + core_parts[1]) / coil_parts[1]),
              "density_core_short": float(np.sum(core_parts[:short + 1])),
              "density_coil_short": float(np.sum(coil_parts[:short + 1]))}
    result["density_tank"] = result["density_coil"] + result["density_core"]
    result["density_tank_short"] = result["density_coil_short"] + result["density_core_short"]
    return result


def combine_readings(isf, devices, decade_up, coil, frequency, swing, temperature, moved, noise):
    """Every group's phase density and dBc/Hz and the total, from the readings of phase_noise.

    isf, devices, decade_up, coil: as tank_groups takes them. swing: differential peak swing (V).
    moved: sensitivity_run's result. noise: slow_noise's result. Returns what phase_noise returns.
    """
    result = tank_groups(isf, devices, decade_up, coil, frequency)
    result.update({"freq_hz": frequency, "amp_v": swing, "tank_dbc": tank_limit(frequency, swing, temperature),
                   "settle_tau_s": moved["tau_s"]})

    # The regulator holds ct at vref, so its own noise moves f as vref does.
    noise = dict(noise, supply=SUPPLY_NOISE)
    sensitivity = dict(moved, regulator=moved["vref"])
    for source in SLOW_GROUPS:
        result[f"sensitivity_{source}"] = sensitivity[source]
        result[f"noise_{source}"] = noise[source]
        result[f"density_{source}"] = slow_source_density(sensitivity[source], noise[source])
    for source in GROUPS:
        result[f"{source}_dbc"] = to_dbc(result[f"density_{source}"])

    slow = sum(result[f"density_{source}"] for source in SLOW_GROUPS)
    result["pn_dbc"] = to_dbc(result["density_tank"] + slow)
    result["pn_short_dbc"] = to_dbc(result["density_tank_short"] + slow)
    result["core_short_dbc"] = to_dbc(result["density_core_short"])
    return result


def kick_times(frequency, first, kicks=KICKS, spacing=KICK_SPACING):
    """Kick times from first, spacing periods apart plus one part in kicks of a period, so the
    kicks step once round the cycle at frequency."""
    if not frequency > 0 or kicks < 2:
        raise MeasureError("kicks need a positive frequency and at least two kicks")
    period = 1.0 / frequency
    return first + np.arange(kicks) * (spacing + 1.0 / kicks) * period


def check_coverage(phases, kicks=KICKS):
    """Fail when the kick phases leave a gap in the cycle wider than two of their steps."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if len(phases) < 3:
        raise MeasureError("too few kicks to cover the cycle")
    gaps = np.diff(np.r_[phases, phases[0] + 1.0])
    if gaps.max() > 2.0 / kicks:
        raise MeasureError(f"the kicks leave {gaps.max():.2f} of the cycle unsampled; the kick spacing "
                           f"does not match the frequency")
    return float(gaps.max())


def period_samples(edges, cycles=FIT_CYCLES):
    """Mean frequency over each run of cycles whole cycles between rising crossings, at its middle."""
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or len(edges) < 2 * cycles + 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError("frequency samples need rising crossings in order")
    first, last = edges[:-cycles:cycles], edges[cycles::cycles]
    return 0.5 * (first + last), cycles / (last - first)


def exponential_fit(times, values, start, tau=None, drift=False):
    """Fit values = level + amplitude exp(-(t - start) / tau), with drift also + slope (t - start),
    by least squares over a grid of tau unless tau is given.

    Returns (level, slope, amplitude, tau, rms residual), the slope zero without drift.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 8 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("an exponential fit needs eight finite samples or more")
    span = times[-1] - start
    if not span > 0:
        raise MeasureError("the fit's samples must follow its start")

    # Keep tau within the span, because a longer one would stand for a drift and extrapolate it.
    best = None
    for trial in (span * np.logspace(-2.5, 0.0, 126) if tau is None else [tau]):
        columns = [np.ones_like(times), np.exp(-(times - start) / trial)]
        if drift:
            columns.append(times - start)
        matrix = np.column_stack(columns)
        solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ solution - values) ** 2)))
        if best is None or residual < best[4]:
            slope = float(solution[2]) if drift else 0.0
            best = (float(solution[0]), slope, float(solution[1]), float(trial), residual)
    return best


def _judged_fit(times, values, start, stop, reference, at, tolerance, floor, drift):
    inside = (times >= start) & (times <= stop)
    late = (times >= 0.5 * (start + stop)) & (times <= stop)
    level, slope, amplitude, tau, residual = exponential_fit(times[inside], values[inside], start, drift=drift)
    final = level + slope * (at - start)
    later_level, later_slope, _, _, _ = exponential_fit(times[late], values[late], start, tau, drift)
    later = later_level + later_slope * (at - start)
    move = abs(level + slope * (stop - start) - reference)
    bound = max(tolerance * move, floor)
    if abs(later - final) > bound:
        raise MeasureError(f"the settled value moves by {abs(later - final) / 1e3:.0f} kHz (bound {bound / 1e3:.0f}) "
                           f"when only the later half is fitted")
    if residual > bound:
        raise MeasureError(f"the fit leaves {residual / 1e3:.0f} kHz rms (bound {bound / 1e3:.0f})")
    if abs(slope) * (stop - start) > bound:
        raise MeasureError(f"the drift moves {abs(slope) * (stop - start) / 1e3:.0f} kHz over the fit "
                           f"(bound {bound / 1e3:.0f})")
    left = abs(amplitude) * math.exp(-(stop - start) / tau)
    if left > bound and stop - start < MIN_SPAN_TAUS * tau:
        raise MeasureError(f"{left / 1e3:.0f} kHz is still unsettled at the end, and the fit spans only "
                           f"{(stop - start) / tau:.2f} of its time constant {tau * 1e9:.1f} ns")
    return final, tau


def settled_value(times, values, start, stop, reference, at=None, tolerance=FIT_TOLERANCE, floor=FIT_FLOOR_HZ):
    """Value a segment settles to, from a fit of its part from start to stop.

    A single exponential is tried first. Where the regulator has settled before start and only a
    drift far slower than it is left, the fit adds a straight line for the drift and reads it at
    the instant at (default stop), not extrapolated. Such a drift comes from paths whose poles lie
    well below the offset (the varactor bias's filter), and it may move no more than the bound
    over the fit.

    The bound is tolerance times the move from reference (the value before the move), or floor
    where that is larger. The later half refitted with the same tau must give the same value
    within the bound, so a response that is not one exponential fails, and the fit's rms residual
    must stay under the bound. Where more than the bound is left unsettled at stop, the fit must
    span MIN_SPAN_TAUS of its own time constant. Returns (value, tau).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    at = stop if at is None else at
    try:
        return _judged_fit(times, values, start, stop, reference, at, tolerance, floor, False)
    except MeasureError as single:
        try:
            return _judged_fit(times, values, start, stop, reference, at, tolerance, floor, True)
        except MeasureError as drifting:
            raise MeasureError(f"{single}; with a drift, {drifting}") from None


# decks

def _environment():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def _saved(saves):
    return [name for index, name in enumerate(saves) if name not in saves[:index]]


def _transient(work, header, netlist, code, vtune, state, center, stop_ns, name, saves, probes):
    table_path = work / f"{name}.txt"
    if table_path.exists():
        table_path.unlink()
    deck, stop = oscillator._deck(header, netlist, ROOT, code, vtune, (stop_ns * 1e-9, 0.0), state, center,
                                  _saved(saves), table_path.name, True, probes)
    deck_path = work / f"{name}.sp"
    deck_path.write_text(deck)
    oscillator.run_ngspice(deck_path, work / f"{name}.log")
    table = oscillator.read_table(table_path)
    if abs(table["time"][-1] - stop) > 1e-12:
        raise MeasureError(f"{name} stopped at {table['time'][-1]:.4g} s")
    return table


def kick_source(kicks, node="tankp", charge=KICK_CHARGE):
    """PWL current source that puts charge into node at each kick time."""
    current = charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - 1e-12:.6e} 0", f"{kick:.6e} {current:.6e}", f"{kick + KICK_WIDTH - 1e-12:.6e} {current:.6e}",
                   f"{kick + KICK_WIDTH:.6e} 0"]
    return f"* charge kicks into {node}\nikick 0 {node} pwl(" + " ".join(points) + ")"


def read_kicks(t, differential, kicks, voltages=None):
    """Timing shift per charge at each kick, the kick phases, the frequency and swing before the
    first kick, and the waveforms in voltages at NOISE_PHASES points of the last settled cycle."""
    kicks = np.asarray(kicks, dtype=float)
    edges = oscillator.rising_crossings(t, differential)
    steps = kick_steps(edges, kicks)
    phases = kick_phases(edges, kicks)
    check_coverage(phases, len(kicks))
    before = edges[edges < kicks[0]]
    before = before[-(KICK_SPACING + 1):]
    if len(before) < 3:
        raise MeasureError("too few crossings before the first kick")
    frequency = (len(before) - 1) / (before[-1] - before[0])
    start, end = before[-2], before[-1]
    grid = start + (end - start) * np.arange(NOISE_PHASES) / NOISE_PHASES
    bias = {net: np.interp(grid, t, values) for net, values in (voltages or {}).items()}
    return {"isf": steps / KICK_CHARGE, "phases": phases, "freq_hz": frequency, "bias": bias,
            "amp_v": oscillator.amplitude(t, differential, before[0], end)}


def kick_run(work, header, netlist, code, vtune, state, center, frequency, settle_ns=15.0, name="kick", count=KICKS):
    """count charge kicks into tankp spaced for frequency; returns what read_kicks returns, and state
    and ct_v, the regulator's state and ct's mean over the run's last STATE_WINDOW_NS."""
    kicks = kick_times(frequency, settle_ns * 1e-9, count)
    stop_ns = (kicks[-1] + (KICK_SPACING + 1) / frequency) * 1e9
    saves = ["v(tankp)", "v(tankn)", "v(x1.vcore)", "v(x1.ct)"] + [f"v({net})" for net in oscillator.STATE_NODES]
    table = _transient(work, header, netlist, code, vtune, state, center, stop_ns, name, _saved(saves),
                       {"extra": kick_source(kicks), "step": KICK_STEP})
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    nets = ("tankp", "tankn", "x1.vcore")
    result = read_kicks(t, differential, kicks, {net: table[f"v({net})"] for net in nets})

    # keep the settled end for the next run
    begin = t[-1] - STATE_WINDOW_NS * 1e-9
    result["state"] = {net: oscillator.mean(t, table[f"v({net})"], begin, t[-1]) for net in oscillator.STATE_NODES}
    result["ct_v"] = oscillator.mean(t, table["v(x1.ct)"], begin, t[-1])
    return result


def _noise_values(log_path, names):
    values = {}
    for line in log_path.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "value":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"noise value {words[1]} is not numeric") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{log_path.name} lacks {', '.join(missing[:4])}")
    return values


def _noise_sweep(plot, label, start, stop, count):
    """Noise command over count evenly spaced points from start to stop, which echoes the density
    (A^2/Hz) at point K as value LABEL_K and its frequency as value fLABEL_K."""
    # Each noise command makes a spectrum plot and an integrated one, so the spectra are odd.
    lines = [f"noise v(sense) vfp lin {count} {start:.9g} {stop:.9g}", f"setplot noise{2 * plot + 1}",
             "let fr = real(frequency)"]
    for point in range(count):
        name = f"{label}_{point}"
        lines += [f"let {name} = onoise_spectrum[{point}]^2", f"echo value {name} $&{name}",
                  f"let f{name} = fr[{point}]", f"echo value f{name} $&f{name}"]
    return lines


def _swept_values(log_path, sweeps):
    """Densities of each sweep (label, start, stop, count) from the log, in order, after checking
    that every point sits at its frequency."""
    names = [f"{prefix}{label}_{point}" for label, _, _, count in sweeps for point in range(count)
             for prefix in ("", "f")]
    values = _noise_values(log_path, names)
    found = []
    for label, start, stop, count in sweeps:
        for point, expected in enumerate(np.linspace(start, stop, count)):
            if abs(values[f"f{label}_{point}"] - expected) > 1e-4 * expected:
                raise MeasureError(f"{log_path.name}: point {point} of sweep {label} is at "
                                   f"{values[f'f{label}_{point}']:.6g} Hz, not {expected:.6g} Hz")
            found.append(values[f"{label}_{point}"])
    return found


def core_noise(work, header, netlist, bias, frequency, name="core_noise"):
    """Noise current density into tankp (A^2/Hz) at each bias point, one row for the offset, one for
    each harmonic of frequency and a last one at FLICKER_RATIO times the offset.

    The tank nodes and vcore are held at their values of that instant by sources whose current is read,
    so each core device sees its bias of that point of the cycle."""
    lines = [f"* core noise at {NOISE_PHASES} bias points", f".include \"{header}\"", f".include \"{netlist}\"",
             ".option sparse", "vfp outp 0 dc 0 ac 1", "vfn outn 0 0", "vfc vcore 0 0", "hsense sense 0 vfp 1",
             "x1 outp outn vcore 0 vco_core", ".control", "set num_threads=1"]
    sweeps = []
    for index in range(NOISE_PHASES):
        lines += [f"alter vfp dc = {bias['tankp'][index]:.5f}", f"alter vfn dc = {bias['tankn'][index]:.5f}",
                  f"alter vfc dc = {bias['x1.vcore'][index]:.5f}"]
        low = (f"o{index}", OFFSET_HZ, FLICKER_RATIO * OFFSET_HZ, 2)
        high = (f"h{index}", frequency, HARMONICS * frequency, HARMONICS)
        for plot, sweep in enumerate((low, high), start=2 * index):
            lines += _noise_sweep(plot, *sweep)
        sweeps += [low, high]
    lines += [".endc", ".end"]
    deck_path = work / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    oscillator.run_ngspice(deck_path, work / f"{name}.log")

    # columns per bias point: offset, decade up, then f0 to HARMONICS f0
    values = np.array(_swept_values(work / f"{name}.log", sweeps)).reshape(NOISE_PHASES, HARMONICS + 2)
    return np.vstack([values[:, 0], values[:, 2:].T, values[:, 1]])


def coil_noise(work, header, frequency, name="coil_noise"):
    """Noise current density (A^2/Hz) of the coil into tankp at each harmonic of frequency, the
    other side and the centre tap held.

    The row for the offset is zero. Held there, the winding gives its short-circuit current, which
    in the circuit flows round the winding itself, and its series voltage (under 0.2 nV/rtHz) is
    far below the regulator's noise on ct."""
    lines = ["* coil noise into one held side", f".include \"{header}\"", ".option sparse",
             "vfp outp 0 dc 0 ac 1", "vfn outn 0 0", "vct ct 0 0", "hsense sense 0 vfp 1",
             f"xcoil outp outn ct 0 coil q={COIL_Q:g}", ".control", "set num_threads=1"]
    sweep = ("h", frequency, HARMONICS * frequency, HARMONICS)
    lines += _noise_sweep(0, *sweep) + [".endc", ".end"]
    deck_path = Path(work) / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    oscillator.run_ngspice(deck_path, Path(work) / f"{name}.log")
    return np.array([0.0] + _swept_values(Path(work) / f"{name}.log", [sweep]))


def _noise_deck(work, header, netlist, code, vtune, nodes, name, probes=None):
    deck, _ = oscillator._deck(header, netlist, ROOT, code, vtune, (1e-9, 1e-9), None, 0.0, [], "", True, probes)
    body = deck.split(".ic ")[0].replace("ven en 0 {vdd}", "ven en 0 dc {vdd} ac 1")
    low, high = OFFSET_HZ * 0.995, OFFSET_HZ * 1.005
    body += ".option sparse\n.control\nset num_threads=1\nop\nlet dc = v(vref)\necho value vref $&dc\n"
    for index, node in enumerate(nodes):
        body += f"noise v({node}) ven lin 2 {low:.6g} {high:.6g} 1\n"
        body += f"let total{index} = onoise_total\necho value total{index} $&total{index}\n"
    body += ".endc\n.end\n"
    deck_path = work / f"{name}.sp"
    deck_path.write_text(body)
    log_path = work / f"{name}.log"
    oscillator.run_ngspice(deck_path, log_path)
    values = _noise_values(log_path, ["vref"] + [f"total{index}" for index in range(len(nodes))])
    root = math.sqrt(high - low)
    return values["vref"], [values[f"total{index}"] / root for index in range(len(nodes))]


def slow_noise(work, header, netlist, code, vtune, name="slow_noise"):
    """Noise densities at the offset (V/rtHz) of vref, of the regulator's own devices at ct, and of the
    varactor's bias, from .noise of the bench at its DC point.

    The regulator's own part comes from a second deck whose regulator input is a quiet source at the
    same vref, so the bias cell's noise is left out."""
    vref, (reference, bias) = _noise_deck(work, header, netlist, code, vtune, ("vref", "x1.x3.vbias"), name)
    quiet = {"vref": f"* quiet reference for the regulator's own noise\nvquiet vref 0 {vref:.6f}"}
    _, (regulator,) = _noise_deck(work, header, netlist, code, vtune, ("x1.ct",), name + "_quiet", quiet)
    return {"vref": reference, "regulator": regulator, "varactor_bias": bias}


def _pwl(levels, edges, base=""):
    points = [f"0 {{{base}{levels[0]:+.4f}}}" if base else f"0 {levels[0]:.4f}"]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        for moment, level in ((edge, before), (edge + 0.2e-9, after)):
            points.append(f"{moment:.6e} {{{base}{level:+.4f}}}" if base else f"{moment:.6e} {level:.4f}")
    return "pwl(" + " ".join(points) + ")"


SHIFT_SOURCES = ("varactor_bias", "vref", "supply")
SHIFT_NETS = {"varactor_bias": "x1.x3.vbias", "vref": "vref", "supply": "vdd_osc"}

# Levels of each source in each segment of the sensitivity run, in units of SHIFT_V, and the
# boundary at which each source goes back alone, which gives its sensitivity. The varactor's bias
# moves up and back before vref does, because vref's move drags the bias through its divider to ct
# for far longer than a segment.
SHIFT_PLAN = {"varactor_bias": (1, 0, 0, 0, 0), "vref": (0, 0, 1, 1, 0), "supply": (0, 0, 1, 0, 0)}
SHIFT_READINGS = {"varactor_bias": 1, "supply": 3, "vref": 4}


def segment_plan(settle_ns=10.0, length_ns=SEGMENT_NS, bias_ns=None):
    """Start times (s) of the sensitivity run's segments, the run's stop, and the level of each
    source in each segment. bias_ns, when given, holds the lengths of the segments after the
    varactor bias's move up and after its return in place of length_ns.

    Each source moves by SHIFT_V from a level that has settled, so the regulator stays near its own
    operating point, and goes back alone at its boundary in SHIFT_READINGS.
    """
    count = len(SHIFT_PLAN["vref"])
    lengths = [length_ns] * count
    if bias_ns is not None:
        up = list(SHIFT_PLAN["varactor_bias"]).index(1)
        lengths[up], lengths[SHIFT_READINGS["varactor_bias"]] = bias_ns
    edges = settle_ns + np.cumsum([0.0] + lengths)
    starts = [float(edge) * 1e-9 for edge in edges[:-1]]
    levels = {source: [SHIFT_V * level for level in SHIFT_PLAN[source]] for source in SHIFT_SOURCES}
    return starts, float(edges[-1]) * 1e-9, levels


def chain_sensitivities(steps, levels):
    """Sensitivity (Hz/V) of f to each source from the steps of the sensitivity run.

    steps: the frequency step (Hz) at each boundary after the first segment. levels: {source: its
    net's level (V) at the end of each segment}. Each source's sensitivity is the step at its
    boundary in SHIFT_READINGS over its own move there.
    """
    count = len(SHIFT_PLAN["vref"])
    if len(steps) != count - 1 or not all(len(levels[source]) == count for source in SHIFT_SOURCES):
        raise MeasureError("the sensitivity run needs a step at each boundary and each level in each segment")
    found = {}
    for source, boundary in SHIFT_READINGS.items():
        moved = levels[source][boundary] - levels[source][boundary - 1]
        if abs(moved) < 0.25 * SHIFT_V:
            raise MeasureError(f"{SHIFT_NETS[source]} moved only {moved * 1e3:.1f} mV in the sensitivity run")
        found[source] = steps[boundary - 1] / moved
    return found


def sensitivity_run(work, header, netlist, code, vtune, state, center, settle_ns=10.0, name="shift",
                    length_ns=SEGMENT_NS, bias_ns=None):
    """Frequency sensitivity (Hz/V) to vref, vdd_osc and the varactor's bias from one run, which
    moves each by SHIFT_V as segment_plan gives, each segment length_ns long. Returns the
    sensitivities, freq_hz (the last segment's settled value), tau_s, the longest fitted time
    constant, taus_s, each segment's, and regulator_tau_s, as regulator_tau reads it.

    Each segment's frequency is the value it settles to, from an exponential fit checked by
    settled_value. The two sides of each boundary are read at that instant, so a slow drift common
    to both cancels. Each source's level is its net's mean over a segment's last WINDOW_NS.
    """
    starts, stop, levels = segment_plan(settle_ns, length_ns, bias_ns)
    vref = [0] + levels["vref"]
    supply = [0] + levels["supply"]

    # Move the varactor bias by charge, because its filter holds it for far longer than a segment.
    # The moved value is read from the run, so the capacitance here only sizes the charge.
    capacitance = 4.5e-12
    pulses = ["0 0"]
    bias = [0] + levels["varactor_bias"]
    for start, before, after in zip(starts, bias[:-1], bias[1:]):
        if after == before:
            continue
        current = (after - before) * capacitance / 1e-9
        pulses += [f"{start:.6e} 0", f"{start + 0.1e-9:.6e} {current:.6e}", f"{start + 0.9e-9:.6e} {current:.6e}",
                   f"{start + 1.0e-9:.6e} 0"]
    probes = {
        "vref": "* sources moved up and back\nvshift vref vref_bias " + _pwl(vref, starts),
        "extra": "ivbias 0 x1.x3.vbias pwl(" + " ".join(pulses) + ")",
        "supply": _pwl(supply, starts, base="vdd_osc"),
        "step": SHIFT_STEP,
    }
    saves = ["v(tankp)", "v(tankn)", "v(vref)", "v(vdd_osc)", "v(x1.x3.vbias)", "v(x1.ct)"]
    table = _transient(work, header, netlist, code, vtune, state, center, stop * 1e9, name, saves, probes)
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    times, frequencies = period_samples(oscillator.rising_crossings(t, differential))

    # judge each move against the settled level before it, and read both sides of each boundary there
    ends = starts[1:] + [stop]
    reference = oscillator.frequency(t, differential, starts[0] - WINDOW_NS * 1e-9, starts[0])
    steps, taus, last = [], [], None
    for index, (start, end) in enumerate(zip(starts, ends)):
        fit_start = start + FIT_SKIP_NS * 1e-9
        try:
            if last is not None:
                value, tau = settled_value(times, frequencies, fit_start, end, reference, at=start)
                steps.append(value - last)
            reference, tau = settled_value(times, frequencies, fit_start, end, reference)
        except MeasureError as error:
            raise MeasureError(f"segment {index} of the sensitivity run: {error}") from None
        last = reference
        taus.append(tau)

    found_levels = {source: [oscillator.mean(t, table[f"v({SHIFT_NETS[source]})"], end - WINDOW_NS * 1e-9, end)
                             for end in ends]
                    for source in SHIFT_SOURCES}
    found = chain_sensitivities(steps, found_levels)
    found["freq_hz"] = last
    found["tau_s"] = max(taus)
    found["taus_s"] = taus
    found["regulator_tau_s"] = regulator_tau(taus)
    return found


def regulator_tau(taus):
    """The regulator's time constant (s), the median of the fitted ones from vref's first move on.

    Where the regulator settles before the fit starts (tt and fast), a segment's fit can follow a
    slow drift with a time constant of up to 64 ns, so the longest would overstate the settling.
    """
    after = np.asarray(taus[list(SHIFT_PLAN["vref"]).index(1):], dtype=float)
    if len(taus) != len(SHIFT_PLAN["vref"]) or not np.all(np.isfinite(after)) or np.any(after <= 0):
        raise MeasureError("the regulator's time constant needs a positive one for each segment")
    return float(np.median(after))


def segment_length(tau, taus=SEGMENT_TAUS):
    """Segment length in whole ns of at least taus regulator time constants tau (s), within
    SHORTEST_SEGMENT_NS and SEGMENT_NS."""
    if not (math.isfinite(tau) and tau > 0):
        raise MeasureError("a segment length needs a positive time constant")
    # Whole ns keep the run's stop exact in the deck, which prints it to four decimals.
    return float(min(max(math.ceil(taus * tau * 1e9 - 1e-6), SHORTEST_SEGMENT_NS), SEGMENT_NS))


def setting_run(work, header, netlist, code, vtune, state, center, tag):
    """Short run at one setting; returns its frequency, regulator state and tank common mode."""
    run = oscillator.run_vco(work, header, netlist, code, [vtune], ROOT, first_ns=8.0, settle_ns=1.0,
                             measure_ns=2.0, initial=state, kick_center=center, tag=tag)
    return run["freq_hz"][0], run["state"], run["ct_v"]


def find_setting(work, header, netlist, target, vtunes, seed, slope=150e6, tries=5, tried=None):
    """Bank code and tuning voltage that put the oscillator near target, from a few short runs at
    mid-rail and one at the chosen voltage. Returns (code, vtune, state, centre, frequency there).

    tried: {code: (frequency, state, centre)} of mid-rail runs made before, which is read and added
    to, so that a later target reuses the runs of an earlier one."""
    middle = vtunes[1]
    tried = {} if tried is None else tried
    code = 16
    state, center = seed["state"], seed["ct_v"]
    for _ in range(tries):
        if code not in tried:
            tried[code] = setting_run(work, header, netlist, code, middle, state, center, f"find_c{code:02d}")
        frequency, state, center = tried[code]
        step = 25e6
        if len(tried) > 1:
            codes = sorted(tried)
            step = abs(tried[codes[0]][0] - tried[codes[-1]][0]) / max(codes[-1] - codes[0], 1)
        guess = int(round(code + (frequency - target) / step))
        guess = min(max(guess, 0), 31)
        if guess == code:
            break
        code = guess
    if code not in tried:
        raise MeasureError(f"no run settled the code for {target / 1e9:.2f} GHz")
    frequency, state, center = tried[code]
    vtune = middle + (target - frequency) / slope
    vtune = min(max(vtune, vtunes[0]), vtunes[-1])

    # measure the chosen setting, whose frequency spaces the kicks
    frequency, state, center = setting_run(work, header, netlist, code, vtune, state, center, f"found_c{code:02d}")
    return code, vtune, state, center, frequency


def phase_noise(work, header, netlist, code, vtune, state=None, center=None, temperature=None, frequency=None,
                length_ns=SEGMENT_NS, kicks=KICKS, bias_ns=None):
    """Phase noise estimate at OFFSET_HZ of the oscillator at one bank code and tuning voltage.

    work: folder for decks and logs. header, netlist: the model header and the cells netlist. state,
    center: regulator state and tank common mode to start from (as run_vco returns them), found by a
    settling run when left out. frequency: the setting's frequency, measured by a short run when
    left out. length_ns: the sensitivity run's segment length. kicks: the kick run's count. bias_ns:
    the lengths of the sensitivity run's segments after the varactor bias's move up and its return,
    length_ns when left out. A sensitivity run shortened either way is run again with SEGMENT_NS
    throughout when its fit fails. The sensitivity run starts from the kick run's end. Returns a dict
    with pn_dbc (all groups), freq_hz, amp_v, tank_dbc (the coil's own limit at the swing),
    noise_factor, the phase density in rad^2/Hz of each group
    in GROUPS (keys density_NAME), density_tank (coil and core) with its 1/f^3 part flicker_core and
    its corner corner_hz, each group's dBc/Hz (keys NAME_dbc), sensitivity_NAME in Hz/V and
    noise_NAME in V/rtHz of each slow source, pn_short_dbc and core_short_dbc, the total and the core with the
    coil and the core summed to SHORT_HARMONICS f0 only, and cpu_tank_s and cpu_slow_s, the CPU
    seconds of the tank's and the slow sources' runs, regulator_tau_s, segment_taus_s (each
    segment's fitted time constant), and segment_ns and bias_segment_ns, the lengths the
    sensitivity run took. The runs go one after another.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if temperature is None:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    if state is None:
        seed = oscillator.settle_vco(work, header, netlist, code=code, vtune=vtune, root=ROOT, span_ns=60.0)
        state, center = seed["state"], seed["ct_v"]
    tag = f"c{code:02d}_{int(round(vtune * 1000)):04d}"
    if frequency is None:
        frequency, state, center = setting_run(work, header, netlist, code, vtune, state, center, f"setting_{tag}")

    # sensitivity and noise of the tank
    begin = children_cpu()
    kicked = kick_run(work, header, netlist, code, vtune, state, center, frequency, name=f"kick_{tag}", count=kicks)
    frequency = kicked["freq_hz"]
    isf = periodic_interp(kicked["phases"], kicked["isf"], np.arange(NOISE_PHASES) / NOISE_PHASES)
    readings = core_noise(work, header, netlist, kicked["bias"], frequency, name=f"core_noise_{tag}")
    coil = coil_noise(work, header, frequency, name=f"coil_noise_{tag}")

    # sensitivity and noise of the slow sources
    middle = children_cpu()
    state, center = kicked["state"], kicked["ct_v"]
    try:
        moved = sensitivity_run(work, header, netlist, code, vtune, state, center, name=f"shift_{tag}",
                                length_ns=length_ns, bias_ns=bias_ns)
    except oscillator.MeasureError as error:
        if length_ns >= SEGMENT_NS and bias_ns is None:
            raise
        # rerun at the full length
        print(f"sensitivity run with {length_ns:.0f} ns segments ({'shorter ones' if bias_ns else 'the same'} "
              f"around the bias's move) failed ({error}); rerun with {SEGMENT_NS:.0f} ns", flush=True)
        length_ns, bias_ns = SEGMENT_NS, None
        moved = sensitivity_run(work, header, netlist, code, vtune, state, center, name=f"shift_{tag}",
                                length_ns=length_ns)
    noise = slow_noise(work, header, netlist, code, vtune, name=f"slow_noise_{tag}")

    result = combine_readings(isf, readings[:-1], readings[-1], coil, frequency, kicked["amp_v"], temperature, moved,
                              noise)
    result.update({"cpu_tank_s": middle - begin, "cpu_slow_s": children_cpu() - middle,
                   "regulator_tau_s": moved["regulator_tau_s"], "segment_ns": length_ns, "bias_segment_ns": bias_ns,
                   "segment_taus_s": moved["taus_s"]})
    return result


def worst_setting(results):
    """The result with the highest pn_dbc."""
    if not results:
        raise MeasureError("no setting was measured")
    return max(results, key=lambda item: item["pn_dbc"])


def prepare(work):
    init = work / ".spiceinit"
    if not init.exists():
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        init.write_text(kit.read_text() + "\nset num_threads=1\n")


def band_name(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "ghz"


def measure_target(work, header, netlist, target, vtunes, seed, tried=None, length_ns=SEGMENT_NS):
    """Setting and phase noise at one target frequency, with its runs in a subfolder of work.
    tried: as find_setting takes it. length_ns: the sensitivity run's segment length."""
    begin = time.time()
    folder = work / band_name(target)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    search = children_cpu()
    code, vtune, state, center, frequency = find_setting(folder, header, netlist, target, vtunes, seed, tried=tried)
    print(f"{target / 1e9:.1f} GHz: code {code}, vtune {vtune:.3f} V, {frequency / 1e9:.4f} GHz, "
          f"{children_cpu() - search:.0f} s of CPU", flush=True)
    result = phase_noise(folder, header, netlist, code, vtune, state, center, frequency=frequency, length_ns=length_ns,
                         kicks=BENCH_KICKS, bias_ns=BIAS_SEGMENTS_NS if length_ns >= SEGMENT_NS else None)
    shares = " ".join(f"{source} {result[source + '_dbc']:.1f}" for source in GROUPS)
    print(f"{target / 1e9:.1f} GHz: runs at {result['freq_hz'] / 1e9:.4f} GHz, swing {result['amp_v']:.3f} V, "
          f"L(1 MHz) {result['pn_dbc']:.1f} dBc/Hz ({shares}), to {SHORT_HARMONICS} f0 only "
          f"{result['pn_short_dbc']:.1f}, tank limit {result['tank_dbc']:.1f}, "
          f"noise factor {result['noise_factor']:.2f}, {time.time() - begin:.0f} s", flush=True)
    around = result["bias_segment_ns"] or (result["segment_ns"],) * 2
    taus = ", ".join(f"{tau * 1e9:.1f}" for tau in result["segment_taus_s"])
    print(f"{target / 1e9:.1f} GHz: slow sources settled with tau {taus} ns ({result['regulator_tau_s'] * 1e9:.1f} ns "
          f"after vref's move) in {result['segment_ns']:.0f} ns segments, {around[0]:.0f} and {around[1]:.0f} ns after the bias's move up and back",
          flush=True)
    print(f"{target / 1e9:.1f} GHz: CPU {result['cpu_tank_s']:.0f} s for the kicks and the tank's noise, "
          f"{result['cpu_slow_s']:.0f} s for the slow sources", flush=True)
    result["target"] = target
    return result


def main():
    header, netlist, work = _environment()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work.mkdir(parents=True, exist_ok=True)
    prepare(work)
    vtunes = [0.3, vdd / 2, vdd - 0.3]
    print(f"pn bench at {corner}: estimate from charge kicks and .noise, not a periodic noise analysis")

    begin = time.time()
    seed = oscillator.settle_vco(work, header, netlist, code=16, vtune=vtunes[1], root=ROOT, span_ns=60.0)
    print(f"start-up run done in {time.time() - begin:.0f} s")

    # measure each target in a folder of its own, the code search starting from the start-up run
    tried = {16: (seed["freq_hz"][0], seed["state"], seed["ct_v"])}
    results = [measure_target(work, header, netlist, TARGETS_HZ[0], vtunes, seed, tried)]

    # size the later sensitivity runs from the regulator's settling at the first setting
    length = segment_length(results[0]["regulator_tau_s"])
    results += [measure_target(work, header, netlist, target, vtunes, seed, tried, length) for target in TARGETS_HZ[1:]]

    # keep each group's density for the plot
    columns = ["freq_hz", "amp_v", "corner_hz", "flicker_core"] + [f"density_{source}" for source in GROUPS]
    rows = ["target_ghz," + ",".join(columns)]
    for result in results:
        rows.append(f"{result['target'] / 1e9:.1f}," + ",".join(f"{result[column]:.6e}" for column in columns))
    (work / "pn_sources.csv").write_text("\n".join(rows) + "\n")

    worst = worst_setting(results)
    print(f"worse of the two at {worst['target'] / 1e9:.1f} GHz; every figure is an estimate")
    print(f"pn_1mhz_dbc = {worst['pn_dbc']:.2f}")
    print(f"pn_1mhz_to_{SHORT_HARMONICS}f0_dbc = {worst['pn_short_dbc']:.2f}")
    print(f"pn_core_to_{SHORT_HARMONICS}f0_dbc = {worst['core_short_dbc']:.2f}")
    for source in GROUPS:
        print(f"pn_{source}_dbc = {worst[source + '_dbc']:.2f}")
    print(f"pn_tank_dbc = {worst['tank_dbc']:.2f}")
    print(f"core_noise_factor = {worst['noise_factor']:.2f}")
    print(f"pn_core_corner_khz = {worst['corner_hz'] / 1e3:.1f}")
    for result in results:
        band = band_name(result["target"])[:-3]
        print(f"pn_{band}ghz_dbc = {result['pn_dbc']:.2f}")
        print(f"pn_{band}ghz_to_{SHORT_HARMONICS}f0_dbc = {result['pn_short_dbc']:.2f}")
        for source in GROUPS:
            print(f"pn_{source}_{band}ghz_dbc = {result[source + '_dbc']:.2f}")
        print(f"pn_tank_{band}ghz_dbc = {result['tank_dbc']:.2f}")
        print(f"core_noise_factor_{band}ghz = {result['noise_factor']:.2f}")
        for source in SLOW_GROUPS:
            print(f"sens_{source}_{band}ghz_mhz_per_v = {result['sensitivity_' + source] / 1e6:.1f}")
            print(f"noise_{source}_{band}ghz_nv = {result['noise_' + source] * 1e9:.2f}")


def children_cpu():
    """User and system CPU of every child process that has been waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    """User and system CPU of this process and of every child that has been waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu()


if __name__ == "__main__":
    try:
        main()
    except (oscillator.MeasureError, KeyError, OSError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)

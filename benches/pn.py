# Oscillator phase noise estimate

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import oscillator

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

OFFSET_HZ = 1e6
TARGETS_HZ = (4.0e9, 4.2e9)

# kicks for the impulse sensitivity function
KICKS = 20
KICK_SPACING = 10
KICK_CHARGE = 30e-15
KICK_WIDTH = 4e-12
# crossings skipped after each kick while the amplitude recovers
RECOVERY = 5

# bias points of the cycle for .noise, and the harmonics of f0 that are weighted
NOISE_PHASES = 16
HARMONICS = 2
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
    """Amplitude of one harmonic of samples spread evenly over a period: the mean for harmonic 0,
    otherwise the peak of its cosine."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or harmonic < 0 or len(values) <= 2 * harmonic or not np.all(np.isfinite(values)):
        raise MeasureError(f"harmonic {harmonic} needs more than {2 * harmonic} finite samples over the period")
    if harmonic == 0:
        return abs(float(np.mean(values)))
    turns = np.arange(len(values)) / len(values)
    return 2.0 * abs(complex(np.mean(values * np.exp(-2j * math.pi * harmonic * turns))))


def harmonic_phase_density(isf, densities, frequency, offset=OFFSET_HZ):
    """Phase density in rad^2/Hz at offset from one noisy node, one part for each harmonic.

    isf: timing shift per charge (s/C) at each bias point, evenly spread over a period. densities:
    one row for each harmonic n from 0, the single-sided noise current density (A^2/Hz) injected
    at each bias point, read at the offset for n = 0 and at n f0 otherwise.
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
        parts.append(scale * amplitude ** 2 * (1.0 if harmonic == 0 else 0.5))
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
    check_coverage(phases)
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


def kick_run(work, header, netlist, code, vtune, state, center, frequency, settle_ns=15.0, name="kick"):
    """Charge kicks into tankp spaced for frequency; returns what read_kicks returns."""
    kicks = kick_times(frequency, settle_ns * 1e-9)
    stop_ns = (kicks[-1] + (KICK_SPACING + 1) / frequency) * 1e9
    saves = ["v(tankp)", "v(tankn)", "v(x1.vcore)", "v(x1.ct)"]
    table = _transient(work, header, netlist, code, vtune, state, center, stop_ns, name, saves,
                       {"extra": kick_source(kicks), "step": "2p"})
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    nets = ("tankp", "tankn", "x1.vcore")
    return read_kicks(t, differential, kicks, {net: table[f"v({net})"] for net in nets})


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


def _noise_lines(index, frequencies):
    """Noise commands that echo the density (A^2/Hz) at each of frequencies as value NAME_K."""
    lines = []
    for number, frequency in enumerate(frequencies):
        # Each noise command makes a spectrum plot and an integrated one, so the spectra are odd.
        plot = len(frequencies) * index + number
        lines += [f"noise v(sense) vfp lin 2 {frequency:.9g} {2 * frequency:.9g}", f"setplot noise{2 * plot + 1}",
                  f"let d{index}_{number} = onoise_spectrum[0]^2", f"echo value d{index}_{number} $&d{index}_{number}"]
    return lines


def noise_frequencies(frequency):
    return [OFFSET_HZ] + [harmonic * frequency for harmonic in range(1, HARMONICS + 1)]


def _core_frequencies(frequency):
    return noise_frequencies(frequency) + [FLICKER_RATIO * OFFSET_HZ]


def core_noise(work, header, netlist, bias, frequency, name="core_noise"):
    """Noise current density into tankp (A^2/Hz) at each bias point, one row for the offset, one for
    each harmonic of frequency and a last one at FLICKER_RATIO times the offset.

    The tank nodes and vcore are held at their values of that instant by sources whose current is read,
    so each core device sees its bias of that point of the cycle."""
    frequencies = _core_frequencies(frequency)
    lines = [f"* core noise at {NOISE_PHASES} bias points", f".include {header}", f".include {netlist}",
             ".option sparse", "vfp outp 0 dc 0 ac 1", "vfn outn 0 0", "vfc vcore 0 0", "hsense sense 0 vfp 1",
             "x1 outp outn vcore 0 vco_core", ".control", "set num_threads=1"]
    for index in range(NOISE_PHASES):
        lines += [f"alter vfp dc = {bias['tankp'][index]:.5f}", f"alter vfn dc = {bias['tankn'][index]:.5f}",
                  f"alter vfc dc = {bias['x1.vcore'][index]:.5f}"]
        lines += _noise_lines(index, frequencies)
    lines += [".endc", ".end"]
    deck_path = work / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    oscillator.run_ngspice(deck_path, work / f"{name}.log")
    names = [f"d{index}_{number}" for index in range(NOISE_PHASES) for number in range(len(frequencies))]
    values = _noise_values(work / f"{name}.log", names)
    return np.array([[values[f"d{index}_{number}"] for index in range(NOISE_PHASES)]
                     for number in range(len(frequencies))])


def coil_noise(work, header, frequency, name="coil_noise"):
    """Noise current density (A^2/Hz) of the coil into tankp at each harmonic of frequency, the
    other side and the centre tap held.

    The row for the offset is zero. Held there, the winding gives its short-circuit current, which
    in the circuit flows round the winding itself, and its series voltage (under 0.2 nV/rtHz) is
    far below the regulator's noise on ct."""
    frequencies = noise_frequencies(frequency)[1:]
    lines = ["* coil noise into one held side", f".include {header}", ".option sparse",
             "vfp outp 0 dc 0 ac 1", "vfn outn 0 0", "vct ct 0 0", "hsense sense 0 vfp 1",
             f"xcoil outp outn ct 0 coil q={COIL_Q:g}", ".control", "set num_threads=1"]
    lines += _noise_lines(0, frequencies) + [".endc", ".end"]
    deck_path = Path(work) / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    oscillator.run_ngspice(deck_path, Path(work) / f"{name}.log")
    values = _noise_values(Path(work) / f"{name}.log", [f"d0_{number}" for number in range(len(frequencies))])
    return np.array([0.0] + [values[f"d0_{number}"] for number in range(len(frequencies))])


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


def segment_plan(source, settle_ns=10.0, length_ns=SEGMENT_NS):
    """Start times (s) of the up and back segments of one source's run, the run's stop, and the
    level of each source in each segment.

    The source moves up by SHIFT_V and back, so each move is one small step from a level that has
    settled, and the regulator stays near its own operating point. The others stay put.
    """
    if source not in SHIFT_SOURCES:
        raise MeasureError(f"no sensitivity run for {source}")
    starts = [settle_ns * 1e-9, (settle_ns + length_ns) * 1e-9]
    levels = {name: [SHIFT_V if name == source else 0.0, 0.0] for name in SHIFT_SOURCES}
    return starts, (settle_ns + 2 * length_ns) * 1e-9, levels


def shift_run(work, header, netlist, code, vtune, state, center, source, settle_ns=10.0, name="shift"):
    """One source moved up by SHIFT_V and back. Returns its sensitivity (Hz/V), freq_hz (the back
    segment's settled value) and tau_s (the longer fitted time constant).

    Each segment's frequency is the value it settles to, from an exponential fit checked by
    settled_value, read at the instant between the segments, so a slow drift common to both
    cancels. The source's level is its mean over each segment's last WINDOW_NS.
    """
    starts, stop, levels = segment_plan(source, settle_ns)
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
        "vref": f"* {source} moved up and back\nvshift vref vref_bias " + _pwl(vref, starts),
        "extra": "ivbias 0 x1.x3.vbias pwl(" + " ".join(pulses) + ")",
        "supply": _pwl(supply, starts, base="vdd_osc"),
    }
    saves = ["v(tankp)", "v(tankn)", "v(vref)", "v(vdd_osc)", "v(x1.x3.vbias)", "v(x1.ct)"]
    table = _transient(work, header, netlist, code, vtune, state, center, stop * 1e9, name, saves, probes)
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    times, frequencies = period_samples(oscillator.rising_crossings(t, differential))

    # judge the move against the level before it, and the return against the moved level
    ends = [starts[1], stop]
    reference = oscillator.frequency(t, differential, starts[0] - WINDOW_NS * 1e-9, starts[0])
    settled, taus = [], []
    for index, (start, end) in enumerate(zip(starts, ends)):
        try:
            final, tau = settled_value(times, frequencies, start + FIT_SKIP_NS * 1e-9, end, reference, at=starts[1])
            reference, _ = settled_value(times, frequencies, start + FIT_SKIP_NS * 1e-9, end, reference)
        except MeasureError as error:
            raise MeasureError(f"segment {index} of the {source} run: {error}") from None
        settled.append(final)
        taus.append(tau)

    net = {"varactor_bias": "x1.x3.vbias", "vref": "vref", "supply": "vdd_osc"}[source]
    up, back = (oscillator.mean(t, table[f"v({net})"], end - WINDOW_NS * 1e-9, end) for end in ends)
    moved = up - back
    if abs(moved) < 0.25 * SHIFT_V:
        raise MeasureError(f"{net} moved only {moved * 1e3:.1f} mV in the sensitivity run")
    return {"sensitivity": (settled[0] - settled[1]) / moved, "freq_hz": settled[1], "tau_s": max(taus)}


def sensitivity_run(work, header, netlist, code, vtune, state, center, settle_ns=10.0, name="shift"):
    """Frequency sensitivity (Hz/V) to vref, vdd_osc and the varactor's bias, from one run a source,
    all at once. Returns the sensitivities, freq_hz (the supply's run) and tau_s, the longest
    fitted time constant."""
    with ThreadPoolExecutor(max_workers=len(SHIFT_SOURCES)) as pool:
        jobs = {source: pool.submit(shift_run, work, header, netlist, code, vtune, state, center, source,
                                    settle_ns, f"{name}_{source}")
                for source in SHIFT_SOURCES}
        runs = {source: job.result() for source, job in jobs.items()}
    found = {source: runs[source]["sensitivity"] for source in SHIFT_SOURCES}
    found["freq_hz"] = runs["supply"]["freq_hz"]
    found["tau_s"] = max(run["tau_s"] for run in runs.values())
    return found


def setting_run(work, header, netlist, code, vtune, state, center, tag):
    """Short run at one setting; returns its frequency, regulator state and tank common mode."""
    run = oscillator.run_vco(work, header, netlist, code, [vtune], ROOT, first_ns=8.0, settle_ns=1.0,
                             measure_ns=2.0, initial=state, kick_center=center, tag=tag)
    return run["freq_hz"][0], run["state"], run["ct_v"]


def find_setting(work, header, netlist, target, vtunes, seed, slope=150e6, tries=5):
    """Bank code and tuning voltage that put the oscillator near target, from a few short runs at
    mid-rail and one at the chosen voltage. Returns (code, vtune, state, centre, frequency there)."""
    middle = vtunes[1]
    code = 16
    state, center = seed["state"], seed["ct_v"]
    step = 25e6
    tried = {}
    for _ in range(tries):
        frequency, state, center = setting_run(work, header, netlist, code, middle, state, center, f"find_c{code:02d}")
        tried[code] = (frequency, state, center)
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


def _slow_sources(work, header, netlist, code, vtune, state, center, tag):
    moved = sensitivity_run(work, header, netlist, code, vtune, state, center, name=f"shift_{tag}")
    return moved, slow_noise(work, header, netlist, code, vtune, name=f"slow_noise_{tag}")


def phase_noise(work, header, netlist, code, vtune, state=None, center=None, temperature=None, frequency=None):
    """Phase noise estimate at OFFSET_HZ of the oscillator at one bank code and tuning voltage.

    work: folder for decks and logs. header, netlist: the model header and the cells netlist. state,
    center: regulator state and tank common mode to start from (as run_vco returns them), found by a
    settling run when left out. frequency: the setting's frequency, measured by a short run when
    left out. Returns a dict with pn_dbc (all groups), freq_hz, amp_v, tank_dbc (the coil's own
    limit at the swing), noise_factor, the phase density in rad^2/Hz of each group in GROUPS (keys
    density_NAME), density_tank (coil and core), flicker_core (its 1/f^3 part) and corner_hz (where
    that part meets the rest of density_tank), each group's dBc/Hz (keys NAME_dbc), and
    sensitivity_NAME in Hz/V and noise_NAME in V/rtHz of each slow source.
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

    # Run the slow sources beside the kicks, because neither needs the other's result.
    with ThreadPoolExecutor(max_workers=1) as pool:
        slow_job = pool.submit(_slow_sources, work, header, netlist, code, vtune, state, center, tag)
        kicked = kick_run(work, header, netlist, code, vtune, state, center, frequency, name=f"kick_{tag}")
        frequency = kicked["freq_hz"]
        points = np.arange(NOISE_PHASES) / NOISE_PHASES
        isf = periodic_interp(kicked["phases"], kicked["isf"], points)
        readings = core_noise(work, header, netlist, kicked["bias"], frequency, name=f"core_noise_{tag}")
        devices, decade_up = readings[:-1], readings[-1]
        coil = coil_noise(work, header, frequency, name=f"coil_noise_{tag}")
        moved, noise = slow_job.result()

    # count both sides of the tank alike
    device_parts = 2 * harmonic_phase_density(isf, devices, frequency)
    coil_parts = 2 * harmonic_phase_density(isf, np.outer(coil, np.ones(NOISE_PHASES)), frequency)
    flicker = float(device_parts[0]) * flicker_share(isf, devices[0], decade_up)
    white = float(np.sum(device_parts) + np.sum(coil_parts)) - flicker
    result = {"freq_hz": frequency, "amp_v": kicked["amp_v"], "density_coil": float(np.sum(coil_parts)),
              "density_core": float(np.sum(device_parts)), "flicker_core": flicker,
              "corner_hz": flicker_corner(white, flicker),
              "tank_dbc": tank_limit(frequency, kicked["amp_v"], temperature)}
    result["density_tank"] = result["density_coil"] + result["density_core"]

    # The noise factor is (coil + devices) / coil of what reaches the phase from near f0, each
    # weighted by the sensitivity, not a ratio of raw densities.
    result["noise_factor"] = float((coil_parts[1] + device_parts[1]) / coil_parts[1])

    noise["supply"] = SUPPLY_NOISE
    sensitivity = dict(moved)
    sensitivity["regulator"] = moved["vref"]
    for source in SLOW_GROUPS:
        result[f"sensitivity_{source}"] = sensitivity[source]
        result[f"noise_{source}"] = noise[source]
        result[f"density_{source}"] = slow_source_density(sensitivity[source], noise[source])
    for source in GROUPS:
        result[f"{source}_dbc"] = to_dbc(result[f"density_{source}"])
    result["pn_dbc"] = to_dbc(sum(result[f"density_{source}"] for source in GROUPS))
    result["settle_tau_s"] = moved["tau_s"]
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


def measure_target(work, header, netlist, target, vtunes, seed):
    """Setting and phase noise at one target frequency, with its runs in a subfolder of work."""
    begin = time.time()
    folder = work / band_name(target)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    code, vtune, state, center, frequency = find_setting(folder, header, netlist, target, vtunes, seed)
    print(f"{target / 1e9:.1f} GHz: code {code}, vtune {vtune:.3f} V, {frequency / 1e9:.4f} GHz", flush=True)
    result = phase_noise(folder, header, netlist, code, vtune, state, center, frequency=frequency)
    shares = " ".join(f"{source} {result[source + '_dbc']:.1f}" for source in GROUPS)
    print(f"{target / 1e9:.1f} GHz: runs at {result['freq_hz'] / 1e9:.4f} GHz, swing {result['amp_v']:.3f} V, "
          f"L(1 MHz) {result['pn_dbc']:.1f} dBc/Hz ({shares}), tank limit {result['tank_dbc']:.1f}, "
          f"noise factor {result['noise_factor']:.2f}, slow sources settled with tau up to "
          f"{result['settle_tau_s'] * 1e9:.1f} ns, {time.time() - begin:.0f} s", flush=True)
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

    # measure both targets at once, each in a folder of its own
    with ThreadPoolExecutor(max_workers=len(TARGETS_HZ)) as pool:
        jobs = [pool.submit(measure_target, work, header, netlist, target, vtunes, seed) for target in TARGETS_HZ]
        results = [job.result() for job in jobs]

    # keep each group's density for the plot
    columns = ["freq_hz", "amp_v", "corner_hz", "flicker_core"] + [f"density_{source}" for source in GROUPS]
    rows = ["target_ghz," + ",".join(columns)]
    for result in results:
        rows.append(f"{result['target'] / 1e9:.1f}," + ",".join(f"{result[column]:.6e}" for column in columns))
    (work / "pn_sources.csv").write_text("\n".join(rows) + "\n")

    worst = worst_setting(results)
    print(f"worse of the two at {worst['target'] / 1e9:.1f} GHz; every figure is an estimate")
    print(f"pn_1mhz_dbc = {worst['pn_dbc']:.2f}")
    for source in GROUPS:
        print(f"pn_{source}_dbc = {worst[source + '_dbc']:.2f}")
    print(f"pn_tank_dbc = {worst['tank_dbc']:.2f}")
    print(f"core_noise_factor = {worst['noise_factor']:.2f}")
    print(f"pn_core_corner_khz = {worst['corner_hz'] / 1e3:.1f}")
    for result in results:
        band = band_name(result["target"])[:-3]
        print(f"pn_{band}ghz_dbc = {result['pn_dbc']:.2f}")
        print(f"pn_tank_{band}ghz_dbc = {result['tank_dbc']:.2f}")
        print(f"core_noise_factor_{band}ghz = {result['noise_factor']:.2f}")
        for source in SLOW_GROUPS:
            print(f"sens_{source}_{band}ghz_mhz_per_v = {result['sensitivity_' + source] / 1e6:.1f}")
            print(f"noise_{source}_{band}ghz_nv = {result['noise_' + source] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (oscillator.MeasureError, KeyError, OSError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr)
        sys.exit(1)

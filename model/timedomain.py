"""Event-level time-domain loop model."""

import bisect
import dataclasses
import math
from collections import deque
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

from model import mash

FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
PHASE_TOLERANCE_CYCLES = 1e-9
EDGE_MISS_CYCLES = 1e-3
SPAN_TOLERANCE_S = 1e-16
EDGE_SEARCH_STEPS = 200
CROSSINGS_PER_STEP = 8
RAIL_SEARCH_STEPS = 60
SETTLE_WINDOW_CYCLES = 64
HOLD_WINDOW_CYCLES = 128
EXTENSION_V = 10.0
SERIES_LIMIT = 1e-4
KINK_TOLERANCE_CYCLES = 1e-12


class PlantError(ValueError):
    pass


class Tuning:
    """Piecewise-linear tuning curve, extended along its end segments to EXTENSION_V beyond its ends."""

    def __init__(self, vtune, frequency):
        slopes = np.diff(frequency) / np.diff(vtune)
        low = vtune[0] - EXTENSION_V
        high = vtune[-1] + EXTENSION_V
        self.points = np.concatenate([[low], vtune, [high]])
        self.frequencies = np.concatenate([[frequency[0] - slopes[0] * EXTENSION_V], frequency,
                                           [frequency[-1] + slopes[-1] * EXTENSION_V]])
        self.slopes = np.diff(self.frequencies) / np.diff(self.points)
        self.intercepts = self.frequencies[:-1] - self.slopes * self.points[:-1]

        # number the straight runs, so that a breakpoint without a kink needs no care
        kinks = ~np.isclose(self.slopes[1:], self.slopes[:-1], rtol=1e-12, atol=0.0)
        self.runs = np.concatenate([[0], np.cumsum(kinks)]).tolist()
        self.breakpoints = self.points.tolist()
        self._run_array = np.array(self.runs)
        self.largest_kink = float(np.max(np.abs(np.diff(self.slopes)), initial=0.0))

    def frequency(self, vtune):
        return np.interp(vtune, self.points, self.frequencies)

    def piece(self, vtune):
        return bisect.bisect_left(self.breakpoints, vtune) - 1

    def run(self, vtune):
        return self.runs[bisect.bisect_left(self.breakpoints, vtune) - 1]

    def run_span(self, run):
        """The vtune span (bottom, top] of one straight run of the curve."""
        pieces = [index for index, number in enumerate(self.runs) if number == run]
        return self.breakpoints[pieces[0]], self.breakpoints[pieces[-1] + 1]

    def runs_at(self, vtunes):
        indices = np.searchsorted(self.points, vtunes, side="left") - 1
        return self._run_array[np.clip(indices, 0, len(self._run_array) - 1)]


@dataclass(frozen=True, eq=False)
class Plant:
    """One corner's measured loop.

    Currents are magnitudes except pump_offset, which is the signed constant current into the
    filter (positive raises vtune). c3 is the whole capacitance on vtune. Each curve maps a
    bank code to rising vtune points (V) and oscillator frequencies (Hz). hold_ohm is the hold
    switch. The pump cuts its offset current while held, so a held filter settles to vmid.
    vtune_low and vtune_high are the pump's rails: its output stops there and the pump then
    carries only what the filter draws, as its output devices leave saturation.
    """

    reference_hz: float
    pump_up: float
    pump_down: float
    pump_offset: float
    reset_s: float
    filter: dict
    vmid: float
    vtune_low: float
    vtune_high: float
    curves: dict
    divider_latency: int = 1
    hold_ohm: float = 250.0
    _tuning: dict = field(default=None, init=False, repr=False)

    def __post_init__(self):
        for name in ("reference_hz", "pump_up", "pump_down", "hold_ohm"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise PlantError(f"{name} must be positive, not {value!r}")
        if not math.isfinite(self.pump_offset) or abs(self.pump_offset) >= min(self.pump_up, self.pump_down):
            raise PlantError(f"pump_offset {self.pump_offset!r} must be finite and smaller than the pump current")
        if not math.isfinite(self.reset_s) or not 0 <= self.reset_s < 0.5 / self.reference_hz:
            raise PlantError(f"reset_s {self.reset_s!r} must lie between 0 and half a reference period")
        if not isinstance(self.divider_latency, int) or self.divider_latency < 0:
            raise PlantError(f"divider_latency must be a non-negative integer, not {self.divider_latency!r}")
        if not self.vtune_low < self.vmid < self.vtune_high:
            raise PlantError("vmid must lie inside the pump's output range vtune_low to vtune_high")

        # filter values
        if set(self.filter) != set(FILTER_KEYS):
            raise PlantError(f"filter must hold exactly {', '.join(FILTER_KEYS)}")
        for name in FILTER_KEYS:
            value = self.filter[name]
            if not math.isfinite(value) or value <= 0:
                raise PlantError(f"filter {name} must be positive, not {value!r}")
        object.__setattr__(self, "filter", {name: float(self.filter[name]) for name in FILTER_KEYS})

        # tuning curves
        if not self.curves:
            raise PlantError("the plant has no tuning curve")
        curves, tuning = {}, {}
        for code, curve in self.curves.items():
            if not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
                raise PlantError(f"bank code {code!r} must be an integer from 0 to 31")
            vtune, frequency = (np.array(values, dtype=float) for values in curve)
            if vtune.ndim != 1 or vtune.shape != frequency.shape or len(vtune) < 2:
                raise PlantError(f"code {code}: the curve needs at least two (vtune, frequency) points")
            if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
                raise PlantError(f"code {code}: the curve holds a value that is not finite")
            if np.any(np.diff(vtune) <= 0) or np.any(np.diff(frequency) <= 0):
                raise PlantError(f"code {code}: vtune and frequency must both rise along the curve")
            vtune.flags.writeable = frequency.flags.writeable = False
            curves[int(code)] = (vtune, frequency)
            tuning[int(code)] = Tuning(vtune, frequency)
        object.__setattr__(self, "curves", curves)
        object.__setattr__(self, "_tuning", tuning)
        for code in curves:
            low, high = self.frequency(code, np.array([self.vtune_low, self.vtune_high]))
            if low <= 0:
                raise PlantError(f"code {code}: the curve extends to a frequency below zero inside the pump's range")

        # frequency falls as the code rises
        codes = sorted(curves)
        for lower, upper in zip(codes, codes[1:]):
            if self.frequency(upper, self.vmid) >= self.frequency(lower, self.vmid):
                raise PlantError(f"code {upper} is not below code {lower} in frequency at vmid")

    @property
    def period(self):
        return 1 / self.reference_hz

    def frequency(self, code, vtune):
        """Oscillator frequency on the code's curve, extended past its ends along the end segments."""
        return self._tuning[code].frequency(vtune)

    def vtune_for(self, code, frequency):
        """Tuning voltage at which the code's curve, extended as in frequency(), gives frequency."""
        tuning = self._tuning[code]
        return float(np.interp(frequency, tuning.frequencies, tuning.points))

    def centred_code(self, target_hz):
        """Code whose curve reaches target_hz nearest the middle of the pump's range."""
        middle = (self.vtune_low + self.vtune_high) / 2
        return min(self.curves, key=lambda code: abs(self.vtune_for(code, target_hz) - middle))


class FilterModes:
    """Exact solution of the filter under a constant pump current.

    The state is the pump node, the C1 node and vtune. With C the node capacitances and G the
    conductances, C x' = -G x + B u with u = (pump current, vmid). The symmetric form
    C^-1/2 G C^-1/2 has real eigenvalues, so each mode decays as exp(-rate t) and a constant
    input adds (1 - exp(-rate t)) / rate of its own drive, or t for the integrating mode.
    """

    def __init__(self, filter_values, hold_ohm, held):
        g1, g3 = 1 / filter_values["r1"], 1 / filter_values["r3"]
        g_hold = 1 / hold_ohm if held else 0.0
        conductance = np.array([[g1 + g3 + g_hold, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        capacitance = np.array([filter_values["c2"], filter_values["c1"], filter_values["c3"]])
        drive = np.array([[1.0, g_hold], [0.0, 0.0], [0.0, 0.0]])

        scale = 1 / np.sqrt(capacitance)
        rates, vectors = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        rates[np.abs(rates) < 1e-9 * rates.max()] = 0.0
        self.rates = rates
        self.integrating = rates == 0
        self.safe_rates = np.where(self.integrating, 1.0, rates)
        self.to_modes = vectors.T * np.sqrt(capacitance)[None, :]
        self.from_modes = scale[:, None] * vectors
        self.input = vectors.T @ (scale[:, None] * drive)
        self.rate_list = rates.tolist()
        self.vtune_weights = self.from_modes[2].tolist()
        self.pump_weights = self.from_modes[0].tolist()
        self._drives = {}

    def vtune_path(self, state, inputs):
        """vtune and its slope as functions of time (s) from state under constant inputs, on floats."""
        start = (self.to_modes @ state).tolist()
        drive = (self.input @ inputs).tolist()
        terms = list(zip(self.rate_list, self.vtune_weights, start, drive))

        def value(time):
            total, slope = 0.0, 0.0
            for rate, weight, begin, push in terms:
                if rate == 0.0:
                    total += weight * (begin + push * time)
                    slope += weight * push
                else:
                    decay = math.exp(-rate * time)
                    total += weight * (decay * begin - math.expm1(-rate * time) / rate * push)
                    slope += weight * decay * (push - rate * begin)
            return total, slope

        return value

    def crossing(self, state, inputs, low, high, bottom, top):
        """First time in (low, high] (s) at which vtune leaves the span (bottom, top], to SPAN_TOLERANCE_S.

        vtune lies inside at low and outside at high. Newton steps from both ends of the bracket,
        with a probe just past each step and bisection when the bracket shrinks slowly, do in a
        few evaluations what bisection alone does in fifty.
        """
        path = self.vtune_path(state, inputs)
        ends = {"low": (low, path(low)), "high": (high, path(high))}
        level = top if ends["high"][1][0] > top else bottom

        def place(time):
            reading = path(time)
            side = "low" if bottom < reading[0] <= top else "high"
            ends[side] = (time, reading)
            return side

        for _ in range(EDGE_SEARCH_STEPS):
            low, high = ends["low"][0], ends["high"][0]
            if high - low <= SPAN_TOLERANCE_S:
                return high
            width = high - low
            for name in ("low", "high"):
                time, (value, slope) = ends[name]
                guess = time - (value - level) / slope if slope != 0.0 else math.nan
                if not ends["low"][0] < guess < ends["high"][0]:
                    continue
                side = place(guess)
                probe = guess + SPAN_TOLERANCE_S / 2 if side == "low" else guess - SPAN_TOLERANCE_S / 2
                if ends["low"][0] < probe < ends["high"][0]:
                    place(probe)
            if ends["high"][0] - ends["low"][0] > width / 2:
                place((ends["low"][0] + ends["high"][0]) / 2)
        raise RuntimeError("the crossing of a breakpoint of the tuning curve did not converge")

    def shortest_time_constant(self):
        return 1 / self.rates.max()

    def evolve(self, state, inputs, times):
        """Node voltages after each of times (s) from state under constant inputs, one row a time."""
        times = np.asarray(times, dtype=float)[:, None]
        decay = np.exp(-self.rates[None, :] * times)
        growth = np.where(self.integrating[None, :], times, -np.expm1(-self.rates[None, :] * times) / self.safe_rates)
        modes = decay * (self.to_modes @ state)[None, :] + growth * (self.input @ inputs)[None, :]
        return modes @ self.from_modes.T

    def solve(self, state, inputs, span):
        """Node voltages after span (s), the integral of vtune over it (V s) and bounds on every node.

        Each mode moves monotonically under a constant input, so the sum of each mode's smaller
        and larger end bounds a node over the whole span.
        """
        # A start-up meets only a few pump currents, so each one's drive is kept.
        key = (float(inputs[0]), float(inputs[1]))
        drive = self._drives.get(key)
        if drive is None:
            drive = self._drives[key] = (self.input @ inputs).tolist()
        start = (self.to_modes @ state).tolist()
        modes, areas = [], []
        for rate, begin, push in zip(self.rate_list, start, drive):
            scaled = rate * span
            if scaled < SERIES_LIMIT:
                growth = span - scaled * span / 2
                area = span * span / 2 - scaled * span * span / 6
            else:
                growth = -math.expm1(-scaled) / rate
                area = (span - growth) / rate
            modes.append(math.exp(-scaled) * begin + growth * push)
            areas.append(growth * begin + area * push)
        end = self.from_modes @ np.array(modes)

        # sum in the modes' order on plain floats
        integral = 0.0
        for weight, area in zip(self.vtune_weights, areas):
            integral += weight * area
        bounds = []
        for weights in (self.pump_weights, self.vtune_weights):
            low = high = 0.0
            for weight, begin, mode in zip(weights, start, modes):
                first, last = weight * begin, weight * mode
                if first <= last:
                    low += first
                    high += last
                else:
                    low += last
                    high += first
            bounds.append((low, high))
        return end, integral, bounds


class Loop:
    """Detector, pump, filter, oscillator and divider, stepped by a discrete-event driver.

    phase_s places the divider: at time 0 it has counted -phase_s times the initial oscillator
    frequency in cycles, so against a reference edge every period from time 0 its edges
    start phase_s late. The ratio given to next_divided_edge is the one the control presents
    now, and the divider counts it divider_latency periods later.
    """

    def __init__(self, plant, code, vtune=None, phase_s=0.0):
        if code not in plant.curves:
            raise PlantError(f"the plant has no curve for code {code}")
        self.plant = plant
        self._code = code
        self.time = 0.0
        start = plant.vmid if vtune is None else float(vtune)
        self.state = np.full(3, start)
        self.modes = {held: FilterModes(plant.filter, plant.hold_ohm, held) for held in (False, True)}
        self.step_limit = {held: 2 * modes.shortest_time_constant() for held, modes in self.modes.items()}
        self._hold = False
        self.up = self.down = False
        self.reset_at = None
        self.cycles = -phase_s * self.frequency
        self.oscillator_cycles = 0.0
        self.counting = None
        self.presented = None
        self.pending = deque()
        self.edge_misses = 0
        self.worst_edge_miss_cycles = 0.0
        self._last_future = None

    # controls
    @property
    def code(self):
        return self._code

    @code.setter
    def code(self, code):
        if code not in self.plant.curves:
            raise PlantError(f"the plant has no curve for code {code}")
        self._code = code

    @property
    def hold(self):
        return self._hold

    @hold.setter
    def hold(self, held):
        self._hold = bool(held)
        if self._hold:
            self.up = self.down = False
            self.reset_at = None

    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def frequency(self):
        return float(self.plant._tuning[self._code].frequency(self.state[2]))

    def pump_current(self, up=None, down=None):
        up = self.up if up is None else up
        down = self.down if down is None else down
        # the pump cuts its offset current while the filter is held
        if self._hold:
            return 0.0
        return self.plant.pump_up * up - self.plant.pump_down * down + self.plant.pump_offset

    # integration
    def _rail(self, state, current):
        """The rail that holds the pump node, or None while the node is free.

        The node stays on a rail while the pump pushes outward and the filter draws less
        than the pump can carry there.
        """
        if self._hold:
            return None
        g1, g3 = 1 / self.plant.filter["r1"], 1 / self.plant.filter["r3"]
        for rail, sign in ((self.plant.vtune_low, -1.0), (self.plant.vtune_high, 1.0)):
            if sign * (state[0] - rail) < 0 or sign * current <= 0:
                continue
            draw = sign * (g1 * (rail - state[1]) + g3 * (rail - state[2]))
            if draw <= sign * current * (1 + 1e-9):
                return rail
        return None

    def _railed(self, state, span, rail):
        """State and cycles after span with the pump node on a rail.

        C1 and C3 then discharge towards the rail on their own time constants, so vtune is an
        exponential, and the phase is integrated exactly piece by piece of the tuning curve.
        """
        r1c1 = self.plant.filter["r1"] * self.plant.filter["c1"]
        r3c3 = self.plant.filter["r3"] * self.plant.filter["c3"]
        start = state[2] - rail
        end = np.array([rail, rail + (state[1] - rail) * math.exp(-span / r1c1),
                        rail + start * math.exp(-span / r3c3)])
        tuning = self.plant._tuning[self._code]

        # cut the span where vtune crosses a breakpoint of the curve
        cuts = [0.0]
        for point in tuning.points[1:-1]:
            if start != 0 and 0 < (point - rail) / start < 1:
                cuts.append(r3c3 * math.log(start / (point - rail)))
        cuts = sorted(time for time in cuts if time < span) + [span]

        cycles = 0.0
        for begin, finish in zip(cuts, cuts[1:]):
            middle = rail + start * math.exp(-(begin + finish) / 2 / r3c3)
            piece = min(max(tuning.piece(middle), 0), len(tuning.slopes) - 1)
            area = rail * (finish - begin) + start * r3c3 * (math.exp(-begin / r3c3) - math.exp(-finish / r3c3))
            cycles += tuning.slopes[piece] * area + tuning.intercepts[piece] * (finish - begin)
        return end, cycles

    def _rail_reached(self, state, inputs, span):
        """First time within span (s) at which the free pump node reaches a rail, or None."""
        modes = self.modes[self._hold]
        low, high = self.plant.vtune_low, self.plant.vtune_high
        steps = max(1, math.ceil(span / self.step_limit[self._hold]))
        grid = np.arange(1, steps + 1) * (span / steps)
        pump = modes.evolve(state, inputs, grid)[:, 0]
        outside = np.nonzero((pump < low) | (pump > high))[0]
        if len(outside) == 0:
            return None
        inside, beyond = (grid[outside[0] - 1] if outside[0] > 0 else 0.0), grid[outside[0]]
        for _ in range(RAIL_SEARCH_STEPS):
            middle = (inside + beyond) / 2
            node = modes.evolve(state, inputs, [middle])[0, 0]
            if low <= node <= high:
                inside = middle
            else:
                beyond = middle
        return beyond

    def _segment(self, state, span, current):
        """State and oscillator cycles after span (s) at a constant pump current.

        While vtune is bound to one linear piece of the curve and the pump node to its range
        over the whole span, the phase is the exact integral of that piece. A pump node that reaches a rail is held
        there (see _railed). Otherwise the span is cut into steps of at most twice the fastest
        filter time constant and the phase taken at Gauss-Legendre points.
        """
        if span <= 0:
            return state, 0.0
        rail = self._rail(state, current)
        if rail is not None:
            return self._railed(state, span, rail)

        modes = self.modes[self._hold]
        inputs = np.array([current, self.plant.vmid])
        tuning = self.plant._tuning[self._code]
        end, area, ((pump_low, pump_high), (vtune_low, vtune_high)) = modes.solve(state, inputs, span)
        piece = tuning.piece(state[2])
        inside = self.plant.vtune_low <= pump_low and pump_high <= self.plant.vtune_high

        # A vtune that stays on a breakpoint within rounding, as a held filter does at vmid, takes
        # its piece's line, whose error is bounded by the kink times the excursion.
        straight = tuning.run(vtune_low) == tuning.runs[piece] == tuning.run(vtune_high)
        still = (vtune_high - vtune_low) * tuning.largest_kink * span < KINK_TOLERANCE_CYCLES
        if inside and (straight or still):
            return end, tuning.slopes[piece] * area + tuning.intercepts[piece] * span

        # The pump node goes on at the rail from the first time it reaches one.
        reached = None if self._hold else self._rail_reached(state, inputs, span)
        if reached is not None:
            edge, cycles = self._free(state, reached, inputs)
            edge = edge.copy()
            # Put the node on the rail it reached. The stepped solution can leave it a rounding
            # error inside the range, where it would not count as held, and the node would then
            # run on past the rail for some spans and not for others.
            edge[0] = self.plant.vtune_low if edge[0] < self.plant.vmid else self.plant.vtune_high
            if self._rail(edge, current) is not None:
                rest, more = self._railed(edge, span - reached, edge[0])
                return rest, cycles + more
        return self._free(state, span, inputs)

    def _free(self, state, span, inputs):
        """State and cycles after span on the free filter by Gauss-Legendre steps."""
        if span <= 0:
            return state, 0.0
        modes = self.modes[self._hold]
        tuning = self.plant._tuning[self._code]
        steps = max(1, math.ceil(span / self.step_limit[self._hold]))
        step = span / steps
        cycles = 0.0
        for _ in range(steps):
            state, more = self._smooth_step(modes, tuning, state, inputs, step)
            cycles += more
        return state, cycles

    def _smooth_step(self, modes, tuning, state, inputs, step):
        """State and cycles after one step, cut wherever vtune moves onto another straight run.

        A kink inside a Gauss-Legendre step costs up to a few thousandths of a cycle, and the
        error changes with the step count, so the phase would jump as the edge search moves its span.
        """
        cycles = 0.0
        for _ in range(CROSSINGS_PER_STEP):
            offsets = np.concatenate([[0.0], (GAUSS_NODES + 1) * step / 2, [step]])
            nodes = modes.evolve(state, inputs, offsets)
            runs = tuning.runs_at(nodes[:, 2])
            changed = np.flatnonzero(runs != runs[0])
            if len(changed) == 0:
                break

            # find the first crossing, then integrate up to it
            part = modes.crossing(state, inputs, offsets[changed[0] - 1], offsets[changed[0]],
                                  *tuning.run_span(runs[0]))
            inner = modes.evolve(state, inputs, (GAUSS_NODES + 1) * part / 2)
            cycles += part / 2 * float(GAUSS_WEIGHTS @ tuning.frequency(inner[:, 2]))
            state = modes.evolve(state, inputs, [part])[0]
            step -= part
            if step <= 0:
                return state, cycles
        nodes = modes.evolve(state, inputs, np.concatenate([(GAUSS_NODES + 1) * step / 2, [step]]))
        cycles += step / 2 * float(GAUSS_WEIGHTS @ tuning.frequency(nodes[:-1, 2]))
        return nodes[-1], cycles

    def _controls(self):
        return self.time, self.up, self.down, self.reset_at, self._hold, self._code

    def _future(self, span):
        """State and cycles after span (s) with no edge, the detector's reset ending on its own."""
        state, cycles = self.state, 0.0
        if self.reset_at is not None and self.reset_at - self.time < span:
            first = max(self.reset_at - self.time, 0.0)
            state, cycles = self._segment(state, first, self.pump_current())
            state, more = self._segment(state, span - first, self.pump_current(False, False))
            cycles += more
        else:
            state, cycles = self._segment(state, span, self.pump_current())
        self._last_future = (self._controls(), self.state, self.time + span, state, cycles)
        return state, cycles

    def advance(self, t):
        """Integrate to absolute time t (s)."""
        if t < self.time - 1e-18:
            raise ValueError(f"cannot advance backwards from {self.time} to {t}")

        # Take the edge search's last span when it ends at t, because the driver advances to
        # the edge it was just given and the integration would otherwise be done twice.
        last = self._last_future
        if last is not None and last[0] == self._controls() and last[1] is self.state and last[2] == t:
            if self.reset_at is not None and self.reset_at <= t:
                self.up = self.down = False
                self.reset_at = None
            self.state, cycles = last[3], last[4]
        else:
            if self.reset_at is not None and self.reset_at <= t:
                self.state, cycles = self._segment(self.state, self.reset_at - self.time, self.pump_current())
                self.cycles += cycles
                self.oscillator_cycles += cycles
                self.time = max(self.time, self.reset_at)
                self.up = self.down = False
                self.reset_at = None
            self.state, cycles = self._segment(self.state, t - self.time, self.pump_current())
        self._last_future = None
        self.cycles += cycles
        self.oscillator_cycles += cycles
        self.time = max(self.time, t)

    # detector
    def reference_edge(self):
        """A reference edge now. Edges during hold or during the reset pulse are lost."""
        if self._hold or self.reset_at is not None:
            return
        self.up = True
        if self.down:
            self.reset_at = self.time + self.plant.reset_s

    def divided_edge(self):
        """A divided edge now: the divider restarts its count and the detector sees the edge."""
        if self.counting is None:
            raise RuntimeError("divided_edge before any ratio was presented")
        self.cycles -= self.counting
        if self.plant.divider_latency > 0:
            self.pending.append(self.presented)
            self.counting = self.pending.popleft()
        if self._hold or self.reset_at is not None:
            return
        self.down = True
        if self.up:
            self.reset_at = self.time + self.plant.reset_s

    # divider
    def count_divided_edges(self, t, ratio):
        """Advance to t while held and return the divided edges on the way, the divider at ratio.

        Edges need no events here, because the held detector ignores them.
        """
        if not self._hold:
            raise RuntimeError("edges can be counted without events only while the detector is held")
        self.presented = self.counting = int(ratio)
        self.pending = deque([self.counting] * max(self.plant.divider_latency - 1, 0))
        self.advance(t)
        edges = max(math.floor(self.cycles / self.counting), 0)
        self.cycles -= edges * self.counting
        return edges

    def next_divided_edge(self, ratio):
        """Absolute time of the divider's next edge if no reference edge or control change comes first."""
        if not isinstance(ratio, (int, np.integer)) or ratio < 1:
            raise ValueError(f"ratio must be a positive integer, not {ratio!r}")
        self.presented = int(ratio)
        if self.counting is None or self.plant.divider_latency == 0:
            self.counting = self.presented
            self.pending = deque([self.presented] * max(self.plant.divider_latency - 1, 0))

        # Solve cycles + phase(span) = counting by Newton steps kept inside a shrinking bracket.
        # The phase can jump by up to about 1e-4 cycles where vtune meets a breakpoint of the
        # curve, and the edge is then placed at the jump.
        remaining = self.counting - self.cycles
        if remaining <= PHASE_TOLERANCE_CYCLES:
            return self.time
        tuning = self.plant._tuning[self._code]
        low, high = 0.0, math.inf
        span = remaining / self.frequency
        bisect = False
        for _ in range(EDGE_SEARCH_STEPS):
            state, cycles = self._future(span)
            error = remaining - cycles
            if abs(error) < PHASE_TOLERANCE_CYCLES:
                return self.time + span
            width = high - low
            if error > 0:
                low = span
            else:
                high = span
            if high - low <= SPAN_TOLERANCE_S:
                break

            # Newton step, or bisection when it leaves the bracket or the bracket shrinks slowly
            guess = span + error / float(tuning.frequency(state[2]))
            if math.isinf(high):
                span = guess if guess > low else 2 * low
            elif bisect or not low < guess < high:
                span = (low + high) / 2
            else:
                span = guess
            bisect = high - low > width / 2

        # count an edge that lands further from its count than a jump can explain
        span = high if math.isfinite(high) else span
        _, cycles = self._future(span)
        miss = abs(remaining - cycles)
        if miss > EDGE_MISS_CYCLES:
            self.edge_misses += 1
            self.worst_edge_miss_cycles = max(self.worst_edge_miss_cycles, miss)
        return self.time + span


@dataclass
class Trace:
    """Edges and vtune of one run. Unpacks as reference, divided, phase error and vtune."""

    reference_edges: np.ndarray
    divided_edges: np.ndarray
    phase_error_s: np.ndarray
    vtune: np.ndarray
    counted_ratios: np.ndarray
    oscillator_cycles: np.ndarray
    released_at: float
    first_pulse: str
    edge_misses: int = 0
    worst_edge_miss_cycles: float = 0.0

    def __iter__(self):
        return iter((self.reference_edges, self.divided_edges, self.phase_error_s, self.vtune))


def drive(loop, reference_edges, ratios, release_at, held_ratio=None, stop_at=None):
    """Step loop through the given reference edges, presenting ratios one a divided period.

    The detector is held until release_at (a reference edge at the same time is processed
    first, so it is missed). With held_ratio the divider counts it while held and the ratio
    sequence starts at the first divided edge after release, as the logic releases the MASH.
    Returns a Trace of the edges after release.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    ratios = [int(ratio) for ratio in ratios]
    if not ratios:
        raise ValueError("no ratios to run")
    stop_at = reference_edges[-1] if stop_at is None else stop_at
    loop.hold = release_at > loop.time
    released = not loop.hold
    sequence = iter(ratios)
    references, divided, vtunes, counted, cycles = [], [], [], [], []
    first_pulse = ""

    def present():
        if held_ratio is not None and not released:
            return held_ratio
        return next(sequence, None)

    ratio = present()
    upcoming = loop.next_divided_edge(ratio)
    index = int(np.searchsorted(reference_edges, loop.time))
    while ratio is not None:
        reference = reference_edges[index] if index < len(reference_edges) else math.inf
        release = release_at if not released else math.inf
        now = min(reference, upcoming, release)
        if now > stop_at:
            break
        loop.advance(now)

        # reference edge, then release, then divided edge at one instant
        if now == reference:
            loop.reference_edge()
            if released:
                references.append(now)
                vtunes.append(loop.vtune)
                cycles.append(loop.oscillator_cycles)
            index += 1
        if now == release:
            loop.hold = False
            released = True
        if now == upcoming:
            counting = loop.counting
            loop.divided_edge()
            if released:
                divided.append(now)
                counted.append(counting)
            ratio = present()
            if ratio is None:
                break
        if released and not first_pulse and (loop.up or loop.down):
            first_pulse = "up" if loop.up else "down"
        upcoming = loop.next_divided_edge(ratio)

    references, divided = np.array(references), np.array(divided)
    count = min(len(references), len(divided))
    return Trace(references, divided, divided[:count] - references[:count], np.array(vtunes), np.array(counted),
                 np.array(cycles), float(release_at), first_pulse, loop.edge_misses, loop.worst_edge_miss_cycles)


def run(plant, ratios, code, vtune=None, phase_s=0.0, hold_cycles=0, release="falling", held_ratio=None):
    """Run a fixed ratio sequence against a reference with rising edges every period from time 0.

    The detector is held for hold_cycles periods and released on the falling edge after rising
    edge hold_cycles, or just after rising edge hold_cycles + 1 with release="rising", which
    the detector then misses. phase_s is the divided clock's lag at the start (see Loop).
    """
    if release not in ("falling", "rising"):
        raise ValueError(f"release must be 'falling' or 'rising', not {release!r}")
    if not isinstance(hold_cycles, int) or hold_cycles < 0:
        raise ValueError(f"hold_cycles must be a non-negative integer, not {hold_cycles!r}")
    period = plant.period
    ratios = list(ratios)
    loop = Loop(plant, code, vtune=vtune, phase_s=phase_s)
    count = hold_cycles + len(ratios) + 4
    edges = np.arange(count) * period
    release_at = (hold_cycles + 0.5) * period if release == "falling" else (hold_cycles + 1) * period
    return drive(loop, edges, ratios, release_at, held_ratio=held_ratio)


# MASH and the lock judgement
def ratio_value(nint, frac):
    return mash.mean_ratio(nint, frac)


def mash_ratios(nint, frac, count):
    """Divider ratios of the RTL's MASH for count divided periods."""
    return mash.divider_ratios(nint, frac, count)


def mash_phase_s(ratios, ratio_mean, reference_hz):
    """The MASH's accumulated quantisation phase at the end of each divided period (s).

    q[k] = sum over j <= k of (ratios[j] - N) / (N fref), the lag that the divided edge
    ending period k carries against a reference edge when the oscillator runs at N fref.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("ratios must be a non-empty sequence of finite values")
    if not ratio_mean > 0 or not reference_hz > 0:
        raise ValueError("the mean ratio and the reference frequency must be positive")
    if isinstance(ratio_mean, Fraction):
        exact = np.cumsum([Fraction(int(ratio)) - ratio_mean for ratio in ratios])
        return np.array([float(value / (ratio_mean * Fraction(reference_hz))) for value in exact])
    return np.cumsum(ratios - ratio_mean) / (ratio_mean * reference_hz)


def sliding_slope(times, values, window):
    """Least-squares slope of values against times over every run of window consecutive points."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < window or window < 3:
        raise ValueError("need at least one full window of matching times and values")
    origin_t, origin_v = times[0], values[0]
    times, values = times - origin_t, values - origin_v

    def window_sum(series):
        total = np.concatenate([[0.0], np.cumsum(series)])
        return total[window:] - total[:-window]

    mean_t, mean_v = window_sum(times) / window, window_sum(values) / window
    covariance = window_sum(times * values) / window - mean_t * mean_v
    variance = window_sum(times * times) / window - mean_t**2
    return covariance / variance


def frequency_error_ppm(reference_edges, divided_edges, ratios, ratio_mean, reference_hz, window=SETTLE_WINDOW_CYCLES):
    """Frequency error of the divided clock over each window of reference cycles (ppm).

    The phase error less the MASH's own quantisation phase is fitted by least squares, so a
    MASH pattern of any length cancels. ratios[k] is the ratio counted in the period that
    ends at divided_edges[k].
    """
    count = min(len(reference_edges), len(divided_edges), len(ratios))
    reference_edges = np.asarray(reference_edges[:count], dtype=float)
    error = np.asarray(divided_edges[:count], dtype=float) - reference_edges
    residue = error - mash_phase_s(ratios[:count], ratio_mean, reference_hz)
    return -sliding_slope(reference_edges, residue, window) * 1e6


def oscillator_error_ppm(trace, ratio_mean, reference_hz, window=SETTLE_WINDOW_CYCLES):
    """Oscillator frequency error over each window of reference cycles from its phase at each reference edge."""
    target = ratio_mean * reference_hz
    excess = trace.oscillator_cycles - target * (trace.reference_edges - trace.reference_edges[0])
    return sliding_slope(trace.reference_edges, excess, window) / target * 1e6


def settle_time_s(times, error_ppm, window, tolerance_ppm):
    """Time from times[0] to the end of the last window outside tolerance; 0 if every window is inside."""
    outside = np.nonzero(np.abs(error_ppm) > tolerance_ppm)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(error_ppm) - 1:
        raise RuntimeError("the loop has not settled by the end of the run")
    return float(times[outside[-1] + window - 1] - times[0])


def static_lag_s(plant):
    """Phase error at which UP pulses cancel the pump's offset current once a period (s)."""
    return -plant.pump_offset * plant.period / plant.pump_up


def settle_span_s(plant, phase_error_s, frequency_error_ppm, tolerance_ppm=10.0, nint=27, frac=49152, code=None,
                  cycles=3000, window=HOLD_WINDOW_CYCLES):
    """Settling time after release from a measured initial phase and frequency error together (s).

    The oscillator starts frequency_error_ppm off N fref with every filter node at that vtune,
    the first divided edge after release lags its reference edge by phase_error_s, and the
    MASH runs from release. A second run starts in lock with the same MASH sequence, and
    settling is judged on the difference of the two phase errors, so only the start's
    transient is left. As in the loop bench, its least-squares slope over windows of the hold
    window's length must stay within tolerance, and settling ends with the last window outside.
    Raises RuntimeError when the run ends unsettled.
    """
    ratio = ratio_value(nint, frac)
    target = ratio * plant.reference_hz
    code = plant.centred_code(target) if code is None else code
    vtune = plant.vtune_for(code, target * (1 + frequency_error_ppm * 1e-6))
    if not plant.vtune_low <= vtune <= plant.vtune_high:
        raise ValueError(f"the start's frequency error needs vtune {vtune:.3f} V, outside the pump's range")

    # place the divider so that its first edge, which carries the MASH's first step, lags by phase_error_s
    ratios = mash_ratios(nint, frac, cycles)
    first_step = mash_phase_s(ratios[:1], ratio, plant.reference_hz)[0]
    trace = run(plant, ratios, code, vtune=vtune, phase_s=phase_error_s - first_step)
    locked = run(plant, ratios, code, vtune=plant.vtune_for(code, target), phase_s=static_lag_s(plant) - first_step)
    misses = trace.edge_misses + locked.edge_misses
    if misses:
        raise RuntimeError(f"{misses} divided edges of the planning runs missed their count")

    times, error = transient_error_ppm(trace, locked, window)
    return settle_time_s(times, error, window, tolerance_ppm)


def transient_error_ppm(trace, locked, window=HOLD_WINDOW_CYCLES):
    """Frequency error of the divided clock over each window (ppm), less a locked run's response.

    Both traces must count the same ratio sequence. Returns the reference edges and the error
    of each window that starts at them.
    """
    count = min(len(trace.phase_error_s), len(locked.phase_error_s))
    if count < window or list(trace.counted_ratios[:count]) != list(locked.counted_ratios[:count]):
        raise ValueError("the two runs must count the same ratios over at least one window")
    times = trace.reference_edges[:count]
    transient = trace.phase_error_s[:count] - locked.phase_error_s[:count]
    return times, -sliding_slope(times, transient, window) * 1e6


def locked_response_s(plant, code, ratios, ratio_mean):
    """The locked loop's own phase response to a ratio sequence at each divided edge (s).

    The model starts in lock at ratio_mean, its divider counts ratios[k] in the period that
    ends at divided edge k, and the phase error is returned less the MASH's open-loop
    quantisation phase and the static lag. What is left is what the loop itself does about
    the sequence (up to tens of ppm over 128 cycles where a dithered sequence is sparse).
    """
    ratios = [int(value) for value in ratios]
    model = dataclasses.replace(plant, divider_latency=0)
    loop = Loop(model, code, vtune=plant.vtune_for(code, ratio_mean * plant.reference_hz),
                phase_s=static_lag_s(plant))
    edges = np.arange(len(ratios) + 4) * plant.period
    trace = drive(loop, edges, ratios, release_at=plant.period / 2)
    if trace.edge_misses:
        raise RuntimeError(f"{trace.edge_misses} divided edges of the locked run missed their count")
    count = len(trace.phase_error_s)
    if count < len(ratios) - 2 or list(trace.counted_ratios[:count]) != ratios[:count]:
        raise RuntimeError("the locked run did not count the sequence it was given")
    quantisation = mash_phase_s(ratios[:count], ratio_mean, plant.reference_hz)
    return trace.phase_error_s - quantisation - static_lag_s(plant)


def settling_run_s(plant, phase_error_s, frequency_error_ppm, hold_window_cycles=HOLD_WINDOW_CYCLES, **options):
    """Length of a settling run: twice the model's settling, and at least settling plus the hold window.

    phase_error_s may be a sequence of initial phase errors, and the run is then planned for
    the one that settles last.
    """
    phases = np.atleast_1d(np.asarray(phase_error_s, dtype=float))
    if len(phases) == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("the plan needs at least one finite initial phase error")
    settle = max(settle_span_s(plant, float(phase), frequency_error_ppm, **options) for phase in phases)
    return max(2 * settle, settle + hold_window_cycles * plant.period)


# plants for tests and drivers without block runs
def linear_plant(kvco=150e6, pump_current=160e-6, pump_offset=-8e-6, reset_s=294e-12, filter_values=None,
                 codes=range(32), top_hz=4.5e9, step_hz=25e6, vmid=0.6, vtune_low=0.3, vtune_high=0.9, **options):
    """Plant with straight tuning curves of slope kvco, code 0 at top_hz at vmid and step_hz a code below."""
    from model import loop as linear

    window = np.array([vtune_low, vmid, vtune_high])
    curves = {code: (window, top_hz - code * step_hz + kvco * (window - vmid)) for code in codes}
    return Plant(reference_hz=linear.REFERENCE_HZ, pump_up=pump_current, pump_down=pump_current,
                 pump_offset=pump_offset, reset_s=reset_s, filter=dict(filter_values or linear.FILTER), vmid=vmid,
                 vtune_low=vtune_low, vtune_high=vtune_high, curves=curves, **options)

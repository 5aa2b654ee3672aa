import dataclasses
import math
from fractions import Fraction

import numpy as np
import pytest
from scipy import signal

from model import loop as linear
from model import mash
from model import timedomain as td

PLANT = td.linear_plant()
PERIOD = PLANT.period


def locked_start(plant, ratio):
    code = plant.centred_code(ratio * plant.reference_hz)
    static_lag = -plant.pump_offset * plant.period / plant.pump_up
    return code, plant.vtune_for(code, ratio * plant.reference_hz), static_lag


def reference_step_trace(plant, ratio, step_s, before=300, after=600):
    """Lock for `before` periods, then move every later reference edge step_s earlier."""
    code, vtune, lag = locked_start(plant, ratio)
    edges = np.arange(before + after + 4) * plant.period
    edges[before:] -= step_s
    loop = td.Loop(plant, code, vtune=vtune, phase_s=lag)
    trace = td.drive(loop, edges, [ratio] * (before + after), release_at=plant.period / 2)

    # the first edge is missed at release, so the trace's edge k is reference edge k + 1
    first = before - 1
    settled = trace.phase_error_s[first - 20:first].mean()
    deviation = trace.phase_error_s[first:] - settled
    times = trace.reference_edges[first:] - trace.reference_edges[first]
    return times, deviation


def linear_deviation(plant, kvco, ratio, step_s, times, gain=1.0):
    system = linear.closed_loop_system(gain * plant.pump_up, kvco, ratio, **plant.filter)
    _, response = signal.step(system, T=times)
    return step_s * (1 - response)


# linear region against the phase-domain model
def test_small_step_matches_linear_closed_loop():
    print("20 ps reference step at N = 28 against the linear closed loop")
    step = 20e-12
    times, deviation = reference_step_trace(PLANT, 28, step)
    expected = linear_deviation(PLANT, 150e6, 28, step, times)
    worst = np.max(np.abs(deviation - expected)) / step
    rms = np.sqrt(np.mean((deviation - expected) ** 2)) / step
    print(f"largest difference {worst * 100:.2f}% of the step, rms {rms * 100:.2f}%")

    # The detector samples once a period (fc / fref near 1%), which the continuous model
    # leaves out, so the two differ by about 2.5% of the step at the overshoot.
    assert worst < 0.04
    assert rms < 0.01

    # a 20% gain error in the linear model is well outside the same bound
    wrong = linear_deviation(PLANT, 150e6, 28, step, times, gain=0.8)
    assert np.max(np.abs(deviation - wrong)) / step > 0.08


def test_phase_step_settles_with_the_right_sign():
    print("lagging and leading starts settle back to the offset current's static lag")
    code, vtune, lag = locked_start(PLANT, 28)
    for extra, direction in ((200e-12, 1), (-200e-12, -1)):
        trace = td.run(PLANT, [28] * 500, code, vtune=vtune, phase_s=lag + extra)

        # a late divided edge raises vtune and the frequency, an early one lowers them
        assert np.sign(trace.vtune[3] - vtune) == direction
        assert abs(trace.phase_error_s[0] - lag - extra) < 10e-12
        assert abs(trace.phase_error_s[-1] - lag) < 0.5e-12
        assert trace.first_pulse == "up"


def test_release_on_the_rising_edge_pairs_the_wrong_edges():
    code, vtune, lag = locked_start(PLANT, 28)
    falling = td.run(PLANT, [28] * 20, code, vtune=vtune, phase_s=lag, release="falling")
    rising = td.run(PLANT, [28] * 20, code, vtune=vtune, phase_s=lag, release="rising")
    assert falling.first_pulse == "up"
    assert rising.first_pulse == "down"
    assert rising.vtune[2] < falling.vtune[2] - 0.01


def test_static_lag_follows_the_offset_current():
    for offset in (-4e-6, -12e-6):
        plant = dataclasses.replace(PLANT, pump_offset=offset)
        code, vtune, lag = locked_start(plant, 28)
        trace = td.run(plant, [28] * 400, code, vtune=vtune, phase_s=lag + 100e-12)
        assert trace.phase_error_s[-1] == pytest.approx(lag, rel=1e-3)


# fractional operation and the MASH
@pytest.mark.parametrize("nint, frac", [(27, 49152), (26, 43909), (27, 13763)])
def test_fractional_lock_runs_at_the_mean_ratio(nint, frac):
    ratio = td.ratio_value(nint, frac)
    print(f"fractional lock at N = {ratio:.5f}")
    code, vtune, lag = locked_start(PLANT, ratio)
    count = 2400
    sequence = td.mash_ratios(nint, frac, count)
    trace = td.run(PLANT, sequence, code, vtune=vtune, phase_s=lag)

    # the divider counts the RTL's sequence bit for bit, one period late
    latency = PLANT.divider_latency
    counted = [int(value) for value in trace.counted_ratios]
    assert counted[latency:] == sequence[:len(counted) - latency]
    assert np.mean(sequence) == pytest.approx(ratio, abs=4 / count)

    # The oscillator's mean frequency over the last 2048 periods is N fref. Near a fraction of
    # 2/3 the MASH's in-band tone moves the phase by a few ps, so the span must be long.
    late = slice(-2049, None)
    cycles = np.diff(trace.oscillator_cycles[late][[0, -1]])[0]
    span = np.diff(trace.reference_edges[late][[0, -1]])[0]
    error_ppm = (cycles / span / (ratio * PLANT.reference_hz) - 1) * 1e6
    print(f"mean frequency error {error_ppm:.3f} ppm")
    assert abs(error_ppm) < 0.5

    # the divided clock less the MASH's phase reads the oscillator's own frequency error
    judged = td.frequency_error_ppm(trace.reference_edges, trace.divided_edges, trace.counted_ratios, ratio,
                                    PLANT.reference_hz)
    oscillator = td.oscillator_error_ppm(trace, ratio, PLANT.reference_hz)
    print(f"64-period windows: largest {np.max(np.abs(oscillator[-1000:])):.2f} ppm, "
          f"divided clock against oscillator {np.max(np.abs(judged - oscillator)[-1000:]):.3f} ppm")
    assert np.max(np.abs(judged - oscillator)[-1000:]) < 0.5


@pytest.mark.parametrize("nint, frac", [(26, 43909), (27, 13763), (27, 49152)])
def test_mash_phase_against_an_exact_sum(nint, frac):
    count = 600
    ratios = td.mash_ratios(nint, frac, count)
    mean = Fraction(nint) + Fraction(frac, mash.MODULUS)
    phase = td.mash_phase_s(ratios, float(mean), 150e6)

    # independent sum in exact arithmetic
    expected, total = [], Fraction(0)
    for ratio in ratios:
        total += ratio - mean
        expected.append(float(total / mean / 150_000_000))
    assert np.max(np.abs(phase - np.array(expected))) < 1e-18
    assert np.array_equal(td.mash_phase_s(ratios, mean, 150e6), np.array(expected))

    # a MASH 1-1 keeps its accumulated phase within a span of two oscillator periods
    assert 0.5 < np.ptp(phase) * float(mean) * 150e6 <= 2


def test_mash_phase_cancels_an_ideal_dithered_clock():
    # divided edges of an ideal oscillator at N fref, 2 ppm fast, with the MASH's quantisation
    nint, frac = 26, 43909
    ratio = td.ratio_value(nint, frac)
    ratios = td.mash_ratios(nint, frac, 400)
    oscillator_period = 1 / (ratio * 150e6 * (1 + 2e-6))
    divided = np.cumsum(ratios) * oscillator_period
    reference = np.arange(1, 401) / 150e6
    error = td.frequency_error_ppm(reference, divided, ratios, ratio, 150e6)
    assert np.allclose(error, 2.0, atol=0.01)

    # the same edges judged without the MASH phase read far off
    raw = -td.sliding_slope(reference, divided - reference, 64) * 1e6
    assert np.max(np.abs(raw - 2.0)) > 20


def test_mash_phase_refuses_bad_input():
    with pytest.raises(ValueError):
        td.mash_phase_s([], 27.75, 150e6)
    with pytest.raises(ValueError):
        td.mash_phase_s([27, float("nan")], 27.75, 150e6)
    with pytest.raises(ValueError):
        td.mash_phase_s([27, 28], 0, 150e6)


# garbled plants
@pytest.mark.parametrize("change", [
    {"pump_up": -160e-6},
    {"pump_down": 0.0},
    {"pump_offset": 200e-6},
    {"reset_s": -1e-12},
    {"vmid": 1.0},
    {"divider_latency": -1},
    {"filter": {"r1": 11e3, "c1": 47e-12, "c2": 2.35e-12, "r3": 10e3}},
    {"filter": {"r1": 11e3, "c1": -47e-12, "c2": 2.35e-12, "r3": 10e3, "c3": 1e-12}},
    {"curves": {}},
    {"curves": {12: ([], [])}},
    {"curves": {12: ([0.3, 0.6, 0.9], [4.1e9, 4.2e9])}},
    {"curves": {12: ([0.3, 0.6, 0.9], [4.1e9, float("nan"), 4.3e9])}},
    {"curves": {12: ([0.3, 0.6, 0.9], [4.3e9, 4.2e9, 4.1e9])}},
    {"curves": {12: ([0.3, 0.6, 0.9], [4.1e9, 4.2e9, 4.3e9]), 13: ([0.3, 0.6, 0.9], [4.2e9, 4.3e9, 4.4e9])}},
    {"curves": {40: ([0.3, 0.6, 0.9], [4.1e9, 4.2e9, 4.3e9])}},
])
def test_garbled_plant_fails(change):
    with pytest.raises(td.PlantError):
        dataclasses.replace(PLANT, **change)


def test_codes_in_either_order_are_checked():
    falling = {12: ([0.3, 0.9], [4.2e9, 4.3e9]), 13: ([0.3, 0.9], [4.17e9, 4.27e9])}
    plant = dataclasses.replace(PLANT, curves=falling)
    assert plant.centred_code(4.25e9) == 12
    rising = {13: ([0.3, 0.9], [4.2e9, 4.3e9]), 12: ([0.3, 0.9], [4.17e9, 4.27e9])}
    with pytest.raises(td.PlantError):
        dataclasses.replace(PLANT, curves=rising)


def test_loop_refuses_bad_calls():
    with pytest.raises(td.PlantError):
        td.Loop(PLANT, 40)
    loop = td.Loop(PLANT, 12)
    loop.advance(1e-9)
    with pytest.raises(ValueError):
        loop.advance(0.5e-9)
    with pytest.raises(ValueError):
        loop.next_divided_edge(0)
    with pytest.raises(ValueError):
        td.run(PLANT, [28] * 4, 12, release="late")
    with pytest.raises(ValueError):
        td.run(PLANT, [], 12)


# settling at the typical corner and the settling run's length
TYPICAL = td.linear_plant(kvco=164.6e6, pump_current=162e-6)


@pytest.mark.parametrize("ppm", [1000, -1000])
def test_event_and_linear_models_settle_alike_at_tt(ppm):
    # Kvco 164.6 MHz/V and Icp 162 uA as the loop and pump benches measured at tt, N = 28
    code, _, lag = locked_start(TYPICAL, 28)
    vtune = TYPICAL.vtune_for(code, 28 * 150e6 * (1 + ppm * 1e-6))
    trace = td.run(TYPICAL, [28] * 800, code, vtune=vtune, phase_s=lag)
    frequency_ppm = (np.diff(trace.oscillator_cycles) / np.diff(trace.reference_edges) / (28 * 150e6) - 1) * 1e6
    times = trace.reference_edges[1:] - trace.reference_edges[0]
    event = times[np.nonzero(np.abs(frequency_ppm) > 10)[0][-1] + 1]
    expected = linear.settling_time(162e-6, 164.6e6, 28, frequency_step_ppm=abs(ppm))
    fc, _ = linear.crossover(162e-6, 164.6e6, 28)
    print(f"{ppm:+d} ppm start: event model {event * 1e6:.3f} us, linear {expected * 1e6:.3f} us, "
          f"fc {fc / 1e6:.2f} MHz")
    assert event == pytest.approx(expected, rel=0.05)


def test_settling_span_grows_with_the_start_phase_error():
    code, _, lag = locked_start(TYPICAL, 27.75)

    # The MASH starts with Nint for its pipeline's edges, so its pattern sits about a third of a
    # nanosecond from the first edge, and even a start at the settled lag moves the phase.
    pattern = td.mash_phase_s(td.mash_ratios(27, 49152, 800), 27.75, 150e6)
    lag += pattern[0] - pattern[100:].mean()
    settled = td.settle_span_s(TYPICAL, lag, 0.0)
    late = td.settle_span_s(TYPICAL, lag + 1e-9, 0.0)
    early = td.settle_span_s(TYPICAL, lag - 1e-9, 0.0)
    both = td.settle_span_s(TYPICAL, lag + 1e-9, 1000.0)
    print(f"settling from the pattern's phase {settled * 1e6:.2f} us, 1 ns late {late * 1e6:.2f} us, "
          f"1 ns early {early * 1e6:.2f} us, 1 ns late and 1000 ppm fast {both * 1e6:.2f} us")
    assert settled + 0.3e-6 < min(late, early)
    assert max(late, early, both) < 4e-6

    span = td.settling_run_s(TYPICAL, lag + 1e-9, 0.0)
    assert span >= late + 128 * PERIOD and span >= 2 * late


def test_settling_span_refuses_an_unreachable_start():
    with pytest.raises(ValueError):
        td.settle_span_s(TYPICAL, 0.0, 1e5)


def test_held_filter_settles_to_mid_rail():
    loop = td.Loop(PLANT, 12, vtune=PLANT.vmid - 0.05)
    loop.hold = True
    loop.advance(5e-6)
    assert loop.vtune == pytest.approx(PLANT.vmid, abs=0.5e-3)


# divided edge on a breakpoint of the curve
KINK_V = 0.6


def kinked_loop():
    """vtune exactly on a kink, pulled above it by the pump node and back below by C1."""
    curve = (np.array([0.3, KINK_V, 0.9]), np.array([4.0e9, 4.03e9, 4.15e9]))
    plant = dataclasses.replace(PLANT, pump_offset=0.0, curves={12: curve})
    loop = td.Loop(plant, 12, vtune=KINK_V)
    loop.state = np.array([KINK_V + 0.05, KINK_V - 0.01, KINK_V])
    return loop


def return_to_kink_s(loop):
    """Time at which vtune falls back through the kink, by bisection on the filter's modes."""
    modes, inputs = loop.modes[False], np.array([0.0, loop.plant.vmid])
    above, below = 1e-9, 200e-9
    assert modes.evolve(loop.state, inputs, [above])[0, 2] > KINK_V > modes.evolve(loop.state, inputs, [below])[0, 2]
    for _ in range(80):
        middle = (above + below) / 2
        if modes.evolve(loop.state, inputs, [middle])[0, 2] > KINK_V:
            above = middle
        else:
            below = middle
    return above, below


def reference_cycles(loop, span, points=400001):
    """Oscillator cycles over span by the trapezoid rule on the filter's modes."""
    times = np.linspace(0.0, span, points)
    vtune = loop.modes[False].evolve(loop.state, np.array([0.0, loop.plant.vmid]), times)[:, 2]
    return float(np.trapezoid(loop.plant.frequency(12, vtune), times))


def test_phase_counts_an_excursion_over_a_kink():
    loop = kinked_loop()
    above, below = return_to_kink_s(loop)
    print(f"vtune leaves the kink upwards and returns at {below * 1e9:.3f} ns")

    # Judged on its end alone, a span past the return looks straight and misses the
    # excursion's extra cycles, about 0.2 here, so the phase jumped at the return.
    for span in (above, below, 1.5 * below):
        _, cycles = loop._future(span)
        expected = reference_cycles(loop, span)
        print(f"{span * 1e9:.3f} ns: {cycles:.6f} cycles against {expected:.6f}")
        assert cycles == pytest.approx(expected, abs=1e-5)


def test_phase_is_continuous_where_the_step_count_changes():
    print("a kink inside a Gauss step must not make the phase jump as the span's step count changes")
    loop = kinked_loop()
    _, below = return_to_kink_s(loop)
    limit = loop.step_limit[False]
    for steps in range(math.ceil(below / limit), math.ceil(below / limit) + 5):
        span = steps * limit
        _, short = loop._future(span * (1 - 1e-12))
        _, long = loop._future(span * (1 + 1e-12))
        expected = reference_cycles(loop, span)
        print(f"{steps} steps: jump {long - short:.2e} cycles, error {short - expected:.2e}")
        assert abs(long - short) < 1e-7
        assert short == pytest.approx(expected, abs=1e-6)


def test_divided_edge_on_a_kink_converges():
    loop = kinked_loop()
    above, below = return_to_kink_s(loop)
    _, target = loop._future(below)
    loop.next_divided_edge(28)
    loop.cycles = 28 - target
    edge = loop.next_divided_edge(28)
    print(f"edge {edge * 1e9:.6f} ns, return to the kink {below * 1e9:.6f} ns")
    assert edge == pytest.approx(below, abs=1e-15)
    assert loop.edge_misses == 0


def test_phase_jump_moves_the_edge_but_is_counted(monkeypatch):
    print("a jump of the phase at the root places the edge there and counts it, never raises")
    loop = kinked_loop()
    above, below = return_to_kink_s(loop)
    _, target = loop._future(below)
    loop.next_divided_edge(28)
    loop.cycles = 28 - target

    # a phase that steps by 1e-3 cycles at the return, as a coarse integral of the kink would
    exact = loop._future

    def stepped(span):
        state, cycles = exact(span)
        return state, cycles + (1e-3 if span > below - 0.1e-12 else 0.0)

    monkeypatch.setattr(loop, "_future", stepped)
    monkeypatch.setattr(td, "EDGE_MISS_CYCLES", 1e-4)
    edge = loop.next_divided_edge(28)
    assert edge == pytest.approx(below - 0.1e-12, abs=1e-15)
    assert loop.edge_misses == 1
    assert 1e-4 < loop.worst_edge_miss_cycles < 1e-3


def test_trace_carries_the_loop_misses():
    print("a run's trace reports the misses its loop counted, and none on a straight curve")
    edges = np.arange(40) * PERIOD
    clean = td.drive(td.Loop(PLANT, 12, phase_s=100e-12), edges, [27] * 36, release_at=PERIOD / 2)
    assert clean.edge_misses == 0 and clean.worst_edge_miss_cycles == 0.0

    # misses already counted before the run stay in its trace
    loop = td.Loop(PLANT, 12, phase_s=100e-12)
    loop.edge_misses, loop.worst_edge_miss_cycles = 3, 4e-3
    trace = td.drive(loop, edges, [27] * 36, release_at=PERIOD / 2)
    assert trace.edge_misses == 3 and trace.worst_edge_miss_cycles == 4e-3


def test_edge_now_when_the_count_is_already_reached():
    loop = td.Loop(PLANT, 12)
    loop.next_divided_edge(28)
    loop.advance(1e-9)
    loop.cycles = 28 + 1e-6
    assert loop.next_divided_edge(28) == loop.time


# pump rails
def no_reference(plant, code, ratio, edges):
    """Divided edges with the reference stopped: every edge starts a DN pulse that never ends."""
    loop = td.Loop(plant, code, vtune=plant.vmid)
    nodes = []
    for _ in range(edges):
        loop.advance(loop.next_divided_edge(ratio))
        loop.divided_edge()
        nodes.append(loop.state.copy())
    return loop, np.array(nodes)


def test_stopped_reference_leaves_vtune_at_the_low_rail():
    plant = td.linear_plant(vtune_low=0.1, vtune_high=1.1)
    loop, nodes = no_reference(plant, 14, 27, 500)
    print(f"after {loop.time * 1e6:.2f} us: pump node {nodes[-1, 0]:.4f} V, C1 {nodes[-1, 1]:.4f} V, "
          f"vtune {nodes[-1, 2]:.4f} V, lowest vtune {nodes[:, 2].min():.4f} V")
    assert nodes.min() >= plant.vtune_low - 1e-9
    assert loop.down and not loop.up
    assert nodes[-1, 2] == pytest.approx(plant.vtune_low, abs=5e-3)
    assert loop.edge_misses == 0


def test_stopped_divider_leaves_vtune_at_the_high_rail():
    plant = td.linear_plant(vtune_low=0.1, vtune_high=1.1)
    loop = td.Loop(plant, 14, vtune=plant.vmid)
    highest = loop.vtune
    for edge in range(1, 600):
        loop.advance(edge * plant.period)
        loop.reference_edge()
        highest = max(highest, loop.state.max())
    print(f"vtune {loop.vtune:.4f} V after {loop.time * 1e6:.2f} us of UP, highest node {highest:.4f} V")
    assert highest <= plant.vtune_high + 1e-9
    assert loop.vtune == pytest.approx(plant.vtune_high, abs=5e-3)
    assert loop.up and not loop.down


@pytest.mark.parametrize("rail, current", [("vtune_low", -160e-6), ("vtune_high", 160e-6)])
def test_railed_filter_decays_to_the_rail(rail, current):
    loop = td.Loop(PLANT, 12)
    level = getattr(PLANT, rail)
    sign = np.sign(current)
    loop.state = np.array([level, level - sign * 0.05, level - sign * 0.02])
    assert loop._rail(loop.state, current) == level

    # C1 and C3 discharge into the rail on their own time constants
    span = 10e-9
    state, cycles = loop._segment(loop.state, span, current)
    r1c1 = PLANT.filter["r1"] * PLANT.filter["c1"]
    r3c3 = PLANT.filter["r3"] * PLANT.filter["c3"]
    assert state[0] == level
    assert state[1] - level == pytest.approx(-sign * 0.05 * np.exp(-span / r1c1), rel=1e-9)
    assert state[2] - level == pytest.approx(-sign * 0.02 * np.exp(-span / r3c3), rel=1e-9)
    times = np.linspace(0.0, span, 100001)
    vtune = level - sign * 0.02 * np.exp(-times / r3c3)
    assert cycles == pytest.approx(np.trapezoid(PLANT.frequency(12, vtune), times), abs=1e-6)


@pytest.mark.parametrize("rail", ["vtune_low", "vtune_high"])
@pytest.mark.parametrize("rounding_v", [0.0, 1e-12])
def test_node_stays_on_the_rail_it_reaches(monkeypatch, rail, rounding_v):
    print("every span past the pump node's arrival at a rail ends on the rail, so the phase has no jump")
    level = getattr(PLANT, rail)
    sign = -1.0 if rail == "vtune_low" else 1.0
    loop = td.Loop(PLANT, 12)
    loop.state = np.array([level - sign * 0.046, level - sign * 0.266, level - sign * 0.151])
    loop.up, loop.down = sign > 0, sign < 0
    current = loop.pump_current()
    reached = loop._rail_reached(loop.state, np.array([current, PLANT.vmid]), 20e-9)
    assert reached is not None

    # the stepped solution may leave the node a rounding error inside the range at its arrival
    exact = loop._free

    def rounded(state, span, inputs):
        end, cycles = exact(state, span, inputs)
        end = end.copy()
        end[0] -= sign * rounding_v
        return end, cycles

    monkeypatch.setattr(loop, "_free", rounded)
    spans = reached + np.linspace(0.05e-9, 6e-9, 400)
    ends, cycles = zip(*(loop._future(span) for span in spans))
    pump_nodes = np.array([end[0] for end in ends])
    off_rail = np.count_nonzero(pump_nodes != level)
    steps = np.diff(cycles) / np.diff(spans) / PLANT.frequency(12, level)
    print(f"arrival {reached * 1e9:.4f} ns, {rounding_v} V inside: {off_rail} of {len(spans)} spans end off the "
          f"rail, cycles per span step {steps.min():.4f} to {steps.max():.4f} of the rail's frequency")
    assert off_rail == 0
    assert np.all(np.abs(steps - 1) < 0.05)


@pytest.mark.parametrize("rail, current", [("vtune_low", -8e-6), ("vtune_high", 8e-6)])
def test_filter_lifts_the_node_off_a_weak_pump(rail, current):
    loop = td.Loop(PLANT, 12)
    level = getattr(PLANT, rail)
    sign = np.sign(current)

    # 50 mV across R1 draws about 4.6 uA, and 200 mV about 18 uA, more than the 8 uA pump
    loop.state = np.array([level, level - sign * 0.05, level])
    assert loop._rail(loop.state, current) == level
    loop.state = np.array([level, level - sign * 0.2, level])
    assert loop._rail(loop.state, current) is None
    assert loop._rail(loop.state, -current) is None


# settling at a fraction with a long MASH sequence
@pytest.mark.parametrize("nint, frac", [(26, 52429), (27, 13763)])
@pytest.mark.parametrize("start_s", [1e-9, -1e-9])
def test_plan_settles_at_a_long_mash_sequence(nint, frac, start_s):
    span = td.settle_span_s(TYPICAL, start_s, 0.0, nint=nint, frac=frac)
    run = td.settling_run_s(TYPICAL, start_s, 0.0, nint=nint, frac=frac)
    print(f"N = {td.ratio_value(nint, frac):.5f}, start {start_s * 1e9:+.1f} ns: settled in {span * 1e6:.2f} us, "
          f"run {run * 1e6:.2f} us")
    assert 1.5e-6 < span < 3.5e-6
    assert run == pytest.approx(max(2 * span, span + 128 * PERIOD))


def test_plan_takes_the_later_start():
    early = td.settling_run_s(TYPICAL, -2e-9, 0.0, nint=26, frac=52429)
    late = td.settling_run_s(TYPICAL, 0.5e-9, 0.0, nint=26, frac=52429)
    assert early != pytest.approx(late, rel=0.02)
    for phases in ([-2e-9, 0.5e-9], [0.5e-9, -2e-9]):
        assert td.settling_run_s(TYPICAL, phases, 0.0, nint=26, frac=52429) == max(early, late)
    with pytest.raises(ValueError):
        td.settling_run_s(TYPICAL, [], 0.0)
    with pytest.raises(ValueError):
        td.settling_run_s(TYPICAL, [float("nan")], 0.0)


def start_and_locked(nint, frac, start_s, cycles=1500):
    ratio = td.ratio_value(nint, frac)
    code = TYPICAL.centred_code(ratio * TYPICAL.reference_hz)
    ratios = td.mash_ratios(nint, frac, cycles)
    first = td.mash_phase_s(ratios[:1], ratio, TYPICAL.reference_hz)[0]
    vtune = TYPICAL.vtune_for(code, ratio * TYPICAL.reference_hz)
    start = td.run(TYPICAL, ratios, code, vtune=vtune, phase_s=start_s - first)
    locked = td.run(TYPICAL, ratios, code, vtune=vtune, phase_s=td.static_lag_s(TYPICAL) - first)
    return start, locked


def locked_response_ppm(nint, frac):
    """The start and locked runs' frequency error less the replay alone, and the start less the locked run."""
    start, locked = start_and_locked(nint, frac, 1e-9)
    count = len(locked.phase_error_s)
    times = locked.reference_edges[:count]
    replay = td.frequency_error_ppm(times, locked.divided_edges[:count], locked.counted_ratios[:count],
                                    td.ratio_value(nint, frac), TYPICAL.reference_hz, td.HOLD_WINDOW_CYCLES)
    _, transient = td.transient_error_ppm(start, locked)
    return replay, transient


def test_locked_run_leaves_the_loops_own_response():
    # one NFRAC step above 28 the MASH runs its full sequence, which the loop answers in band
    replay, transient = locked_response_ppm(28, 1)
    print(f"in lock, less the replay alone: up to {np.abs(replay).max():.1f} ppm over 128 cycles; "
          f"the start less the locked run: {np.abs(transient[-400:]).max():.3f} ppm at the end")
    assert np.abs(replay).max() > 10
    assert np.abs(transient[-400:]).max() < 0.1

    # at NFRAC 0 the MASH is in integer mode and the loop has no response of its own
    replay, _ = locked_response_ppm(28, 0)
    print(f"N = 28.00: up to {np.abs(replay).max():.2f} ppm")
    assert np.abs(replay).max() < 1


@pytest.mark.parametrize("offset_ppm", [20.0, -20.0])
def test_offset_trace_is_judged_unsettled(offset_ppm):
    start, locked = start_and_locked(26, 52429, 1e-9)
    times, settled = td.transient_error_ppm(start, locked)
    assert np.all(np.abs(settled[-400:]) < 0.1)

    # divided edges that fall behind by offset_ppm of the elapsed time read as a slow clock
    count = len(start.phase_error_s)
    late = offset_ppm * 1e-6 * (start.reference_edges[:count] - start.reference_edges[0])
    drifting = dataclasses.replace(start, phase_error_s=start.phase_error_s + late)
    _, error = td.transient_error_ppm(drifting, locked)
    print(f"{offset_ppm:+.0f} ppm drift reads {error[-1]:+.2f} ppm over the last window")
    assert error[-1] == pytest.approx(-offset_ppm, abs=0.1)
    with pytest.raises(RuntimeError):
        td.settle_time_s(times, error, td.HOLD_WINDOW_CYCLES, 10.0)


def test_transient_needs_the_same_sequence():
    start, _ = start_and_locked(26, 52429, 1e-9, cycles=300)
    _, other = start_and_locked(27, 13763, 0.0, cycles=300)
    with pytest.raises(ValueError):
        td.transient_error_ppm(start, other)
    with pytest.raises(ValueError):
        td.transient_error_ppm(start, start, window=1000)


def test_crossing_matches_bisection_on_either_side():
    print("the crossing of a run's end by Newton steps lands where bisection does, upwards and downwards")
    modes = td.FilterModes(linear.FILTER, 250.0, False)
    state = np.array([0.60, 0.60, 0.60])
    for current, level in ((100e-6, 0.62), (-100e-6, 0.58)):
        inputs = np.array([current, 0.6])
        times = np.linspace(0, 200e-9, 2001)
        vtune = modes.evolve(state, inputs, times)[:, 2]
        after = int(np.argmax(vtune > level) if current > 0 else np.argmax(vtune <= level))
        low, high = times[after - 1], times[after]
        bottom, top = (0.5, level) if current > 0 else (level, 0.7)
        found = modes.crossing(state, inputs, low, high, bottom, top)

        # plain bisection on the same test
        while high - low > td.SPAN_TOLERANCE_S:
            middle = (low + high) / 2
            inside = bottom < modes.evolve(state, inputs, [middle])[0, 2] <= top
            low, high = (middle, high) if inside else (low, middle)
        print(f"{current * 1e6:+.0f} uA: crossing at {found * 1e9:.6f} ns, bisection {high * 1e9:.6f} ns")
        assert abs(found - high) <= 2 * td.SPAN_TOLERANCE_S
        assert not bottom < modes.evolve(state, inputs, [found])[0, 2] <= top


def test_run_span_of_a_kinked_curve():
    tuning = td.Tuning(np.array([0.3, 0.45, 0.6, 0.75, 0.9]), np.array([4.00, 4.02, 4.05, 4.08, 4.10]) * 1e9)
    # 0.45 to 0.75 is one straight run, 0.2 GHz/V
    middle = tuning.run(0.5)
    assert tuning.run(0.7) == middle
    assert tuning.run_span(middle) == (0.45, 0.75)
    assert tuning.run(0.8) != middle and tuning.run(0.4) != middle

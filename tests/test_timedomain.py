import dataclasses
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

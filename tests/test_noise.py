import math

import numpy as np
import pytest

from model import loop
from model import mash
from model import noise

FREF = 150e6
NINT, FRAC = 27, 0x5A5B
RATIO = mash.mean_ratio(NINT, FRAC)
GRID = np.logspace(3, 8, 2001)


def open_loop(kvco=180e6, current=160e-6):
    return loop.open_loop_gain(GRID, current, kvco, RATIO)


def quiet(frequency):
    return np.full_like(np.asarray(frequency, dtype=float), -200.0)


def budget(oscillator=quiet, pump=0.0, filter_noise=0.0, floor=-300.0, frac=FRAC):
    return noise.jitter_budget(GRID, open_loop(), RATIO, FREF, 160e-6, 180e6, np.full_like(GRID, pump),
                               np.full_like(GRID, filter_noise), oscillator, NINT, frac, reference_floor_dbc=floor)


# MASH term (design review R7)
def test_mash_lines_follow_the_closed_form_within_1_db():
    frequency, power = noise.mash_lines(NINT, FRAC, FREF)
    centres, density = noise.line_density(frequency, power, FREF)
    band = (centres > 1e6) & (centres < 40e6)
    error_db = 10 * np.log10(density[band] / noise.mash_closed_form(centres[band], FREF))
    assert np.all(np.abs(error_db) < 1.0)


def test_mash_jitter_matches_the_closed_form_through_the_loop():
    _, jitter = budget()
    low_pass, _ = noise.closed_loop(open_loop())
    closed = noise.mash_closed_form(GRID, FREF) * np.abs(low_pass) ** 2
    expected = noise.integrate_jitter_s(GRID, closed, RATIO * FREF)
    assert jitter["mash"] == pytest.approx(expected, rel=0.1)
    assert 0.8e-12 < jitter["mash"] < 2.0e-12


def test_whole_ratio_has_no_mash_noise():
    # NFRAC 0 runs in integer mode, and one step above it the shaped noise is back in full
    _, whole = budget(frac=0)
    _, smallest = budget(frac=1)
    _, fraction = budget()
    assert whole["mash"] == 0.0
    assert smallest["mash"] == pytest.approx(fraction["mash"], rel=0.05)
    assert fraction["mash"] > 0.8e-12


def test_whole_ratio_has_no_spur_and_is_never_the_worst():
    frequency = np.logspace(3, 8, 501)
    level, offset = noise.largest_spur_dbc(28, 0, frequency, np.ones_like(frequency), FREF)
    assert level == -math.inf and math.isnan(offset)

    # the whole ratio loses to a fraction in either order
    scores = {(28, 0): level, (27, 16384): -40.0}
    assert noise.worst_of([(28, 0), (27, 16384)], scores.get) == (-40.0, (27, 16384))
    assert noise.worst_of([(27, 16384), (28, 0)], scores.get) == (-40.0, (27, 16384))
    with pytest.raises(ValueError):
        noise.worst_of([(28, 0)], lambda setting: math.inf)


def test_record_must_hold_whole_state_periods():
    assert noise.MASH_RECORD % noise.mash.state_period(FRAC) == 0
    with pytest.raises(ValueError):
        noise.mash_lines(NINT, FRAC, FREF, count=1000)
    with pytest.raises(ValueError):
        noise.mash_lines(NINT, FRAC, FREF, count=noise.MASH_RECORD // 2)


@pytest.mark.parametrize("damage", ["nan", "short", "mean"])
def test_sequence_lines_refuse_bad_input(damage):
    offsets, mean = [1, 0, 0, 0] * 4, 0.25
    if damage == "nan":
        offsets[3] = float("nan")
    elif damage == "short":
        offsets = offsets[:1]
    else:
        mean = 0.3
    with pytest.raises(ValueError):
        noise.sequence_lines(offsets, mean, FREF)


# integration
def test_flat_phase_noise_integrates_to_its_known_jitter():
    level = 1e-14
    jitter = noise.integrate_jitter_s(GRID, np.full_like(GRID, level), 4e9)
    expected = math.sqrt(2 * level * (40e6 - 10e3)) / (2 * math.pi * 4e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "negative", "short_grid", "narrow"])
def test_integration_refuses_bad_input(damage):
    frequency, values = GRID.copy(), np.full_like(GRID, 1e-14)
    if damage == "nan":
        values[100] = np.nan
    elif damage == "negative":
        values[100] = -1e-14
    elif damage == "short_grid":
        values = values[:-1]
    else:
        frequency, values = frequency[:1000], values[:1000]
    with pytest.raises(ValueError):
        noise.integrate_jitter_s(frequency, values, 4e9)


# each source through its own path
def test_reference_floor_is_multiplied_by_n_in_band():
    sources, _ = budget(floor=-150.0)
    in_band = GRID < 50e3
    assert np.allclose(noise.dbc(sources["reference"][in_band]), -150 + 20 * np.log10(RATIO), atol=0.1)


def test_oscillator_noise_is_suppressed_in_band_and_passed_above():
    sources, jitter = budget(oscillator=lambda frequency: -120.0 + 0 * np.asarray(frequency))
    assert noise.dbc(sources["oscillator"][GRID < 20e3]).max() < -150
    assert noise.dbc(sources["oscillator"][GRID > 50e6]).min() > -120.5
    assert jitter["oscillator"] > jitter["reference"]


def test_pump_noise_scales_with_its_density():
    _, single = budget(pump=1e-23)
    _, double = budget(pump=4e-23)
    assert double["pump"] == pytest.approx(2 * single["pump"], rel=1e-6)


def test_filter_noise_reaches_the_output_high_passed():
    sources, _ = budget(filter_noise=1e-16)
    peak = GRID[np.argmax(sources["filter"])]
    assert 0.3e6 < peak < 5e6


def test_wrong_oscillator_shape_fails():
    with pytest.raises(ValueError):
        budget(oscillator=lambda frequency: np.array([-120.0]))


def test_total_is_the_sum_of_squares():
    _, jitter = budget(oscillator=lambda frequency: -110.0 - 20 * np.log10(np.asarray(frequency) / 1e6), floor=-150)
    parts = [value for name, value in jitter.items() if name != "total"]
    assert jitter["total"] == pytest.approx(math.sqrt(sum(value**2 for value in parts)))


# fractional spurs
def textbook_mash(frac, count, bits=16):
    """Undithered MASH 1-1 with the RTL's two-edge pipeline, edge by edge."""
    modulus = 1 << bits
    acc1 = acc2 = carry1 = carry2 = carry1_delayed = carry2_delayed = 0
    sequence = []
    for _ in range(count):
        sequence.append(carry1_delayed + carry2 - carry2_delayed)
        sum1, sum2 = acc1 + frac, acc2 + acc1
        carry1_delayed, carry2_delayed = carry1, carry2
        acc1, carry1 = sum1 % modulus, sum1 >> bits
        acc2, carry2 = sum2 % modulus, sum2 >> bits
    return sequence


def test_simple_sequence_lines_have_their_known_power():
    # y = 1, 0, 0, 0: the phase steps 3/4, -1/4, -1/4, -1/4 cycles, so the fref / 4 line holds pi^2 / 8
    frequency, power = noise.sequence_lines([1, 0, 0, 0] * 4, 0.25, FREF)
    assert frequency[np.argmax(power)] == pytest.approx(FREF / 4)
    assert power.max() == pytest.approx(math.pi**2 / 8, rel=1e-9)
    assert np.sum(power > 1e-20) == 2
    assert frequency[power > 1e-20][1] == pytest.approx(FREF / 2)


def test_undithered_eighth_has_its_known_line():
    # the textbook MASH 1-1 at F = 1/8 repeats every 16 edges, with -9.55 dBc at 9.375 MHz
    sequence = textbook_mash(8192, 16 * 8 + 2)[2:]
    frequency, power = noise.sequence_lines(sequence, 1 / 8, FREF)
    line = power[np.argmin(np.abs(frequency - 9.375e6))]
    assert 10 * np.log10(line) == pytest.approx(-9.55, abs=0.05)


def test_dither_keeps_the_eighth_far_below_its_undithered_lines():
    sequence = textbook_mash(8192, 16 * 8 + 2)[2:]
    plain_frequency, plain_power = noise.sequence_lines(sequence, 1 / 8, FREF)
    frequency, power = noise.mash_lines(NINT, 8192, FREF)
    band = (frequency > 1e6) & (frequency < 40e6)
    plain_band = (plain_frequency > 1e6) & (plain_frequency < 40e6)
    assert 10 * np.log10(power[band].max()) < 10 * np.log10(plain_power[plain_band].max()) - 25
    assert 10 * np.log10(power[band].max()) < -33

    # near the undithered 9.375 MHz line
    near = np.abs(frequency - 9.375e6) < 0.4e6
    plain = plain_power[np.argmin(np.abs(plain_frequency - 9.375e6))]
    assert 10 * np.log10(power[near].max()) < 10 * np.log10(plain) - 35


def test_dithered_spur_is_the_largest_line_through_the_loop():
    frequency = np.logspace(3, 8, 501)
    level, offset = noise.largest_spur_dbc(NINT, 16384, frequency, np.ones_like(frequency), FREF)
    lines, power = noise.mash_lines(NINT, 16384, FREF)
    below = (lines < FREF / 2) & (lines >= 1e3)
    assert level == pytest.approx(10 * np.log10(power[below].max()), abs=0.01)
    assert offset == pytest.approx(lines[below][np.argmax(power[below])])


def test_spur_falls_with_the_loop():
    frequency = np.logspace(3, 8, 501)
    wide, _ = noise.largest_spur_dbc(NINT, 16384, frequency, np.ones_like(frequency), FREF)
    narrow, _ = noise.largest_spur_dbc(NINT, 16384, frequency, np.full_like(frequency, 0.1), FREF)
    assert narrow == pytest.approx(wide - 20, abs=0.01)


# MASH lines through a given loop
def test_one_line_gives_its_known_jitter():
    frequency = np.logspace(3, 9, 601)
    power = 1e-8
    jitter = noise.mash_jitter_s([2e6], [power], frequency, np.ones_like(frequency), 4e9)
    assert jitter == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * 4e9), rel=1e-9)
    half = noise.mash_jitter_s([2e6], [power], frequency, np.full_like(frequency, 0.5), 4e9)
    assert half == pytest.approx(jitter / 2, rel=1e-9)


def test_lines_outside_the_band_are_left_out():
    frequency = np.logspace(3, 9, 601)
    assert noise.mash_jitter_s([5e3, 60e6], [1e-8, 1e-8], frequency, np.ones_like(frequency), 4e9) == 0.0


@pytest.mark.parametrize("damage", ["lines", "grid", "narrow"])
def test_mash_jitter_refuses_bad_input(damage):
    frequency, gain = np.logspace(3, 9, 601), np.ones(601)
    lines, power = [1e6, 2e6], [1e-8, 1e-8]
    if damage == "lines":
        power = power[:1]
    elif damage == "grid":
        gain = gain[:-1]
    else:
        frequency, gain = np.logspace(5, 9, 601), gain
    with pytest.raises(ValueError):
        noise.mash_jitter_s(lines, power, frequency, gain, 4e9)


# locked pump noise
PUMP_GRID = np.logspace(4, 9, 51)


def test_broadband_pump_noise_adds_in_power_by_share():
    states = {"both": np.full(51, 4e-22), "single": np.full(51, 2e-22), "off": np.full(51, 1e-24)}
    mean = noise.pump_density(PUMP_GRID, states, 0.05, 0.10, FREF)
    assert np.allclose(mean, 0.05 * 4e-22 + 0.10 * 2e-22 + 0.85 * 1e-24)
    swapped = noise.pump_density(PUMP_GRID, states, 0.10, 0.05, FREF)
    assert np.allclose(swapped, 0.10 * 4e-22 + 0.05 * 2e-22 + 0.85 * 1e-24)


def test_slow_pump_noise_adds_in_amplitude_by_share():
    # 9e-22 below 10 MHz over a floor of 1e-22: the slow part is 8e-22 in the reset state alone
    both = np.where(PUMP_GRID < 10e6, 9e-22, 1e-22)
    states = {"both": both, "single": np.full(51, 1e-22), "off": np.zeros(51)}
    mean = noise.pump_density(PUMP_GRID, states, 0.1, 0.2, FREF)
    assert mean[0] == pytest.approx(0.1 * 1e-22 + 0.2 * 1e-22 + 0.01 * 8e-22)
    assert mean[-1] == pytest.approx(0.3 * 1e-22)

    # two slow parts add coherently
    states["single"] = np.where(PUMP_GRID < 10e6, 5e-22, 1e-22)
    mean = noise.pump_density(PUMP_GRID, states, 0.1, 0.2, FREF)
    assert mean[0] == pytest.approx(0.3 * 1e-22 + (0.1 * math.sqrt(8e-22) + 0.2 * math.sqrt(4e-22)) ** 2)


@pytest.mark.parametrize("damage", ["missing", "negative", "fractions", "shape", "short"])
def test_pump_noise_refuses_bad_input(damage):
    grid = PUMP_GRID
    states = {"both": np.ones(51) * 1e-22, "single": np.ones(51) * 1e-22, "off": np.ones(51) * 1e-24}
    reset, single = 0.05, 0.1
    if damage == "missing":
        del states["off"]
    elif damage == "negative":
        states["single"][1] = -1e-22
    elif damage == "fractions":
        reset, single = 0.6, 0.5
    elif damage == "shape":
        states["both"] = np.ones(50) * 1e-22
    else:
        grid = np.logspace(4, 7, 51)
    with pytest.raises(ValueError):
        noise.pump_density(grid, states, reset, single, FREF)


# free-running oscillator from the pn estimate
def test_core_falls_20_db_a_decade_above_its_corner():
    level = noise.oscillator_profile(2e-12, 0.0)
    assert level(1e6) == pytest.approx(10 * math.log10(1e-12))
    assert level(1e5) - level(1e6) == pytest.approx(20.0)


def test_core_flicker_adds_below_its_corner():
    level = noise.oscillator_profile(2e-12, 1e6)
    assert level(1e6) == pytest.approx(10 * math.log10(1e-12))
    assert level(1e5) - level(1e6) == pytest.approx(10 * math.log10(100 * 11 / 2))


def test_slow_source_takes_its_shape():
    shape = (np.array([1e4, 1e6, 1e8]), np.array([100.0, 1.0, 1.0]))
    level = noise.oscillator_profile(0.0, 0.0, {"vref": (2e-12, shape)})
    assert level(1e6) == pytest.approx(10 * math.log10(1e-12))
    assert level(1e4) - level(1e6) == pytest.approx(40.0 + 20.0)
    white = noise.oscillator_profile(0.0, 0.0, {"supply": (2e-12, None)})
    assert white(1e4) - white(1e6) == pytest.approx(40.0)


@pytest.mark.parametrize("damage", ["core", "density", "shape"])
def test_oscillator_profile_refuses_bad_input(damage):
    core, slow = 1e-12, {"vref": (1e-12, (np.array([1e4, 1e6]), np.array([10.0, 1.0])))}
    if damage == "core":
        core = float("nan")
    elif damage == "density":
        slow = {"vref": (-1e-12, None)}
    else:
        slow = {"vref": (1e-12, (np.array([1e6, 1e4]), np.array([1.0, 10.0])))}
    with pytest.raises(ValueError):
        noise.oscillator_profile(core, 1e5, slow)

import math

import numpy as np
import pytest

from model import loop
from model import noise

FREF = 150e6
NINT, FRAC = 27, 0x5A5B
RATIO = NINT + FRAC / 65536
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


def test_integer_ratio_has_no_mash_noise():
    _, jitter = budget(frac=0)
    assert jitter["mash"] == 0.0


def test_record_must_hold_whole_state_periods():
    with pytest.raises(ValueError):
        noise.mash_lines(NINT, FRAC, FREF, count=1000)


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
def test_quarter_fraction_spur_is_its_largest_pattern_harmonic():
    # the pattern of F = 0.25 repeats every 8 divided periods
    frequency = np.logspace(3, 8, 501)
    level, offset = noise.largest_spur_dbc(NINT, 16384, frequency, np.ones_like(frequency), FREF)
    ratios = np.array(noise.mash.divider_ratios(NINT, 16384, 64), dtype=float)
    period = (2 * np.pi * np.cumsum(ratios - NINT - 0.25))[-8:]
    harmonics = [abs(np.sum((period - period.mean()) * np.exp(-2j * np.pi * k * np.arange(8) / 8)) / 8) ** 2
                 for k in (1, 2, 3)]
    assert offset == pytest.approx(FREF / 8 * (1 + int(np.argmax(harmonics))))
    assert level == pytest.approx(10 * np.log10(max(harmonics)), abs=0.01)


def test_spur_falls_with_the_loop():
    frequency = np.logspace(3, 8, 501)
    wide, _ = noise.largest_spur_dbc(NINT, 16384, frequency, np.ones_like(frequency), FREF)
    narrow, _ = noise.largest_spur_dbc(NINT, 16384, frequency, np.full_like(frequency, 0.1), FREF)
    assert narrow == pytest.approx(wide - 20, abs=0.01)
    assert noise.largest_spur_dbc(NINT, 0, frequency, np.ones_like(frequency), FREF) is None

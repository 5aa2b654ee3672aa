# Phase noise measurement tests

import math

import numpy as np
import pytest

import pn
from oscillator import MeasureError

PERIOD = 1 / 4.1e9


def kicked_edges(steps, spacing=10, drift=0.0):
    """Rising crossings of an oscillator whose timing moves by steps[k] at kick k, with a slow period drift."""
    count = (len(steps) + 1) * spacing
    index = np.arange(count)
    edges = index * PERIOD + drift * index ** 2
    kicks = []
    for number, step in enumerate(steps):
        kick = (number * spacing + spacing // 2 + 0.3) * PERIOD
        kicks.append(kick)
        edges[edges > kick] += step
    return edges, np.array(kicks)


# timing steps and phases

def test_kick_steps_recover_known_steps():
    print("checking steps of 1 ps and -0.4 ps")
    edges, kicks = kicked_edges([1e-12, -0.4e-12, 0.2e-12], spacing=12)
    assert pn.kick_steps(edges, kicks, recovery=2) == pytest.approx([1e-12, -0.4e-12, 0.2e-12], abs=1e-16)


def test_kick_steps_keep_their_sign_in_either_order():
    edges, kicks = kicked_edges([-0.4e-12, 1e-12], spacing=12)
    assert pn.kick_steps(edges, kicks, recovery=2) == pytest.approx([-0.4e-12, 1e-12], abs=1e-16)


def test_kick_steps_cancel_a_slow_drift():
    print("checking a step under a period drift of 1 fs a cycle")
    edges, kicks = kicked_edges([0.5e-12], spacing=12, drift=0.5e-15)
    assert pn.kick_steps(edges, kicks, recovery=2)[0] == pytest.approx(0.5e-12, rel=0.05)


def test_kick_steps_fail_without_settled_crossings():
    edges, kicks = kicked_edges([1e-12], spacing=4)
    with pytest.raises(MeasureError):
        pn.kick_steps(edges, kicks, recovery=5)


def test_kick_phases():
    edges = np.arange(10) * PERIOD
    phases = pn.kick_phases(edges, [2.25 * PERIOD, 5.75 * PERIOD])
    assert phases == pytest.approx([0.25, 0.75])


def test_kick_outside_the_crossings_fails():
    with pytest.raises(MeasureError):
        pn.kick_phases(np.arange(5) * PERIOD, [7 * PERIOD])


def test_periodic_interp_wraps():
    values = pn.periodic_interp([0.1, 0.4, 0.9], [1.0, 4.0, 9.0], [0.0, 0.25, 0.95])
    assert values == pytest.approx([5.0, 2.5, 7.0])


# phase noise arithmetic

def test_white_noise_on_a_constant_sensitivity():
    print("checking the 1/f^2 term against the closed form")
    isf = np.full(8, 2e-12 / 1e-12)
    white = np.full(8, 1e-22)
    white_part, flicker_part = pn.device_phase_density(isf, white, np.zeros(8), 4e9)
    assert white_part == pytest.approx((4e9 / 1e6) ** 2 * 4.0 * 1e-22)
    assert flicker_part == 0


def test_flicker_cancels_on_an_odd_sensitivity():
    isf = np.sin(2 * math.pi * np.arange(8) / 8)
    _, flicker_part = pn.device_phase_density(isf, np.zeros(8), np.full(8, 1e-20), 4e9)
    assert flicker_part == pytest.approx(0.0, abs=1e-30)


def test_flicker_follows_the_mean_sensitivity():
    isf = 1.0 + np.sin(2 * math.pi * np.arange(8) / 8)
    _, flicker_part = pn.device_phase_density(isf, np.zeros(8), np.full(8, 4e-20), 4e9)
    assert flicker_part == pytest.approx((4e9 / 1e6) ** 2 * 4e-20)


def test_corner_where_the_parts_meet():
    assert pn.flicker_corner(2.0, 1.0) == pytest.approx(0.5e6)
    assert pn.flicker_corner(1.0, 2.0) == pytest.approx(2e6)


def test_mismatched_points_fail():
    with pytest.raises(MeasureError):
        pn.device_phase_density([1, 2, 3], [1, 2], [1, 2, 3], 4e9)


def test_negative_density_fails():
    with pytest.raises(MeasureError):
        pn.device_phase_density([1, 2, 3], [1, -2, 3], [0, 0, 0], 4e9)


def test_slow_source_reading():
    print("checking 1.8 Hz/rtHz at 1 MHz against -117.9 dBc/Hz")
    density = pn.slow_source_density(150e6, 12e-9)
    assert pn.to_dbc(density) == pytest.approx(-117.89, abs=0.02)
    assert pn.to_dbc(pn.slow_source_density(300e6, 12e-9)) == pytest.approx(-111.87, abs=0.02)


def test_slow_source_sign_does_not_matter():
    assert pn.slow_source_density(-1e8, 1e-8) == pn.slow_source_density(1e8, 1e-8)


def test_nan_sensitivity_fails():
    with pytest.raises(MeasureError):
        pn.slow_source_density(float("nan"), 1e-8)


def test_zero_density_has_no_dbc():
    with pytest.raises(MeasureError):
        pn.to_dbc(0.0)


def test_coil_noise_of_a_q10_coil():
    # 0.5 nH at 4.1 GHz with Q 10 is about 1.3 kohm in parallel
    expected = 4 * 1.380649e-23 * 300.15 / (10 * 2 * math.pi * 4.1e9 * 0.5e-9 * (1 + 1 / 100))
    assert pn.coil_noise(4.1e9, 27.0) == pytest.approx(expected, rel=1e-6)


# noise listing

def test_noise_values_read_from_the_log(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("value total0 4.06e-06\nother line\nvalue vref 0.4723\n")
    assert pn._noise_values(log, ["total0", "vref"]) == {"total0": 4.06e-06, "vref": 0.4723}


def test_missing_noise_value_fails(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("value total0 4.06e-06\n")
    with pytest.raises(MeasureError):
        pn._noise_values(log, ["total0", "total1"])


def test_garbled_noise_value_fails(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("value total0 banana\n")
    with pytest.raises(MeasureError):
        pn._noise_values(log, ["total0"])

# Tests of the start-up bench's measurements

import math

import numpy as np
import pytest

import startup
from oscillator import MeasureError


def decay(t, final, step, tau, since):
    return np.where(t < since, final + step, final + step * np.exp(-(t - since) / tau))


def test_settle_time_of_a_known_decay():
    t = np.linspace(0, 2e-6, 20001)
    v = decay(t, 0.47, 0.1, 50e-9, 0.1e-6)
    expected = 50e-9 * math.log(0.1 / 1e-3)
    assert startup.settle_time(t, v, 0.47, 1e-3, 0.1e-6) == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_from_below_and_above():
    t = np.linspace(0, 2e-6, 20001)
    rising = decay(t, 0.47, -0.1, 50e-9, 0.1e-6)
    falling = decay(t, 0.47, 0.1, 100e-9, 0.1e-6)
    assert startup.settle_time(t, rising, 0.47, 1e-3, 0.1e-6) == pytest.approx(230e-9, abs=1e-9)
    assert startup.settle_time(t, falling, 0.47, 1e-3, 0.1e-6) == pytest.approx(460e-9, abs=1e-9)


def test_settle_time_zero_when_always_inside():
    t = np.linspace(0, 1e-6, 101)
    assert startup.settle_time(t, np.full(t.size, 0.4705), 0.47, 1e-3) == 0.0


def test_settle_time_fails_when_not_settled():
    t = np.linspace(0, 1e-6, 1001)
    v = decay(t, 0.47, 0.1, 2e-6, 0.0)
    with pytest.raises(MeasureError):
        startup.settle_time(t, v, 0.47, 1e-3)


def test_settle_time_rejects_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        startup.settle_time(t, np.full(10, 0.47), 0.47, 1e-3)
    with pytest.raises(MeasureError):
        startup.settle_time(t, np.where(t > 5e-7, np.nan, 0.47), 0.47, 1e-3)
    with pytest.raises(MeasureError):
        startup.settle_time(t[::-1], np.full(11, 0.47), 0.47, 1e-3)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1e-6])
    v = np.array([0.0, 1.0])
    assert startup.value_at(t, v, 0.43e-6) == pytest.approx(0.43)
    with pytest.raises(MeasureError):
        startup.value_at(t, v, 1.1e-6)


def test_final_by_fit_recovers_intercept_and_sign():
    drop = np.array([12e-3, 9e-3, 7e-3, 5e-3, 4e-3])
    down = 4.1393e9 + 1.2e12 * drop
    up = 4.1393e9 - 1.2e12 * drop
    final, slope = startup.final_by_fit(drop, down)
    assert final == pytest.approx(4.1393e9, rel=1e-9)
    assert slope == pytest.approx(1.2e12, rel=1e-6)
    final, slope = startup.final_by_fit(drop[::-1], up[::-1])
    assert final == pytest.approx(4.1393e9, rel=1e-9)
    assert slope == pytest.approx(-1.2e12, rel=1e-6)


def test_final_by_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        startup.final_by_fit([1e-3, 2e-3], [4.1e9, 4.2e9])
    with pytest.raises(MeasureError):
        startup.final_by_fit([1e-3, 1e-3, 1e-3], [4.1e9, 4.2e9, 4.3e9])
    with pytest.raises(MeasureError):
        startup.final_by_fit([1e-3, 2e-3, np.nan], [4.1e9, 4.2e9, 4.3e9])

# Tests of the pump bench's release check

import numpy as np
import pytest

import pump
import spur


def pulse(time, start, width):
    return np.where((time >= start) & (time < start + width), 1.2, 0.0)


def test_first_pulse_follows_the_earlier_edge():
    time = np.linspace(0, 20e-9, 20001)
    up = pulse(time, 10e-9, 0.6e-9)
    dn = pulse(time, 10.4e-9, 0.2e-9)
    assert pump.first_pulse(time, up, dn, 0.6, 5e-9) == "up"
    assert pump.first_pulse(time, dn, up, 0.6, 5e-9) == "dn"


def test_first_pulse_ignores_pulses_before_release():
    time = np.linspace(0, 20e-9, 20001)
    up = pulse(time, 12e-9, 0.3e-9)
    dn = pulse(time, 3e-9, 0.3e-9) + pulse(time, 12.4e-9, 0.3e-9)
    assert pump.first_pulse(time, up, dn, 0.6, 5e-9) == "up"
    assert pump.first_pulse(time, up, dn, 0.6, 1e-9) == "dn"


def test_first_pulse_without_pulses_fails():
    time = np.linspace(0, 20e-9, 2001)
    flat = np.zeros_like(time)
    with pytest.raises(spur.MeasureError):
        pump.first_pulse(time, flat, flat, 0.6, 1e-9)

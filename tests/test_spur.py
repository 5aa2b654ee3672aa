# Tests of the spur and pump measurements

import math

import numpy as np
import pytest

import spur

FREF = 150e6
PERIOD = 1 / FREF


def uneven_times(start, stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 40e-12, size=int(2 * (stop - start) / 20e-12))
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((times[times < stop], [stop]))


def ripple(t, amplitude, phase=0.4, seed=5):
    """Coherent 150 MHz component, large harmonics and zero-mean MASH-like charge pulses."""
    v = 0.6 + amplitude * np.cos(2 * math.pi * FREF * t + phase)
    v += 4 * amplitude * np.cos(2 * 2 * math.pi * FREF * t + 1.0)
    v += 3 * amplitude * np.sin(3 * 2 * math.pi * FREF * t)
    rng = np.random.default_rng(seed)
    levels = rng.integers(-1, 3, size=int(t[-1] / PERIOD) + 3)
    weights = np.diff(levels)
    for cycle, weight in enumerate(weights):
        centre = cycle * PERIOD + 0.3e-9
        v += 10 * amplitude * weight * np.exp(-0.5 * ((t - centre) / 0.15e-9) ** 2)
    return v


def test_coherent_component_in_mash_pulses_and_harmonics():
    print("coherent 150 MHz component under harmonics and MASH-like pulses")
    t = uneven_times(0, 2.2e-6)
    start = 0.2e-6
    stop = start + 300 * PERIOD
    amplitude, phase = spur.coherent_component(t, ripple(t, 1e-3), FREF, start, stop)
    assert amplitude == pytest.approx(1e-3, rel=0.03)
    expected = (0.4 + 2 * math.pi * FREF * start + math.pi) % (2 * math.pi) - math.pi
    assert math.cos(phase - expected) > 0.99


def test_twice_the_ripple_reads_twice():
    print("factor of two in the ripple")
    t = uneven_times(0, 1.2e-6)
    stop = 0.1e-6 + 150 * PERIOD
    small, _ = spur.coherent_component(t, ripple(t, 0.5e-3), FREF, 0.1e-6, stop)
    large, _ = spur.coherent_component(t, ripple(t, 1e-3), FREF, 0.1e-6, stop)
    assert large / small == pytest.approx(2.0, rel=1e-6)
    assert spur.spur_dbc(150e6, large, FREF) - spur.spur_dbc(150e6, small, FREF) == pytest.approx(6.0206, abs=1e-3)


def test_spur_of_known_ripple():
    print("sideband of 1 mV at 150 MHz/V")
    assert spur.spur_dbc(150e6, 1e-3, FREF) == pytest.approx(20 * math.log10(0.5e-3), abs=1e-9)


def test_spur_refuses_a_wrong_gain_sign():
    print("negative and zero oscillator gain")
    with pytest.raises(spur.MeasureError):
        spur.spur_dbc(-150e6, 1e-3, FREF)
    with pytest.raises(spur.MeasureError):
        spur.spur_dbc(0.0, 1e-3, FREF)


def test_coherent_component_refuses_a_partial_period():
    print("span of 100.5 periods")
    t = uneven_times(0, 1e-6)
    with pytest.raises(spur.MeasureError):
        spur.coherent_component(t, ripple(t, 1e-3), FREF, 0.1e-6, 0.1e-6 + 100.5 * PERIOD)


def test_coherent_component_refuses_a_short_waveform():
    print("span past the end of the waveform")
    t = uneven_times(0, 0.5e-6)
    with pytest.raises(spur.MeasureError):
        spur.coherent_component(t, ripple(t, 1e-3), FREF, 0.1e-6, 0.1e-6 + 100 * PERIOD)


def test_missing_and_garbled_tables(tmp_path):
    print("missing, empty, short-row and non-numeric waveform files")
    with pytest.raises(spur.MeasureError):
        spur.read_table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spur.MeasureError):
        spur.read_table(empty)
    short = tmp_path / "short.txt"
    short.write_text("time v(vtune)\n0 0.6\n1e-9\n")
    with pytest.raises(spur.MeasureError):
        spur.read_table(short)
    text = tmp_path / "text.txt"
    text.write_text("time v(vtune)\n0 0.6\n1e-9 nan\n")
    with pytest.raises(spur.MeasureError):
        spur.read_table(text)
    words = tmp_path / "words.txt"
    words.write_text("time v(vtune)\n0 0.6\n1e-9 oops\n")
    with pytest.raises(spur.MeasureError):
        spur.read_table(words)


def test_table_round_trip(tmp_path):
    print("well-formed waveform file")
    path = tmp_path / "good.txt"
    path.write_text(" time v(vtune)\n 0.0 0.60\n 1e-9 0.61\n 2e-9 0.62\n")
    table = spur.read_table(path)
    assert table["v(vtune)"][2] == pytest.approx(0.62)


def clock(t, delay, vdd=1.2, edge=30e-12):
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_static_phase_sign_and_size():
    print("feedback 120 ps late, then early")
    t = np.arange(0, 100e-9, 2e-12)
    late = spur.static_phase(t, clock(t, 1e-9), clock(t, 1.12e-9), 0.6, 10e-9, 90e-9, PERIOD)
    early = spur.static_phase(t, clock(t, 1.12e-9), clock(t, 1e-9), 0.6, 10e-9, 90e-9, PERIOD)
    assert late == pytest.approx(120e-12, abs=2e-12)
    assert early == pytest.approx(-120e-12, abs=2e-12)


def test_pulse_count():
    print("twelve pulses in a window")
    t = np.arange(0, 100e-9, 2e-12)
    assert spur.count_pulses(t, clock(t, 1e-9), 0.6, 0, 80e-9) == 12
    assert spur.count_pulses(t, np.zeros_like(t), 0.6, 0, 80e-9) == 0


def test_charge_integral():
    print("charge of a 160 uA, 0.5 ns pulse")
    t = np.linspace(0, 6e-9, 6001)
    current = np.where((t > 1e-9) & (t < 1.5e-9), 160e-6, 0.0)
    assert spur.integral(t, current, 0, 6e-9) == pytest.approx(80e-15, rel=0.01)
    with pytest.raises(spur.MeasureError):
        spur.integral(t, current, 0, 7e-9)


def test_tuning_curve_gain_and_lock():
    print("tuning slope and locking voltage on a parabola")
    vtunes = [0.3, 0.45, 0.6, 0.75, 0.9]
    freqs = [4.2e9 + 150e6 * (v - 0.6) - 40e6 * (v - 0.6) ** 2 for v in vtunes]
    assert spur.tuning_slope(vtunes, freqs, 0.6) == pytest.approx(150e6, rel=1e-6)
    assert spur.tuning_slope(vtunes, freqs, 0.9) == pytest.approx(150e6 - 80e6 * 0.3, rel=1e-6)
    assert spur.locking_voltage(vtunes, freqs, 4.2e9) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(spur.MeasureError):
        spur.locking_voltage(vtunes, freqs[::-1], 4.2e9)
    with pytest.raises(spur.MeasureError):
        spur.locking_voltage(vtunes, freqs, 4.5e9)


def test_largest_deviation_either_sign_and_order():
    print("largest deviation from vmid, above and below")
    vmid = np.full(4, 0.6)
    assert spur.largest_deviation([0.6, 0.608, 0.595, 0.6], vmid) == pytest.approx(0.008)
    assert spur.largest_deviation([0.6, 0.605, 0.591, 0.6], vmid) == pytest.approx(0.009)
    with pytest.raises(spur.MeasureError):
        spur.largest_deviation([], [])
    with pytest.raises(spur.MeasureError):
        spur.largest_deviation([0.6, np.nan], [0.6, 0.6])


def test_best_trim_in_both_orders():
    print("trim code with the smallest net current")
    net = [-9e-6, -6e-6, -3.5e-6, -1e-6, 1.5e-6, 4e-6, 6.5e-6, 9e-6]
    assert spur.best_trim(net) == 3
    assert spur.best_trim([-value for value in net[::-1]]) == 4
    with pytest.raises(spur.MeasureError):
        spur.best_trim(net[:7])


def test_nearest_mid_rail_in_both_orders():
    print("bank code that locks nearest mid-rail")
    assert spur.nearest_mid_rail({11: 0.40, 12: 0.65}, 1.2) == 12
    assert spur.nearest_mid_rail({11: 0.55, 12: 0.85}, 1.2) == 11
    with pytest.raises(spur.MeasureError):
        spur.nearest_mid_rail({}, 1.2)


def test_detrend_takes_out_a_settling_drift():
    print("known ripple on a drift, with and without detrending")
    t = uneven_times(0, 1.1e-6)
    stop = 0.1e-6 + 60 * PERIOD
    drift = 0.6 + 2e4 * t
    plain, _ = spur.coherent_component(t, drift, FREF, 0.1e-6, stop)
    assert plain == pytest.approx(2e4 / (math.pi * FREF), rel=0.02)
    level, _ = spur.coherent_component(t, drift, FREF, 0.1e-6, stop, detrend=True)
    assert level < 1e-3 * plain
    amplitude, _ = spur.coherent_component(t, ripple(t, 1e-3) + drift - 0.6, FREF, 0.1e-6, stop, detrend=True)
    assert amplitude == pytest.approx(1e-3, rel=0.03)
    amplitude, _ = spur.coherent_component(t, ripple(t, 2e-3) + drift - 0.6, FREF, 0.1e-6, stop, detrend=True)
    assert amplitude == pytest.approx(2e-3, rel=0.03)

import numpy as np
import pytest

from model import loop


def second_order_crossover(pump_current, kvco, ratio, r1, c1):
    """Closed form of the crossover with C2 and the R3 C3 branch removed."""
    k = pump_current * kvco / ratio
    # |G|^2 = k^2 (r1^2 w^2 c1^2 + 1) / (w^4 c1^2) = 1, a quadratic in w^2
    a = c1**2
    b = -(k**2) * r1**2 * c1**2
    c = -(k**2)
    w2 = (-b + np.sqrt(b**2 - 4 * a * c)) / (2 * a)
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * r1 * c1))


def test_crossover_matches_second_order_closed_form():
    bare = {"c2": 1e-18, "r3": 1e-3, "c3": 1e-18}
    fc, margin = loop.crossover(160e-6, 150e6, 27.75, **bare)
    expected_fc, expected_margin = second_order_crossover(160e-6, 150e6, 27.75, loop.FILTER["r1"], loop.FILTER["c1"])
    assert fc == pytest.approx(expected_fc, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_design_point_bandwidth_and_margin():
    fc, margin = loop.crossover(160e-6, 180e6, 27.75)
    # the whole filter crosses lower than Icp R1 Kvco / (2 pi N), which reads 10% high
    assert 1.52e6 < fc < 1.68e6
    assert fc < 160e-6 * loop.FILTER["r1"] * 180e6 / (2 * np.pi * 27.75)
    assert 53 < margin < 57


def test_bandwidth_scales_with_oscillator_gain():
    low, _ = loop.crossover(160e-6, 120e6, 28)
    high, _ = loop.crossover(160e-6, 180e6, 28)
    assert 1.05e6 < low < 1.2e6
    assert high > 1.35 * low


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        loop.crossover(-160e-6, 150e6, 27.75)
    with pytest.raises(ValueError):
        loop.crossover(160e-6, 150e6, 0)


def test_settling_time_shorter_for_higher_gain():
    slow = loop.settling_time(160e-6, 120e6, 27.75)
    fast = loop.settling_time(160e-6, 180e6, 27.75)
    assert 0.5e-6 < fast < slow < 5e-6


# open loop on a sampled filter response
GRID = np.logspace(4, 9, 401)


def sampled(**values):
    return loop.filter_impedance(2j * np.pi * GRID, **(loop.FILTER | values))


def test_sampled_crossover_matches_second_order_closed_form():
    bare = {"c2": 1e-18, "r3": 1e-3, "c3": 1e-18}
    fc, margin = loop.sampled_crossover(GRID, sampled(**bare), 160e-6, 150e6, 27.75)
    expected_fc, expected_margin = second_order_crossover(160e-6, 150e6, 27.75, loop.FILTER["r1"], loop.FILTER["c1"])
    assert fc == pytest.approx(expected_fc, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_sampled_crossover_matches_the_exact_filter():
    for kvco in (120e6, 190e6):
        fc, margin = loop.sampled_crossover(GRID, sampled(), 160e-6, kvco, 27.75)
        exact_fc, exact_margin = loop.crossover(160e-6, kvco, 27.75)
        assert fc == pytest.approx(exact_fc, rel=1e-3)
        assert margin == pytest.approx(exact_margin, abs=0.1)


def test_sampled_crossover_sees_double_the_pump_current():
    low, _ = loop.sampled_crossover(GRID, sampled(), 80e-6, 150e6, 27.75)
    high, _ = loop.sampled_crossover(GRID, sampled(), 160e-6, 150e6, 27.75)
    assert 1.4 < high / low < 2.0


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "no_crossing"])
def test_sampled_crossover_refuses_bad_input(damage):
    frequency, impedance, current = GRID.copy(), sampled(), 160e-6
    if damage == "nan":
        impedance[50] = np.nan
    elif damage == "short":
        impedance = impedance[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    else:
        current = 1e-12
    with pytest.raises(ValueError):
        loop.sampled_crossover(frequency, impedance, current, 150e6, 27.75)


# worst bandwidth against a range
@pytest.mark.parametrize("values, worst", [([1.05, 1.5], 1.05), ([1.5, 1.95], 1.95), ([0.9, 1.8], 0.9),
                                           ([1.2, 2.3], 2.3)])
def test_bandwidth_worst_in_both_orders(values, worst):
    assert loop.nearest_to_limits(values, 1.0, 2.0) == worst
    assert loop.nearest_to_limits(values[::-1], 1.0, 2.0) == worst


@pytest.mark.parametrize("values", [[], [1.5, float("nan")]])
def test_bandwidth_worst_refuses_bad_input(values):
    with pytest.raises(ValueError):
        loop.nearest_to_limits(values, 1.0, 2.0)

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import loop

# load the bench by path, as the model bench's tests do
_spec = importlib.util.spec_from_file_location("loop_gain_bench", Path(__file__).resolve().parents[1] / "benches" / "loop_gain.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_two_point_gain_of_a_straight_curve():
    gain = bench.two_point_gain([4.1783e9, 4.2295e9], 0.15)
    print(f"two-point gain {gain / 1e6:.2f} MHz/V")
    assert gain == pytest.approx(170.67e6, rel=1e-4)


def test_two_point_gain_equals_the_parabola_slope_at_the_middle():
    vtunes = np.array([0.45, 0.6, 0.75])
    frequencies = 4.2e9 + 160e6 * (vtunes - 0.6) + 90e6 * (vtunes - 0.6) ** 2
    fit = np.polyfit(vtunes, frequencies, 2)
    assert bench.two_point_gain(frequencies[[0, 2]], 0.15) == pytest.approx(np.polyval(np.polyder(fit), 0.6), rel=1e-9)


@pytest.mark.parametrize("frequencies, step", [([4.23e9, 4.18e9], 0.15), ([4.2e9, 4.2e9], 0.15),
                                               ([4.18e9, 4.23e9], 0.0), ([4.18e9], 0.15), ([0.0, 4.2e9], 0.15)])
def test_two_point_gain_refuses_swapped_flat_or_missing_points(frequencies, step):
    with pytest.raises(ValueError):
        bench.two_point_gain(frequencies, step)


def test_margin_falls_with_a_tenth_of_c1():
    print("the C1 fault's filter, C1 at a tenth, gives a margin far under 50 degrees at the same gain")
    frequency = np.logspace(4, 9, 201)
    values = dict(loop.FILTER)
    _, good = loop.sampled_crossover(frequency, loop.filter_impedance(2j * np.pi * frequency, **values), 162e-6, 170e6, 28)
    values["c1"] /= 10
    _, bad = loop.sampled_crossover(frequency, loop.filter_impedance(2j * np.pi * frequency, **values), 162e-6, 170e6, 28)
    print(f"margin {good:.1f} degrees, with C1 / 10 {bad:.1f} degrees")
    assert good > 50 > bad + 20

import dataclasses

import numpy as np
import pytest

from model import compare
from model import timedomain as td

PLANT = td.linear_plant()
NINT, FRAC = 27, 49152
RATIO = td.ratio_value(NINT, FRAC)
STEP = 200e-12


def step_trace(plant, ratios, step_s=STEP, latency=None):
    if latency is not None:
        plant = dataclasses.replace(plant, divider_latency=latency)
    code = plant.centred_code(RATIO * plant.reference_hz)
    vtune = plant.vtune_for(code, RATIO * plant.reference_hz)
    lag = -plant.pump_offset * plant.period / plant.pump_up
    return td.run(plant, ratios, code, vtune=vtune, phase_s=lag + step_s).phase_error_s


def scaled_gain(plant, gain):
    return dataclasses.replace(plant, pump_up=plant.pump_up * gain, pump_down=plant.pump_down * gain,
                               pump_offset=plant.pump_offset * gain)


@pytest.fixture(scope="module")
def reference_trace():
    print("200 ps phase step at N = 27.75 with the RTL's MASH sequence")
    return step_trace(PLANT, td.mash_ratios(NINT, FRAC, 300))


def test_same_pattern_agrees(reference_trace):
    # the measured record is the model's own trace with the MASH pattern, replayed by a second run
    replay = step_trace(PLANT, td.mash_ratios(NINT, FRAC, 300))
    error = compare.model_error_pct(reference_trace, replay, STEP)
    print(f"same pattern: {error:.3f}%")
    assert error < 1


def test_pattern_one_edge_late_is_caught(reference_trace):
    # a model whose MASH starts one divided edge late no longer replays the pattern bit for bit
    late = step_trace(PLANT, [NINT] + td.mash_ratios(NINT, FRAC, 299))
    error = compare.model_error_pct(reference_trace, late, STEP)
    print(f"pattern one edge late: {error:.1f}%")
    assert error > 50


def test_wrong_divider_latency_is_caught(reference_trace):
    shifted = step_trace(PLANT, td.mash_ratios(NINT, FRAC, 300), latency=0)
    error = compare.model_error_pct(reference_trace, shifted, STEP)
    print(f"latency 0 against 1: {error:.1f}%")
    assert error > 20


@pytest.mark.parametrize("gain", [1.4, 1 / 1.4])
def test_forty_percent_gain_error_reads_about_forty(reference_trace, gain):
    # "about" allows 30 to 55%: the largest difference falls near the overshoot, where the two
    # responses differ by a little more or less than the gain error
    other = step_trace(scaled_gain(PLANT, gain), td.mash_ratios(NINT, FRAC, 300))
    forward = compare.model_error_pct(reference_trace, other, STEP)
    backward = compare.model_error_pct(other, reference_trace, STEP)
    print(f"gain {gain:.3f}: {forward:.1f}%")
    assert 30 < forward < 55
    assert forward == backward


def test_unequal_records_in_both_orders():
    low = np.zeros(5)
    high = np.array([0.0, 0.0, 30e-12, 0.0, 0.0])
    assert compare.model_error_pct(low, high, 200e-12) == pytest.approx(15.0)
    assert compare.model_error_pct(high, low, 200e-12) == pytest.approx(15.0)
    assert compare.model_error_pct(high, low, -200e-12) == pytest.approx(15.0)


@pytest.mark.parametrize("measured, model, step", [
    (np.zeros(5), np.zeros(4), 200e-12),
    (np.zeros(4), np.zeros(5), 200e-12),
    (np.array([0.0, np.nan]), np.zeros(2), 200e-12),
    (np.zeros(2), np.array([np.inf, 0.0]), 200e-12),
    (np.zeros(0), np.zeros(0), 200e-12),
    (np.zeros(3), np.zeros(3), 0.0),
    (np.zeros(3), np.zeros(3), np.nan),
])
def test_bad_records_fail(measured, model, step):
    with pytest.raises(ValueError):
        compare.model_error_pct(measured, model, step)

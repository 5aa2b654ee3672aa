import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import mash
from model import sequencer as sq
from model import timedomain as td

PLANT = td.linear_plant()


def wide_plant(target_hz, offset_steps, step_hz=100e6):
    """Bank of 100 MHz steps with the target offset_steps of a step above code 13 at vmid."""
    top = target_hz - offset_steps * step_hz + 13 * step_hz
    return td.linear_plant(top_hz=top, step_hz=step_hz)


# comparison against the threshold
def test_threshold_sits_half_a_step_below_the_target():
    nint, frac = 27, 49152
    offset = sq.half_step()
    target = 256 * 27.75 / 27
    half = 256 * 12.5e6 / (27 * 150e6)
    print(f"target {target:.3f} counts, threshold {target - half:.3f}")

    # counts either side of the threshold, in both orders
    assert sq.keep_bit(263, nint, frac, offset)
    assert not sq.keep_bit(262, nint, frac, offset)
    assert [sq.keep_bit(count, nint, frac, offset) for count in (262, 263)] == [False, True]

    # with the offset's sign reversed the threshold moves above the target and 263 is cleared
    assert not sq.keep_bit(263, nint, frac, -offset)


@pytest.mark.parametrize("offset_steps", [0.3, -0.3])
def test_search_rounds_to_the_nearer_code(offset_steps):
    # one count is 0.16 of a 100 MHz step, so the nearer code is found from either side
    target = 27.75 * 150e6
    plant = wide_plant(target, offset_steps)
    offset = sq.half_step(bank_step_hz=100e6)
    for phase in (0.1, 0.6):
        result = sq.startup(plant, 27, 49152, phase, offset=offset, settle_cycles=300)
        print(f"target {offset_steps:+.1f} step from code 13, counter phase {phase}: code {result.code}")
        assert result.code == 13
        assert not result.cal_fail


@pytest.mark.parametrize("offset_steps", [0.3, -0.3])
def test_search_with_the_offset_reversed_is_caught(offset_steps):
    # A reversed offset puts the threshold half a step above the target, so code 13 (0.3 step
    # from the target) is cleared and the search stops at code 12, 0.7 or 1.3 steps away.
    plant = wide_plant(27.75 * 150e6, offset_steps)
    right = sq.half_step(bank_step_hz=100e6)
    codes = [sq.startup(plant, 27, 49152, 0.1, offset=sign * right, settle_cycles=300).code for sign in (1, -1)]
    print(f"target {offset_steps:+.1f} step from code 13: offset right {codes[0]}, reversed {codes[1]}")
    assert codes == [13, 12]


def test_search_follows_the_falling_curve():
    result = sq.startup(PLANT, 26, 43909, 0.7)
    nearest = (4.5e9 - td.ratio_value(26, 43909) * 150e6) / 25e6
    print(f"N = 26.67: code {result.code}, trials {result.trials}, counts {result.counts}")
    assert abs(result.code - nearest) <= 1.1
    assert result.trials[0] == 16 and len(result.trials) == 5
    assert result.release_s == pytest.approx((80 + 5 * 260 + 0.5) / 150e6)


# calibration failure
@pytest.mark.parametrize("top_hz, end", [(5.6e9, 31), (3.9e9, 0)])
def test_target_beyond_the_bank_raises_cal_fail(top_hz, end):
    plant = td.linear_plant(top_hz=top_hz)
    result = sq.startup(plant, 27, 49152, 0.3)
    print(f"bank from {top_hz / 1e9:.1f} GHz: code {result.code}, cal_fail {result.cal_fail}")
    assert result.code == end
    assert result.cal_fail
    assert math.isinf(result.lock_time_s)


def test_end_code_within_reach_passes():
    # code 0 a quarter step above the target is the nearer code and raises no failure
    plant = td.linear_plant(top_hz=27.75 * 150e6 + 0.25 * 25e6)
    result = sq.startup(plant, 27, 49152, 0.3)
    assert result.code == 0
    assert not result.cal_fail


# lock time
def test_lock_time_covers_search_and_settling():
    lock, code = sq.lock_time_s(PLANT, 27, 49152, 0.3)
    release = (80 + 5 * 260 + 0.5) / 150e6
    print(f"N = 27.75: lock {lock * 1e6:.2f} us, code {code}")
    assert release < lock < 15e-6
    assert code in (13, 14)


def test_missing_codes_and_bad_settings_fail():
    partial = td.linear_plant(codes=range(10, 20))
    with pytest.raises(td.PlantError):
        sq.startup(partial, 27, 49152, 0.3)
    with pytest.raises(ValueError):
        sq.startup(PLANT, 29, 0, 0.3)
    with pytest.raises(ValueError):
        sq.startup(PLANT, 27, 49152, 1.0)


def test_sweep_settings_are_seeded_and_span_the_range():
    first = sq.sweep_settings(12, seed=3)
    assert first == sq.sweep_settings(12, seed=3)
    assert first != sq.sweep_settings(12, seed=4)
    ratios = [td.ratio_value(nint, frac) for nint, frac, _ in first]
    assert ratios[0] == pytest.approx(26.6667, abs=1 / mash.MODULUS)
    assert ratios[-1] == 28.0
    assert first[-1][:2] == (28, 0)


@pytest.mark.parametrize("times", [(9e-6, 12e-6, 11e-6), (12e-6, 9e-6, 11e-6), (11e-6, 9e-6, 12e-6)])
def test_worst_lock_time_picks_the_largest_in_any_order(monkeypatch, times):
    values = iter(times)

    def fake(plant, nint, frac, phase, **options):
        return sq.Startup(13, False, [], [], 0.0, next(values), 0.6, None)

    monkeypatch.setattr(sq, "startup", fake)
    worst, _, results = sq.worst_lock_time(PLANT, cases=3)
    assert worst == 12e-6
    assert len(results) == 3


def test_chosen_codes_stay_within_a_step_of_the_target():
    plant = td.linear_plant()
    # code 13 sits at 4.175 GHz and code 12 at 4.200 GHz at vmid; one count is about 0.6 step
    assert 13 in sq.chosen_codes(plant, 27, 54613)
    assert set(sq.chosen_codes(plant, 27, 54613)) <= {12, 13, 14}
    assert 12 in sq.chosen_codes(plant, 28, 0)
    assert set(sq.chosen_codes(plant, 28, 0)) <= {11, 12, 13}
    # 4.0005 GHz lies next to code 20 at 4.000 GHz
    assert set(sq.chosen_codes(plant, 26, 43909)) <= {19, 20, 21}


def test_residual_stays_within_its_stated_bound():
    plant = td.linear_plant()
    shares, largest = [], 0.0
    for ratio in np.linspace(26.67, 28.00, 200):
        nint, frac = divmod(round(ratio * mash.MODULUS), mash.MODULUS)
        target = td.ratio_value(nint, frac) * plant.reference_hz
        bound = sq.residual_bound_hz(nint)
        for code in sq.chosen_codes(plant, nint, frac, phases=8):
            residual = target - plant.frequency(code, plant.vmid)
            shares.append(abs(residual) / bound)
            largest = max(largest, abs(residual))
    print(f"{len(shares)} chosen codes, largest residual {largest / 1e6:.1f} MHz, "
          f"{max(shares):.2f} of the bound")
    assert max(shares) <= 1.0

    # half a step alone is exceeded, and the bound is not loose by a factor of two
    assert largest > 12.5e6
    assert max(shares) > 0.75


def test_residual_bound_is_half_a_step_and_one_count():
    assert sq.count_hz(28) == pytest.approx(16.40625e6)
    assert sq.residual_bound_hz(28) == pytest.approx(28.90625e6)
    assert sq.residual_bound_hz(26, bank_step_hz=40e6) == pytest.approx(20e6 + 26 * 150e6 / 256)


# search target
def test_count_target_takes_the_dithered_mean():
    # 256 x 2^16 x (27 + 98305 / 2^17) and exactly 256 x 2^16 x 28 in integer mode
    assert sq.count_target(27, 49152) == 256 * (27 * 65536 + 49152) + 128
    assert sq.count_target(28, 0) == 256 * 28 * 65536
    assert sq.count_target(28, 0) < sq.count_target(27, 65535) + 256
    assert sq.count_target(27, 1) - sq.count_target(27, 0) == 384

    # a count one unit either side of a whole ratio's target, in both orders
    scaled = sq.count_target(28, 0) // (28 * mash.MODULUS)
    assert sq.beyond_target(scaled + 1, 28, 0, 31) and not sq.beyond_target(scaled, 28, 0, 31)
    assert sq.beyond_target(scaled - 1, 28, 0, 0) and not sq.beyond_target(scaled, 28, 0, 0)


def test_count_target_matches_the_rtl():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv").read_text()
    assert "assign target       = {3'd0, nint_q, 24'd0} + {8'd0, nfrac_q, 8'd0} + {24'd0, nfrac_q != 16'd0, 7'd0};" in text
    for nint, frac in [(26, 43691), (27, 49152), (28, 0), (27, 1)]:
        rtl = (nint << 24) + (frac << 8) + (128 if frac else 0)
        assert sq.count_target(nint, frac) == rtl


# accepted ratios
def test_ratio_range_ends_in_both_directions():
    assert sq.ratio_accepted(26, 43691)
    assert not sq.ratio_accepted(26, 43690)
    assert sq.ratio_accepted(28, 0)
    assert not sq.ratio_accepted(28, 1)
    assert sq.ratio_accepted(27, 0) and sq.ratio_accepted(27, 65535)
    assert not sq.ratio_accepted(26, 0)

    # the low end is the step nearest 4.000 GHz with the dither, the high end exactly 4.200 GHz
    assert sq.RATIO_UNITS == (26 * mash.MODULUS + 43691, 28 * mash.MODULUS)
    low, below = (td.ratio_value(26, frac) * 150e6 for frac in (43691, 43690))
    print(f"NFRAC 43691 gives {low / 1e6:.4f} MHz, 43690 gives {below / 1e6:.4f} MHz")
    assert 4.0e9 < low < 4.0e9 + 2.29e3 and below < 4.0e9
    assert abs(low / 4.0e9 - 1) < 1e-6
    assert td.ratio_value(28, 0) * 150e6 == 4.2e9


def test_ratio_range_matches_the_rtl():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"(RATIO_LOW|RATIO_HIGH)\s*=\s*21'd(\d+)", text)}
    print(f"RTL {found}, model {sq.RATIO_UNITS}")
    assert (found["RATIO_LOW"], found["RATIO_HIGH"]) == sq.RATIO_UNITS


@pytest.mark.parametrize("nint, frac", [(26, 43690), (28, 1), (26, 0)])
def test_refused_ratio_never_starts(nint, frac):
    with pytest.raises(ValueError):
        sq.startup(PLANT, nint, frac, 0.3)
    with pytest.raises(ValueError):
        sq.chosen_codes(PLANT, nint, frac, phases=2)


# codes the search reads
def test_read_codes_are_the_trials_on_the_way_to_the_code():
    # 4.1 GHz sits at code 16 of this bank, so the search tries 16, 24, 20, 18 and 17 and keeps 16
    plant = td.linear_plant(top_hz=4.5e9, step_hz=25e6)
    nint, frac = 27, 21845
    codes = sq.read_codes(plant, nint, frac, 0.3)
    print(f"codes read at N = {td.ratio_value(nint, frac):.4f}: {sorted(codes)}")
    assert codes == {16, 24, 20, 18, 17}
    assert sq.startup(plant, nint, frac, 0.3).code == 16


def test_read_codes_hold_code_zero_when_every_bit_is_cleared():
    plant = td.linear_plant(top_hz=4.15e9, step_hz=25e6)
    codes = sq.read_codes(plant, 28, 0, 0.5)
    print(f"codes read with the target above the bank: {sorted(codes)}")
    assert codes == {16, 8, 4, 2, 1, 0}


def test_chosen_codes_come_from_the_phase_settings():
    settings = sq.phase_settings(27, 21845, phases=4, seed=3)
    assert len(settings) == 4 and all(setting[:2] == (27, 21845) for setting in settings)
    assert settings == sq.phase_settings(27, 21845, phases=4, seed=3)
    plant = td.linear_plant(top_hz=4.5e9, step_hz=25e6)
    chosen = {sq.held_search(plant, *setting)[1] for setting in settings}
    assert sq.chosen_codes(plant, 27, 21845, phases=4, seed=3) == sorted(chosen)

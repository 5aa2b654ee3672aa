"""Measurements of the logic bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import bench  # noqa: E402


# vtune monitor
def test_monitor_trips_on_each_side():
    assert bench.monitor(0.6, 1.2) == (0, 0)
    assert bench.monitor(0.24, 1.2) == (1, 0)
    assert bench.monitor(0.26, 1.2) == (0, 0)
    assert bench.monitor(0.96, 1.2) == (0, 1)
    assert bench.monitor(0.94, 1.2) == (0, 0)

    # the high threshold follows vdd
    assert bench.monitor(0.9, 1.14) == (0, 1)


@pytest.mark.parametrize("vtune, vdd", [(float("nan"), 1.2), (0.6, 0.4)])
def test_monitor_refuses_bad_input(vtune, vdd):
    with pytest.raises(ValueError):
        bench.monitor(vtune, vdd)


# plants and the search's result
def test_plant_places_codes_and_slope():
    plant = bench.bank_plant(kvco=150e6, top_hz=4.5e9, step_hz=25e6, vdd=1.2)
    assert plant.frequency(0, 0.6) == pytest.approx(4.5e9)
    assert plant.frequency(2, 0.6) == pytest.approx(4.45e9)
    assert plant.frequency(2, 0.7) == pytest.approx(4.465e9)
    assert plant.frequency(2, 0.5) == pytest.approx(4.435e9)


def test_needed_vtune_and_window():
    plant = bench.bank_plant(kvco=150e6, top_hz=4.5e9, step_hz=25e6, vdd=1.2)

    # code 13 sits at 4.175 GHz at mid-rail, so 27.75 (4.1625 GHz) needs 12.5 MHz less
    vtune = bench.needed_vtune(plant, 13, 27.75)
    assert vtune == pytest.approx(0.6 - 12.5e6 / 150e6)
    assert bench.inside_window(vtune, 1.2)
    assert not bench.inside_window(0.29, 1.2)
    assert not bench.inside_window(0.91, 1.2)
    with pytest.raises(ValueError):
        bench.needed_vtune(plant, 32, 27.75)


def test_residual_sign_and_scale():
    plant = bench.bank_plant(kvco=150e6, top_hz=4.5e9, step_hz=25e6, vdd=1.2)
    assert bench.residual_steps(plant, 13, 27.75, 25e6) == pytest.approx(0.5)
    assert bench.residual_steps(plant, 14, 27.75, 25e6) == pytest.approx(-0.5)
    assert bench.residual_steps(plant, 11, 27.75, 25e6) == pytest.approx(2.5)


def test_residual_bounds():
    # one count at Nint 27 is 15.82 MHz, half a step 12.5 MHz
    low, high = bench.residual_bounds(27, 25e6)
    assert low == pytest.approx(-(12.5e6 + 15.8203125e6) / 25e6)
    assert high == pytest.approx((25e6 - 12.5e6 + 15.8203125e6) / 25e6)

    # a threshold on the wrong side moves codes a whole step up, beyond the high bound
    assert 1.5 > high


def test_sweep_ratios_and_settings():
    ratios = bench.sweep_ratios()
    assert len(ratios) == 268
    assert ratios[0] == 26.6667 and ratios[-1] == 28.0
    assert ratios[-2] == pytest.approx(27.9967)
    assert bench.sweep_ratios(26.67, 28.0, 0.005)[-2:] == [27.995, 28.0]
    assert bench.settings(26.6667) == (26, 43693)
    assert bench.settings(27.75) == (27, 49152)
    assert bench.settings(28.0) == (28, 0)
    with pytest.raises(ValueError):
        bench.settings(29.0)


# reset test output
def test_reset_unknowns_reads_the_count():
    text = "search reached\nreset_unknowns 3 in 522 checks\n"
    assert bench.reset_unknowns(text) == 3
    assert bench.reset_unknowns("reset_unknowns 0 in 10 checks") == 0


@pytest.mark.parametrize("text", [
    "",
    "search reached\n",
    "reset_unknowns x in 522 checks",
    "reset_unknowns 2 of 522 checks",
    "reset_unknowns 0 in 0 checks",
    "reset_unknowns 0 in 5 checks\nreset_unknowns 0 in 5 checks",
])
def test_reset_unknowns_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        bench.reset_unknowns(text)


# first rise of locked after reset release
def test_latest_first_lock_in_any_order():
    release = bench.RESET_RELEASE_S
    rises = [10e-6, 14e-6, 12e-6]
    assert bench.latest_first_lock_us(rises) == pytest.approx(14 - release * 1e6)
    assert bench.latest_first_lock_us(rises[::-1]) == pytest.approx(14 - release * 1e6)

    # reset release lies 2.5 reference periods before time 0
    assert bench.latest_first_lock_us([0.0]) == pytest.approx(2.5 / 150)
    assert bench.latest_first_lock_us([5e-6], release_s=1e-6) == pytest.approx(4.0)


@pytest.mark.parametrize("rises", [[], [10e-6, None], [float("nan")], [float("inf"), 1e-6], [-1e-6]])
def test_latest_first_lock_refuses_a_missing_rise(rises):
    with pytest.raises(ValueError):
        bench.latest_first_lock_us(rises)


# STATUS against the pin
def test_status_mismatches_counts_either_way():
    assert bench.status_mismatches([(1, 1), (0, 0)]) == 0
    assert bench.status_mismatches([(1, 0), (0, 0), (0, 1)]) == 2


@pytest.mark.parametrize("pairs", [[], [(None, 0)], [(1, 2)]])
def test_status_mismatches_refuses_bad_reads(pairs):
    with pytest.raises(ValueError):
        bench.status_mismatches(pairs)


def test_ratio_cases_straddle_the_accepted_ends():
    from model import sequencer

    low, high = sequencer.RATIO_UNITS
    units = [(nint * 65536 + frac, accepted) for _, nint, frac, accepted, _ in bench.RATIO_CASES]
    assert units == [(low - 1, False), (low, True), (high, True), (high + 1, False)]


def test_start_window_cases_straddle_the_16_cycles():
    # START samples the write on its first 16 edges after the recalibration's own
    for _, _, delay, taken in bench.START_WINDOW_CASES:
        assert taken == (1 <= delay and delay + 1 <= 16)
    assert {taken for *_, taken in bench.START_WINDOW_CASES} == {True, False}
    assert {automatic for _, automatic, _, _ in bench.START_WINDOW_CASES} == {True, False}


def test_voided_pair_cases_end_refused_or_rewritten():
    for case, writes, expected, errors in bench.VOIDED_PAIR_CASES:
        assert errors & bench.RATIO_ERROR_BIT, case
        assert writes[-1][0] == bench.NFRAC, case
        if expected is not None:
            assert writes[-2:] == ((bench.NINT, expected[0]), (bench.NFRAC, expected[1])), case


# lock count after release
def test_lock_count_tells_young_from_mature_in_either_order():
    # without a restart locked rises 575.5 and 1023.5 cycles after hold falls
    assert bench.lock_count_ok(575.5, 576) and bench.lock_count_ok(1023.5, 1024)
    assert not bench.lock_count_ok(1023.5, 576) and not bench.lock_count_ok(575.5, 1024)

    # a restart inside the acquisition window adds up to 256 cycles
    assert bench.lock_count_ok(575.5 + 256, 576) and not bench.lock_count_ok(575.5 + 257, 576)
    assert not bench.lock_count_ok(574.5, 576)
    assert bench.claim_cycles(1e-6, 1e-6 + 1023.5 / 150e6) == pytest.approx(1023.5)


@pytest.mark.parametrize("cycles", [float("nan"), float("inf")])
def test_lock_count_refuses_a_missing_claim(cycles):
    with pytest.raises(ValueError):
        bench.lock_count_ok(cycles, 1024)

# Phase noise measurement tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import oscillator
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


# harmonic weighting

TURNS = np.arange(16) / 16


def test_harmonic_amplitudes_of_a_known_wave():
    print("checking the mean, a cosine of 2 and a sine of 0.5 at the second harmonic")
    wave = 1.0 + 2.0 * np.cos(2 * math.pi * TURNS) + 0.5 * np.sin(4 * math.pi * TURNS)
    assert pn.harmonic_amplitude(wave, 0) == pytest.approx(1.0)
    assert pn.harmonic_amplitude(wave, 1) == pytest.approx(2.0)
    assert pn.harmonic_amplitude(wave, 2) == pytest.approx(0.5)


def test_harmonic_needs_enough_points():
    with pytest.raises(MeasureError):
        pn.harmonic_amplitude(np.ones(4), 2)


def test_garbled_samples_fail():
    with pytest.raises(MeasureError):
        pn.harmonic_amplitude([1.0, float("nan"), 2.0, 3.0, 4.0], 1)


def test_each_harmonic_takes_its_own_density():
    print("checking each part against its coefficient and the density at its harmonic")
    isf = 1.0 + 2.0 * np.cos(2 * math.pi * TURNS) + 0.5 * np.sin(4 * math.pi * TURNS)
    densities = np.outer([3e-22, 5e-22, 7e-22], np.ones(16))
    parts = pn.harmonic_phase_density(isf, densities, 4e9)
    scale = (4e9 / 1e6) ** 2
    assert parts == pytest.approx([scale * 3e-22, scale * 4.0 / 2 * 5e-22, scale * 0.25 / 2 * 7e-22])


def test_swapped_densities_give_other_parts():
    isf = 1.0 + 2.0 * np.cos(2 * math.pi * TURNS)
    low, high = np.outer([1e-22, 4e-22, 0], np.ones(16)), np.outer([4e-22, 1e-22, 0], np.ones(16))
    assert pn.harmonic_phase_density(isf, low, 4e9)[1] == pytest.approx(4 * pn.harmonic_phase_density(isf, high, 4e9)[1])


def test_a_modulated_source_keeps_its_timing():
    print("checking a source that follows (1 + cos)^2 against a cosine sensitivity")
    isf = np.cos(2 * math.pi * TURNS)
    density = (1.0 + np.cos(2 * math.pi * TURNS)) ** 2 * 1e-22
    parts = pn.harmonic_phase_density(isf, np.vstack([density] * 3), 4e9)
    scale = (4e9 / 1e6) ** 2 * 1e-22
    # isf (1 + cos) = 0.5 + cos + 0.5 cos 2
    assert parts == pytest.approx([scale * 0.25, scale * 0.5, scale * 0.125])

    # the same source half a cycle later meets the sensitivity's other sign, and its mean turns over
    shifted = np.roll(density, 8)
    parts = pn.harmonic_phase_density(isf, np.vstack([shifted] * 3), 4e9)
    assert parts == pytest.approx([scale * 0.25, scale * 0.5, scale * 0.125])
    assert pn.harmonic_amplitude(isf * np.sqrt(shifted), 0) == pytest.approx(0.5e-11)


def test_mismatched_points_fail():
    with pytest.raises(MeasureError):
        pn.harmonic_phase_density(np.ones(16), np.ones((3, 15)), 4e9)


def test_negative_density_fails():
    densities = np.ones((3, 16))
    densities[1, 4] = -1.0
    with pytest.raises(MeasureError):
        pn.harmonic_phase_density(np.ones(16), densities, 4e9)


def test_flicker_share_of_a_known_split():
    print("checking a flat part of 1 and a flicker part of 2 at the offset")
    isf = np.full(16, 3.0)
    share = pn.flicker_share(isf, np.full(16, 3.0), np.full(16, 1.2))
    assert share == pytest.approx(2.0 / 3.0)


def test_flicker_share_follows_where_each_part_speaks():
    isf = np.cos(2 * math.pi * TURNS) + 0.5
    flat = np.where(isf > 0, 1.0, 0.0)
    flicker = np.where(isf > 0, 0.0, 1.0)
    share = pn.flicker_share(isf, flat + flicker, flat + flicker / 10)
    flicker_part = np.mean(isf * np.sqrt(flicker)) ** 2
    flat_part = np.mean(isf * np.sqrt(flat)) ** 2
    assert share == pytest.approx(flicker_part / (flicker_part + flat_part))


def test_no_flicker_when_the_higher_reading_is_larger():
    assert pn.flicker_share(np.ones(16), np.full(16, 1.0), np.full(16, 1.5)) == 0.0
    assert pn.flicker_share(np.ones(16), np.full(16, 1.5), np.full(16, 1.0)) == pytest.approx(1 / 1.5 * 0.5 * 10 / 9)


def test_garbled_flicker_readings_fail():
    with pytest.raises(MeasureError):
        pn.flicker_share(np.ones(16), np.full(16, float("nan")), np.ones(16))
    with pytest.raises(MeasureError):
        pn.flicker_share(np.ones(16), np.ones(16), np.ones(15))


def test_corner_where_the_parts_meet():
    assert pn.flicker_corner(2.0, 1.0) == pytest.approx(0.5e6)
    assert pn.flicker_corner(1.0, 2.0) == pytest.approx(2e6)


def test_tank_limit_of_a_q10_coil():
    print("checking the tank limit at 4.1 GHz and 0.9 V against the closed form")
    omega = 2 * math.pi * 4.1e9
    series = omega * 1e-9 / 10
    parallel = (omega * 1e-9) ** 2 / series + series
    capacitance = 1 / (omega ** 2 * 1e-9)
    expected = 1.380649e-23 * 300.15 / (parallel * capacitance ** 2 * 0.81 * (2 * math.pi * 1e6) ** 2)
    assert pn.tank_limit(4.1e9, 0.9, 27.0) == pytest.approx(10 * math.log10(expected), abs=1e-6)
    assert pn.tank_limit(4.1e9, 1.8, 27.0) == pytest.approx(10 * math.log10(expected) - 6.02, abs=0.01)


def test_tank_limit_needs_a_swing():
    with pytest.raises(MeasureError):
        pn.tank_limit(4.1e9, 0.0, 27.0)


def test_worse_setting_in_either_order():
    low, high = {"pn_dbc": -110.0}, {"pn_dbc": -106.0}
    assert pn.worst_setting([low, high]) is high
    assert pn.worst_setting([high, low]) is high
    with pytest.raises(MeasureError):
        pn.worst_setting([])


# kick spacing

def test_kicks_step_round_the_cycle_at_their_frequency():
    kicks = pn.kick_times(4.08e9, 15e-9)
    edges = np.arange(400) / 4.08e9
    gap = pn.check_coverage(pn.kick_phases(edges, kicks))
    assert gap == pytest.approx(1 / pn.KICKS, rel=1e-6)


def test_kicks_spaced_for_another_frequency_bunch():
    print("checking that kicks spaced for 4.1 GHz on a 4.08 GHz oscillator fail")
    kicks = pn.kick_times(4.1e9, 15e-9)
    edges = np.arange(400) / 4.08e9
    with pytest.raises(MeasureError):
        pn.check_coverage(pn.kick_phases(edges, kicks))


def test_coverage_in_either_order():
    phases = np.arange(20) / 20
    assert pn.check_coverage(phases) == pytest.approx(0.05)
    assert pn.check_coverage(phases[::-1]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        pn.check_coverage(np.r_[phases[:5], phases[10:]])


# settling of the slow sources

def settling(tau, final=4.1e9, move=-20e6, span=60e-9, ripple=0.0):
    times = np.arange(0.2e-9, span, 0.244e-9)
    values = final - move * np.exp(-times / tau) + ripple * np.sin(2 * math.pi * times / 7e-9)
    return times, values


def test_fit_finds_the_settled_value_past_the_window():
    print("checking a 30 ns settling read over 54 ns")
    times, values = settling(30e-9)
    final, tau = pn.settled_value(times, values, 6e-9, 60e-9, 4.1e9 + 20e6)
    assert final == pytest.approx(4.1e9, abs=0.2e6)
    assert tau == pytest.approx(30e-9, rel=0.05)


def test_fit_works_for_a_move_of_either_sign():
    times, values = settling(30e-9, move=20e6)
    final, _ = pn.settled_value(times, values, 6e-9, 60e-9, 4.1e9 - 20e6)
    assert final == pytest.approx(4.1e9, abs=0.2e6)


def test_segment_far_too_short_fails():
    times, values = settling(30e-9, span=15e-9)
    with pytest.raises(MeasureError):
        pn.settled_value(times, values, 3e-9, 15e-9, 4.1e9 + 20e6)


def test_two_time_constants_fail():
    print("checking that a 4 ns part against a 40 ns part fails the fit")
    times = np.arange(0.2e-9, 80e-9, 0.976e-9)
    values = 4.1e9 + 10e6 * np.exp(-times / 4e-9) - 6e6 * np.exp(-times / 40e-9)
    with pytest.raises(MeasureError):
        pn.settled_value(times, values, 15e-9, 80e-9, 4.1e9 + 4e6)


def test_a_slow_drift_is_read_where_it_stands():
    print("checking a settled 5 ns response under a 1 us drift")
    times = np.arange(0.2e-9, 80e-9, 0.976e-9)
    values = 4.1e9 + 20e6 * np.exp(-times / 5e-9) - 0.2e6 * np.exp(-times / 1e-6)
    final, _ = pn.settled_value(times, values, 15e-9, 80e-9, 4.12e9)
    assert final == pytest.approx(4.1e9 - 0.2e6 * math.exp(-0.08), abs=30e3)
    start, _ = pn.settled_value(times, values, 15e-9, 80e-9, 4.12e9, at=15e-9)
    assert start == pytest.approx(4.1e9 - 0.2e6 * math.exp(-0.015), abs=30e3)


def test_ripple_larger_than_the_tolerance_fails():
    times, values = settling(30e-9, ripple=3e6)
    with pytest.raises(MeasureError):
        pn.settled_value(times, values, 6e-9, 60e-9, 4.1e9 + 20e6)


def test_garbled_frequencies_fail():
    times, values = settling(30e-9)
    values[40] = float("nan")
    with pytest.raises(MeasureError):
        pn.settled_value(times, values, 6e-9, 60e-9, 4.1e9 + 20e6)


def test_each_source_moves_up_and_back_alone():
    for source in pn.SHIFT_SOURCES:
        starts, stop, levels = pn.segment_plan(source, 10.0)
        assert len(starts) == 2 and starts[1] > starts[0] > 0 and stop > starts[-1]
        assert levels[source] == [pn.SHIFT_V, 0.0]
        assert all(levels[other] == [0.0, 0.0] for other in pn.SHIFT_SOURCES if other != source)


def test_unknown_source_has_no_plan():
    with pytest.raises(MeasureError):
        pn.segment_plan("vdd", 10.0)


def test_small_move_is_judged_on_the_floor():
    print("checking a 200 kHz move with 50 kHz of ripple against the 200 kHz floor")
    times, values = settling(8e-9, move=-0.2e6, ripple=50e3)
    final, _ = pn.settled_value(times, values, 6e-9, 60e-9, 4.1e9 + 0.2e6)
    assert final == pytest.approx(4.1e9, abs=50e3)


# slow sources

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


# known-answer tank

ROOT = Path(__file__).resolve().parents[1]
TANK = ROOT / "tests" / "cases" / "tank_q10.spice"


def tank_run(work, name, stop, extra=""):
    deck = f"""Coil tank at Q 10 with a noiseless limiter
.include {work / 'header.spice'}
.include {TANK}
{extra}
.ic v(tankp)=0.4 v(tankn)=-0.4
.option method=trap
.control
set num_threads=1
tran 2p {stop:.6e} 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt v(tankp) v(tankn)
.endc
.end
"""
    (work / f"{name}.sp").write_text(deck)
    oscillator.run_ngspice(work / f"{name}.sp", work / f"{name}.log")
    table = oscillator.read_table(work / f"{name}.txt")
    return table["time"], table["v(tankp)"] - table["v(tankn)"]


def tank_kicks(work, frequency, charge=pn.KICK_CHARGE):
    kicks = pn.kick_times(frequency, 15e-9)
    t, differential = tank_run(work, f"kick_{charge * 1e15:.0f}f", kicks[-1] + 11 / frequency,
                               pn.kick_source(kicks, charge=charge))
    kicked = pn.read_kicks(t, differential, kicks)
    kicked["isf"] = pn.periodic_interp(kicked["phases"], kicked["isf"], np.arange(pn.NOISE_PHASES) / pn.NOISE_PHASES)
    return kicked


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    work = tmp_path_factory.mktemp("tank")
    (work / "header.spice").write_text(f".temp 27\n.include {ROOT / 'models' / 'coil.spice'}\n")
    print("running the tank free, then with kicks")
    t, differential = tank_run(work, "free", 12e-9)
    frequency = oscillator.frequency(t, differential, 6e-9, 12e-9)
    kicked = tank_kicks(work, frequency)
    coil = pn.coil_noise(work, work / "header.spice", kicked["freq_hz"])
    limit = pn.tank_limit(kicked["freq_hz"], kicked["amp_v"], 27.0)
    print(f"tank at {kicked['freq_hz'] / 1e9:.4f} GHz, swing {kicked['amp_v']:.3f} V, limit {limit:.2f} dBc/Hz")
    return {"work": work, "frequency": frequency, "kicked": kicked, "coil": coil, "limit": limit}


def tank_density(kicked, coil):
    densities = np.outer(coil, np.ones(pn.NOISE_PHASES))
    return float(np.sum(2 * pn.harmonic_phase_density(kicked["isf"], densities, kicked["freq_hz"])))


def test_tank_meets_its_formula(tank):
    estimate = pn.to_dbc(tank_density(tank["kicked"], tank["coil"]))
    print(f"method {estimate:.2f} dBc/Hz against {tank['limit']:.2f}")
    assert abs(estimate - tank["limit"]) < 1.0


def test_coil_speaks_only_near_its_harmonics(tank):
    coil = tank["coil"]
    assert coil[0] == 0 and coil[1] > 3 * coil[2] > 0


def test_kick_charge_twice_its_stated_value_fails(tank):
    print("rerunning the kicks with twice the charge the method divides by")
    kicked = tank_kicks(tank["work"], tank["frequency"], charge=2 * pn.KICK_CHARGE)
    estimate = pn.to_dbc(tank_density(kicked, tank["coil"]))
    assert abs(estimate - tank["limit"]) > 1.0


def test_noise_density_twice_or_half_fails(tank):
    for factor in (2.0, 0.5):
        estimate = pn.to_dbc(tank_density(tank["kicked"], factor * tank["coil"]))
        assert abs(estimate - tank["limit"]) > 1.0


def test_double_sideband_reading_fails(tank):
    density = tank_density(tank["kicked"], tank["coil"])
    assert abs(10 * math.log10(density) - tank["limit"]) > 1.0

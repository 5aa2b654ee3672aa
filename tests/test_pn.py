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
        pn.harmonic_amplitude(np.ones(4), 3)


def test_highest_harmonic_is_read_as_sampled():
    print("checking the eighth harmonic of 16 samples, which the samples hold as an alternating sign")
    wave = 0.5 + 0.7 * np.cos(16 * math.pi * TURNS)
    assert pn.harmonic_amplitude(wave, 8) == pytest.approx(0.7)
    assert pn.harmonic_weight(8, 16) == 1.0 and pn.harmonic_weight(7, 16) == 0.5 and pn.harmonic_weight(0, 16) == 1.0


def test_every_harmonic_adds_up_to_the_mean_square():
    print("checking that the weighted harmonics of a random wave give its mean square")
    wave = np.random.default_rng(7).normal(size=16)
    total = sum(pn.harmonic_weight(n, 16) * pn.harmonic_amplitude(wave, n) ** 2 for n in range(9))
    assert total == pytest.approx(np.mean(wave ** 2), rel=1e-9)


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


def pulsed_source(width):
    """A white source that conducts over width of the 16 bias points, centred on the voltage peak."""
    density = np.zeros(16)
    density[[(index - width // 2) % 16 for index in range(width)]] = 1e-22
    return density


def test_pulsed_source_sums_every_harmonic():
    print("checking a white source conducting over 5/16 of the cycle against the cycle's mean of isf^2 S")
    isf = np.sin(2 * math.pi * TURNS) + 0.3
    density = pulsed_source(5)
    parts = pn.harmonic_phase_density(isf, np.vstack([density] * (pn.HARMONICS + 1)), 4e9)
    expected = (4e9 / 1e6) ** 2 * np.mean(isf ** 2 * density)
    assert len(parts) == 9
    assert 10 * math.log10(np.sum(parts) / expected) == pytest.approx(0.0, abs=0.1)

    # the sum to 2 f0 alone is optimistic by more than a decibel here
    assert 10 * math.log10(expected / np.sum(parts[:3])) > 1.0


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


# combining the readings

F0 = 4e9
GAIN = 30.0
# Every harmonic carries enough of the core's part that a slip in its weight moves the core by
# more than 0.2 dB.
SHAPE = {0: 0.2, 1: 1.0, 2: 0.5, 3: 0.45, 4: 0.4, 5: 0.45, 6: 0.4, 7: 0.4, 8: 0.3}
CORE = {"offset": 4e-22, "decade": 2.5e-22, "harmonic": 1e-22}
COIL = 5e-23
MOVED = {"vref": -1.4e9, "varactor_bias": -170e6, "supply": -5e6, "tau_s": 20e-9, "regulator_tau_s": 9e-9,
         "taus_s": [16e-9, 3e-9, 10e-9, 9e-9, 7e-9], "freq_hz": F0}
KICK_END = {"state": {"x1.vcore": 1.97, "x1.x5.pg": 1.1, "x1.x5.n1": 0.9, "x1.x5.nz": 0.8}, "ct_v": 0.48}
SLOW = {"vref": 1.1e-9, "regulator": 3e-9, "varactor_bias": 6e-9}


def stub_isf():
    """SHAPE as cosines of the odd harmonics and sines of the even ones, but a cosine at the eighth,
    which 16 points hold only as an alternating sign, times GAIN (s/C)."""
    wave = np.full(16, SHAPE[0])
    for harmonic, amplitude in SHAPE.items():
        if harmonic:
            wave += amplitude * (np.sin if harmonic % 2 == 0 and harmonic < 8 else np.cos)(
                2 * math.pi * harmonic * TURNS)
    return GAIN * wave


def expected_groups(short=False):
    """Each group's dBc/Hz by hand, both sides of the tank, the core white above the offset and the
    coil falling as 1/n^2 above f0. A harmonic's mean square is half its amplitude squared, but the
    whole of it at the eighth."""
    scale = 2 * (F0 / 1e6) ** 2 * GAIN ** 2
    harmonics = [n for n in SHAPE if n and (n <= 2 or not short)]
    square = {n: SHAPE[n] ** 2 * (1.0 if n == 8 else 0.5) for n in harmonics}
    core = scale * (SHAPE[0] ** 2 * CORE["offset"] + sum(square[n] * CORE["harmonic"] for n in harmonics))
    coil = scale * sum(square[n] * COIL / n ** 2 for n in harmonics)
    slow = {"vref": (MOVED["vref"] * SLOW["vref"] / 1e6) ** 2,
            "regulator": (MOVED["vref"] * SLOW["regulator"] / 1e6) ** 2,
            "varactor_bias": (MOVED["varactor_bias"] * SLOW["varactor_bias"] / 1e6) ** 2,
            "supply": (MOVED["supply"] * 10e-9 / 1e6) ** 2}
    groups = dict(slow, core=core, coil=coil)
    found = {name: 10 * math.log10(value / 2) for name, value in groups.items()}
    found["total"] = 10 * math.log10(sum(groups.values()) / 2)
    return found


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """phase_noise with every run replaced by known readings."""
    points = np.arange(pn.NOISE_PHASES) / pn.NOISE_PHASES
    flat = np.ones(pn.NOISE_PHASES)
    core = np.vstack([CORE["offset"] * flat] + [CORE["harmonic"] * flat] * pn.HARMONICS + [CORE["decade"] * flat])
    coil = np.array([0.0] + [COIL / n ** 2 for n in range(1, pn.HARMONICS + 1)])
    kicked = dict(KICK_END, isf=stub_isf(), phases=points, freq_hz=F0, amp_v=1.0, bias={})
    monkeypatch.setattr(pn, "kick_run", lambda *args, **kwargs: kicked)
    monkeypatch.setattr(pn, "core_noise", lambda *args, **kwargs: core)
    monkeypatch.setattr(pn, "coil_noise", lambda *args, **kwargs: coil)
    monkeypatch.setattr(pn, "sensitivity_run", lambda *args, **kwargs: dict(MOVED))
    monkeypatch.setattr(pn, "slow_noise", lambda *args, **kwargs: dict(SLOW))
    return pn.phase_noise(tmp_path, "header.spice", "cells.spice", 16, 0.6, state={}, center=0.5, temperature=27.0,
                          frequency=F0)


def shortened(tmp_path, monkeypatch, fails, length=40.0, bias=None, starts=None):
    """phase_noise at length ns segments (bias, the two after the bias's move) through stubbed runs whose
    sensitivity run fails when any segment is under fails ns; returns the result and the lengths
    each sensitivity run was given. starts, when given, collects each run's starting state."""
    points = np.arange(pn.NOISE_PHASES) / pn.NOISE_PHASES
    core = np.vstack([CORE["offset"] * np.ones(pn.NOISE_PHASES)] * (pn.HARMONICS + 2))
    coil = np.array([0.0] + [COIL] * pn.HARMONICS)
    lengths = []

    def sensitivity(work, header, netlist, code, vtune, state, center, length_ns, bias_ns=None, **kwargs):
        lengths.append((length_ns, bias_ns))
        if starts is not None:
            starts.append((state, center))
        if min((length_ns,) + tuple(bias_ns or ())) < fails:
            raise MeasureError("segment 2 of the sensitivity run: the fit leaves 900 kHz rms")
        return dict(MOVED)

    kicked = dict(KICK_END, isf=stub_isf(), phases=points, freq_hz=F0, amp_v=1.0, bias={})
    monkeypatch.setattr(pn, "kick_run", lambda *args, **kwargs: kicked)
    monkeypatch.setattr(pn, "core_noise", lambda *args, **kwargs: core)
    monkeypatch.setattr(pn, "coil_noise", lambda *args, **kwargs: coil)
    monkeypatch.setattr(pn, "sensitivity_run", sensitivity)
    monkeypatch.setattr(pn, "slow_noise", lambda *args, **kwargs: dict(SLOW))
    result = pn.phase_noise(tmp_path, "header.spice", "cells.spice", 16, 0.6, state={}, center=0.5, temperature=27.0,
                            frequency=F0, length_ns=length, bias_ns=bias)
    return result, lengths


def test_shortened_sensitivity_run_is_kept_when_it_holds(tmp_path, monkeypatch):
    print("checking that a shortened sensitivity run that fits is used as it is")
    result, lengths = shortened(tmp_path, monkeypatch, fails=0.0)
    assert lengths == [(40.0, None)] and result["segment_ns"] == 40.0
    assert result["regulator_tau_s"] == MOVED["regulator_tau_s"]
    assert result["segment_taus_s"] == MOVED["taus_s"]


def test_failed_shortened_sensitivity_run_is_rerun_at_full_length(tmp_path, monkeypatch):
    print("checking that a shortened sensitivity run whose fit fails is rerun at the full length")
    result, lengths = shortened(tmp_path, monkeypatch, fails=pn.SEGMENT_NS)
    assert lengths == [(40.0, None), (pn.SEGMENT_NS, None)] and result["segment_ns"] == pn.SEGMENT_NS


def test_short_bias_segments_are_kept_when_they_hold(tmp_path, monkeypatch):
    result, lengths = shortened(tmp_path, monkeypatch, fails=0.0, length=pn.SEGMENT_NS, bias=(50.0, 30.0))
    assert lengths == [(pn.SEGMENT_NS, (50.0, 30.0))] and result["bias_segment_ns"] == (50.0, 30.0)


def test_failed_short_bias_segments_are_rerun_at_full_length(tmp_path, monkeypatch):
    print("checking that a full run with short segments around the bias's move falls back to full ones")
    result, lengths = shortened(tmp_path, monkeypatch, fails=pn.SEGMENT_NS, length=pn.SEGMENT_NS, bias=(50.0, 30.0))
    assert lengths == [(pn.SEGMENT_NS, (50.0, 30.0)), (pn.SEGMENT_NS, None)]
    assert result["segment_ns"] == pn.SEGMENT_NS and result["bias_segment_ns"] is None


def test_failed_full_sensitivity_run_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        shortened(tmp_path, monkeypatch, fails=2 * pn.SEGMENT_NS, length=pn.SEGMENT_NS)


def test_sensitivity_run_starts_from_the_kick_run_end(tmp_path, monkeypatch):
    print("checking that the sensitivity run starts from the kick run's end, not the setting run's")
    starts = []
    shortened(tmp_path, monkeypatch, fails=pn.SEGMENT_NS, starts=starts)
    assert starts == [(KICK_END["state"], KICK_END["ct_v"])] * 2


def test_kick_run_keeps_its_settled_end(tmp_path, monkeypatch):
    print("checking the kick run's end state against a regulator that ramps through the run")
    frequency = 4.1e9

    def transient(work, header, netlist, code, vtune, state, center, stop_ns, name, saves, probes):
        t = np.arange(0.0, stop_ns * 1e-9, 2e-12)
        t[-1] = stop_ns * 1e-9
        ramp = t / t[-1]
        table = {"time": t, "v(tankp)": 0.5 + 0.4 * np.sin(2 * math.pi * frequency * t),
                 "v(tankn)": 0.5 - 0.4 * np.sin(2 * math.pi * frequency * t), "v(x1.ct)": 0.47 + 0.01 * ramp}
        for index, net in enumerate(oscillator.STATE_NODES):
            table[f"v({net})"] = 1.0 + index + 0.1 * ramp
        assert all(name in saves for name in table if name != "time")
        return table

    monkeypatch.setattr(pn, "_transient", transient)
    kicked = pn.kick_run(tmp_path, "header.spice", "cells.spice", 16, 0.6, {}, 0.5, frequency, count=16)
    stop = pn.kick_times(frequency, 15e-9, 16)[-1] + (pn.KICK_SPACING + 1) / frequency
    late = 1.0 - 0.5 * pn.STATE_WINDOW_NS * 1e-9 / stop
    for index, net in enumerate(oscillator.STATE_NODES):
        assert kicked["state"][net] == pytest.approx(1.0 + index + 0.1 * late, abs=2e-5)
    assert kicked["ct_v"] == pytest.approx(0.47 + 0.01 * late, abs=2e-6)


def test_phase_noise_of_known_readings(stubbed):
    expected = expected_groups()
    print("checking every group and the total against the hand sum: " +
          ", ".join(f"{name} {value:.2f}" for name, value in expected.items()))
    for source in pn.GROUPS:
        assert stubbed[f"{source}_dbc"] == pytest.approx(expected[source], abs=0.1)
    assert stubbed["pn_dbc"] == pytest.approx(expected["total"], abs=0.1)


def test_phase_noise_sum_to_2f0(stubbed):
    print("checking the sum that stops at 2 f0, which leaves out the harmonics above it")
    short = expected_groups(short=True)
    assert stubbed["core_short_dbc"] == pytest.approx(short["core"], abs=0.1)
    assert stubbed["pn_short_dbc"] == pytest.approx(short["total"], abs=0.1)
    assert stubbed["core_dbc"] - stubbed["core_short_dbc"] > 0.3


def test_phase_noise_flicker_split(stubbed):
    print("checking the 1/f^3 part: 1.67 of the 4 at the offset falls tenfold")
    scale = 2 * (F0 / 1e6) ** 2 * GAIN ** 2
    flicker = scale * SHAPE[0] ** 2 * (CORE["offset"] - CORE["decade"]) * 10 / 9
    assert stubbed["flicker_core"] == pytest.approx(flicker, rel=1e-3)
    white = stubbed["density_tank"] - flicker
    assert stubbed["corner_hz"] == pytest.approx(1e6 * flicker / white, rel=1e-3)


def test_phase_noise_noise_factor(stubbed):
    print("checking the noise factor from the parts near f0")
    assert stubbed["noise_factor"] == pytest.approx(1 + CORE["harmonic"] / COIL, rel=1e-6)


def test_tank_groups_refuse_a_short_coil():
    with pytest.raises(MeasureError):
        pn.tank_groups(stub_isf(), np.ones((9, 16)), np.ones(16), np.ones(3), F0)


# kick spacing

def test_kicks_step_round_the_cycle_at_their_frequency():
    kicks = pn.kick_times(4.08e9, 15e-9)
    edges = np.arange(400) / 4.08e9
    gap = pn.check_coverage(pn.kick_phases(edges, kicks))
    assert gap == pytest.approx(1 / pn.KICKS, rel=1e-6)


def test_bench_kicks_land_on_the_bias_points():
    print(f"checking {pn.BENCH_KICKS} kicks against the {pn.NOISE_PHASES} bias points")
    kicks = pn.kick_times(4.2e9, 15e-9, pn.BENCH_KICKS)
    edges = np.arange(400) / 4.2e9
    phases = pn.kick_phases(edges, kicks)
    assert pn.check_coverage(phases, pn.BENCH_KICKS) == pytest.approx(1 / pn.BENCH_KICKS, rel=1e-6)
    assert np.sort(phases % 1.0) == pytest.approx(np.arange(pn.NOISE_PHASES) / pn.NOISE_PHASES, abs=1e-6)
    with pytest.raises(MeasureError):
        pn.check_coverage(np.r_[phases[:4], phases[8:]], pn.BENCH_KICKS)


def ten_kick_run(kicks):
    """Sampled waveform of a 4.1 GHz oscillator whose timing steps by 0.1 ps at each kick."""
    t = np.arange(0.0, kicks[-1] + 12 * PERIOD, PERIOD / 50)
    shifted = t - 0.1e-12 * np.searchsorted(kicks, t)
    return t, np.sin(2 * np.pi * shifted / PERIOD)


def test_ten_kicks_read_their_steps_and_cover_the_cycle():
    print("checking ten kicks of 0.1 ps, a tenth of a cycle apart in phase")
    kicks = pn.kick_times(1 / PERIOD, 15e-9, kicks=10)
    t, wave = ten_kick_run(kicks)
    read = pn.read_kicks(t, wave, kicks)
    assert len(read["phases"]) == 10
    assert read["isf"] * pn.KICK_CHARGE == pytest.approx(np.full(10, 0.1e-12), rel=0.02)


def test_ten_kicks_on_half_the_cycle_fail():
    print("checking that ten kicks spaced for twenty leave half the cycle unsampled")
    kicks = pn.kick_times(1 / PERIOD, 15e-9)[:10]
    t, wave = ten_kick_run(kicks)
    with pytest.raises(MeasureError):
        pn.read_kicks(t, wave, kicks)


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


def test_each_source_goes_back_alone_at_its_boundary():
    starts, stop, levels = pn.segment_plan(10.0)
    print(f"checking the plan of {len(starts)} segments")
    assert np.all(np.diff(starts) > 0) and starts[0] > 0 and stop > starts[-1]
    for source, boundary in pn.SHIFT_READINGS.items():
        assert levels[source][boundary - 1] - levels[source][boundary] == pn.SHIFT_V
        assert all(levels[other][boundary] == levels[other][boundary - 1] for other in pn.SHIFT_SOURCES
                   if other != source)
    assert all(levels[source][-1] == 0 for source in levels)


def test_segments_take_their_count_of_time_constants():
    print("checking segment lengths from the regulator's time constant")
    assert pn.segment_length(10e-9) == pytest.approx(pn.SEGMENT_TAUS * 10.0)
    assert pn.segment_length(9.7e-9) == 39.0
    assert pn.segment_length(9e-9) < pn.segment_length(12e-9)
    assert pn.segment_length(34e-9) == pn.SEGMENT_NS
    assert pn.segment_length(1e-9) == pn.SHORTEST_SEGMENT_NS


def test_shorter_segments_keep_their_plan():
    long_starts, long_stop, long_levels = pn.segment_plan(10.0)
    starts, stop, levels = pn.segment_plan(10.0, 40.0)
    assert levels == long_levels and len(starts) == len(long_starts)
    assert np.diff(starts) == pytest.approx(40e-9) and stop == pytest.approx(starts[-1] + 40e-9)


def test_short_bias_segments_move_only_the_later_starts():
    print("checking the plan with 50 and 30 ns segments after the bias's move up and back")
    long_starts, long_stop, long_levels = pn.segment_plan(10.0, 80.0)
    starts, stop, levels = pn.segment_plan(10.0, 80.0, (50.0, 30.0))
    assert levels == long_levels and len(starts) == len(long_starts)
    assert np.array(starts) * 1e9 == pytest.approx([10.0, 60.0, 90.0, 170.0, 250.0])
    assert stop == pytest.approx(330e-9)
    returned = pn.SHIFT_READINGS["varactor_bias"]
    assert levels["varactor_bias"][returned - 1] != 0 and levels["varactor_bias"][returned] == 0
    assert starts[returned + 1] - starts[returned] == pytest.approx(30e-9)
    assert pn.segment_plan(10.0, 80.0, None) == (long_starts, long_stop, long_levels)


def test_regulator_tau_is_the_median_after_vref_moves():
    print("checking the regulator's time constant against a drift fitted at 64 ns")
    assert pn.regulator_tau([2.5e-9, 2.7e-9, 64e-9, 8.5e-9, 3.7e-9]) == pytest.approx(8.5e-9)
    assert pn.regulator_tau([2.5e-9, 2.7e-9, 3.7e-9, 64e-9, 8.5e-9]) == pytest.approx(8.5e-9)
    assert pn.regulator_tau([90e-9, 90e-9, 29e-9, 34e-9, 33e-9]) == pytest.approx(33e-9)


@pytest.mark.parametrize("taus", [[1e-9] * 4, [1e-9, 1e-9, float("nan"), 1e-9, 1e-9], [1e-9, 1e-9, 0.0, 1e-9, 1e-9]])
def test_garbled_regulator_taus_fail(taus):
    with pytest.raises(MeasureError):
        pn.regulator_tau(taus)


@pytest.mark.parametrize("tau", [0.0, -9e-9, float("nan"), float("inf")])
def test_garbled_time_constant_fails(tau):
    with pytest.raises(MeasureError):
        pn.segment_length(tau)


def chain_levels(moves):
    """Each source's level at the end of each segment for moves {source: volts}."""
    plan = pn.segment_plan(10.0)[2]
    return {source: [0.5 + moves[source] * level / pn.SHIFT_V for level in plan[source]] for source in pn.SHIFT_SOURCES}


def chain_steps(sensitivity, moves):
    """Frequency step at each boundary of the plan for sensitivities and moves by source."""
    levels = chain_levels(moves)
    count = len(levels["vref"])
    return [sum(sensitivity[source] * (levels[source][index] - levels[source][index - 1]) for source in levels)
            for index in range(1, count)]


def test_chain_gives_each_sensitivity():
    print("checking -1.4 GHz/V, -170 MHz/V and -5 MHz/V from their steps")
    moves = {"vref": 0.02, "varactor_bias": 0.009, "supply": 0.02}
    sensitivity = {"vref": -1.4e9, "varactor_bias": -170e6, "supply": -5e6}
    found = pn.chain_sensitivities(chain_steps(sensitivity, moves), chain_levels(moves))
    for source in sensitivity:
        assert found[source] == pytest.approx(sensitivity[source], rel=1e-9)


def test_chain_keeps_each_sign():
    moves = {"vref": 0.02, "varactor_bias": 0.009, "supply": 0.02}
    sensitivity = {"vref": -1.4e9, "varactor_bias": 170e6, "supply": -5e6}
    found = pn.chain_sensitivities(chain_steps(sensitivity, moves), chain_levels(moves))
    assert found["varactor_bias"] > 0 > found["supply"] and found["vref"] == pytest.approx(-1.4e9)
    sensitivity = {"vref": 1.4e9, "varactor_bias": -170e6, "supply": 5e6}
    found = pn.chain_sensitivities(chain_steps(sensitivity, moves), chain_levels(moves))
    assert found["varactor_bias"] < 0 < found["supply"] and found["vref"] == pytest.approx(1.4e9)


def test_chain_fails_on_a_source_that_did_not_move():
    moves = {"vref": 0.02, "varactor_bias": 0.001, "supply": 0.02}
    steps = chain_steps({"vref": -1.4e9, "varactor_bias": -170e6, "supply": -5e6}, moves)
    with pytest.raises(MeasureError):
        pn.chain_sensitivities(steps, chain_levels(moves))
    with pytest.raises(MeasureError):
        pn.chain_sensitivities(steps[:-1], chain_levels({"vref": 0.02, "varactor_bias": 0.01, "supply": 0.02}))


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

def test_swept_values_check_their_frequencies(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("value a_0 1e-22\nvalue fa_0 1e6\nvalue a_1 2e-22\nvalue fa_1 1e7\n")
    assert pn._swept_values(log, [("a", 1e6, 1e7, 2)]) == [1e-22, 2e-22]
    log.write_text("value a_0 1e-22\nvalue fa_0 1e6\nvalue a_1 2e-22\nvalue fa_1 5.5e6\n")
    with pytest.raises(MeasureError):
        pn._swept_values(log, [("a", 1e6, 1e7, 2)])


def test_core_readings_land_in_their_rows(tmp_path, monkeypatch):
    print("checking that the core deck holds each bias point and that its readings land in their rows")
    bias = {net: np.linspace(0.1, 0.4, 16) + shift for net, shift in (("tankp", 0.0), ("tankn", 0.5),
                                                                      ("x1.vcore", 1.0))}

    def fake_ngspice(deck_path, log_path):
        deck = deck_path.read_text()
        assert deck.count("alter vfp dc = ") == 16 and "alter vfc dc = 1.10000" in deck
        lines = []
        for index in range(16):
            for label, start, stop, count in ((f"o{index}", 1e6, 1e7, 2), (f"h{index}", 4e9, 32e9, 8)):
                for point, frequency in enumerate(np.linspace(start, stop, count)):
                    value = (index + 1) * 1e-22 * (10 + point if label[0] == "h" else 1 + 8 * point)
                    lines += [f"value {label}_{point} {value:.6e}", f"value f{label}_{point} {frequency:.9e}"]
        log_path.write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(oscillator, "run_ngspice", fake_ngspice)
    rows = pn.core_noise(tmp_path, "header.spice", "cells.spice", bias, 4e9)
    assert rows.shape == (pn.HARMONICS + 2, 16)
    scale = (np.arange(16) + 1) * 1e-22
    assert rows[0] == pytest.approx(scale)
    assert rows[3] == pytest.approx(12 * scale)
    assert rows[-1] == pytest.approx(9 * scale)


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
.include "{work / 'header.spice'}"
.include "{TANK}"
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
    (work / "header.spice").write_text(f".temp 27\n.include \"{ROOT / 'models' / 'coil.spice'}\"\n")
    print("running the tank free, then with kicks")
    t, differential = tank_run(work, "free", 12e-9)
    frequency = oscillator.frequency(t, differential, 6e-9, 12e-9)
    kicked = tank_kicks(work, frequency)
    coil = pn.coil_noise(work, work / "header.spice", kicked["freq_hz"])
    limit = pn.tank_limit(kicked["freq_hz"], kicked["amp_v"], 27.0)
    print(f"tank at {kicked['freq_hz'] / 1e9:.4f} GHz, swing {kicked['amp_v']:.3f} V, limit {limit:.2f} dBc/Hz")
    return {"work": work, "frequency": frequency, "kicked": kicked, "coil": coil, "limit": limit}


def tank_density(kicked, coil):
    silent = np.zeros((len(coil), pn.NOISE_PHASES))
    return pn.tank_groups(kicked["isf"], silent, silent[0], coil, kicked["freq_hz"])["density_coil"]


def test_tank_meets_its_formula(tank):
    estimate = pn.to_dbc(tank_density(tank["kicked"], tank["coil"]))
    print(f"method {estimate:.2f} dBc/Hz against {tank['limit']:.2f}")
    assert abs(estimate - tank["limit"]) < 1.0


def test_coil_speaks_only_near_its_harmonics(tank):
    coil = tank["coil"]
    assert len(coil) == pn.HARMONICS + 1
    assert coil[0] == 0 and coil[1] > 3 * coil[2] > 0 and coil[2] > coil[-1] > 0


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

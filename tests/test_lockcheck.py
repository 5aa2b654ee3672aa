import numpy as np
import pytest

import lockcheck

PERIOD = 1 / 150e6


def square(time, period, delay=0.0):
    return np.where(((time - delay) / period) % 1 < 0.5, 1.2, 0.0)


def test_rising_crossings_of_known_wave():
    time = np.linspace(0, 10e-9, 100001)
    value = square(time, 1e-9, delay=0.1e-9)
    edges = lockcheck.crossings(time, value, 0.6)
    assert len(edges) == 10
    assert edges[1] == pytest.approx(1.1e-9, abs=2e-13)
    falling = lockcheck.crossings(time, value, 0.6, rising=False)
    assert falling[0] == pytest.approx(0.6e-9, abs=2e-13)


def test_phase_error_sign_follows_late_feedback():
    reference = np.arange(20) * PERIOD
    late = reference + 100e-12
    early = reference - 100e-12
    assert lockcheck.phase_errors(reference, late, PERIOD)[1].mean() == pytest.approx(100e-12)
    assert lockcheck.phase_errors(reference, early, PERIOD)[1].mean() == pytest.approx(-100e-12)


def mash_feedback(nint, frac, count, offset_ppm, skip=0, lag=-300e-12):
    """Feedback edges of a clock offset_ppm fast, dithered by the MASH sequence from its edge skip."""
    from model import mash, timedomain

    ratio = mash.mean_ratio(nint, frac)
    ratios = mash.divider_ratios(nint, frac, count + 80)
    reference = np.arange(count) * PERIOD
    quantisation = timedomain.mash_phase_s(ratios[skip:skip + count], ratio, 1 / PERIOD)
    feedback = reference * (1 - offset_ppm * 1e-6) + quantisation + lag
    return reference, feedback, ratios, ratio


@pytest.mark.parametrize("nint, frac", [(26, 43909), (27, 13763), (27, 49152)])
@pytest.mark.parametrize("skip", [0, 5])
def test_frequency_error_of_known_offset_at_any_fraction(nint, frac, skip):
    for offset_ppm in (25.0, -50.0):
        reference, feedback, ratios, ratio = mash_feedback(nint, frac, 300, offset_ppm, skip)
        error, window = lockcheck.window_frequency_error_ppm(reference, feedback, PERIOD, 128, ratios, ratio)
        assert error == pytest.approx(-offset_ppm, abs=0.1)
        assert len(window) == 128


def test_the_replay_is_what_cancels_the_pattern():
    reference, feedback, ratios, ratio = mash_feedback(26, 43909, 300, 25.0)
    error, _ = lockcheck.window_frequency_error_ppm(reference, feedback, PERIOD, 128, [26] * 400, ratio)
    assert abs(error + 25.0) > 1.0


def test_too_few_ratios_fail():
    reference, feedback, ratios, ratio = mash_feedback(27, 13763, 300, 25.0)
    with pytest.raises(ValueError):
        lockcheck.window_frequency_error_ppm(reference, feedback, PERIOD, 128, ratios[:200], ratio)


def test_slip_before_the_window_is_a_whole_period():
    reference, feedback, ratios, ratio = mash_feedback(27, 49152, 300, 25.0)
    # the first feedback edge is lost during acquisition, so pairing in order puts the rest a period late
    error, window = lockcheck.window_frequency_error_ppm(reference[:-1], feedback[1:], PERIOD, 128, ratios[1:], ratio)
    assert error == pytest.approx(-25.0, abs=0.1)
    _, unslipped = lockcheck.window_frequency_error_ppm(reference, feedback, PERIOD, 128, ratios, ratio)
    assert window.mean() == pytest.approx(unslipped.mean(), abs=20e-12)


def test_slip_in_window_raises():
    reference, feedback, ratios, ratio = mash_feedback(27, 49152, 150, 0.0)
    with pytest.raises(ValueError):
        lockcheck.window_frequency_error_ppm(reference, np.delete(feedback, 140), PERIOD, 128, ratios, ratio)


def test_count_errors_catches_wrong_and_missing_periods():
    oscillator = np.arange(400) * 0.25e-9
    ratios = [27, 28, 26, 29, 27, 28]
    starts = np.concatenate([[0], np.cumsum(ratios)])
    divider = oscillator[starts] - 1e-12
    assert lockcheck.count_errors(oscillator, divider, ratios) == 0
    assert lockcheck.count_errors(oscillator, divider, [28, 27, 26, 29, 27, 28]) == 2
    assert lockcheck.count_errors(oscillator, np.delete(divider, 3), ratios) >= 1


def test_correction_sign():
    assert lockcheck.correction_sign_right(100e-12, 2e-3)
    assert not lockcheck.correction_sign_right(100e-12, -2e-3)
    assert lockcheck.correction_sign_right(-100e-12, -2e-3)
    with pytest.raises(ValueError):
        lockcheck.correction_sign_right(0.0, 1e-3)


def test_table_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.5 0.7\n2e-9 1 0.2\n")
    table = lockcheck.read_table(good, ["v(a)", "v(b)"])
    assert table["v(b)"][1] == pytest.approx(0.7)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        lockcheck.read_table(garbled, ["v(a)"])
    with pytest.raises(ValueError):
        lockcheck.read_table(good, ["v(c)"])
    with pytest.raises(FileNotFoundError):
        lockcheck.read_table(tmp_path / "missing.txt", ["v(a)"])
    for name, text in (("short.txt", "time v(a)\n0 0\n"), ("nan.txt", "time v(a)\n0 0\n1e-9 nan\n")):
        bad = tmp_path / name
        bad.write_text(text)
        with pytest.raises(ValueError):
            lockcheck.read_table(bad, ["v(a)"])


@pytest.mark.parametrize("nint, frac", [(26, 43909), (27, 13763)])
def test_settling_time_of_decaying_frequency_error(nint, frac):
    from model import mash, timedomain

    cycles = 600
    ratio = mash.mean_ratio(nint, frac)
    ratios = mash.divider_ratios(nint, frac, cycles + 80)
    reference = np.arange(cycles) * PERIOD
    dither = timedomain.mash_phase_s(ratios[2:cycles + 2], ratio, 1 / PERIOD)
    # frequency error decaying from 1000 ppm with a 0.5 us time constant
    tau = 0.5e-6
    phase = np.cumsum(1000 * np.exp(-reference / tau) * 1e-6 * PERIOD)
    settle = lockcheck.settling_time(reference, reference - phase + dither, PERIOD, 64, 10.0, ratios, ratio)
    # 1000 ppm decays to 10 ppm at tau ln(100) = 2.3 us, give or take the window
    assert 2.0e-6 < settle < 2.9e-6
    faster = reference - np.cumsum(1000 * np.exp(-reference / (tau / 2)) * 1e-6 * PERIOD) + dither
    assert lockcheck.settling_time(reference, faster, PERIOD, 64, 10.0, ratios, ratio) < settle


def test_settling_time_raises_when_not_settled():
    from model import mash

    reference = np.arange(300) * PERIOD
    feedback = reference * (1 - 100e-6)
    with pytest.raises(ValueError):
        lockcheck.settling_time(reference, feedback, PERIOD, 64, 10.0, mash.divider_ratios(27, 0, 400), 27)


def test_cosimulation_reversals_are_counted_and_bounded():
    import simulate

    output = ("x\nError: time reversal (1.31047e-07->1.310410899e-07) in Icarus Shim VPI!\n"
              "Error: time reversal (2.87718e-07->2.877154885e-07) in Icarus Shim VPI!\ny\n")
    count, largest, rest = simulate.reversals(output)
    assert count == 2
    assert largest == pytest.approx(5.91e-12, rel=0.01)
    assert "Error" not in rest
    assert simulate.reversals("no events\n")[:2] == (0, 0.0)


def event_model_edges(nint, frac, start_s, cycles=1500):
    """Reference and divided edges of the event model from a start start_s late, with its MASH ratios."""
    from model import timedomain

    plant = timedomain.linear_plant(kvco=164.6e6, pump_current=162e-6)
    ratio = timedomain.ratio_value(nint, frac)
    code = plant.centred_code(ratio / PERIOD)
    ratios = timedomain.mash_ratios(nint, frac, cycles + 80)
    first = timedomain.mash_phase_s(ratios[:1], ratio, 1 / PERIOD)[0]
    trace = timedomain.run(plant, ratios[:cycles], code, vtune=plant.vtune_for(code, ratio / PERIOD),
                           phase_s=start_s - first)

    # the model's divider counts each ratio one period after it is presented, its first one twice
    assert list(trace.counted_ratios[1:20]) == ratios[:19]
    return trace.reference_edges, trace.divided_edges, ratios[:1] + ratios, ratio


@pytest.mark.parametrize("nint, frac", [(26, 52429), (27, 13763)])
@pytest.mark.parametrize("start_s", [1e-9, -1e-9])
def test_lock_judgement_at_a_long_mash_sequence(nint, frac, start_s):
    reference, divided, ratios, ratio = event_model_edges(nint, frac, start_s)
    assert divided[0] - reference[0] == pytest.approx(start_s, abs=50e-12)

    # over the hold window's length the loop's own response to the sequence stays inside 10 ppm
    settled = lockcheck.settling_time(reference, divided, PERIOD, 128, 10.0, ratios, ratio) - reference[0]
    error, _ = lockcheck.window_frequency_error_ppm(reference, divided, PERIOD, 128, ratios, ratio)
    print(f"N = {ratio:.5f}, start {start_s * 1e9:+.1f} ns: settled in {settled * 1e6:.2f} us, "
          f"{error:+.2f} ppm over the last 128 cycles")
    assert 1.5e-6 < settled < 3.5e-6
    assert abs(error) < 5.0


@pytest.mark.parametrize("offset_ppm", [20.0, -20.0])
def test_lock_judgement_sees_an_offset_at_a_long_mash_sequence(offset_ppm):
    reference, divided, ratios, ratio = event_model_edges(26, 52429, 1e-9)
    count = min(len(reference), len(divided))
    reference, divided = reference[:count], divided[:count]
    clean, _ = lockcheck.window_frequency_error_ppm(reference, divided, PERIOD, 128, ratios, ratio)

    # divided edges that fall behind by offset_ppm of the elapsed time
    drifting = divided + offset_ppm * 1e-6 * (reference - reference[0])
    error, _ = lockcheck.window_frequency_error_ppm(reference, drifting, PERIOD, 128, ratios, ratio)
    print(f"{offset_ppm:+.0f} ppm drift reads {error:+.2f} ppm, {clean:+.2f} ppm without it")
    assert error - clean == pytest.approx(offset_ppm, abs=0.5)
    with pytest.raises(ValueError, match="not settled"):
        lockcheck.settling_time(reference, drifting, PERIOD, 128, 10.0, ratios, ratio)


@pytest.mark.parametrize("nint, frac", [(26, 43909), (27, 13763)])
@pytest.mark.parametrize("lead", [4, 0])
def test_mash_that_starts_after_the_first_edges(nint, frac, lead):
    from model import mash, timedomain

    # the first lead divided periods count NINT before the sequence starts, as in the settling run
    ratio = timedomain.ratio_value(nint, frac)
    ratios = mash.divider_ratios(nint, frac, 400)
    counted = [nint] * lead + ratios[:300 - lead]
    reference = np.arange(300) * PERIOD
    for offset_ppm in (25.0, -50.0):
        feedback = reference * (1 - offset_ppm * 1e-6) + timedomain.mash_phase_s(counted, ratio, 1 / PERIOD)
        times, errors = lockcheck.paired_errors(reference, feedback, PERIOD)
        _, offset = lockcheck.quantisation_phase(times, errors, ratios, ratio, 128)
        error, _ = lockcheck.window_frequency_error_ppm(reference, feedback, PERIOD, 128, ratios, ratio)
        assert offset == -lead
        assert error == pytest.approx(-offset_ppm, abs=0.1)


def test_whole_ratio_aligns_at_no_offset():
    from model import mash, timedomain

    # every offset fits an integer-mode sequence alike, so the nearest one is taken
    ratios = mash.divider_ratios(28, 0, 400)
    reference = np.arange(300) * PERIOD
    feedback = reference * (1 - 25e-6) + timedomain.mash_phase_s(ratios[:300], 28.0, 1 / PERIOD)
    times, errors = lockcheck.paired_errors(reference, feedback, PERIOD)
    phase, offset = lockcheck.quantisation_phase(times, errors, ratios, 28.0, 128)
    assert offset == 0
    assert np.all(phase == 0)


def test_aligned_ratios():
    ratios = [27, 28, 26, 29, 27, 28]
    assert lockcheck.aligned_ratios(ratios, -2, 5, 27) == [27, 27, 27, 28, 26]
    assert lockcheck.aligned_ratios(ratios, 1, 4, 27) == [28, 26, 29, 27]
    with pytest.raises(ValueError):
        lockcheck.aligned_ratios(ratios, 3, 4, 27)
    with pytest.raises(ValueError):
        lockcheck.aligned_ratios(ratios, -lockcheck.LEAD_EDGES - 1, 4, 27)


# oscillator frequency over the transistor cycles
TARGET_HZ = 27.75 * 150e6


def tank_edges(ppm_by_cycle, cycles=10, phase=0.37):
    """Rising edges of an oscillator that runs ppm_by_cycle[k] off TARGET_HZ over reference period k."""
    edges, time = [], phase / TARGET_HZ
    for k in range(cycles):
        period = 1 / (TARGET_HZ * (1 + ppm_by_cycle[k] * 1e-6))
        while time < (k + 1) * PERIOD:
            edges.append(time)
            time += period
    return np.array(edges), np.arange(cycles + 1) * PERIOD


def test_cycle_frequency_of_a_known_offset():
    ppm = [0, 0, 250, 250, -80, 120, 0, 40, 0, 60]
    edges, reference = tank_edges(ppm)
    frequencies = lockcheck.cycle_frequencies(edges, reference)
    print("read ppm:", np.round((frequencies / TARGET_HZ - 1) * 1e6, 2))
    assert len(frequencies) == 10
    # the first edge of each period still follows the one before, so allow 2 ppm
    assert np.allclose((frequencies / TARGET_HZ - 1) * 1e6, ppm, atol=2.0)


def test_cycle_frequency_sees_a_factor_of_two():
    edges, reference = tank_edges([0] * 10)
    frequencies = lockcheck.cycle_frequencies(edges[::2], reference)
    assert np.allclose(frequencies, TARGET_HZ / 2, rtol=1e-4)


@pytest.mark.parametrize("ppm, worst", [([0, 0, 90, -120, 0, 0, 0, 0, 0, 0], -120.0),
                                        ([0, 0, -120, 90, 0, 0, 0, 0, 0, 0], -120.0),
                                        ([0, 0, -90, 120, 0, 0, 0, 0, 0, 0], 120.0),
                                        ([0, 0, 120, -90, 0, 0, 0, 0, 0, 0], 120.0)])
def test_worst_cycle_in_either_order(ppm, worst):
    frequencies = TARGET_HZ * (1 + np.array(ppm) * 1e-6)
    found = lockcheck.worst_ppm(frequencies, TARGET_HZ, 3, 10)
    print(f"cycles {ppm[2:4]}: worst {found:+.1f} ppm")
    assert found == pytest.approx(worst, abs=1e-6)


def test_worst_cycle_leaves_out_the_first_two():
    frequencies = TARGET_HZ * (1 + np.array([3000, -2000, 10, 20, -30, 5, 0, 0, 0, 0]) * 1e-6)
    assert lockcheck.worst_ppm(frequencies, TARGET_HZ, 3, 10) == pytest.approx(-30.0, abs=1e-6)


@pytest.mark.parametrize("frequencies", [[TARGET_HZ] * 9, [TARGET_HZ] * 9 + [float("nan")]])
def test_worst_cycle_needs_every_cycle(frequencies):
    with pytest.raises(ValueError):
        lockcheck.worst_ppm(frequencies, TARGET_HZ, 3, 10)


def test_cycle_frequency_needs_edges_in_every_period():
    edges, reference = tank_edges([0] * 10)
    with pytest.raises(ValueError):
        lockcheck.cycle_frequencies(edges[edges < 5 * PERIOD], reference)
    with pytest.raises(ValueError):
        lockcheck.cycle_frequencies(edges[::-1], reference)
    with pytest.raises(ValueError):
        lockcheck.cycle_frequencies(edges, reference[:1])


def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 3 * PERIOD, 3001)
    value = 0.6 + 1e7 * time
    means = lockcheck.cycle_means(time, value, np.arange(4) * PERIOD)
    assert np.allclose(means, 0.6 + 1e7 * (np.arange(3) + 0.5) * PERIOD, atol=1e-6)
    with pytest.raises(ValueError):
        lockcheck.cycle_means(time[:5], value[:5], np.arange(4) * PERIOD)


def test_referred_frequency_takes_out_the_move_along_the_curve():
    curve_vtunes = np.array([0.25, 0.425, 0.6, 0.775, 0.95])
    curve = 4.16e9 + 170e6 * (curve_vtunes - 0.6) - 30e6 * (curve_vtunes - 0.6) ** 2
    # an oscillator 50 ppm above its curve, moved 20 and 60 mV up and 20 mV down by the loop
    vtunes = np.array([0.62, 0.66, 0.58])
    true = 4.16e9 + 170e6 * (vtunes - 0.6) - 30e6 * (vtunes - 0.6) ** 2
    frequencies = true * (1 + 50e-6)
    referred = lockcheck.referred_frequencies(frequencies, vtunes, curve_vtunes, curve, 0.6)
    print("referred ppm:", np.round((referred / 4.16e9 - 1) * 1e6, 2))
    assert np.allclose((referred / 4.16e9 - 1) * 1e6, 50, atol=1.0)
    # the same oscillator read without the move is off by about 800 ppm for each 20 mV
    raw = (frequencies / 4.16e9 - 1) * 1e6
    assert raw[0] > 800 and raw[2] < -700


def test_referred_frequency_sign_of_the_offset():
    curve_vtunes = [0.25, 0.425, 0.6, 0.775, 0.95]
    curve = [4.10e9, 4.13e9, 4.16e9, 4.19e9, 4.22e9]
    slow = lockcheck.referred_frequencies([4.16e9 * (1 - 80e-6)], [0.6], curve_vtunes, curve, 0.6)
    assert (slow[0] / 4.16e9 - 1) * 1e6 == pytest.approx(-80, abs=0.5)


@pytest.mark.parametrize("vtunes, at, curve_vtunes", [([0.2, 0.6], 0.6, [0.25, 0.6, 0.95]),
                                                      ([0.6, 0.6], 1.0, [0.25, 0.6, 0.95]),
                                                      ([0.6, float("nan")], 0.6, [0.25, 0.6, 0.95]),
                                                      ([0.6, 0.6], 0.6, [0.25, 0.95])])
def test_referred_frequency_needs_the_curve(vtunes, at, curve_vtunes):
    curve = np.linspace(4.1e9, 4.22e9, len(curve_vtunes))
    with pytest.raises(ValueError):
        lockcheck.referred_frequencies([4.16e9, 4.16e9], vtunes, curve_vtunes, curve, at)

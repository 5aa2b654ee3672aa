# Oscillator measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import oscillator
from oscillator import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def sine(frequency, amplitude, span, steps_per_cycle=50, offset=0.0, phase=0.0):
    t = np.arange(0.0, span, 1.0 / (frequency * steps_per_cycle))
    return t, offset + amplitude * np.sin(2 * math.pi * frequency * t + phase)


# frequency and amplitude

def test_frequency_of_a_known_sine():
    print("checking the frequency of a 4.1 GHz sine")
    t, v = sine(4.1e9, 0.4, 5e-9)
    assert oscillator.frequency(t, v, 2e-9, 5e-9) == pytest.approx(4.1e9, rel=1e-4)


def test_frequency_tells_double_from_single():
    t, v = sine(8.2e9, 0.4, 5e-9)
    assert oscillator.frequency(t, v, 2e-9, 5e-9) == pytest.approx(8.2e9, rel=1e-4)


def test_frequency_ignores_an_offset_free_phase():
    t, v = sine(3.7e9, 0.3, 5e-9, phase=1.0)
    assert oscillator.frequency(t, v, 1e-9, 5e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    t, v = sine(4e9, 0.4, 5e-9)
    with pytest.raises(MeasureError):
        oscillator.frequency(t, v, 4.5e-9, 5e-9)


def test_frequency_of_a_dead_oscillator_fails():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(MeasureError):
        oscillator.frequency(t, np.full_like(t, 0.6), 0, 5e-9)


def test_rising_crossings_skip_falling_edges():
    t, v = sine(1e9, 1.0, 3e-9, steps_per_cycle=400)
    edges = oscillator.rising_crossings(t, v)
    assert edges == pytest.approx([1e-9, 2e-9], abs=1e-12)
    falling = oscillator.rising_crossings(t, -v)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-12)


def test_amplitude_is_half_the_peak_to_peak():
    t, v = sine(4e9, 0.4, 5e-9, steps_per_cycle=400, offset=0.6)
    assert oscillator.amplitude(t, v, 1e-9, 5e-9) == pytest.approx(0.4, rel=1e-3)


def test_empty_window_fails():
    t, v = sine(4e9, 0.4, 5e-9)
    with pytest.raises(MeasureError):
        oscillator.amplitude(t, v, 6e-9, 7e-9)


def test_mean_of_a_ramp():
    t = np.linspace(0, 1e-9, 101)
    assert oscillator.mean(t, 2.0 * t / 1e-9, 0, 1e-9) == pytest.approx(1.0)


# figures over codes

def test_overlap_of_two_codes():
    print("checking the overlap share in both code orders")
    higher = (4.00e9, 4.10e9)
    lower = (3.95e9, 4.05e9)
    assert oscillator.overlap_pct([higher, lower]) == pytest.approx(100.0)
    assert oscillator.overlap_pct([lower, higher]) == pytest.approx(100.0)


def test_overlap_takes_the_worst_pair():
    ranges = [(4.00e9, 4.10e9), (3.95e9, 4.05e9), (3.93e9, 3.96e9)]
    # second pair: centres 4.000 and 3.945 GHz, overlap 10 MHz
    expected = 100.0 * 0.01 / 0.055
    assert oscillator.overlap_pct(ranges) == pytest.approx(expected)
    assert oscillator.overlap_pct(ranges[::-1]) == pytest.approx(expected)


def test_overlap_gap_is_negative():
    assert oscillator.overlap_pct([(4.0e9, 4.1e9), (3.8e9, 3.9e9)]) == pytest.approx(-50.0)


def test_overlap_rejects_bad_input():
    with pytest.raises(MeasureError):
        oscillator.overlap_pct([(4.0e9, 4.1e9)])
    with pytest.raises(MeasureError):
        oscillator.overlap_pct([(4.1e9, 4.0e9), (3.9e9, 4.0e9)])


def test_spread_in_both_orders():
    assert oscillator.spread_pct([0.8, 1.0, 0.9]) == pytest.approx(25.0)
    assert oscillator.spread_pct([1.0, 0.9, 0.8]) == pytest.approx(25.0)


def test_spread_rejects_missing_or_dead_swing():
    with pytest.raises(MeasureError):
        oscillator.spread_pct([])
    with pytest.raises(MeasureError):
        oscillator.spread_pct([0.8, 0.0])


def test_end_slopes_of_a_bent_curve():
    print("checking the half-window slopes of a known curve")
    x = [0.3, 0.6, 0.9]
    y = [4.000e9, 4.060e9, 4.069e9]
    low, high = oscillator.end_slopes(x, y)
    assert low == pytest.approx(200e6)
    assert high == pytest.approx(30e6)
    assert oscillator.end_slopes(x[::-1], y[::-1]) == pytest.approx((low, high))


def test_end_slopes_keep_the_sign():
    low, high = oscillator.end_slopes([0.3, 0.6, 0.9], [4.2e9, 4.1e9, 4.0e9])
    assert low == pytest.approx(-1/3 * 1e9)
    assert high == pytest.approx(-1/3 * 1e9)


def test_end_slopes_need_three_distinct_points():
    with pytest.raises(MeasureError):
        oscillator.end_slopes([0.3, 0.9], [4.0e9, 4.1e9])
    with pytest.raises(MeasureError):
        oscillator.end_slopes([0.3, 0.3, 0.9], [4.0e9, 4.0e9, 4.1e9])


BANK = {0: (4.40e9, 4.45e9, 4.49e9), 1: (4.37e9, 4.42e9, 4.46e9), 2: (4.33e9, 4.38e9, 4.42e9)}


def test_reach_of_a_known_bank():
    print("checking the reach in bank steps over three codes")
    # steps 30 and 40 MHz; code 2 reaches 40 MHz up against the 40 MHz step, codes 1 and 2 reach
    # 50 MHz down against 40 MHz
    assert oscillator.reach_steps(BANK) == pytest.approx((1.0, 1.25))
    backwards = dict(reversed(list(BANK.items())))
    assert oscillator.reach_steps(backwards) == pytest.approx((1.0, 1.25))


def test_reach_takes_the_worst_code_wherever_it_is():
    bank = dict(BANK)
    bank[0] = (4.44e9, 4.45e9, 4.46e9)
    assert oscillator.reach_steps(bank) == pytest.approx((1 / 3, 1 / 3))
    bank = dict(BANK)
    bank[2] = (4.37e9, 4.38e9, 4.43e9)
    assert oscillator.reach_steps(bank) == pytest.approx((1.25, 0.25))


def test_reach_of_a_falling_curve_is_negative():
    bank = {code: (high, middle, low) for code, (low, middle, high) in BANK.items()}
    up, down = oscillator.reach_steps(bank)
    assert up < 0 and down < 0


def test_reach_rejects_bad_input():
    with pytest.raises(MeasureError):
        oscillator.reach_steps({0: BANK[0]})
    with pytest.raises(MeasureError):
        oscillator.reach_steps({0: BANK[0], 2: BANK[2]})
    with pytest.raises(MeasureError):
        oscillator.reach_steps({0: BANK[0], 1: BANK[1][:2]})
    with pytest.raises(MeasureError):
        oscillator.reach_steps({0: BANK[0], 1: (4.37e9, float("nan"), 4.46e9)})
    with pytest.raises(MeasureError):
        oscillator.reach_steps({0: BANK[1], 1: BANK[0]})


def test_band_codes_of_a_known_bank():
    print("checking which codes cover the band")
    ranges = {0: (4.30e9, 4.40e9), 1: (4.15e9, 4.25e9), 2: (3.95e9, 4.05e9), 3: (3.80e9, 3.90e9)}
    assert oscillator.band_codes(ranges, 4.0e9, 4.2e9) == [1, 2]
    backwards = dict(reversed(list(ranges.items())))
    assert oscillator.band_codes(backwards, 4.0e9, 4.2e9) == [1, 2]
    assert oscillator.band_codes(ranges, 4.25e9, 4.3e9) == [0, 1]


def test_band_codes_reject_bad_input():
    ranges = {0: (4.30e9, 4.40e9), 1: (4.15e9, 4.25e9)}
    with pytest.raises(MeasureError):
        oscillator.band_codes(ranges, 4.2e9, 4.0e9)
    with pytest.raises(MeasureError):
        oscillator.band_codes(ranges, 3.0e9, 3.1e9)
    with pytest.raises(MeasureError):
        oscillator.band_codes({0: (4.40e9, 4.30e9)}, 4.0e9, 4.5e9)


def test_run_needs_one_state_for_each_point(tmp_path):
    with pytest.raises(MeasureError):
        oscillator.run_vco(tmp_path, "header", "netlist", 16, [0.3, 0.6, 0.9], initial=[{}, {}], kick_center=0.5)
    with pytest.raises(MeasureError):
        oscillator.run_vco(tmp_path, "header", "netlist", 40, [0.3], initial={}, kick_center=0.5)


# waveform files

def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path, " time v(a) v(x1.b)\n 0 1 2\n 1e-9 3 4\n")
    table = oscillator.read_table(path)
    assert list(table) == ["time", "v(a)", "v(x1.b)"]
    assert table["v(x1.b)"] == pytest.approx([2, 4])


def test_read_table_failures(tmp_path):
    with pytest.raises(MeasureError):
        oscillator.read_table(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        oscillator.read_table(write(tmp_path, ""))
    with pytest.raises(MeasureError):
        oscillator.read_table(write(tmp_path, "time v(a)\n0 1\n1e-9\n"))
    with pytest.raises(MeasureError):
        oscillator.read_table(write(tmp_path, "time v(a)\n0 1\n1e-9 x\n"))
    with pytest.raises(MeasureError):
        oscillator.read_table(write(tmp_path, "time v(a)\n0 1\n1e-9 nan\n"))
    with pytest.raises(MeasureError):
        oscillator.read_table(write(tmp_path, "time v(a)\n0 1\n"))


# stress over the netlist

NETLIST = """* test cells
.subckt inner a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xm2 b a vss vss sg13_hv_nmos w=1u l=0.6u
.ends inner
.subckt outer p n vss
x1 p mid vss inner
xm3 n mid
+ p vss sg13_lv_pmos w=1u l=0.13u
xr1 p n vss rppd w=1u l=1u
.ends outer
"""


def test_lv_devices_are_found_with_flat_names():
    subckts = oscillator.parse_subckts(NETLIST)
    found = oscillator.lv_devices(subckts, [("xtop", ["tp", "tn", "0"], "outer")])
    assert found == [("xtop.x1.xm1", ["tp", "xtop.mid", "0", "0"]),
                     ("xtop.xm3", ["tn", "xtop.mid", "tp", "0"])]


def test_lv_devices_fail_on_a_missing_cell():
    subckts = oscillator.parse_subckts(NETLIST)
    with pytest.raises(MeasureError):
        oscillator.lv_devices(subckts, [("xtop", ["a", "b", "0"], "absent")])
    with pytest.raises(MeasureError):
        oscillator.lv_devices(subckts, [("xtop", ["a", "0"], "outer")])


def test_stress_picks_the_largest_pair_in_both_orders():
    print("checking the stress figure and the device it names")
    mask = np.array([True, True, True])
    table = {"v(d1)": np.array([1.0, 1.5, 1.2]), "v(g1)": np.array([0.2, 0.1, 0.0]),
             "v(d2)": np.array([0.3, 0.3, 0.3]), "v(g2)": np.array([1.2, 1.0, 0.0])}
    first = ("m1", ["d1", "g1", "0", "0"])
    second = ("m2", ["d2", "g2", "0", "0"])
    assert oscillator.stress([first, second], table, mask) == (pytest.approx(1.5), "m1", "ds")
    assert oscillator.stress([second, first], table, mask) == (pytest.approx(1.5), "m1", "ds")
    table["v(g2)"] = np.array([1.7, 0.0, 0.0])
    assert oscillator.stress([first, second], table, mask) == (pytest.approx(1.7), "m2", "gs")


def test_stress_only_reads_the_masked_samples():
    table = {"v(d)": np.array([3.0, 1.0]), "v(g)": np.array([0.0, 0.0])}
    result = oscillator.stress([("m", ["d", "g", "0", "0"])], table, np.array([False, True]))
    assert result[0] == pytest.approx(1.0)


def test_stress_fails_on_a_missing_net():
    table = {"v(d)": np.array([1.0, 1.0])}
    with pytest.raises(MeasureError):
        oscillator.stress([("m", ["d", "g", "0", "0"])], table, np.array([True, True]))
    with pytest.raises(MeasureError):
        oscillator.stress([], table, np.array([True, True]))


def test_every_lv_device_of_the_oscillator_is_watched():
    files = ["vco_core", "cap_bank", "varactor", "vco_reg", "bias"]
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in files)
    text += "\n" + (ROOT / "cells" / "vco.spice").read_text()
    text += "\n" + (ROOT / "models" / "coil.spice").read_text()
    listed = sum(1 for line in text.split("\n")
                 if line.lower().startswith("x") and "sg13_lv_" in line.lower())
    # the core and the bank hold no subcircuit used twice, so every line is one device
    subckts = oscillator.parse_subckts(text)
    instances = oscillator.bench_instances(loads=False)
    found = oscillator.lv_devices(subckts, instances)
    assert len(found) == listed


# drive share

def test_fundamental_of_a_known_sine():
    print("checking the fundamental of a 0.3 V sine with an offset and a second harmonic")
    t = np.arange(0.0, 5e-9, 1e-12)
    v = 0.1 + 0.3 * np.cos(2 * math.pi * 4.1e9 * t + 0.5) + 0.2 * np.cos(2 * math.pi * 8.2e9 * t)
    value = oscillator.fundamental(t, v, 4.1e9, 1e-9, 4.5e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-2)


def test_fundamental_tells_the_larger_of_two():
    t = np.arange(0.0, 5e-9, 1e-12)
    small = 1e-3 * np.sin(2 * math.pi * 4e9 * t)
    large = 3e-3 * np.sin(2 * math.pi * 4e9 * t + 1.0)
    assert abs(oscillator.fundamental(t, small, 4e9, 1e-9, 4e-9)) < abs(oscillator.fundamental(t, large, 4e9, 1e-9, 4e-9))


def test_fundamental_needs_a_whole_cycle():
    t = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        oscillator.fundamental(t, np.sin(2 * math.pi * 4e9 * t), 4e9, 1e-9, 1.1e-9)


# transient step and CPU

def deck_step(probes=None):
    deck, _ = oscillator._deck("header.spice", "cells.spice", ROOT, 13, 0.6, (3e-9, 1e-9), {}, 0.5, ["v(tankp)"],
                               "table.txt", True, probes)
    lines = [line.split() for line in deck.split("\n") if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0][1], lines[0][4]


def test_deck_takes_the_named_step():
    print("checking the deck's step: 5 ps unless the caller names one")
    assert deck_step() == ("5p", "5p")
    assert deck_step({"step": "8p"}) == ("8p", "8p")


def test_cpu_seconds_counts_a_waited_child():
    print("checking that a child's CPU is counted once it has been waited for")
    before = oscillator.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    spent = oscillator.cpu_seconds() - before
    assert 0.2 < spent < 60



DECK = "* test deck\nr1 a 0 1k\n.option method=trap\n.control\ntran 5p 1n\n.endc\n.end\n"


def scripted_runs(outcomes):
    """A stand-in for run_ngspice that raises each listed error in turn (None runs) and keeps the decks."""
    decks = []

    def run(deck_path, log_path):
        decks.append(deck_path.read_text())
        outcome = outcomes[len(decks) - 1]
        if outcome is not None:
            raise outcome
    return run, decks


def test_point_runs_once_when_ngspice_finishes(tmp_path):
    run, decks = scripted_runs([None])
    assert oscillator.run_point(DECK, tmp_path / "p.sp", tmp_path / "p.log", run=run) is False
    assert decks == [DECK]


def test_point_stopped_on_its_step_runs_again_with_the_shunt(tmp_path):
    run, decks = scripted_runs([oscillator.StepError("stopped"), None])
    assert oscillator.run_point(DECK, tmp_path / "p.sp", tmp_path / "p.log", run=run) is True
    assert len(decks) == 2
    assert "rshunt" not in decks[0]
    assert oscillator.SHUNT_OPTION + "\n" in decks[1]
    assert decks[1].count(".option") == 1


def test_point_stopped_twice_fails(tmp_path):
    run, _ = scripted_runs([oscillator.StepError("stopped"), oscillator.StepError("stopped again")])
    with pytest.raises(MeasureError):
        oscillator.run_point(DECK, tmp_path / "p.sp", tmp_path / "p.log", run=run)


def test_point_other_failure_is_not_repeated(tmp_path):
    run, decks = scripted_runs([MeasureError("no convergence"), None])
    with pytest.raises(MeasureError):
        oscillator.run_point(DECK, tmp_path / "p.sp", tmp_path / "p.log", run=run)
    assert len(decks) == 1


def test_point_without_the_option_line_fails(tmp_path):
    run, _ = scripted_runs([oscillator.StepError("stopped"), None])
    with pytest.raises(MeasureError, match="no single"):
        oscillator.run_point(DECK.replace(".option method=trap\n", ""), tmp_path / "p.sp", tmp_path / "p.log", run=run)


def test_step_stop_is_told_from_other_failures(tmp_path):
    deck = tmp_path / "stop.sp"
    deck.write_text("* stopped on its step\nv1 a 0 1\nr1 a 0 1k\n.control\necho doAnalyses: TRAN:  Timestep too small; "
                    "time = 5e-14\n.endc\n.end\n")
    with pytest.raises(oscillator.StepError):
        oscillator.run_ngspice(deck, tmp_path / "stop.log")
    other = tmp_path / "other.sp"
    other.write_text("* other failure\nv1 a 0 1\nr1 a 0 1k\n.control\necho tran simulation(s) aborted\n.endc\n.end\n")
    with pytest.raises(MeasureError) as failure:
        oscillator.run_ngspice(other, tmp_path / "other.log")
    assert not isinstance(failure.value, oscillator.StepError)

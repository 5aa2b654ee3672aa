import dataclasses

import numpy as np
import pytest

import lockcheck
import loop
from model import loop as loop_model
from model import mash
from model import timedomain as td


def test_filter_follows_the_kit_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x/cornerRES.lib res_wcs\n.lib x/cornerCAP.lib cap_wcs\n")
    slow = loop.filter_at_corner(header)
    assert slow["r1"] == pytest.approx(loop_model.FILTER["r1"] * 286 / 260)
    assert slow["c1"] == pytest.approx(loop_model.FILTER["c1"] * 1.1)
    header.write_text(".lib x/cornerRES.lib res_bcs\n.lib x/cornerCAP.lib cap_typ\n")
    fast = loop.filter_at_corner(header)
    assert fast["r3"] == pytest.approx(loop_model.FILTER["r3"] * 234 / 260)
    assert fast["c3"] == pytest.approx(loop_model.FILTER["c3"])


@pytest.mark.parametrize("text", ["", ".lib a res_typ\n", ".lib a res_typ\n.lib b res_wcs\n.lib c cap_typ\n"])
def test_filter_needs_one_corner_of_each(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(loop.LoopFailed):
        loop.filter_at_corner(header)


def reference_edges(lines, vdd):
    text = " ".join(line.lstrip("+") for line in lines if line.startswith(("vref", "+")))
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    return lockcheck.crossings(times, levels, vdd / 2)


def test_stepped_reference_moves_only_the_later_edges():
    print("reference of 20 periods, 800 ps earlier from edge 3, 500 ps step at edge 12")
    edges = reference_edges(loop.stepped_reference(1.2, 1.0, 20, [(3, -800.0), (12, 500.0)]), 1.2)
    assert len(edges) == 20
    plain = np.array([loop.reference_edge_ns(1.0, index) * 1e-9 for index in range(20)])
    assert np.allclose(edges[:3], plain[:3], atol=0.1e-12)
    assert np.allclose(edges[3:12], plain[3:12] - 800e-12, atol=0.1e-12)
    assert np.allclose(edges[12:], plain[12:] - 300e-12, atol=0.1e-12)


def pulses(up_at, down_at, width, periods=20, step=5e-12):
    time = np.arange(0, periods * loop.PERIOD, step)
    phase = time % loop.PERIOD
    up = np.where((phase >= up_at) & (phase < max(up_at, down_at) + width), 1.2, 0.0)
    down = np.where((phase >= down_at) & (phase < max(up_at, down_at) + width), 1.2, 0.0)
    return {"time": time, "v(up)": up, "v(dn)": down}


@pytest.mark.parametrize("up_at, down_at", [(1e-9, 1.4e-9), (1.4e-9, 1e-9)])
def test_reset_pulse_is_the_time_both_are_high(up_at, down_at):
    table = pulses(up_at, down_at, 300e-12)
    width = loop.both_on_s(table, 0.0, 18 * loop.PERIOD, 1.2)
    print(f"both high {width * 1e12:.1f} ps a period")
    assert width == pytest.approx(300e-12, abs=10e-12)
    assert loop.both_on_s(pulses(up_at, down_at, 0.0), 0.0, 18 * loop.PERIOD, 1.2) == pytest.approx(0.0, abs=10e-12)


def stepped_run(plant, code, cycles=loop.PREROLL_CYCLES + loop.STEP_CYCLES + 40, step_at=300):
    """A record of the settling run's form made by the model itself, a reference step at edge step_at."""
    plant = dataclasses.replace(plant, divider_latency=0)
    target = loop.RATIO * plant.reference_hz
    vtune = plant.vtune_for(code, target)
    lag = -plant.pump_offset * plant.period / plant.pump_up
    ratios = mash.divider_ratios(loop.NINT, loop.NFRAC, cycles + 10)
    first = ratios[0] / target - plant.period
    model = td.Loop(plant, code, vtune=vtune, phase_s=lag - first)
    edges = np.arange(cycles + 2) * plant.period
    edges[1 + step_at:] += loop.STEP_PS * 1e-12
    trace = td.drive(model, edges, ratios, release_at=plant.period / 2)
    count = len(trace.phase_error_s)
    table = {"time": trace.reference_edges, "v(vtune)": trace.vtune}
    return {"table": table, "times": trace.reference_edges[:count], "errors": trace.phase_error_s, "offset": 0,
            "step_index": step_at}


@pytest.fixture(scope="module")
def plant():
    return td.linear_plant(pump_offset=-8e-6)


def test_model_against_its_own_step_agrees(plant):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    record = stepped_run(plant, code)
    error, measured, model = loop.model_error(plant, code, record)
    print(f"own step: {error:.2f}%, deepest {measured.min() * 1e12:.0f} ps")
    assert error < 2
    assert measured.min() < -0.8 * loop.STEP_PS * 1e-12


@pytest.mark.parametrize("gain", [0.6, 1.6])
def test_model_with_a_wrong_pump_gain_disagrees(plant, gain):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    record = stepped_run(plant, code)
    wrong = dataclasses.replace(plant, pump_up=plant.pump_up * gain, pump_down=plant.pump_down * gain)
    error, _, _ = loop.model_error(wrong, code, record)
    print(f"pump gain x{gain}: {error:.2f}%")
    assert error > 8


def test_model_comparison_needs_the_preroll(plant):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    record = stepped_run(plant, code, step_at=100)
    with pytest.raises(loop.LoopFailed):
        loop.model_error(plant, code, record)


# settling plan
@pytest.fixture
def long_sequence(monkeypatch):
    for name, value in (("NINT", 26), ("NFRAC", 52429), ("RATIO", 26 + 52429 / 65536)):
        monkeypatch.setattr(loop, name, value)


def test_settling_is_judged_over_the_hold_window():
    assert loop.SETTLE_WINDOW_CYCLES == loop.HOLD_WINDOW_CYCLES == 128


@pytest.mark.parametrize("lag_s", [1e-9, -1e-9])
def test_plan_at_a_long_mash_sequence(long_sequence, lag_s):
    plant = td.linear_plant(kvco=164.6e6, pump_current=162e-6)
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    both = loop.plan_settling(plant, loop.planned_starts(lag_s), 0.0, code)
    alone = loop.plan_settling(plant, lag_s, 0.0, code)
    settle = td.settle_span_s(plant, lag_s, 0.0, nint=loop.NINT, frac=loop.NFRAC, code=code)
    print(f"N = 26.80, lag {lag_s * 1e9:+.1f} ns: {alone * 1e6:.2f} us, {both * 1e6:.2f} us for the spread")
    assert alone == pytest.approx(settle + loop.HOLD_WINDOW_CYCLES * plant.period)
    assert 2e-6 < alone <= both < 5e-6


@pytest.mark.parametrize("lag_s", [0.0, 300e-12])
def test_planned_starts_follow_the_lag(lag_s):
    starts = loop.planned_starts(lag_s)
    print(f"lag {lag_s * 1e12:.0f} ps: starts {[round(start * 1e12) for start in starts]} ps")
    assert starts == pytest.approx([lag_s, lag_s + 600e-12], abs=1e-15)


def test_planned_starts_need_a_finite_lag():
    with pytest.raises(loop.LoopFailed):
        loop.planned_starts(float("nan"))


def test_plan_takes_the_start_that_settles_last():
    plant = td.linear_plant(kvco=164.6e6, pump_current=162e-6)
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    early, late = (loop.plan_settling(plant, start, 0.0, code) for start in loop.planned_starts(0.0))
    both = loop.plan_settling(plant, loop.planned_starts(0.0), 0.0, code)
    print(f"N = 27.75: {early * 1e6:.3f} and {late * 1e6:.3f} us for the two starts, {both * 1e6:.3f} us planned")
    assert early != pytest.approx(late, rel=0.02)
    assert both == max(early, late)


def test_plan_needs_a_finite_start():
    plant = td.linear_plant()
    with pytest.raises(loop.LoopFailed):
        loop.plan_settling(plant, [], 0.0, 12)
    with pytest.raises(loop.LoopFailed):
        loop.plan_settling(plant, [float("nan")], 0.0, 12)


def test_plan_that_never_settles_is_the_bench_error(long_sequence):
    # 2 uA of pump against 1.5 uA of leak leaves the loop far from settled after 20 us
    plant = td.linear_plant(pump_current=2e-6, pump_offset=-1.5e-6)
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    with pytest.raises(loop.LoopFailed, match="cannot plan the settling run: the loop has not settled"):
        loop.plan_settling(plant, 1e-9, 0.0, code)


@pytest.mark.parametrize("failure", [loop.LoopFailed("the event model cannot plan the settling run: reason"),
                                     ValueError("a feedback edge is missing in the window: the loop slipped")])
def test_bench_error_is_one_line(monkeypatch, capsys, failure):
    def fails(argv=None):
        raise failure

    monkeypatch.setattr(loop, "main", fails)
    assert loop.entry([]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"loop: {failure}"]


# settling judgement against the model's own response to the sequence
def model_settling(nint, frac, start_s, cycles=1500):
    plant = td.linear_plant(kvco=164.6e6, pump_current=162e-6)
    ratio = td.ratio_value(nint, frac)
    code = plant.centred_code(ratio * plant.reference_hz)
    ratios = mash.divider_ratios(nint, frac, cycles + 80)
    first = td.mash_phase_s(ratios[:1], ratio, plant.reference_hz)[0]
    trace = td.run(plant, ratios[:cycles], code, vtune=plant.vtune_for(code, ratio * plant.reference_hz),
                   phase_s=start_s - first)
    count = len(trace.phase_error_s)
    # the model's divider counts its first ratio twice, one period before the sequence
    return plant, code, trace.reference_edges[:count], trace.divided_edges[:count], ratios[:1] + ratios


@pytest.mark.parametrize("nint, frac", [(28, 0), (26, 52429)])
@pytest.mark.parametrize("start_s", [1e-9, -1e-9])
def test_settling_judged_less_the_loops_own_response(monkeypatch, nint, frac, start_s):
    for name, value in (("NINT", nint), ("NFRAC", frac), ("RATIO", td.ratio_value(nint, frac))):
        monkeypatch.setattr(loop, name, value)
    plant, code, before, divided, ratios = model_settling(nint, frac, start_s)
    offset, error_ppm, replay_ppm, window, settled_at = loop.judge_settling(before, divided, ratios, plant, code)
    print(f"N = {loop.RATIO:.5f}, start {start_s * 1e9:+.1f} ns: settled in {(settled_at - before[0]) * 1e6:.2f} us, "
          f"{error_ppm:+.3f} ppm over the hold window, {replay_ppm:+.3f} ppm less the replay alone")
    assert offset == 0
    assert 1.5e-6 < settled_at - before[0] < 3.5e-6
    assert abs(error_ppm) < 0.5
    assert len(window) == loop.HOLD_WINDOW_CYCLES


@pytest.mark.parametrize("offset_ppm", [20.0, -20.0])
def test_settling_judgement_sees_a_frequency_offset(monkeypatch, offset_ppm):
    for name, value in (("NINT", 28), ("NFRAC", 0), ("RATIO", td.ratio_value(28, 0))):
        monkeypatch.setattr(loop, name, value)
    plant, code, before, divided, ratios = model_settling(28, 0, 1e-9)
    drifting = divided + offset_ppm * 1e-6 * (before - before[0])
    _, error_ppm, _, _, settled_at = loop.judge_settling(before, drifting, ratios, plant, code)
    print(f"{offset_ppm:+.0f} ppm drift reads {error_ppm:+.2f} ppm")
    assert error_ppm == pytest.approx(offset_ppm, abs=0.5)
    assert settled_at == np.inf


def test_settling_judgement_needs_every_feedback_edge(monkeypatch):
    for name, value in (("NINT", 28), ("NFRAC", 0), ("RATIO", td.ratio_value(28, 0))):
        monkeypatch.setattr(loop, name, value)
    plant, code, before, divided, ratios = model_settling(28, 0, 1e-9, cycles=600)
    with pytest.raises(loop.LoopFailed):
        loop.judge_settling(before, divided[:-40], ratios, plant, code)


# settling deck
@pytest.fixture
def settle_deck(tmp_path):
    settings = {"vdd": 1.2, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path}
    window = list(np.linspace(0.25, 0.95, 5))
    frequencies = list(np.linspace(4.11e9, 4.21e9, 5))
    deck, release = loop.settling_deck(settings, window, frequencies, 3000.0, 470, 0.0)
    return deck.splitlines(), release


def test_settling_deck_saves_what_the_judgement_reads(settle_deck):
    lines, _ = settle_deck
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    print(f"saved {saved}, written {written}")
    assert saved == written == [loop.SETTLE_NODES]
    assert set(loop.SETTLE_NODES) >= {"v(ref)", "v(fb)", "v(vtune)", "v(pump)", "v(up)", "v(dn)"}
    assert lines.index("set num_threads=1") < lines.index(next(line for line in lines if line.startswith("tran ")))


def test_settling_deck_stops_after_its_span(settle_deck):
    lines, release = settle_deck
    words = next(line for line in lines if line.startswith("tran ")).split()
    stop_ns = float(words[2].rstrip("n"))
    print(f"release {release:.3f} ns, stop {stop_ns:.1f} ns")
    assert stop_ns == pytest.approx(release + 3000.0, abs=0.05)
    assert words[1] == words[4] == f"{loop.SETTLE_STEP_PS:g}p"


def test_settling_table_without_a_node_fails(tmp_path):
    path = tmp_path / "settle.txt"
    names = [name for name in loop.SETTLE_NODES if name != "v(dn)"]
    rows = [" time " + " ".join(names)] + [f" {index * 1e-11:.4e} " + " ".join("0.6" for _ in names) for index in range(4)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="v\\(dn\\)"):
        lockcheck.read_table(path, loop.SETTLE_NODES)
    with pytest.raises(FileNotFoundError):
        lockcheck.read_table(tmp_path / "absent.txt", loop.SETTLE_NODES)

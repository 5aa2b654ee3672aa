import dataclasses

import numpy as np
import pytest

import loop
import loop_full
from model import mash
from model import timedomain as td


# level under the oscillator's ripple
def ripple_table(level, slope=0.0, amplitude=0.025, span=40e-9, step=2e-12):
    time = np.arange(0.0, span, step)
    return {"time": time, "v(vtune)": level + slope * time + amplitude * np.sin(2 * np.pi * 4.1e9 * time)}


def test_window_mean_sees_through_the_ripple():
    table = ripple_table(0.6, slope=-2e6)
    value = loop.window_mean(table, "v(vtune)", 20e-9)
    print(f"mean at 20 ns: {value:.5f} V against 0.56000")
    assert value == pytest.approx(0.56, abs=1e-3)
    assert loop.window_mean(table, "v(vtune)", 30e-9) == pytest.approx(0.54, abs=1e-3)


def test_window_mean_outside_the_run_fails():
    with pytest.raises(loop.LoopFailed):
        loop.window_mean(ripple_table(0.6), "v(vtune)", 60e-9)


# held warm-up made by the filter's own modes under a constant leak
def held_warm_up(header, settled, preset_offset, leak, span=40e-9):
    modes = td.FilterModes(loop.filter_at_corner(header), hold_ohm=1.0, held=False)
    times = np.linspace(0.0, span, 4001)
    state = np.array([settled, settled, settled]) + preset_offset
    nodes = modes.evolve(state, np.array([leak, 0.0]), times)
    return {"time": times, "v(xpll.pump)": nodes[:, 0], "v(xpll.xlpf.nc1)": nodes[:, 1], "v(vtune)": nodes[:, 2]}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib x/cornerRES.lib res_typ\n.lib x/cornerCAP.lib cap_typ\n")
    return path


@pytest.mark.parametrize("leak", [8e-6, -5e-6])
def test_preset_lands_on_the_settled_filter(header, leak):
    settled, release = 0.65, 30e-9
    finish = {"vtune": settled, "pump": settled, "c1": settled}
    plain = held_warm_up(header, settled, np.zeros(3), -leak)
    pull = loop.window_mean(plain, "v(xpll.pump)", release) - settled
    preset = loop.filter_preset({"header": header}, finish, leak, release)
    offset = np.array([preset["pump"], preset["c1"], preset["vtune"]]) - settled
    again = held_warm_up(header, settled, offset, -leak)

    # C1 and the filter's whole charge must be back; the R3 C3 mode is left and dies in a few ns
    values = loop.filter_at_corner(header)
    weights = np.array([values["c2"], values["c1"], values["c3"]])
    nodes = [loop.window_mean(again, name, release) for name in ("v(xpll.pump)", "v(xpll.xlpf.nc1)", "v(vtune)")]
    c1_left = nodes[1] - settled
    charge_left = float(weights @ np.array(nodes) / weights.sum()) - settled
    print(f"leak {leak * 1e6:.0f} uA: pull {pull * 1e3:.1f} mV, preset {offset[0] * 1e3:.1f} mV, "
          f"C1 left {c1_left * 1e3:.2f} mV, mean left {charge_left * 1e3:.2f} mV")
    assert abs(pull) > 0.02
    assert np.sign(offset[0]) == -np.sign(pull) == np.sign(leak)
    assert abs(c1_left) < 0.05 * abs(pull)
    assert abs(charge_left) < 0.05 * abs(pull)


def test_preset_needs_a_release_after_the_start(header):
    with pytest.raises(loop.LoopFailed):
        loop.filter_preset({"header": header}, {"vtune": 0.6, "pump": 0.6, "c1": 0.6}, 8e-6, 0.0)


# a released start made by the model itself
def released_start(plant, code, offset_v, phase_s, cycles=300):
    plant = dataclasses.replace(plant, divider_latency=0)
    vtune = plant.vtune_for(code, loop.RATIO * plant.reference_hz) + offset_v
    ratios = mash.divider_ratios(loop.NINT, loop.NFRAC, cycles + 10)
    first = ratios[0] / plant.frequency(code, vtune) - plant.period
    model = td.Loop(plant, code, vtune=vtune, phase_s=phase_s - first)
    trace = td.drive(model, np.arange(cycles + 2) * plant.period, ratios, release_at=plant.period / 2)
    count = min(cycles, len(trace.phase_error_s))
    return trace.phase_error_s[:count], list(trace.counted_ratios[:count]), vtune


@pytest.fixture(scope="module")
def plant():
    return td.linear_plant(pump_offset=-8e-6)


@pytest.mark.parametrize("offset_v, phase_s", [(-0.03, 100e-12), (0.03, -100e-12)])
def test_replay_of_its_own_start_agrees(plant, offset_v, phase_s):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    errors, sequence, vtune = released_start(plant, code, offset_v, phase_s)
    error, peak, _ = loop_full.replay_error(plant, code, errors, sequence, vtune)
    print(f"start {offset_v * 1e3:+.0f} mV: {error:.3f}% of a {peak * 1e12:.0f} ps peak")
    assert error < 1
    assert peak == pytest.approx(np.max(np.abs(errors)))
    assert peak > 2 * abs(phase_s)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_replay_with_a_wrong_pump_gain_disagrees(plant, gain):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    errors, sequence, vtune = released_start(plant, code, -0.03, 100e-12)
    wrong = dataclasses.replace(plant, pump_up=plant.pump_up * gain, pump_down=plant.pump_down * gain)
    error, _, _ = loop_full.replay_error(wrong, code, errors, sequence, vtune)
    print(f"pump gain x{gain}: {error:.1f}%")
    assert error > 20


def test_replay_needs_a_ratio_for_every_edge(plant):
    code = plant.centred_code(loop.RATIO * plant.reference_hz)
    errors, sequence, vtune = released_start(plant, code, -0.03, 100e-12)
    with pytest.raises(loop.LoopFailed):
        loop_full.replay_error(plant, code, errors, sequence[:-1], vtune)

import importlib.util
import math

import numpy as np
import pytest

import blocks
from model import loop
from model import sequencer
from model import timedomain as td

CASES = blocks.Path(__file__).resolve().parent / "cases"

# load the bench under its own name, since the package model owns the name
_spec = importlib.util.spec_from_file_location("model_bench", blocks.Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def write_table(path, frequency, impedance):
    lines = [" frequency        fr               zr               zi"]
    lines += [f" {f:.9e}  {f:.9e}  {z.real:.9e}  {z.imag:.9e}" for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(lines) + "\n")


# AC table reader
def test_ac_table_reads_back(tmp_path):
    frequency = np.logspace(4, 8, 41)
    impedance = loop.filter_impedance(2j * np.pi * frequency, **loop.FILTER)
    write_table(tmp_path / "ac.txt", frequency, impedance)
    rows = blocks.read_ac(tmp_path / "ac.txt")
    assert rows.shape == (41, 3)
    assert np.allclose(rows[:, 0], frequency, rtol=1e-8)
    assert np.allclose(rows[:, 1] + 1j * rows[:, 2], impedance, rtol=1e-8)


@pytest.mark.parametrize("name", ["filter_ac_garbled.txt", "filter_ac_no_header.txt", "filter_ac_truncated.txt",
                                  "missing.txt"])
def test_ac_table_refuses_bad_input(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_ac(CASES / name)


# five-element fit
def test_fit_recovers_the_filter():
    frequency = np.logspace(4, np.log10(50e6), 120)
    truth = {"r1": 12e3, "c1": 40e-12, "c2": 2.0e-12, "r3": 9e3, "c3": 1.6e-12}
    impedance = loop.filter_impedance(2j * np.pi * frequency, **truth)
    values, misfit_db, misfit_deg = blocks.fit_filter(frequency, impedance, ratio=0.75)
    for key in truth:
        assert values[key] == pytest.approx(truth[key], rel=0.01)
    assert misfit_db < 0.01 and misfit_deg < 0.1


def test_fit_refuses_a_value_that_is_not_finite():
    frequency = np.logspace(4, 7, 50)
    impedance = loop.filter_impedance(2j * np.pi * frequency, **loop.FILTER)
    impedance[10] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(frequency, impedance)


def test_resistor_ratio_from_the_cell():
    text = "xr1 in nc1 vss rppd w=1u l=40u\nxc1 nc1 vss cap_cmim w=10u l=10u\nxr3 in vtune vss rppd w=2u l=40u\n"
    assert blocks.resistor_ratio(text) == pytest.approx(0.5)
    with pytest.raises(blocks.BlockError):
        blocks.resistor_ratio("xr1 in nc1 vss rppd w=1u l=40u\n")


# codes and curves
def test_assembled_curves_borrow_the_nearest_shape():
    window = [0.3, 0.6, 0.9]
    middles = {code: 4.5e9 - 25e6 * code for code in range(32)}
    full = {10: np.array([4.20e9, 4.25e9, 4.29e9]), 20: np.array([3.96e9, 4.00e9, 4.03e9])}
    curves = blocks.assemble_curves(window, middles, full, 0.6)
    assert sorted(curves) == list(range(32))
    assert np.array_equal(curves[10][1], full[10])
    assert curves[14][1][1] == pytest.approx(middles[14])
    assert curves[14][1][2] / curves[14][1][1] == pytest.approx(4.29 / 4.25)
    assert curves[16][1][2] / curves[16][1][1] == pytest.approx(4.03 / 4.00)
    with pytest.raises(blocks.BlockError):
        blocks.assemble_curves(window, middles, {}, 0.6)


def test_borrowed_curve_runs_through_its_own_middle():
    window = [0.3, 0.45, 0.6, 0.75, 0.9]
    shape = np.array([4.00e9, 4.03e9, 4.05e9, 4.08e9, 4.10e9])
    vtunes, frequencies = blocks.borrowed_curve(window, shape, 4.40e9, 0.6)
    assert frequencies[2] == pytest.approx(4.40e9)
    assert frequencies[-1] / frequencies[0] == pytest.approx(shape[-1] / shape[0])


# pump table
def test_pump_interpolates_between_voltages():
    rows = [{"vtune": 0.3, "up": 160e-6, "down": 150e-6, "offset": -8e-6},
            {"vtune": 0.9, "up": 150e-6, "down": 170e-6, "offset": -10e-6}]
    at = blocks.pump_at(rows, 0.45)
    assert at["up"] == pytest.approx(157.5e-6)
    assert at["down"] == pytest.approx(155e-6)
    assert at["offset"] == pytest.approx(-8.5e-6)


# detector reset
def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 20e-9, 20001)
    v = np.zeros_like(t)
    for start in (2e-9, 8.6667e-9, 15.3333e-9):
        v[(t >= start) & (t < start + 300e-12)] = 1.2
    widths = blocks.pulse_widths(t, v, 0.6, 1e-9)
    assert len(widths) == 3
    assert np.allclose(widths, 300e-12, atol=2e-12)


# filter response between the AC runs' biases
def reset_table(dn_widths, up_widths, vdd=1.2):
    """Sampled DN and UP2 outputs with one pulse of the given width after each reference edge at 1 ns."""
    t = np.arange(0.0, (blocks.RESET_PERIODS + 0.5) * blocks.PERIOD, 1e-12)
    dn, up = np.zeros_like(t), np.zeros_like(t)
    for period, (dn_width, up_width) in enumerate(zip(dn_widths, up_widths)):
        edge = 1e-9 + period * blocks.PERIOD
        dn[(t >= edge) & (t < edge + dn_width)] = vdd
        up[(t >= edge) & (t < edge + up_width)] = vdd
    return {"time": t, "v(dn)": dn, "v(up2)": up}


@pytest.mark.parametrize("dn_width, up_width", [(280e-12, 300e-12), (300e-12, 280e-12)])
def test_reset_width_averages_the_pulses_after_the_first_period(monkeypatch, tmp_path, dn_width, up_width):
    print(f"checking DN {dn_width * 1e12:.0f} ps and UP {up_width * 1e12:.0f} ps after a first pulse of 600 ps")
    table = reset_table([600e-12] + [dn_width] * blocks.RESET_PERIODS, [600e-12] + [up_width] * blocks.RESET_PERIODS)
    monkeypatch.setattr(blocks.simulate, "run", lambda deck, work, name: ("", ""))
    monkeypatch.setattr(blocks.spur, "read_table", lambda path: table)
    width = blocks.reset_width({"dir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}, 0.6)
    assert width == pytest.approx(290e-12, abs=1.5e-12)


def test_reset_width_fails_without_a_pulse_after_the_first_period(monkeypatch, tmp_path):
    table = reset_table([300e-12], [300e-12])
    monkeypatch.setattr(blocks.simulate, "run", lambda deck, work, name: ("", ""))
    monkeypatch.setattr(blocks.spur, "read_table", lambda path: table)
    with pytest.raises(blocks.BlockError):
        blocks.reset_width({"dir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}, 0.6)


def test_lock_record_reaches_a_lock_window_past_15_us():
    print("checking the record's end for a search released after five steps")
    period = 1 / bench.REFERENCE_HZ
    release_cycle = sequencer.SETTLE_CYCLES + sequencer.ENABLE_CYCLES + 5 * (sequencer.WAIT_CYCLES + sequencer.COUNT_CYCLES)
    end = (release_cycle + bench.LOCK_RECORD_CYCLES) * period
    assert end >= 15e-6 + sequencer.LOCK_WINDOW_CYCLES * period
    assert end < 15e-6 + 2 * sequencer.LOCK_WINDOW_CYCLES * period


def test_response_is_interpolated_and_bounded():
    measured = {"window": [0.3, 0.6, 0.9], "responses": [np.array([1.0 + 0j]), np.array([2.0 + 0j]),
                                                         np.array([4.0 + 0j])]}
    assert blocks.response_at(measured, 0.75)[0] == pytest.approx(3.0)
    assert blocks.response_at(measured, 0.45)[0] == pytest.approx(1.5)
    with pytest.raises(blocks.BlockError):
        blocks.response_at(measured, 0.95)


def test_kvco_is_the_local_slope():
    plant = td.linear_plant(kvco=170e6)
    assert blocks.kvco_at(plant, 15, 0.7) == pytest.approx(170e6, rel=1e-6)


# noise tables and the locked pump's noise
def test_noise_table_reads_back(tmp_path):
    frequency = np.logspace(4, 6, 21)
    lines = [" frequency        fr               density"]
    lines += [f" {f:.9e}  {f:.9e}  {1e-8 * f / 1e4:.9e}" for f in frequency]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    points, density = blocks.read_noise(tmp_path / "noise.txt")
    assert np.allclose(points, frequency, rtol=1e-8)
    assert density[-1] == pytest.approx(1e-6, rel=1e-8)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_no_header.txt", "noise_truncated.txt",
                                  "noise_negative.txt", "missing.txt"])
def test_noise_table_refuses_bad_input(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(CASES / name)


def locked_pump(offset):
    window, grid = [0.3, 0.9], np.logspace(4, 9, 21)
    currents = [{"vtune": vtune, "up": 160e-6, "down": 200e-6, "offset": offset} for vtune in window]
    flat = [np.full(21, 1e-22), np.full(21, 3e-22), np.full(21, 0.0)]
    noises = {"both": [4 * flat[0], 8 * flat[0]], "up": [flat[0]] * 2, "dn": [flat[1]] * 2, "off": [flat[2]] * 2}
    return {"window": window, "currents": currents, "reset_s": 2e-9 / 3, "pump_noise": noises, "frequency": grid}


def test_pump_noise_uses_the_source_that_carries_the_offset_back():
    # 2/3 ns of reset is a tenth of the 150 MHz period
    sinking = blocks.pump_noise_at(locked_pump(-16e-6), 0.6)
    assert sinking[0] == pytest.approx(0.1 * 6e-22 + 0.1 * 1e-22)
    sourcing = blocks.pump_noise_at(locked_pump(20e-6), 0.6)
    assert sourcing[0] == pytest.approx(0.1 * 6e-22 + 0.1 * 3e-22)


def test_pump_noise_is_bounded_to_its_runs():
    with pytest.raises(blocks.BlockError):
        blocks.pump_noise_at(locked_pump(-16e-6), 0.95)


def test_filter_noise_is_interpolated():
    measured = {"window": [0.3, 0.6, 0.9], "filter_noise": [np.array([1e-16]), np.array([2e-16]), np.array([4e-16])]}
    assert blocks.filter_noise_at(measured, 0.75)[0] == pytest.approx(3e-16)
    assert blocks.filter_noise_at(measured, 0.3)[0] == pytest.approx(1e-16)


# N sweep of the spur and the MASH jitter
def test_fraction_sweep_holds_every_fraction_down_to_a_128th():
    from model import noise

    settings = noise.fraction_sweep(26.67, 28.00, 0.02)
    assert settings == sorted(set(settings))
    assert settings[0] == (26, 43909) and settings[-1] == (28, 0)
    for units in range(3414, 3585):
        nint, k = divmod(units, 128)
        assert (nint, k * 512) in settings
    assert (26, 45220) in settings and (27, 64881) in settings
    assert (26, 43520) not in settings
    assert len(settings) == 235


@pytest.mark.parametrize("low, high, step, depth", [(28.0, 26.67, 0.02, 7), (26.67, 28.0, 0.0, 7),
                                                    (26.67, 28.0, 0.02, 17), (26.67, float("nan"), 0.02, 7)])
def test_fraction_sweep_refuses_bad_ranges(low, high, step, depth):
    from model import noise

    with pytest.raises(ValueError):
        noise.fraction_sweep(low, high, step, depth=depth)


@pytest.mark.parametrize("order", ["first", "last"])
def test_sweep_picks_the_worst_setting(order):
    from model import noise

    scores = {(26, 100): -52.0, (27, 8192): -31.5, (27, 0): -60.0, (28, 0): -44.0}
    settings = list(scores)
    worst = (27, 8192)
    settings.remove(worst)
    settings = [worst] + settings if order == "first" else settings + [worst]
    assert noise.worst_of(settings, scores.get) == (-31.5, worst)


def test_sweep_refuses_a_score_that_is_not_finite():
    from model import noise

    with pytest.raises(ValueError):
        noise.worst_of([(26, 1), (27, 2)], lambda setting: float("nan") if setting == (27, 2) else -50.0)
    with pytest.raises(ValueError):
        noise.worst_of([], lambda setting: 0.0)


# provisional mid-rail frequencies
def test_provisional_middles_keep_the_measured_codes_and_fill_between():
    bank = {code: (4.6e9 ** -2 + code * 4.0e-22) ** -0.5 for code in range(32)}
    measured = {code: bank[code] for code in (4, 16, 20)}
    found = blocks.provisional_middles(measured)
    assert sorted(found) == list(range(32))
    for code in (4, 16, 20):
        assert found[code] == measured[code]
    for code in (0, 10, 18, 31):
        assert found[code] == pytest.approx(bank[code], rel=1e-9)
    assert all(found[code] > found[code + 1] for code in range(31))


def test_provisional_middles_from_one_code_step_by_the_guess():
    found = blocks.provisional_middles({16: 4.2e9})
    assert found[16] == 4.2e9
    assert found[17] == pytest.approx(4.2e9 - blocks.BANK_STEP_GUESS_HZ)
    assert found[0] == pytest.approx(4.2e9 + 16 * blocks.BANK_STEP_GUESS_HZ)


@pytest.mark.parametrize("measured", [{}, {3: 4.1e9, 5: 4.2e9}, {3: 4.1e9, 4: 4.1e9}])
def test_provisional_middles_refuse_no_code_or_a_rising_bank(measured):
    with pytest.raises(blocks.BlockError):
        blocks.provisional_middles(measured)


# CPU ledger
def test_charged_adds_each_part_and_keeps_the_result():
    blocks.CPU_PARTS.pop("test part", None)
    assert blocks.charged("test part", sum, range(200000)) == sum(range(200000))
    first = blocks.CPU_PARTS["test part"]
    blocks.charged("test part", sum, range(200000))
    assert blocks.CPU_PARTS["test part"] >= first >= 0
    del blocks.CPU_PARTS["test part"]


def test_charged_counts_a_part_that_fails():
    blocks.CPU_PARTS.pop("failing part", None)
    with pytest.raises(ZeroDivisionError):
        blocks.charged("failing part", lambda: 1 / 0)
    assert "failing part" in blocks.CPU_PARTS
    del blocks.CPU_PARTS["failing part"]


# codes the model reads
def test_read_codes_cover_every_chosen_code_and_its_neighbours():
    plant = td.linear_plant()
    codes = bench.read_codes(plant)
    for code in bench.search_codes(plant, bench.BANDWIDTH_RATIOS):
        assert {code - 1, code, code + 1} <= codes
    for nint, frac, phase in sequencer.sweep_settings(bench.lock_case_count(), seed=bench.SEED)[::20]:
        assert sequencer.startup(plant, nint, frac, phase).code in codes
    assert len(codes) < 32


# lock sweep: edge misses and model failures
def lock_case(ratio, lock_us, misses=0, worst_miss=0.0, cal_fail=False, failure=""):
    return {"ratio": ratio, "phase": 0.5, "code": 16, "cal_fail": cal_fail, "lock_s": lock_us * 1e-6,
            "misses": misses, "worst_miss": worst_miss, "failure": failure}


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_lock_summary_without_misses_takes_the_slowest_case(order):
    cases = [lock_case(26.67, 11.5), lock_case(27.3, 12.9), lock_case(28.0, 12.1)]
    cases = cases if order == "forward" else cases[::-1]
    summary = bench.lock_summary(cases)
    print(f"{order}: lock {summary['lock_s'] * 1e6:.2f} us at N = {summary['ratio']}")
    assert summary["lock_s"] == pytest.approx(12.9e-6)
    assert summary["ratio"] == 27.3
    assert summary["cases"] == 3
    assert summary["edge_miss_cases"] == summary["edge_misses"] == summary["model_fail_cases"] == 0
    assert summary["worst_edge_miss_cycles"] == 0.0


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_lock_summary_counts_known_misses_and_fails_their_case(order):
    cases = [lock_case(26.67, 11.5, misses=3, worst_miss=2.0e-3), lock_case(27.3, 12.9),
             lock_case(27.9, 10.2, misses=1, worst_miss=5.0e-3), lock_case(28.0, 12.1)]
    cases = cases if order == "forward" else cases[::-1]
    summary = bench.lock_summary(cases)
    print(f"{order}: {summary['edge_miss_cases']} cases, {summary['edge_misses']} misses, "
          f"worst {summary['worst_edge_miss_cycles']:.1e} cycles")
    assert summary["edge_miss_cases"] == 2
    assert summary["edge_misses"] == 4
    assert summary["worst_edge_miss_cycles"] == pytest.approx(5.0e-3)
    assert math.isinf(summary["lock_s"])
    assert summary["ratio"] in (26.67, 27.9)


def test_lock_summary_counts_model_failures_and_failed_searches():
    cases = [lock_case(26.67, math.inf, failure="timestep too small"), lock_case(27.3, 12.9),
             lock_case(28.0, math.inf, cal_fail=True)]
    summary = bench.lock_summary(cases)
    assert summary["model_fail_cases"] == 1
    assert summary["cal_fail_cases"] == 1
    assert math.isinf(summary["lock_s"])


@pytest.mark.parametrize("change", [{"misses": -1, "worst_miss": 2e-3}, {"misses": 1.5, "worst_miss": 2e-3},
                                    {"misses": True, "worst_miss": 2e-3}, {"misses": 2, "worst_miss": 0.0},
                                    {"misses": 0, "worst_miss": 2e-3}, {"misses": 2, "worst_miss": math.nan},
                                    {"lock_us": math.nan}, {"lock_us": -1.0}])
def test_lock_summary_refuses_a_garbled_case(change):
    case = lock_case(27.3, change.pop("lock_us", 12.9), **change)
    with pytest.raises(ValueError):
        bench.lock_summary([lock_case(26.67, 11.5), case])


def test_lock_summary_refuses_an_empty_sweep():
    with pytest.raises(ValueError):
        bench.lock_summary([])


def test_lock_lines_give_the_worst_lock_time():
    lines = bench.lock_lines(bench.lock_summary([lock_case(26.67, 11.5), lock_case(27.3, 12.9)]))
    print("\n".join(lines))
    assert lines[0] == "lock_us = 12.900"
    assert "lock_worst_ratio = 27.30000" in lines


def test_lock_lines_leave_out_a_lock_time_that_never_came():
    print("a sweep with a case that never locks must print no lock_us, so the row fails as not measured")
    summary = bench.lock_summary([lock_case(26.67, 11.5), lock_case(27.3, 10.2, misses=1, worst_miss=1.3e-2)])
    lines = bench.lock_lines(summary)
    assert not any(line.startswith("lock_us") for line in lines)
    assert "lock_edge_miss_cases = 1" in lines
    assert "lock_worst_ratio = 27.30000" in lines


def test_lock_case_on_the_event_model_has_no_misses():
    case = bench.lock_case(td.linear_plant(), 27, 10069, 0.312)
    print(bench.describe_lock_case(case))
    assert case["misses"] == 0 and case["worst_miss"] == 0.0 and not case["failure"]
    assert 5e-6 < case["lock_s"] < 15e-6


def test_lock_case_takes_the_misses_from_the_trace(monkeypatch):
    trace = td.Trace(*(np.zeros(0),) * 6, released_at=0.0, first_pulse="up", edge_misses=4,
                     worst_edge_miss_cycles=3.5e-3)
    result = sequencer.Startup(14, False, [], [], 1e-6, 9e-6, 0.6, trace)
    monkeypatch.setattr(sequencer, "startup", lambda *arguments, **options: result)
    case = bench.lock_case(td.linear_plant(), 27, 10069, 0.312)
    text = bench.describe_lock_case(case)
    print(text)
    assert case["misses"] == 4 and case["worst_miss"] == 3.5e-3
    assert "4 divided edges missed" in text and "never locking" in text
    assert math.isinf(bench.lock_summary([case])["lock_s"])


def test_lock_case_keeps_a_failed_model_with_its_ratio(monkeypatch):
    def fail(*arguments, **options):
        raise RuntimeError("the loop has not settled by the end of the run")

    monkeypatch.setattr(sequencer, "startup", fail)
    case = bench.lock_case(td.linear_plant(), 28, 0, 0.5)
    text = bench.describe_lock_case(case)
    print(text)
    assert text.startswith("N = 28.00000") and "not settled" in text
    assert bench.lock_summary([case])["model_fail_cases"] == 1


# whole curves
@pytest.mark.parametrize("ends, chosen", [([20] * 9 + [21] * 7, 20), ([21] * 9 + [20] * 7, 21), ([21] * 8 + [20] * 8, 20)])
def test_curve_codes_take_the_middle_code_found_most_often(monkeypatch, ends, chosen):
    print(f"checking that {chosen} is taken from {ends.count(20)} searches ending on 20 and {ends.count(21)} on 21")
    monkeypatch.setattr(bench, "search_codes", lambda plant, ratios: {16, 26})
    found = iter(ends)
    monkeypatch.setattr(bench.sequencer, "held_search", lambda plant, nint, frac, phase: (None, next(found)))
    assert bench.curve_codes(None) == {16, 26, chosen}


def test_whole_curve_takes_its_mid_rail_point_from_the_centre_run(monkeypatch, tmp_path):
    window = blocks.tuning_window(1.2)
    calls = []

    def run_vco(work, header, netlist, code, vtunes, **options):
        calls.append(list(vtunes))
        return {"freq_hz": [stub_bank(code, vtune) for vtune in vtunes], "state": {"x": 1.0}, "ct_v": 0.47}

    monkeypatch.setattr(blocks.oscillator, "run_vco", run_vco)
    settings = {"vdd": 1.2, "header": "h", "netlist": "n"}
    seed = {"state": {}, "centre": 0.47}
    centres, states = {}, {}
    blocks.centre_runs(settings, tmp_path, [21], seed, centres)
    full = blocks.whole_curves(settings, tmp_path, [21], seed, states, centres)
    print(f"runs at {calls}")
    assert calls == [[0.6], [window[0], window[1], window[3], window[4]]]
    assert full[21] == pytest.approx([stub_bank(21, vtune) for vtune in window], rel=1e-12)
    assert states[21]["centre"] == 0.47


def test_whole_curve_fails_without_its_centre_run(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.oscillator, "run_vco", lambda *arguments, **options: {
        "freq_hz": [stub_bank(21, vtune) for vtune in arguments[4]], "state": {}, "ct_v": 0.47})
    with pytest.raises(blocks.BlockError):
        blocks.whole_curves({"vdd": 1.2, "header": "h", "netlist": "n"}, tmp_path, [21], {"state": {}, "centre": 0.47},
                            {}, {20: 4.1e9})


def test_whole_curve_fails_on_a_centre_out_of_order(monkeypatch, tmp_path):
    print("checking that a mid-rail point above the next point up fails")
    monkeypatch.setattr(blocks.oscillator, "run_vco", lambda *arguments, **options: {
        "freq_hz": [stub_bank(21, vtune) for vtune in arguments[4]], "state": {}, "ct_v": 0.47})
    with pytest.raises(blocks.BlockError):
        blocks.whole_curves({"vdd": 1.2, "header": "h", "netlist": "n"}, tmp_path, [21], {"state": {}, "centre": 0.47},
                            {}, {21: stub_bank(21, 0.8)})


# block runs on stub simulations
def stub_bank(code, vtune):
    """A bank of 25 MHz steps from 4.6 GHz at mid-rail, with 150 MHz/V and a slight bow."""
    return 4.6e9 - 25e6 * code + 150e6 * (vtune - 0.6) - 40e6 * (vtune - 0.6) ** 2


def stub_measure(monkeypatch, tmp_path):
    runs = {"middle": [], "centre": [], "curve": []}

    def run_vco(work, header, netlist, code, vtunes, **options):
        runs[options["tag"].split("_")[0].replace("mid", "middle")].append(code)
        return {"freq_hz": [stub_bank(code, vtune) for vtune in vtunes], "state": {}, "ct_v": 0.47}

    def settle_vco(work, header, netlist, code=16, vtune=0.6, **options):
        return {"freq_hz": [stub_bank(code, vtune)], "state": {}, "ct_v": 0.47}

    frequency = np.logspace(4, 9, 201)
    impedance = loop.filter_impedance(2j * np.pi * frequency, **loop.FILTER)
    rows = [{"vtune": v, "up": 160e-6, "down": 160e-6, "offset": -8e-6, "net": 0.0} for v in (0.3, 0.45, 0.6, 0.75, 0.9)]
    monkeypatch.setattr(blocks.oscillator, "run_vco", run_vco)
    monkeypatch.setattr(blocks.oscillator, "settle_vco", settle_vco)
    monkeypatch.setattr(blocks, "pump_table", lambda settings, window: rows)
    monkeypatch.setattr(blocks, "filter_responses", lambda settings, window: (frequency, [impedance] * 5, 0.6, [frequency * 0] * 5))
    monkeypatch.setattr(blocks, "pump_noise", lambda settings, window, frequency: {})
    monkeypatch.setattr(blocks, "reset_width", lambda settings, vout: 290e-12)
    settings = {"dir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}
    measured = blocks.measure(settings, bench.curve_codes, bench.read_codes)
    return measured, runs


def test_measure_runs_only_the_codes_the_searches_read_and_searches_alike(monkeypatch, tmp_path):
    measured, runs = stub_measure(monkeypatch, tmp_path)
    plant = measured["plant"]
    print(f"mid-rail runs {sorted(runs['middle'])}, centres {sorted(runs['centre'])}, whole curves {sorted(runs['curve'])}")
    assert len(set(runs["middle"])) == len(runs["middle"]) < 31
    assert len(set(runs["centre"])) == len(runs["centre"])
    assert set(bench.read_codes(plant)) <= measured["middle_codes"]
    assert set(bench.search_codes(plant, bench.BANDWIDTH_RATIOS)) <= measured["full_codes"] == set(runs["curve"])
    assert bench.curve_codes(plant) <= measured["full_codes"] <= set(runs["centre"])
    for code in measured["middle_codes"]:
        assert plant.frequency(code, 0.6) == pytest.approx(stub_bank(code, 0.6), rel=1e-12)

    # the searches end alike on a plant with every code measured
    window = blocks.tuning_window(1.2)
    full = {code: np.array([stub_bank(code, v) for v in window]) for code in measured["full_codes"]}
    middles = {code: stub_bank(code, 0.6) for code in range(32)}
    every = td.Plant(**{**{field: getattr(measured["plant"], field) for field in
                           ("reference_hz", "pump_up", "pump_down", "pump_offset", "reset_s", "filter", "vmid",
                            "vtune_low", "vtune_high")},
                        "curves": blocks.assemble_curves(window, middles, full, 0.6)})
    for nint, frac, phase in sequencer.sweep_settings(bench.lock_case_count(), seed=bench.SEED)[::7]:
        assert (sequencer.held_search(measured["plant"], nint, frac, phase)[1:4]
                == sequencer.held_search(every, nint, frac, phase)[1:4])


# vref's sensitivity from one move
def moved_run(sensitivity, shift=0.02, tau=5e-9, drop_after=None):
    """Crossings of an oscillator whose frequency settles after vref moves by shift at 50 ns, and
    vref's waveform."""
    starts, stop = [10e-9, 50e-9], 90e-9
    f0, late = 4.2e9, sensitivity * shift
    t = np.linspace(0.0, stop, 200001)
    settling = 3e6 * np.exp(-t / tau)
    moved = np.where(t > starts[1], late * (1 - np.exp(-(t - starts[1]) / tau)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f0 + settling + moved)[1:] * np.diff(t)
                                             + 0.5 * (f0 + settling + moved)[:-1] * np.diff(t))])
    edges = np.interp(np.arange(1, math.floor(phase[-1])), phase, t)
    if drop_after is not None:
        edges = edges[edges < drop_after]
    vref = np.where(t > starts[1], 1.2 + shift, 1.2)
    return edges, t, vref, starts, stop


@pytest.mark.parametrize("sensitivity", [-1.3e9, 0.6e9])
def test_moved_sensitivity_of_a_known_step(sensitivity):
    found, tau = blocks.moved_sensitivity(*moved_run(sensitivity))
    assert found == pytest.approx(sensitivity, rel=0.02)
    assert 1e-9 < tau < 20e-9


def test_moved_sensitivity_divides_by_the_measured_move():
    found, _ = blocks.moved_sensitivity(*moved_run(-1.3e9, shift=0.04))
    assert found == pytest.approx(-1.3e9, rel=0.02)


def test_moved_sensitivity_refuses_a_vref_that_did_not_move():
    edges, t, vref, starts, stop = moved_run(-1.3e9)
    with pytest.raises(blocks.BlockError, match="moved only"):
        blocks.moved_sensitivity(edges, t, np.full_like(t, 1.2), starts, stop)


def test_moved_sensitivity_refuses_missing_crossings():
    with pytest.raises((blocks.BlockError, blocks.oscillator.MeasureError)):
        blocks.moved_sensitivity(*moved_run(-1.3e9, drop_after=60e-9))
    edges, t, vref, starts, stop = moved_run(-1.3e9)
    with pytest.raises(blocks.BlockError, match="too few crossings"):
        blocks.moved_sensitivity(edges[edges > 12e-9], t, vref, starts, stop)


def sensitivity_runs(monkeypatch, failing):
    """vref_sensitivity on stand-ins, which fail at the segment lengths in failing; the lengths run."""
    lengths = []

    def transient(work, header, netlist, code, vtune, state, centre, stop_ns, name, saves, probes):
        lengths.append(round((stop_ns - blocks.SENSITIVITY_SETTLE_NS) / 2, 6))
        t = np.linspace(0.0, stop_ns * 1e-9, 11)
        return {"time": t, "v(tankp)": np.sin(t), "v(tankn)": -np.sin(t), "v(vref)": t}

    def moved(edges, t, vref, starts, stop):
        if lengths[-1] in failing:
            raise blocks.pn.MeasureError("the fit leaves 300 kHz rms")
        return -1.3e9, 8e-9

    monkeypatch.setattr(blocks.pn, "_transient", transient)
    monkeypatch.setattr(blocks, "moved_sensitivity", moved)
    return lengths


@pytest.mark.parametrize("corner, failing, runs", [("tt", (), [40.0]), ("fast", (40.0,), [40.0, 80.0]),
                                                   ("slow", (), [80.0])])
def test_vref_sensitivity_starts_at_the_corner_length_and_repeats_longer(monkeypatch, tmp_path, corner, failing, runs):
    lengths = sensitivity_runs(monkeypatch, failing)
    settings = {"name": corner, "header": "h", "netlist": "n"}
    assert blocks.vref_sensitivity(settings, tmp_path, 16, 0.6, {}, 0.5, "c16") == (-1.3e9, runs[-1], 8e-9)
    assert lengths == runs


def test_vref_sensitivity_fails_when_the_longest_run_fails(monkeypatch, tmp_path):
    sensitivity_runs(monkeypatch, (40.0, 80.0))
    with pytest.raises(blocks.oscillator.MeasureError):
        blocks.vref_sensitivity({"name": "tt", "header": "h", "netlist": "n"}, tmp_path, 16, 0.6, {}, 0.5, "c16")

"""Tuning voltage monitor deck measures"""

import re
import shutil
import subprocess

import pytest

from simulate import ROOT

DECK = ROOT / "benches" / "vtune_mon.sp"


def deck_parts():
    text = DECK.read_text()
    sweep = re.search(r"^vsweep .*$", text, re.MULTILINE)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert sweep and control, "the deck has lost its sweep source or its control block"
    return sweep.group(0), control.group(0)


def sweep_time(vdd, level, leg):
    """Time at which the deck's sweep passes level on one of its three ramps."""
    if leg == "down":
        return 2e-6 + (vdd / 2 - level) / (vdd / 2) * 15e-6
    if leg == "up":
        return 18e-6 + level / vdd * 30e-6
    return 49e-6 + (vdd - level) / (vdd / 2) * 15e-6


def pulse(vdd, rise, fall):
    edge = 10e-9
    return f"pwl(0 0 {rise:.6e} 0 {rise + edge:.6e} {vdd} {fall:.6e} {vdd} {fall + edge:.6e} 0)"


def run_stand_in(tmp_path, vdd, lo, hi, load_ff=20.0, current_ua=15.0):
    """The deck's sweep and measures around a stand-in whose thresholds and loads are known.

    lo is (down, up) and hi is (up, down) in volts, or None for an output that never moves.
    """
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    sweep, control = deck_parts()
    lines = [
        "Monitor measure stand-in",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "vmon vdd_mon 0 {vdd}",
        f"rmon vdd_mon 0 {vdd / (current_ua * 1e-6):.6g}",
        "vbase base 0 dc 0 ac 1",
        sweep,
        "rsrc src vtune 1k",
        "vsense vtune vtune_in 0",
        f"cin vtune_in 0 {load_ff}f",
    ]
    if lo is None:
        lines.append("vlo lo 0 0")
    else:
        lines.append(f"vlo lo 0 {pulse(vdd, sweep_time(vdd, lo[0], 'down'), sweep_time(vdd, lo[1], 'up'))}")
    if hi is None:
        lines.append("vhi hi 0 0")
    else:
        lines.append(f"vhi hi 0 {pulse(vdd, sweep_time(vdd, hi[0], 'up'), sweep_time(vdd, hi[1], 'back'))}")
    deck = tmp_path / "stand_in.sp"
    deck.write_text("\n".join(lines + [control, ".end"]) + "\n")
    print(f"running the deck's measures at vdd = {vdd} V, lo {lo}, hi {hi}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    values = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE):
        values[name] = float(number)
    return values, output


def test_known_thresholds(tmp_path):
    values, output = run_stand_in(tmp_path, 1.2, lo=(0.24, 0.26), hi=(0.95, 0.93))
    assert values["lo_down_v"] == pytest.approx(0.24, abs=2e-3), output
    assert values["lo_up_v"] == pytest.approx(0.26, abs=2e-3)
    assert values["hi_up_v"] == pytest.approx(0.95, abs=2e-3)
    assert values["hi_down_v"] == pytest.approx(0.93, abs=2e-3)
    assert values["lo_threshold_v"] == pytest.approx(0.26, abs=2e-3)
    assert values["hi_threshold_v"] == pytest.approx(0.93, abs=2e-3)
    assert values["lo_margin_v"] == pytest.approx(0.04, abs=2e-3)
    assert values["hi_margin_v"] == pytest.approx(0.03, abs=2e-3)


def test_worst_taken_in_either_order(tmp_path):
    values, output = run_stand_in(tmp_path, 1.2, lo=(0.26, 0.24), hi=(0.93, 0.95))
    assert values["lo_threshold_v"] == pytest.approx(0.26, abs=2e-3), output
    assert values["hi_threshold_v"] == pytest.approx(0.93, abs=2e-3)


def test_high_margin_follows_the_supply(tmp_path):
    values, output = run_stand_in(tmp_path, 1.14, lo=(0.25, 0.25), hi=(0.88, 0.88))
    assert values["hi_margin_v"] == pytest.approx(0.88 - 0.84, abs=2e-3), output
    assert values["lo_margin_v"] == pytest.approx(0.05, abs=2e-3)


def test_thresholds_inside_the_window_give_negative_margins(tmp_path):
    values, output = run_stand_in(tmp_path, 1.2, lo=(0.32, 0.33), hi=(0.86, 0.87))
    assert values["lo_margin_v"] == pytest.approx(-0.03, abs=2e-3), output
    assert values["hi_margin_v"] == pytest.approx(-0.04, abs=2e-3)


def test_current_and_load(tmp_path):
    values, output = run_stand_in(tmp_path, 1.2, lo=(0.24, 0.26), hi=(0.95, 0.93), load_ff=40.0, current_ua=12.0)
    assert values["mon_current_ua"] == pytest.approx(12.0, rel=0.01), output
    assert values["vtune_load_ff"] == pytest.approx(40.0, rel=0.02)


@pytest.mark.parametrize("lo, hi", [(None, (0.95, 0.93)), ((0.24, 0.26), None)])
def test_silent_output_gives_no_margin(tmp_path, lo, hi):
    values, output = run_stand_in(tmp_path, 1.2, lo=lo, hi=hi)
    assert "lo_margin_v" not in values or "hi_margin_v" not in values, output
    assert re.search(r"measure .* failed|no such vector|error", output, re.IGNORECASE), output

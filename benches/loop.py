"""Closed loop at one corner: settling run and ten transistor cycles."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import behavioural
import cosim
import lockcheck
import oscillator
import simulate
from model import loop as loop_model
from model import mash

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
NINT, NFRAC = 27, 49152
RATIO = NINT + NFRAC / 65536
HOLD_NS = 100.0
HOLD_WINDOW_CYCLES = 128
PUMP_CURRENT = 160e-6
WARM_UP_NS = 40.0
LAG_PS = 150.0

ROOT = simulate.ROOT
HIERARCHY = [ROOT / "cells" / "vco.spice", ROOT / "cells" / "mmd.spice", ROOT / "cells" / "pll.spice"]


def header_lines(settings, title):
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    return lines + [".option method=trap"]


def logic_level_lines(name, node, value, vdd, source_ohm=200):
    """A static logic input driven through a source resistance."""
    return [f"v{name} {node}_src 0 {vdd if value else 0}", f"r{name} {node}_src {node} {source_ohm}"]


def bank_lines(code, vdd):
    lines = []
    for bit in range(5):
        lines += logic_level_lines(f"b{bit}", f"b{bit}", (code >> bit) & 1, vdd)
    return lines


def control_lines(vdd, trim=4, level=2):
    lines = logic_level_lines("en", "en", 1, vdd)
    lines += logic_level_lines("icp0", "icp0", level & 1, vdd) + logic_level_lines("icp1", "icp1", level >> 1, vdd)
    for bit in range(3):
        lines += logic_level_lines(f"trim{bit}", f"trim{bit}", (trim >> bit) & 1, vdd)
    return lines


def reference_lines(vdd, delay_ns):
    """150 MHz reference with 30 ps edges through 50 ohm; its rising edges cross vdd/2 at delay + 15 ps + k T."""
    high = PERIOD / 2 - 30e-12
    return [
        f"vref_src ref_src 0 pulse(0 {vdd} {delay_ns}n 30p 30p {high:.6e} {PERIOD:.6e})",
        "rref_src ref_src ref 50",
    ]


def step_lines(name, node, vdd, fall_ns, start_high=True, source_ohm=200, edge_ps=50):
    """A logic signal that changes once, at fall_ns, through a source resistance."""
    first, second = (vdd, 0) if start_high else (0, vdd)
    return [
        f"v{name} {node}_src 0 pwl(0 {first} {fall_ns}n {first} {fall_ns + edge_ps / 1000:.6f}n {second})",
        f"r{name} {node}_src {node} {source_ohm}",
    ]


# choose the code and fit the oscillator
def fit_oscillator(settings, work):
    """Pick the bank code that puts the locked frequency nearest mid-rail and fit its tuning curve."""
    target = RATIO * REFERENCE_HZ
    vdd = settings["vdd"]
    middle = vdd / 2
    ends = oscillator.tuning(work / "ends", settings["header"], settings["netlist"], [0, 31], [middle], settings)
    inverse = {code: 1 / ends[code][0][0] ** 2 for code in ends}
    share = (1 / target**2 - inverse[0]) / (inverse[31] - inverse[0])
    code = int(np.clip(round(share * 31), 0, 31))
    window = np.linspace(0.25, vdd - 0.25, 5)
    for _ in range(4):
        frequencies = oscillator.tuning(work / f"code{code}", settings["header"], settings["netlist"], [code], window, settings)[code][0]
        frequencies = np.asarray(frequencies)
        if np.any(np.diff(frequencies) <= 0):
            raise simulate.SimulationFailed(f"code {code}: frequency does not rise with vtune: {frequencies}")
        if target < frequencies[0] and code > 0:
            code -= 1
        elif target > frequencies[-1] and code < 31:
            code += 1
        else:
            break
    else:
        raise simulate.SimulationFailed("no code reaches the target frequency")
    lock_voltage = float(np.interp(target, frequencies, window))
    slope = np.gradient(frequencies, window)
    kvco = float(np.interp(lock_voltage, window, slope))
    return code, window, frequencies, lock_voltage, kvco


def settling_deck(settings, code, window, frequencies, divider_delay_ps, span_ns):
    vdd = settings["vdd"]
    release = HOLD_NS + 0.2
    lines = header_lines(settings, "Loop settling run: transistor detector, pump and filter, behavioural oscillator and divider")
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += ["xbias vdd vss en iref_cp iref_div iref_buf vref bias"]
    lines += ["xpfd ref fb hold up upb dn dnb vdd vss pfd"]
    lines += ["xcp up upb dn dnb pump iref_cp icp0 icp1 trim0 trim1 trim2 vdd vss cp"]
    lines += ["xlpf pump vtune hold vmid vdd vss lpf"]
    # the varactor loads vtune as in the oscillator, its tank side at the tank's common mode
    lines += ["xvar tankp tankn vtune vss varactor", "rtankp vref tankp 1k", "rtankn vref tankn 1k"]
    lines += ["cw1 vtune vss 15f", "cw2 pump vss 8f", "cw3 fb vss 12f"]
    lines += control_lines(vdd) + reference_lines(vdd, 1.0)
    lines += step_lines("hold", "hold", vdd, release)
    lines += step_lines("run", "run_a", vdd, release, start_high=False)
    lines += step_lines("rst", "rst_a", vdd, 1.0, start_high=False)
    lines += behavioural.oscillator_lines("osc", "vtune", "vco_clk", list(window), list(frequencies))
    lines += cosim.model_lines("logic", vco_clk="vco_clk", reset="rst_a", run="run_a", divided="div_d",
                               vdd=vdd, nint=NINT, nfrac=NFRAC, divider_delay_ps=divider_delay_ps)
    lines += behavioural.driver_lines("fbdrv", "div_d", "fb", vdd)
    lines += [
        ".control",
        f"tran 20p {HOLD_NS + span_ns:.1f}n 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(ref) v(fb) v(vtune) v(pump)",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_deck(settings, code, state, reference_delay_ns, release_ns, stop_ns, name):
    """The whole analog loop on transistors, started from the settled filter state with the detector held."""
    vdd = settings["vdd"]
    lines = header_lines(settings, f"Loop transistor run {name}")
    lines += [f".include {path}" for path in HIERARCHY]
    lines += [f".include {simulate.kit_cells()}"]
    lines += ["vdd vdd 0 {vdd}", "vddosc vdd_osc 0 {vdd_osc}", "vss vss 0 0"]
    lines += ["xpll ref p0 p1 p2 p3 hold hold_filter en b0 b1 b2 b3 b4 icp0 icp1 trim0 trim1 trim2 div_clk clk_out vtune vdd vdd_osc vss pll"]
    lines += ["cload clk_out vss 200f"]
    lines += control_lines(vdd) + bank_lines(code, vdd) + reference_lines(vdd, reference_delay_ns)
    lines += step_lines("hold", "hold", vdd, release_ns)
    lines += logic_level_lines("holdf", "hold_filter", 0, vdd)
    lines += step_lines("run", "run_a", vdd, release_ns, start_high=False)
    lines += step_lines("rst", "rst_a", vdd, 1.0, start_high=False)
    lines += cosim.logic_lines("logic", divided="div_clk", reset="rst_a", run="run_a", code_nodes=["p3", "p2", "p1", "p0"],
                               vdd=vdd, nint=NINT, nfrac=NFRAC)
    lines += oscillator.start_lines("xpll.xvco", state["vref"])
    lines += [f".ic v(vtune)={state['vtune']:.6f} v(xpll.pump)={state['pump']:.6f}"]
    lines += [
        ".control",
        f"tran 2p {stop_ns:.2f}n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(ref) v(div_clk) v(vtune) v(xpll.tankp) v(xpll.tankn) v(p3) v(p2) v(p1) v(p0)",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    settings = simulate.corner()
    work = settings["dir"]
    vdd = settings["vdd"]
    cpu = {}
    start = time.time()

    # block runs: oscillator fit at this corner
    code, window, frequencies, lock_voltage, kvco = fit_oscillator(settings, work / "fit")
    print(f"code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"lock_vtune_fit_v = {lock_voltage:.4f}")

    # span from the linear model: settling from the held start at mid-rail
    frequency_error_ppm = (np.interp(vdd / 2, window, frequencies) / (RATIO * REFERENCE_HZ) - 1) * 1e6
    settle_model = loop_model.settling_time(PUMP_CURRENT, kvco, RATIO, frequency_step_ppm=max(abs(frequency_error_ppm), 20.0))
    span_ns = max(2 * settle_model * 1e9, settle_model * 1e9 + HOLD_WINDOW_CYCLES * PERIOD * 1e9) + 200
    print(f"model_settle_us = {settle_model * 1e6:.3f}")

    # settling run
    deck = settling_deck(settings, code, window, frequencies, 0.0, span_ns)
    output, cpu["settle"] = simulate.run(deck, work, "settle")
    points_settle = simulate.values(output, ["points"])["points"]
    table = lockcheck.read_table(work / "settle.txt", ["v(ref)", "v(fb)", "v(vtune)", "v(pump)"])
    reference = lockcheck.crossings(table["time"], table["v(ref)"], vdd / 2)
    feedback = lockcheck.crossings(table["time"], table["v(fb)"], vdd / 2)
    released = reference[reference > HOLD_NS * 1e-9 + 0.2e-9]
    _, first_error = lockcheck.phase_errors(released[:1], feedback, PERIOD)
    initial_error_ps = float(first_error[0]) * 1e12 if len(first_error) else float("nan")
    error_ppm, errors = lockcheck.window_frequency_error_ppm(released, feedback, PERIOD, HOLD_WINDOW_CYCLES)
    settle_time = lockcheck.settling_time(released, feedback, PERIOD, 64, 10.0)
    span_ok = (released[-1] - released[0]) >= settle_time - released[0] + HOLD_WINDOW_CYCLES * PERIOD
    settled = abs(error_ppm) <= 10.0 and span_ok
    end = table["time"] > table["time"][-1] - 8 * PERIOD
    state = {"vtune": float(table["v(vtune)"][end].mean()), "pump": float(table["v(pump)"][end].mean())}
    print(f"initial_phase_error_ps = {initial_error_ps:.1f}")
    print(f"settle_frequency_error_ppm = {error_ppm:.3f}")
    print(f"settle_phase_error_ps = {errors.mean() * 1e12:.1f}")
    print(f"settle_us = {(settle_time - released[0]) * 1e6:.3f}")
    print(f"settle_span_us = {(released[-1] - released[0]) * 1e6:.3f}")
    print(f"settle_vtune_v = {state['vtune']:.4f}")
    print(f"settle_locked = {int(settled)}")
    print(f"settle_points = {int(points_settle)}")
    print(f"settle_cpu_s = {cpu['settle']:.1f}")
    if not span_ok:
        print("loop: the settling run is shorter than settling plus the hold window", file=sys.stderr)
    return settled


if __name__ == "__main__":
    try:
        sys.exit(0 if main() is not None else 1)
    except simulate.SimulationFailed as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)

"""Closed loop at one corner: settling run and ten transistor cycles."""

import argparse
import dataclasses
import math
import resource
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
import pump
import simulate
from model import compare, mash, timedomain
from model import loop as loop_model

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
NINT, NFRAC = 27, 49152
RATIO = mash.mean_ratio(NINT, NFRAC)
PUMP_CURRENT = 160e-6
REFERENCE_DELAY_NS = 1.0
HOLD_NS = 100.0
HOLD_WINDOW_CYCLES = timedomain.HOLD_WINDOW_CYCLES
TOLERANCE_PPM = 10.0
WARM_UP_NS = 30.0
TRANSISTOR_CYCLES = 10
FREQUENCY_CYCLES = (3, 10)
FREQUENCY_PPM = 100.0
LAG_PS = 300.0
SETTLE_WINDOW_CYCLES = HOLD_WINDOW_CYCLES
START_SPREAD_S = 0.6e-9
STEP_PS = 500.0
# The model and the run part furthest 17 to 25 cycles after the step at every corner.
STEP_CYCLES = 60
PREROLL_CYCLES = 256
BASE_CYCLES = 64
RESET_GUESS_S = 300e-12
# The transistor loop at bank code 10 settled 20 to 24% later than the event model's plan at tt
# and fast, so a 10% margin made the bench run its settling run twice there.
PLAN_MARGIN = 1.25
# At 80 ps the phase error less the MASH's replayed phase stayed within 1.7 ps rms after
# lock at every corner, with no disturbance of the kind once seen at 50 ps.
SETTLE_STEP_PS = 80.0
FIT_STEP_PS = 4.2
FIT_START_NS = 15.0
FIT_MEASURE_NS = 2.5
SETTLE_VCO_NS = 80.0
SEED_NS = 40.0
VMID_OHM = 5e3
SHEET_OHM = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
CAP_SCALE = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}

ROOT = simulate.ROOT
HIERARCHY = [ROOT / "cells" / name for name in ("vco.spice", "mmd.spice", "pll.spice")]
PLL_LINE = ("xpll ref p0 p1 p2 p3 hold hold_filter en b0 b1 b2 b3 b4 icp0 icp1 trim0 trim1 trim2 "
            "div_clk clk_out vtune vtune_lo vtune_hi vdd vdd_osc vss pll")


SETTLE_NODES = ["v(ref)", "v(fb)", "v(vtune)", "v(pump)", "v(up)", "v(dn)"]
TRANSISTOR_NODES = ["v(ref)", "v(div_clk)", "v(vtune)", "v(xpll.tankp)", "v(xpll.tankn)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"]
FILTER_NODES = ["v(xpll.pump)", "v(xpll.xlpf.nc1)"]
SLOW_MODE_DECAY = 0.1
RIPPLE_WINDOW_S = 2e-9


class LoopFailed(RuntimeError):
    pass


def set_ratio(nint, nfrac):
    global NINT, NFRAC, RATIO
    mash.check_settings(nint, nfrac)
    NINT, NFRAC, RATIO = nint, nfrac, mash.mean_ratio(nint, nfrac)


# sources
def logic_level(name, node, value, vdd, source_ohm=200):
    """A static logic input driven through a source resistance."""
    return [f"v{name} {node}_src 0 {vdd if value else 0}", f"r{name} {node}_src {node} {source_ohm}"]


def logic_step(name, node, vdd, at_ns, rising, source_ohm=200, edge_ps=50):
    """A logic input that changes once, at at_ns, through a source resistance."""
    first, second = (0, vdd) if rising else (vdd, 0)
    return [
        f"v{name} {node}_src 0 pwl(0 {first} {at_ns:.4f}n {first} {at_ns + edge_ps / 1000:.4f}n {second})",
        f"r{name} {node}_src {node} {source_ohm}",
    ]


def reference(vdd, delay_ns):
    """150 MHz reference with 30 ps edges through 50 ohm."""
    high = PERIOD / 2 - 30e-12
    return [f"vref ref_src 0 pulse(0 {vdd} {delay_ns:.5f}n 30p 30p {high:.6e} {PERIOD:.6e})", "rref ref_src ref 50"]


def stepped_reference(vdd, delay_ns, count, steps):
    """The same reference for count periods, each (index, ps) of steps moving edge index and all later ones."""
    high = PERIOD / 2 - 30e-12
    points = ["0 0"]
    for index in range(count):
        shift = sum(step_ps for step_index, step_ps in steps if index >= step_index) * 1e-12
        start = delay_ns * 1e-9 + index * PERIOD + shift
        for offset, level in ((0.0, 0), (30e-12, vdd), (30e-12 + high, vdd), (60e-12 + high, 0)):
            points.append(f"{start + offset:.9e} {level}")
    lines = ["vref ref_src 0 pwl("]
    lines += [f"+ {' '.join(points[k:k + 8])}" for k in range(0, len(points), 8)]
    lines += ["+ )", "rref ref_src ref 50"]
    return lines


def reference_edge_ns(delay_ns, index):
    """Time at which the source's rising edge `index` crosses mid-supply."""
    return delay_ns + 0.015 + index * PERIOD * 1e9


def release_ns(delay_ns, after_ns):
    """Release time just after the first reference edge past after_ns, as the logic's flip-flop gives it."""
    index = math.ceil((after_ns - delay_ns - 0.015) / (PERIOD * 1e9))
    return reference_edge_ns(delay_ns, index) + 0.2


def controls(vdd, code=None, trim=4, level=2):
    lines = logic_level("en", "en", 1, vdd)
    lines += logic_level("icp0", "icp0", level & 1, vdd) + logic_level("icp1", "icp1", level >> 1, vdd)
    for bit in range(3):
        lines += logic_level(f"trim{bit}", f"trim{bit}", (trim >> bit) & 1, vdd)
    if code is not None:
        for bit in range(5):
            lines += logic_level(f"b{bit}", f"b{bit}", (code >> bit) & 1, vdd)
    return lines


# block runs: the oscillator at this corner
def fit_point(work, header, netlist, code, vtune, state, centre, name):
    """Frequency of the oscillator with its loads at one tuning voltage, stepped as in the transistor runs.

    The trapezoidal rule runs an LC tank slow by about (2 pi f h)^2 / 12 at step h, some 1,500 ppm
    at 5 ps. The transistor runs take a time-weighted rms step of about FIT_STEP_PS because their
    logic and edges cut many steps short, so the fit takes that step. It also carries their 1 Gohm
    shunt on every node, which pulls vref about 1 mV down through its filter (about 450 ppm).
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    first_ns, measure_ns = FIT_START_NS, FIT_MEASURE_NS
    saves = ["v(tankp)", "v(tankn)", "v(vtune)"]
    probes = {"extra": ".option rshunt=1e9", "step": f"{FIT_STEP_PS:g}p", "kick": oscillator.KICK_V}
    deck, stop = oscillator._deck(header, netlist, ROOT, code, vtune, (first_ns * 1e-9, measure_ns * 1e-9),
                                  dict(state), centre, saves, f"{name}.txt", True, probes)
    deck_path = work / f"{name}.sp"
    deck_path.write_text(deck)
    oscillator.run_ngspice(deck_path, work / f"{name}.log")
    table = oscillator.read_table(work / f"{name}.txt")
    if abs(table["time"][-1] - stop) > 1e-12:
        raise LoopFailed(f"{name} stopped at {table['time'][-1]:.4g} s, expected {stop:.4g} s")
    return oscillator.frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], stop - measure_ns * 1e-9, stop)


def fit_oscillator(settings, work):
    """Pick the bank code that puts the locked frequency nearest mid-rail and fit its tuning curve.

    Returns the code, the tuning voltages and frequencies of the fit, and the oscillator's
    regulator state and tank common mode at that code and mid-rail, which seed the fit's
    points and the transistor runs.
    """
    header, netlist, vdd = settings["header"], settings["netlist"], settings["vdd"]
    target = RATIO * REFERENCE_HZ
    middle = vdd / 2
    start = oscillator.settle_vco(work, header, netlist, code=16, vtune=middle, span_ns=SETTLE_VCO_NS)
    state, centre = start["state"], start["ct_v"]

    # regulator state at each code tried, so its points and the transistor runs start near their own
    def seed(code):
        result = oscillator.run_vco(work, header, netlist, code, [middle], initial=dict(state), kick_center=centre,
                                    first_ns=SEED_NS, tag=f"seed_c{code:02d}")
        return result["state"], result["ct_v"]

    def ends(code):
        result = oscillator.run_vco(work, header, netlist, code, [middle], initial=dict(state), kick_center=centre,
                                    tag=f"fit_c{code:02d}_1")
        return result["freq_hz"][0]

    def curve(code, vtunes, code_state, code_centre):
        return np.array([fit_point(work, header, netlist, code, vtune, code_state, code_centre,
                                   f"fit_c{code:02d}_p{index}") for index, vtune in enumerate(vtunes)])

    # 1/f^2 is linear in the bank's capacitance, so two ends place the code
    low, high = ends(31), ends(0)
    share = (1 / target**2 - 1 / high**2) / (1 / low**2 - 1 / high**2)
    code = int(np.clip(round(share * 31), 0, 31))
    window = np.linspace(0.25, vdd - 0.25, 5)
    tried = set()
    while code not in tried:
        tried.add(code)
        code_state, code_centre = seed(code)
        frequencies = curve(code, list(window), code_state, code_centre)
        if np.any(np.diff(frequencies) <= 0):
            raise LoopFailed(f"code {code}: frequency does not rise with vtune ({frequencies})")
        lock = np.interp(target, frequencies, window)
        if target < frequencies[0] + 0.1 * (frequencies[-1] - frequencies[0]) and code < 31:
            code += 1
        elif target > frequencies[-1] - 0.1 * (frequencies[-1] - frequencies[0]) and code > 0:
            code -= 1
        else:
            return code, window, frequencies, float(lock), code_state, code_centre
    raise LoopFailed("no bank code puts the target inside the tuning window")


# settling run
def settling_deck(settings, window, frequencies, span_ns, step_index, lag_ps):
    vdd = settings["vdd"]
    release = release_ns(REFERENCE_DELAY_NS, HOLD_NS)
    stop_ns = release + span_ns
    lines = [
        "Loop settling run: transistor detector, pump and filter, behavioural oscillator and divider",
        f".include \"{settings['header']}\"",
        f".include \"{settings['netlist']}\"",
        f".include \"{ROOT / 'cells' / 'vco.spice'}\"",
        "vdd vdd 0 {vdd}",
        "vddosc vdd_osc 0 {vdd_osc}",
        "vss vss 0 0",
        "xbias vdd vss en iref_cp iref_div iref_buf vref bias",
        "xpfd ref fb hold up upb dn dnb vdd vss pfd",
        "xcp up upb dn dnb pump iref_cp icp0 icp1 trim0 trim1 trim2 hold vdd vss cp",
        "xlpf pump vtune hold vmid vdd vss lpf",
        "* the varactor and its bias load vtune as in the oscillator, the tank held at its common mode",
        "xtune tankp tankn vtune vref vdd_osc en vss tuning",
        "xrtp vref tankp vss rppd w=0.5u l=4u",
        "xrtn vref tankn vss rppd w=0.5u l=4u",
        "* the divider's unused bias and the buffer's, as their blocks load them",
        "xlddiv iref_div iref_div vss vss sg13_lv_nmos w=2u l=0.13u",
        "xldbuf iref_buf iref_buf vss vss sg13_lv_nmos w=2u l=0.5u",
        "* estimated wire load",
        "cw1 vtune vss 15f",
        "cw2 pump vss 8f",
        "cw3 fb vss 12f",
    ]
    count = math.ceil((stop_ns - REFERENCE_DELAY_NS) / (PERIOD * 1e9)) + 2
    # A late start moves the reference from its first released edge on, because a later
    # divider release would fall after the detector's and give it a feedback edge first.
    first_index = round((release - 0.2 - REFERENCE_DELAY_NS - 0.015) / (PERIOD * 1e9)) + 1
    steps = [(first_index, -lag_ps), (step_index, STEP_PS)]
    lines += controls(vdd) + stepped_reference(vdd, REFERENCE_DELAY_NS, count, steps)
    lines += logic_step("hold", "hold", vdd, release, rising=False)
    lines += logic_step("run", "run", vdd, release, rising=True)
    lines += logic_step("rst", "rst", vdd, 1.0, rising=True)
    # the divider starts counting on the release edge, so its first edge lands near the next one
    lines += logic_step("divrst", "divrst", vdd, release - 0.2, rising=True, edge_ps=10)
    lines += behavioural.oscillator_lines("osc", "vtune", "vco_clk", list(window), list(frequencies))
    lines += cosim.divided_loop_lines("logic", vco_clk="vco_clk", reset="rst", run="run", divided="div_d",
                                      vdd=vdd, nint=NINT, nfrac=NFRAC, folder=settings["dir"], divider_reset="divrst")
    lines += behavioural.driver_lines("fbdrv", "div_d", "fb", vdd)
    lines += [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"save {' '.join(SETTLE_NODES)}",
        f"tran {SETTLE_STEP_PS:g}p {stop_ns:.1f}n 0 {SETTLE_STEP_PS:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata settle.txt {' '.join(SETTLE_NODES)}",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


# transistor runs
def transistor_deck(settings, code, start, delay_ns, release, stop_ns, name, hold_filter=False, probes=()):
    """The whole analog loop on transistors with the MASH RTL, detector held until release.

    start holds the filter's preset (vtune, pump and, if given, c1) and the oscillator's regulator state;
    with hold_filter the filter is held at mid-rail too, as the logic does at start-up.
    """
    vdd = settings["vdd"]
    lines = [f"Loop transistor run {name}", f".include \"{settings['header']}\"", f".include \"{settings['netlist']}\""]
    lines += [f".include \"{path}\"" for path in HIERARCHY] + [f".include \"{simulate.kit_cells()}\""]
    lines += ["vdd vdd 0 {vdd}", "vddosc vdd_osc 0 {vdd_osc}", "vss vss 0 0", PLL_LINE]
    lines += ["* clock tree", "cload clk_out vss 200f"]
    lines += ["* logic inputs of the monitor", "xlogiclo vtune_lo_q vtune_lo vdd vss sg13g2_inv_1",
              "xlogichi vtune_hi_q vtune_hi vdd vss sg13g2_inv_1"]
    lines += controls(vdd, code) + reference(vdd, delay_ns)
    lines += logic_step("hold", "hold", vdd, release, rising=False)
    if hold_filter:
        lines += ["rholdf hold hold_filter 1"]
    else:
        lines += logic_level("holdf", "hold_filter", 0, vdd)
    # At a held start the MASH is released with the detector, as the logic does. Started
    # from the settled state it runs from the beginning, so the divider already follows the
    # fractional pattern when the detector is released.
    lines += logic_step("run", "run", vdd, release if hold_filter else 2.0, rising=True)
    lines += logic_step("rst", "rst", vdd, 1.0, rising=True)
    lines += cosim.logic_lines("logic", divided="div_clk", reset="rst", run="run", code_nodes=["p3", "p2", "p1", "p0"],
                               vdd=vdd, nint=NINT, nfrac=NFRAC, folder=settings["dir"])
    initial = {f"xpll.xvco.{net[3:]}" if net.startswith("x1.") else net: value for net, value in start["state"].items()}
    initial["xpll.tankp"] = start["centre"] + oscillator.KICK_V
    initial["xpll.tankn"] = start["centre"] - oscillator.KICK_V
    if not hold_filter:
        initial["vtune"] = start["vtune"]
        initial["xpll.pump"] = start["pump"]
        if "c1" in start:
            initial["xpll.xlpf.nc1"] = start["c1"]
    lines += [".ic " + " ".join(f"v({net})={value:.6f}" for net, value in initial.items())]
    # The shunt lets gmin stepping find the operating point of the single-phase flip-flops
    # at -40 C, where nothing leaks; without it ngspice falls back to a transient operating
    # point that takes tens of minutes at the fast corner.
    lines += [
        ".option method=trap rshunt=1e9",
        ".control",
        f"tran 5p {stop_ns:.3f}n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {name}.txt {' '.join(TRANSISTOR_NODES + list(probes))}",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_mean(table, name, at_s):
    """Mean of a node over RIPPLE_WINDOW_S centred on at_s.

    vtune carries about 50 mV peak to peak at the oscillator's frequency through the
    varactor, so a single sample is no measure of its level.
    """
    inside = np.abs(table["time"] - at_s) <= RIPPLE_WINDOW_S / 2
    if np.count_nonzero(inside) < 8:
        raise LoopFailed(f"too few points of {name} around {at_s * 1e9:.2f} ns")
    times = table["time"][inside]
    return float(np.trapezoid(table[name][inside], times) / (times[-1] - times[0]))


def filter_preset(settings, finish, leak, release_s):
    """Filter voltages at time 0 that reach the settled ones at release_s with the detector held.

    While held, the pump's leak is the only current into the filter. Its pull is worked out
    on the filter's modes at this corner and carried back to time 0. A mode that decays below
    SLOW_MODE_DECAY by release_s is left out, because undoing it would need a preset of many
    times its size; that is the R3 C3 mode, which dies within a few ns of release anyway.
    """
    if not release_s > 0:
        raise LoopFailed(f"a preset needs a release after time 0, not {release_s!r}")
    modes = timedomain.FilterModes(filter_at_corner(settings["header"]), hold_ohm=1.0, held=False)
    pull = modes.evolve(np.zeros(3), np.array([-leak, 0.0]), [release_s])[0]
    decay = np.exp(-modes.rates * release_s)
    kept = decay >= SLOW_MODE_DECAY
    start_modes = np.where(kept, -(modes.to_modes @ pull) / np.where(kept, decay, 1.0), 0.0)
    offset = modes.from_modes @ start_modes
    return dict(finish, pump=finish["pump"] + offset[0], c1=finish["c1"] + offset[1], vtune=finish["vtune"] + offset[2])


def device_count(settings):
    texts = [Path(settings["netlist"]).read_text(), (ROOT / "models" / "coil.spice").read_text()]
    texts += [path.read_text() for path in HIERARCHY]
    return simulate.device_count(texts, [PLL_LINE])


def transistor_table(path, probes=()):
    return lockcheck.read_table(path, TRANSISTOR_NODES + list(probes))


def commanded_ratios(table, edges, vdd, delay=-0.3e-9):
    """Ratio of each period from the divider's p inputs just before the edge that starts it.

    The divider takes the code held at that edge, which the MASH registered one edge earlier.
    """
    ratios = []
    for edge in edges:
        code = 0
        for weight, name in zip((8, 4, 2, 1), ("v(p3)", "v(p2)", "v(p1)", "v(p0)")):
            level = np.interp(edge + delay, table["time"], table[name])
            code += weight * int(level > vdd / 2)
        ratios.append(16 + code)
    return ratios


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# plant of the event model at this corner
def filter_at_corner(header):
    """The filter's values scaled to the kit's resistor and capacitor corner named in the header."""
    words = Path(header).read_text().split()
    sheets = [SHEET_OHM[word] for word in words if word in SHEET_OHM]
    scales = [CAP_SCALE[word] for word in words if word in CAP_SCALE]
    if len(sheets) != 1 or len(scales) != 1:
        raise LoopFailed("the header does not name exactly one resistor and one capacitor corner")
    values = dict(loop_model.FILTER)
    for name in ("r1", "r3"):
        values[name] *= sheets[0] / SHEET_OHM["res_typ"]
    for name in ("c1", "c2", "c3"):
        values[name] *= scales[0]
    return values


def corner_plant(settings, code, window, frequencies, currents, reset_s, vmid):
    vdd = settings["vdd"]
    return timedomain.Plant(reference_hz=REFERENCE_HZ, pump_up=currents["up"], pump_down=currents["dn"],
                            pump_offset=-currents["leak"], reset_s=reset_s, filter=filter_at_corner(settings["header"]),
                            vmid=vmid, vtune_low=0.1, vtune_high=vdd - 0.1, curves={code: (window, frequencies)})


def start_ppm(window, frequencies, vtune):
    return (float(np.interp(vtune, window, frequencies)) / (RATIO * REFERENCE_HZ) - 1) * 1e6


def both_on_s(table, start, stop, vdd):
    """Mean time a reference period with UP and DN both high, the detector's reset pulse."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    both = (table["v(up)"][inside] > vdd / 2) & (table["v(dn)"][inside] > vdd / 2)
    return float(np.trapezoid(both.astype(float), table["time"][inside])) / ((stop - start) / PERIOD)


# settling run and its judgement
def planned_starts(lag_s):
    """Initial phase errors (s) that the settling run is planned for, at a start lag of lag_s.

    The preset divider's first edge trailed its reference edge by 127 to 339 ps at every
    corner, on top of the lag. A start outside the span is caught after the run, which is
    then extended.
    """
    if not math.isfinite(lag_s):
        raise LoopFailed(f"the start lag must be finite, not {lag_s!r}")
    return [lag_s, lag_s + START_SPREAD_S]


def plan_settling(plant, phase_errors_s, frequency_error_ppm, code):
    """Span before the step from the event model: settling of the start that settles last of
    phase_errors_s (s), then the hold window, which is all the lock judgement reads.
    """
    phases = np.atleast_1d(np.asarray(phase_errors_s, dtype=float))
    if len(phases) == 0 or not np.all(np.isfinite(phases)):
        raise LoopFailed("the settling plan needs at least one finite initial phase error")
    try:
        settle = max(timedomain.settle_span_s(plant, float(phase), frequency_error_ppm, tolerance_ppm=TOLERANCE_PPM,
                                              nint=NINT, frac=NFRAC, code=code) for phase in phases)
    except RuntimeError as reason:
        raise LoopFailed(f"the event model cannot plan the settling run: {reason}") from None
    return settle + HOLD_WINDOW_CYCLES * PERIOD


def judge_settling(before, fb_edges, ratios, plant, code):
    """Judge the edges before the step: the MASH offset, the hold window's frequency error less
    the model's response and less the replay alone (ppm), the window's phase errors and the
    settling time (inf when the last window misses).
    """
    times, errors = lockcheck.paired_errors(before, fb_edges, PERIOD)
    count = len(before)
    if len(times) < count:
        raise LoopFailed("the settling run has fewer feedback edges than reference edges before the step")
    _, offset = lockcheck.quantisation_phase(times, errors, ratios, RATIO, HOLD_WINDOW_CYCLES)
    replay_ppm, window_errors = lockcheck.window_frequency_error_ppm(before, fb_edges, PERIOD, HOLD_WINDOW_CYCLES,
                                                                     ratios, RATIO)

    # take out the loop's own response to the sequence, from the event model in lock
    try:
        sequence = lockcheck.aligned_ratios(ratios, offset, count + 2, NINT)
        response = timedomain.locked_response_s(plant, code, sequence, RATIO)
    except RuntimeError as reason:
        raise LoopFailed(f"the event model cannot replay the run's sequence: {reason}") from None
    if len(response) < count:
        raise LoopFailed("the event model's locked run is shorter than the settling run")
    transient = before + errors - response[:count]
    error_ppm, _ = lockcheck.window_frequency_error_ppm(before, transient, PERIOD, HOLD_WINDOW_CYCLES, ratios, RATIO)
    try:
        settled_at = lockcheck.settling_time(before, transient, PERIOD, SETTLE_WINDOW_CYCLES, TOLERANCE_PPM, ratios,
                                             RATIO)
    except ValueError as reason:
        say(f"settling run: {reason}")
        settled_at = math.inf
    return offset, error_ppm, replay_ppm, window_errors, settled_at


def settling(settings, window, frequencies, plan_s, lag_ps, plant, code):
    """Run the settling run with the phase step plan_s after release and judge it.

    Settling and the hold window are judged on the phase error less the event model's own
    response to the same MASH sequence in lock, so that only the start's transient is left.
    """
    work, vdd = settings["dir"], settings["vdd"]
    release = release_ns(REFERENCE_DELAY_NS, HOLD_NS)
    first_index = round((release - 0.2 - REFERENCE_DELAY_NS - 0.015) / (PERIOD * 1e9)) + 1
    step_index = first_index + math.ceil(plan_s / PERIOD)
    span_ns = (step_index - first_index + STEP_CYCLES + 2) * PERIOD * 1e9
    deck, release = settling_deck(settings, window, frequencies, span_ns, step_index, lag_ps)
    output, cpu = simulate.run(deck, work, "settle")
    late, latest, _ = simulate.reversals(output)
    table = lockcheck.read_table(work / "settle.txt", SETTLE_NODES)
    ref_edges = lockcheck.crossings(table["time"], table["v(ref)"], vdd / 2)
    fb_edges = lockcheck.crossings(table["time"], table["v(fb)"], vdd / 2)
    released = ref_edges[ref_edges > release * 1e-9]
    step_at = reference_edge_ns(REFERENCE_DELAY_NS, step_index) * 1e-9 + (STEP_PS - lag_ps) * 1e-12
    before = released[released < step_at - PERIOD / 2]
    ratios = mash.divider_ratios(NINT, NFRAC, len(released) + lockcheck.SEARCH_EDGES)
    times, errors = lockcheck.paired_errors(released, fb_edges, PERIOD)
    count = len(before)
    judged = judge_settling(before, fb_edges, ratios, plant, code)
    offset, error_ppm, replay_ppm, window_errors, settled_at = judged
    turns = np.round(np.median(errors[count - HOLD_WINDOW_CYCLES:count]) / PERIOD)
    vtune = lambda t: float(np.interp(t, table["time"], table["v(vtune)"]))
    last = (table["time"] > before[-1] - 8 * PERIOD) & (table["time"] < before[-1])
    return {
        "table": table, "times": times, "errors": errors - turns * PERIOD, "offset": offset, "step_index": count,
        "slipped_periods": int(turns),
        "released": released[0], "error_ppm": error_ppm, "replay_ppm": replay_ppm,
        "settled_phase": float(window_errors.mean()),
        "settle_s": settled_at - released[0], "available_s": before[-1] - released[0],
        "first_error": float(errors[0]), "start_vtune": vtune(release * 1e-9),
        "reset_s": both_on_s(table, before[-HOLD_WINDOW_CYCLES], before[-1], vdd),
        "vtune": float(table["v(vtune)"][last].mean()), "pump": float(table["v(pump)"][last].mean()),
        "points": int(simulate.values(output, ["points"])["points"]), "cpu": cpu, "late": late, "latest": latest,
    }


def model_error(plant, code, record):
    """Replay the phase step on the event model from the settling run's own state before it.

    The model starts PREROLL_CYCLES before the step with the run's vtune, phase error and
    MASH sequence, so each record settles to its own static phase. Both are taken relative
    to their mean over the BASE_CYCLES before the step, so a small difference in static
    phase is not counted as a difference in the step response.
    """
    table, times, errors, step = record["table"], record["times"], record["errors"], int(record["step_index"])
    length = min(len(errors), step + STEP_CYCLES) - (step - PREROLL_CYCLES)
    start = step - PREROLL_CYCLES
    if start < 0 or length < PREROLL_CYCLES + STEP_CYCLES // 2:
        raise LoopFailed("the settling run is too short for the model comparison")
    earlier = (table["time"] > times[start] - 16 * PERIOD) & (table["time"] <= times[start])
    vtune = float(table["v(vtune)"][earlier].mean())
    ratios = mash.divider_ratios(NINT, NFRAC, record["offset"] + start + length + 8)
    sequence = lockcheck.aligned_ratios(ratios, record["offset"] + start, length + 8, NINT)
    frequency = float(plant.frequency(code, vtune))
    phase = errors[start] - (sequence[0] / frequency - PERIOD)
    # The sequence is the one each divided edge of the run counted, so the model's divider takes it without latency.
    loop = timedomain.Loop(dataclasses.replace(plant, divider_latency=0), code, vtune=vtune, phase_s=phase)
    edges = np.arange(length + 2) * PERIOD
    edges[1 + PREROLL_CYCLES:] += STEP_PS * 1e-12
    trace = timedomain.drive(loop, edges, sequence, release_at=PERIOD / 2)
    if len(trace.phase_error_s) < length or list(trace.counted_ratios[:length]) != sequence[:length]:
        raise LoopFailed("the model did not replay the run's divided periods")
    measured, model = errors[start:start + length], trace.phase_error_s[:length]
    base = slice(PREROLL_CYCLES - BASE_CYCLES, PREROLL_CYCLES)
    after = slice(PREROLL_CYCLES, length)
    measured_step = measured[after] - measured[base].mean()
    model_step = model[after] - model[base].mean()
    return compare.model_error_pct(measured_step, model_step, STEP_PS * 1e-12), measured_step, model_step


def transistor_cycles(settings, code, kvco, leak, finish, settled_phase, curve, cpu):
    """Ten reference cycles of the whole loop on transistors, started in lock with a lag.

    curve holds the fitted tuning voltages and frequencies that the settling run followed.
    Returns True when every divided period holds its commanded count and vtune moves so as to
    reduce the lag. The oscillator's frequency over cycles 3 to 10, less its move along the
    curve, is printed against FREQUENCY_PPM but does not gate the result yet.
    """
    work, vdd = settings["dir"], settings["vdd"]

    # preset the filter against the leak's pull while held
    finish["c1"] = finish["pump"]
    preset = filter_preset(settings, finish, leak, WARM_UP_NS * 1e-9)
    print(f"transistor_preset_pump_mv = {(preset['pump'] - finish['pump']) * 1e3:.2f}")

    # warm-up with the detector held, to find where the divider's edges fall
    probe_stop = WARM_UP_NS + 1.5 * PERIOD * 1e9 + 1.0
    deck = transistor_deck(settings, code, preset, REFERENCE_DELAY_NS, probe_stop + 10, probe_stop, "warm_up",
                           probes=FILTER_NODES)
    output, cpu["warm_up"] = simulate.run(deck, work, "warm_up")
    warm = transistor_table(work / "warm_up.txt", FILTER_NODES)
    div_edges = lockcheck.crossings(warm["time"], warm["v(div_clk)"], vdd / 2)

    # fit's miss: the held transistor oscillator against the curve at its own mean vtune
    miss_start, miss_stop = (WARM_UP_NS - 2.0) * 1e-9, (probe_stop - 1.0) * 1e-9
    held_edges = lockcheck.crossings(warm["time"], warm["v(xpll.tankp)"] - warm["v(xpll.tankn)"], 0.0)
    held_edges = held_edges[(held_edges >= miss_start) & (held_edges <= miss_stop)]
    if len(held_edges) < 16:
        raise LoopFailed("the warm-up holds too few oscillator cycles to check the fit")
    held_hz = (len(held_edges) - 1) / (held_edges[-1] - held_edges[0])
    held_vtune = lockcheck.cycle_means(warm["time"], warm["v(vtune)"], [held_edges[0], held_edges[-1]])[0]
    miss_ppm = (held_hz / np.interp(held_vtune, *curve) - 1) * 1e6
    print(f"fit_miss_ppm = {miss_ppm:.0f}")
    print(f"fit_miss_vtune_v = {held_vtune:.4f}")

    # The divider's first edge moves by whole oscillator cycles with the tank's start, so the
    # cycles run keeps the probe's preset and everything else up to the release.
    lead = settled_phase + LAG_PS * 1e-12 + PERIOD / 2 - 0.2e-9
    candidates = div_edges[div_edges - lead > 2 * PERIOD]
    if len(candidates) == 0:
        raise LoopFailed("the transistor divider gives no edge after the warm-up")
    target_edge = float(candidates[np.argmin(np.abs(candidates - lead - WARM_UP_NS * 1e-9))])
    if abs(target_edge - lead - WARM_UP_NS * 1e-9) > PERIOD / 2 + 0.1e-9:
        raise LoopFailed("no divided edge of the warm-up puts the release near its planned time")

    # ten cycles from the settled state, the feedback edge LAG_PS later than settled; the
    # detector is released on the reference's falling edge, after the last feedback edge
    # it must not see, since the settled feedback edge trails the rising one
    offset = target_edge - settled_phase - LAG_PS * 1e-12
    index = math.floor((offset * 1e9 - 0.015) / (PERIOD * 1e9))
    delay_ns = offset * 1e9 - 0.015 - index * PERIOD * 1e9
    first_edge_ns = reference_edge_ns(delay_ns, index)
    release_time = first_edge_ns - PERIOD * 1e9 / 2 + 0.2
    if not 0 < (target_edge * 1e9 - first_edge_ns) < PERIOD * 1e9 / 2 - 0.4:
        raise LoopFailed("the settled feedback edge is too far from the reference edge to release between them")
    stop = first_edge_ns + TRANSISTOR_CYCLES * PERIOD * 1e9 + 1.0
    deck = transistor_deck(settings, code, preset, delay_ns, release_time, stop, "cycles", probes=FILTER_NODES)
    output, cpu["cycles"] = simulate.run(deck, work, "cycles")
    points_cycles = simulate.values(output, ["points"])["points"]
    late, latest, _ = simulate.reversals(output)
    run = transistor_table(work / "cycles.txt", FILTER_NODES)
    released_edges = lockcheck.crossings(run["time"], run["v(ref)"], vdd / 2)
    released_edges = released_edges[released_edges > release_time * 1e-9]
    if len(released_edges) <= TRANSISTOR_CYCLES:
        raise LoopFailed("the run ends before the tenth reference cycle ends")
    ref_edges = released_edges[:TRANSISTOR_CYCLES]
    div_edges = lockcheck.crossings(run["time"], run["v(div_clk)"], vdd / 2)
    _, phase = lockcheck.paired_errors(ref_edges, div_edges, PERIOD)
    tank_edges = lockcheck.crossings(run["time"], run["v(xpll.tankp)"] - run["v(xpll.tankn)"], 0.0)
    periods = div_edges[(div_edges > release_time * 1e-9 - PERIOD) & (div_edges < run["time"][-1] - 4e-9)]
    ratios = commanded_ratios(run, periods, vdd)
    count_errors = lockcheck.count_errors(tank_edges, periods, ratios)

    # oscillator's frequency at release, against N fref
    near = tank_edges[np.abs(tank_edges - release_time * 1e-9) < 1.5e-9]
    if len(near) < 8:
        raise LoopFailed("the run holds too few oscillator cycles around the release")
    released_hz = (len(near) - 1) / (near[-1] - near[0])
    vtune_change = window_mean(run, "v(vtune)", run["time"][-1] - RIPPLE_WINDOW_S / 2) - window_mean(run, "v(vtune)", ref_edges[0])
    release_offset = window_mean(run, "v(vtune)", release_time * 1e-9) - finish["vtune"]
    pump_offset = window_mean(run, "v(xpll.pump)", release_time * 1e-9) - finish["pump"]
    c1_offset = window_mean(run, "v(xpll.xlpf.nc1)", release_time * 1e-9) - finish["c1"]
    print(f"transistor_warm_up_ppm = {(released_hz / (RATIO * REFERENCE_HZ) - 1) * 1e6:.0f}")

    # oscillator over cycles 3 to 10, as run and less its move along the curve from the settled vtune
    periods_ref = released_edges[:TRANSISTOR_CYCLES + 1]
    cycle_hz = lockcheck.cycle_frequencies(tank_edges, periods_ref)
    cycle_vtunes = lockcheck.cycle_means(run["time"], run["v(vtune)"], periods_ref)
    referred = lockcheck.referred_frequencies(cycle_hz, cycle_vtunes, curve[0], curve[1], finish["vtune"])
    raw_ppm = lockcheck.worst_ppm(cycle_hz, RATIO * REFERENCE_HZ, FREQUENCY_CYCLES[0], FREQUENCY_CYCLES[1])
    frequency_ppm = lockcheck.worst_ppm(referred, RATIO * REFERENCE_HZ, FREQUENCY_CYCLES[0], FREQUENCY_CYCLES[1])
    frequency_ok = abs(frequency_ppm) <= FREQUENCY_PPM
    print(f"transistor_raw_frequency_error_ppm = {raw_ppm:.0f}")
    print(f"transistor_frequency_error_ppm = {frequency_ppm:.0f}")
    print(f"transistor_frequency_right = {int(frequency_ok)}")
    sign_ok = bool(lockcheck.correction_sign_right(phase[0] - settled_phase, vtune_change, kvco_sign=np.sign(kvco)))
    devices = device_count(settings)
    print(f"transistor_devices = {devices['transistors']}")
    print(f"transistor_elements = {devices['elements']}")
    print(f"transistor_initial_phase_error_ps = {phase[0] * 1e12:.1f}")
    print(f"transistor_final_phase_error_ps = {phase[-1] * 1e12:.1f}")
    print(f"transistor_periods = {len(periods) - 1}")
    print(f"transistor_ratios_first = {ratios[0]}")
    print(f"transistor_count_errors = {count_errors}")
    print(f"transistor_release_ns = {release_time:.2f}")
    print(f"transistor_vtune_at_release_mv = {release_offset * 1e3:.2f}")
    print(f"transistor_pump_at_release_mv = {pump_offset * 1e3:.2f}")
    print(f"transistor_c1_at_release_mv = {c1_offset * 1e3:.2f}")
    print(f"transistor_vtune_change_mv = {vtune_change * 1e3:.3f}")
    print(f"transistor_correction_right = {int(sign_ok)}")
    print(f"transistor_points = {int(points_cycles)}")
    print(f"transistor_cosim_late_events = {late}")
    print(f"transistor_cosim_late_max_ps = {latest * 1e12:.2f}")
    print(f"transistor_cpu_s = {cpu['warm_up'] + cpu['cycles']:.1f}")
    return count_errors == 0 and sign_ok and len(periods) - 1 >= TRANSISTOR_CYCLES - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop at one corner")
    parser.add_argument("--start-lag-ps", type=float, default=0.0, help="extra lag of the first divided edge")
    parser.add_argument("--nint", type=int, default=NINT, help="integer part of the ratio")
    parser.add_argument("--nfrac", type=int, default=NFRAC, help="fraction of the ratio in 65536ths")
    args = parser.parse_args(argv)
    set_ratio(args.nint, args.nfrac)
    print(f"ratio = {RATIO:.6f}")
    settings = simulate.corner()
    work, vdd = settings["dir"], settings["vdd"]
    cpu = {}

    # block runs: oscillator fit at this corner
    say("fitting the oscillator")
    before = children_cpu()
    code, window, frequencies, lock_voltage, state, centre = fit_oscillator(settings, work / "fit")
    cpu["fit"] = children_cpu() - before
    slope = np.gradient(frequencies, window)
    kvco = float(np.interp(lock_voltage, window, slope))
    print(f"fit_code = {code}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fit_lock_vtune_v = {lock_voltage:.4f}")
    print(f"fit_cpu_s = {cpu['fit']:.1f}")

    # block runs: pump currents at the locked voltage
    say("measuring the pump currents")
    before = children_cpu()
    (work / "pump").mkdir(exist_ok=True)
    environment = {"vdd": vdd, "header": settings["header"], "netlist": settings["netlist"], "dir": work / "pump"}
    try:
        currents = pump.pump_currents(environment, lock_voltage)
    except pump.spur.MeasureError as failure:
        raise LoopFailed(str(failure)) from None
    cpu["pump"] = children_cpu() - before
    print(f"pump_up_ua = {currents['up'] * 1e6:.2f}")
    print(f"pump_down_ua = {currents['dn'] * 1e6:.2f}")
    print(f"pump_leak_ua = {currents['leak'] * 1e6:.3f}")
    print(f"pump_cpu_s = {cpu['pump']:.1f}")

    # plan the settling run on the event model; the pump's leak pulls vmid down through its divider while held
    model_started = time.process_time()
    vmid = vdd / 2 - currents["leak"] * VMID_OHM
    plant = corner_plant(settings, code, window, frequencies, currents, RESET_GUESS_S, vmid)
    # The divider's own start error is known only after the run, so the plan takes the later
    # settling of the planned starts and a margin on top.
    plan = PLAN_MARGIN * plan_settling(plant, planned_starts(args.start_lag_ps * 1e-12),
                                       start_ppm(window, frequencies, vmid), code)
    cpu["model"] = time.process_time() - model_started
    print(f"model_planned_run_us = {plan * 1e6:.3f}")

    # settling run, extended once when the measured start needs longer
    say(f"settling run of {plan * 1e6:.2f} us before the phase step")
    record = settling(settings, window, frequencies, plan, args.start_lag_ps, plant, code)
    cpu["settle"] = record["cpu"]
    model_started = time.process_time()
    plant = corner_plant(settings, code, window, frequencies, currents, record["reset_s"], record["start_vtune"])
    measured_ppm = start_ppm(window, frequencies, record["start_vtune"])
    needed = plan_settling(plant, record["first_error"], measured_ppm, code)
    cpu["model"] += time.process_time() - model_started
    hold_window = HOLD_WINDOW_CYCLES * PERIOD
    extended = needed > plan or record["settle_s"] + hold_window > record["available_s"]
    if extended:
        plan = max(needed, record["settle_s"] + hold_window if math.isfinite(record["settle_s"]) else 2 * plan)
        plan *= 1.1
        say(f"extending the settling run to {plan * 1e6:.2f} us")
        record = settling(settings, window, frequencies, plan, args.start_lag_ps, plant, code)
        cpu["settle"] += record["cpu"]
    settle_us = record["settle_s"] * 1e6
    span_us = record["available_s"] * 1e6
    span_ok = record["settle_s"] + hold_window <= record["available_s"]
    settle_locked = abs(record["error_ppm"]) <= TOLERANCE_PPM and span_ok
    settled_phase = record["settled_phase"]
    finish = {"vtune": record["vtune"], "pump": record["pump"], "state": state, "centre": centre}
    print(f"settle_start_lag_ps = {args.start_lag_ps:.1f}")
    print(f"settle_initial_phase_error_ps = {record['first_error'] * 1e12:.1f}")
    print(f"settle_initial_frequency_error_ppm = {measured_ppm:.1f}")
    print(f"settle_model_run_us = {needed * 1e6:.3f}")
    print(f"settle_extended = {int(extended)}")
    print(f"settle_slipped_periods = {record['slipped_periods']}")
    print(f"settle_frequency_error_ppm = {record['error_ppm']:.3f}")
    print(f"settle_replay_frequency_error_ppm = {record['replay_ppm']:.3f}")
    print(f"settle_phase_error_ps = {settled_phase * 1e12:.1f}")
    print(f"settle_mash_offset_edges = {record['offset']}")
    print(f"settle_reset_ps = {record['reset_s'] * 1e12:.1f}")
    print(f"settle_us = {settle_us:.3f}")
    print(f"settle_span_us = {span_us:.3f}")
    print(f"settle_vtune_v = {finish['vtune']:.4f}")
    print(f"settle_points = {record['points']}")
    print(f"settle_cpu_s = {cpu['settle']:.1f}")
    print(f"settle_cosim_late_events = {record['late']}")
    print(f"settle_cosim_late_max_ps = {record['latest'] * 1e12:.2f}")
    print(f"settle_locked = {int(settle_locked)}")
    if not span_ok:
        say("the settling run is shorter than settling plus the hold window")

    # event model against the settling run after the phase step
    model_started = time.process_time()
    error_pct, measured_step, model_step = model_error(plant, code, record)
    cpu["model"] += time.process_time() - model_started
    print(f"model_step_ps = {-STEP_PS:.1f}")
    print(f"model_settle_step_min_ps = {measured_step.min() * 1e12:.1f}")
    print(f"model_step_min_ps = {model_step.min() * 1e12:.1f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"model_cpu_s = {cpu['model']:.1f}")

    # ten transistor cycles from the settled state
    cycles_ok = transistor_cycles(settings, code, kvco, currents["leak"], finish, settled_phase, (window, frequencies),
                                  cpu)
    print(f"total_cpu_s = {sum(cpu.values()):.1f}")

    locked = settle_locked and cycles_ok
    print(f"locked = {int(locked)}")
    return span_ok


def bench_cpu():
    """CPU seconds of this process and every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def entry(argv=None):
    """Exit status of the bench, with a failure as one line on stderr, and the bench's CPU last."""
    try:
        return 0 if main(argv) else 1
    except (simulate.SimulationFailed, oscillator.MeasureError, LoopFailed, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {bench_cpu():.1f}", flush=True)


if __name__ == "__main__":
    sys.exit(entry())

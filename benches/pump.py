# Pump, filter and reference spur bench

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
import oscillator  # noqa: E402
import spur  # noqa: E402

FREF = 150e6
PERIOD = 1 / FREF
RATIO = 28
TARGET = FREF * RATIO
EDGE_PS = 30
SOURCE_OHM = 100
# bank step assumed for the first guess of the code
BANK_STEP_GUESS = 25e6
# icp1, icp0
LEVEL = (1, 0)
# closed loop: hold, settling and measure window in reference periods
# From the preset lock the spur holds within 0.8 dB of its value after 30 periods from
# 10 periods on, so 10 settling and 10 measured periods serve.
HOLD_PERIODS = 1
SETTLE_PERIODS = 10
MEASURE_PERIODS = 10
# oscillator runs for the tuning curve, each point started near its swing as in the vco bench
# A first point 3 ns from the mid-rail state read Kvco 11% low at tt, so it gets 15 ns.
START_UP_NS = 30.0
CURVE_FIRST_NS = 15.0
CURVE_SETTLE_NS = 1.0
CURVE_MEASURE_NS = 1.5
CURVE_KICK_V = 0.045
# The gain is a parabola through the three points nearest the lock, and the closed loop kept
# vtune between 0.51 and 0.68 V at every corner and sample, so the curve needs only the points
# 0.45 V inside the rails and mid-rail.
CURVE_INSET_V = 0.45
# An 8 ps step reads the curve about 10 MHz low, which moves the spur by well under a dB.
CURVE_STEP_PS = 8.0
# hold case
# The test of design review R3 names 128 cycles, so the case keeps them though the 3% fast
# feedback passes every phase between the clocks in 34.
HOLD_CYCLES = 128
FAST_FEEDBACK = 1.03

FAILURE = re.compile(r"(^\s*error|\berror:|fatal|aborted|timestep too small|simulation interrupted|"
                     r"unable to find definition|could not find|unknown subckt)", re.IGNORECASE | re.MULTILINE)

STARTED = time.time()


def say(text):
    print(f"pump: {time.time() - STARTED:.0f} s, {text}", flush=True)


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SystemExit(f"pump: not started by signoff, {missing} is not set") from None


def run_deck(folder, name, text):
    """Write and run one deck in folder; raise when ngspice fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = process.stdout + process.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if process.returncode != 0 or FAILURE.search(output):
        raise spur.MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    return output


def fixed_lines(env, trim, level=LEVEL):
    """Supplies, bias with its other loads, and the pump's control inputs."""
    vdd = env["vdd"]
    bits = {"icp1": level[0], "icp0": level[1], "trim0": trim & 1, "trim1": trim >> 1 & 1, "trim2": trim >> 2 & 1}
    controls = "\n".join(f"v{name} {name} 0 {vdd if value else 0}" for name, value in bits.items())
    return f"""* separate supplies, one a block
vddb vddb 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddf vddf 0 {vdd}
ven en 0 {vdd}

* bias, its other outputs into diode loads like the divider's and buffer's
xbias vddb 0 en iref_cp iref_div iref_buf vref bias
xldd iref_div iref_div 0 0 sg13_lv_nmos w=5u l=1u
xldb iref_buf iref_buf 0 0 sg13_lv_nmos w=5u l=1u

* pump level and trim
{controls}
"""


def header_lines(env, title):
    return f"""* {title}
.include "{env['header']}"
.include "{env['netlist']}"
.include "{ROOT / 'cells' / 'vco.spice'}"
"""


def clock_source(name, node, vdd, delay, period):
    high = period / 2 - EDGE_PS * 1e-12
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} {EDGE_PS}p {EDGE_PS}p {high:.6e} {period:.6e})\n"
            f"r{name} {name}_src {node} {SOURCE_OHM}\n")


# oscillator gain

def tuning_curve(env):
    """Oscillator runs at the corner: a start-up run at code 16 and mid-rail, then tuning curves at the code
    expected to put 4.2 GHz nearest mid-rail and, when the measured bank step points to a neighbour, at that one.

    Returns (code, vtunes, frequencies) of the measured code whose curve reaches 4.2 GHz nearest mid-rail.
    """
    vdd = env["vdd"]
    work = env["dir"] / "vco"
    vtunes = [CURVE_INSET_V, vdd / 2, vdd - CURVE_INSET_V]
    first = 16
    start = oscillator.settle_vco(work, env["header"], env["netlist"], code=first, vtune=vdd / 2, span_ns=START_UP_NS,
                                  step_ps=CURVE_STEP_PS)
    state, centre = start["state"], start["ct_v"]
    middle = {first: start["freq_hz"][0]}
    say(f"code {first}: {middle[first] / 1e9:.4f} GHz at mid-rail")

    # frequency falls as the code rises
    curves = {}
    code = int(min(31, max(0, first + round((middle[first] - TARGET) / BANK_STEP_GUESS))))
    for attempt in range(2):
        run = oscillator.run_vco(work, env["header"], env["netlist"], code, vtunes, first_ns=CURVE_FIRST_NS,
                                 settle_ns=CURVE_SETTLE_NS, measure_ns=CURVE_MEASURE_NS, initial=state,
                                 kick_center=centre, tag=f"vco_curve{attempt}", kick_v=CURVE_KICK_V,
                                 step_ps=CURVE_STEP_PS)
        curves[code] = run["freq_hz"]
        middle[code] = run["freq_hz"][1]
        say(f"code {code}: " + ", ".join(f"{f / 1e9:.4f}" for f in run["freq_hz"]) + " GHz over the window")
        if code == first:
            break
        step = (middle[first] - middle[code]) / (code - first)
        if step <= 0:
            raise spur.MeasureError("a higher bank code does not lower the frequency")
        better = int(min(31, max(0, code + round((middle[code] - TARGET) / step))))
        if better == code or better in middle:
            break
        state, centre, code = run["state"], run["ct_v"], better

    # pick the curve that reaches 4.2 GHz nearest mid-rail
    reach = {}
    for code, freqs in curves.items():
        try:
            reach[code] = spur.locking_voltage(vtunes, freqs, TARGET)
        except spur.MeasureError as failure:
            say(f"code {code} left out: {failure}")
    code = spur.nearest_mid_rail(reach, vdd)
    return code, vtunes, curves[code]


def oscillator_table(vtunes, freqs, vdd):
    """The measured curve, flat beyond the window, for the behavioural oscillator."""
    if np.any(np.diff(freqs) <= 0):
        raise spur.MeasureError("the tuning curve does not rise across the window")
    return [0.0] + list(vtunes) + [vdd], [freqs[0]] + list(freqs) + [freqs[-1]]


# pump currents

def pump_currents(env, vout):
    """DC currents into the filter at vout: leak, UP alone, DN alone, and UP with DN at every trim code."""
    vdd = env["vdd"]
    states = [("off", 0, 0, 4), ("up", 1, 0, 4), ("dn", 0, 1, 4)] + [(f"both{code}", 1, 1, code) for code in range(8)]
    control = []
    for tag, up, dn, code in states:
        control.append(f"alter vup dc={vdd if up else 0}\nalter vupb dc={0 if up else vdd}")
        control.append(f"alter vdn dc={vdd if dn else 0}\nalter vdnb dc={0 if dn else vdd}")
        for bit in range(3):
            control.append(f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}")
        control.append(f"op\nlet out_{tag} = i(vout)\necho pumpdc {tag} $&out_{tag}")
    deck = header_lines(env, "pump bench, pump currents") + fixed_lines(env, 4) + f"""
* steering inputs held
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xcp up upb dn dnb out iref_cp icp0 icp1 trim0 trim1 trim2 0 vddc 0 cp
vout out 0 {vout:.5f}

.control
{chr(10).join(control)}
.endc
.end
"""
    output = run_deck(env["dir"], "pump_dc", deck)
    values = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "pumpdc":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise spur.MeasureError(f"pump current {words[1]} is not numeric") from None
    missing = [tag for tag, *_ in states if tag not in values or not math.isfinite(values[tag])]
    if missing:
        raise spur.MeasureError(f"pump currents missing: {', '.join(missing)}")
    leak = -values["off"]
    up = values["up"] - values["off"]
    down = -(values["dn"] - values["off"])
    net = [values[f"both{code}"] - values["off"] for code in range(8)]
    if not (up > 0 and down > 0 and leak > 0):
        raise spur.MeasureError("a pump current has the wrong sign")
    return {"leak": leak, "up": up, "dn": down, "net": net}


# closed loop

def feedback_lines(curve, vdd):
    """Behavioural oscillator on vtune, the divider by RATIO and the driver of node fb, as deck text."""
    lines = behavioural.oscillator_lines("osc", "vtune", "dvco", *curve)
    lines += behavioural.integer_divider_lines("div", "dvco", "ddiv", RATIO)
    lines += behavioural.driver_lines("fbd", "ddiv", "fb", vdd, EDGE_PS, SOURCE_OHM)
    return "\n".join(lines)


def detector_to_tuning(filter_hold, metered):
    """Detector, pump, filter and the varactor's load on vtune: the part the loop and hold decks share.

    filter_hold: node of the filter's hold input. metered: the pump's current reaches the filter
    through the zero-volt source vmeas, node out to node in, instead of at node out.
    """
    meter = "vmeas out in 0\n" if metered else ""
    return f"""xpfd ref fb hold up upb dn dnb vddp 0 pfd
xcp up upb dn dnb out iref_cp icp0 icp1 trim0 trim1 trim2 {filter_hold} vddc 0 cp
{meter}xlpf {'in' if metered else 'out'} vtune {filter_hold} vmid vddf 0 lpf

* varactor with its bias on vtune, the tank held at its common mode vref
vddosc vdd_osc 0 {{vdd_osc}}
xrtank vref tank 0 rppd w=0.5u l=4u
xtune tank tank vtune vref vdd_osc en 0 tuning
"""


def run_transient(env, name, deck, saves, end, max_step, stop):
    """Close the deck with a transient to end that writes saves to {name}.txt, run it and read the table.

    Raises when the run stops before stop.
    """
    deck += f""".option method=trap
.control
save {' '.join(saves)}
tran 10p {end:.6e} 0 {max_step}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""
    run_deck(env["dir"], name, deck)
    table = spur.read_table(env["dir"] / f"{name}.txt")
    if table["time"][-1] < stop - 1e-12:
        raise spur.MeasureError(f"the {name} run stopped at {table['time'][-1]:.4g} s")
    return table


def feedback_edges(env, curve, vlock):
    """Rising edges of the behavioural feedback clock with vtune held at vlock."""
    vdd = env["vdd"]
    deck = f"""* pump bench, feedback timing
vtune vtune 0 {vlock:.5f}
cfb fb 0 5f
{feedback_lines(curve, vdd)}
.control
tran 5p 40n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fb_timing.txt v(fb)
.endc
.end
"""
    run_deck(env["dir"], "fb_timing", deck)
    table = spur.read_table(env["dir"] / "fb_timing.txt")
    edges = spur.rising_edges(table["time"], table["v(fb)"], vdd / 2)
    if len(edges) < 3:
        raise spur.MeasureError("the behavioural feedback clock gave fewer than three edges")
    return edges


def first_pulse(t, up, dn, level, after):
    """Name the detector output ('up' or 'dn') that rises first after time after."""
    up_edges = spur.rising_edges(t, up, level)
    dn_edges = spur.rising_edges(t, dn, level)
    up_edges, dn_edges = up_edges[up_edges > after], dn_edges[dn_edges > after]
    if len(up_edges) == 0 and len(dn_edges) == 0:
        raise spur.MeasureError("the detector gives no pulse after release")
    if len(dn_edges) == 0 or (len(up_edges) > 0 and up_edges[0] <= dn_edges[0]):
        return "up"
    return "dn"


def closed_loop(env, curve, vlock, trim, lag):
    """Integer lock at N = 28 from a preset vtune, the PFD released on a reference edge."""
    vdd = env["vdd"]
    edges = feedback_edges(env, curve, vlock)
    first_ref = edges[1] - lag
    # Release on the reference's falling edge, because the settled feedback edge trails the
    # rising one and a release between them pairs that feedback edge with the next reference.
    release = first_ref + (HOLD_PERIODS + 0.5) * PERIOD + 0.2e-9
    start = release + SETTLE_PERIODS * PERIOD
    stop = start + MEASURE_PERIODS * PERIOD
    saves = ["v(vtune)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vmeas)", "i(vddc)", "i(vddp)", "i(vddf)", "i(vddb)",
             "v(in)"]
    deck = header_lines(env, "pump bench, closed loop") + fixed_lines(env, trim) + f"""
* reference through its source impedance
{clock_source('ref', 'ref', vdd, first_ref, PERIOD)}
* PFD hold, released after a falling reference edge
vhold hold_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE_PS * 1e-12:.6e} 0)
rhold hold_src hold {SOURCE_OHM}
* filter hold open
rlpfhold lpfhold 0 1k

{detector_to_tuning("lpfhold", metered=True)}
* behavioural oscillator and divider
{feedback_lines(curve, vdd)}

.ic v(in)={vlock:.5f} v(vtune)={vlock:.5f} v(xlpf.nc1)={vlock:.5f}
"""
    table = run_transient(env, "loop", deck, saves, stop + 0.1e-9, "200p", stop)
    t = table["time"]

    # check the first pulse after release
    first = first_pulse(t, table["v(up)"], table["v(dn)"], vdd / 2, release)
    if first != "up":
        raise spur.MeasureError(f"the first pulse after release is {first}, not up: the detector paired the wrong edges")

    # lock check: feedback edges pair with reference edges and the phase holds still
    half = start + MEASURE_PERIODS // 2 * PERIOD
    early = spur.static_phase(t, table["v(ref)"], table["v(fb)"], vdd / 2, start, half, PERIOD)
    late = spur.static_phase(t, table["v(ref)"], table["v(fb)"], vdd / 2, half, stop, PERIOD)
    ref_count = spur.count_pulses(t, table["v(ref)"], vdd / 2, start, stop)
    fb_count = spur.count_pulses(t, table["v(fb)"], vdd / 2, start, stop)
    if abs(ref_count - fb_count) > 1:
        raise spur.MeasureError(f"not locked: {ref_count} reference and {fb_count} feedback edges in the window")
    if abs(late - early) > 50e-12:
        raise spur.MeasureError(f"not settled: the phase moves {abs(late - early) * 1e12:.1f} ps across the window")

    # detrend, since a loop with a low oscillator gain still drifts slowly in the window
    amplitude, _ = spur.coherent_component(t, table["v(vtune)"], FREF, start, stop, detrend=True)
    mask = (t >= start) & (t <= stop)
    vtune_mean = spur.integral(t, table["v(vtune)"], start, stop) / (stop - start)
    currents = {name: -spur.integral(t, table[f"i(vdd{name})"], start, stop) / (stop - start)
                for name in ("c", "p", "f", "b")}
    dn_rise = spur.rising_edges(t[mask], table["v(dn)"][mask], vdd / 2)
    dn_fall = spur.rising_edges(t[mask], -table["v(dn)"][mask], -vdd / 2)
    widths = [fall - rise for rise in dn_rise for fall in dn_fall[dn_fall > rise][:1] if fall - rise < PERIOD / 2]
    if len(widths) < MEASURE_PERIODS // 2:
        raise spur.MeasureError(f"only {len(widths)} DN pulses in the window")
    return {
        "amplitude": amplitude,
        "phase": 0.5 * (early + late),
        "vtune": vtune_mean,
        "currents": currents,
        "reset": float(np.mean(widths)),
    }


# hold case

def hold_case(env):
    """Hold asserted with the feedback 3% fast for HOLD_CYCLES reference cycles."""
    vdd = env["vdd"]
    stop = HOLD_CYCLES * PERIOD
    saves = ["v(vtune)", "v(vmid)", "v(xlpf.nc1)", "v(up)", "v(dn)"]
    deck = header_lines(env, "pump bench, hold") + fixed_lines(env, 4) + f"""
{clock_source('ref', 'ref', vdd, 1e-9, PERIOD)}
{clock_source('fb', 'fb', vdd, 1.2e-9, PERIOD / FAST_FEEDBACK)}
* hold asserted through its source impedance
vhold hold_src 0 {vdd}
rhold hold_src hold {SOURCE_OHM}

{detector_to_tuning("hold", metered=False)}
"""
    table = run_transient(env, "hold", deck, saves, stop, "100p", stop)
    t = table["time"]
    pulses = (spur.count_pulses(t, table["v(up)"], vdd / 2, 0, stop)
              + spur.count_pulses(t, table["v(dn)"], vdd / 2, 0, stop))

    # The varactor's internal charges settle within a few picoseconds of the start, which
    # dips vtune by up to 14 mV before any clock moves, so the deviations are taken from
    # the first reference edge on.
    held = t >= 1e-9
    return {
        "vtune": spur.largest_deviation(table["v(vtune)"][held], table["v(vmid)"][held]),
        "c1": spur.largest_deviation(table["v(xlpf.nc1)"][held], table["v(vmid)"][held]),
        "mid": spur.largest_deviation(table["v(vtune)"][held], np.full(np.count_nonzero(held), vdd / 2)),
        "pulses": pulses,
    }


def main():
    env = environment()
    vdd = env["vdd"]
    say(f"corner {env['corner']}, vdd {vdd} V, sample {env['seed'] or 'nominal'}")

    say("oscillator runs for the tuning curve")
    code, vtunes, freqs = tuning_curve(env)
    grid, values = oscillator_table(vtunes, freqs, vdd)
    vlock = spur.locking_voltage(vtunes, freqs, TARGET)
    kvco = spur.tuning_slope(vtunes, freqs, vlock)

    say("pump currents at every trim code")
    currents = pump_currents(env, vlock)
    trim = spur.best_trim(currents["net"])
    mismatch = 100 * currents["net"][trim] / currents["dn"]
    icp = currents["dn"]

    say(f"closed loop at trim code {trim}")
    # start at the expected phase, the leak's charge over UP plus a quarter for switching losses
    lag = 1.25 * currents["leak"] * PERIOD / (icp + currents["net"][trim])
    loop = closed_loop(env, (grid, values), vlock, trim, lag)
    ref_spur = spur.spur_dbc(kvco, loop["amplitude"], FREF)

    # run the hold at the corners only, since its rows take no mismatch samples
    hold = None
    if not env["seed"]:
        say("hold with the feedback 3% fast")
        hold = hold_case(env)

    print(f"ref_spur_dbc = {ref_spur:.2f}")
    print(f"static_phase_ps = {loop['phase'] * 1e12:.2f}")
    print(f"up_dn_mismatch_pct = {mismatch:.3f}")
    print(f"trim_code = {trim}")
    print(f"bank_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vtune_lock_v = {loop['vtune']:.4f}")
    print(f"ripple_uv = {loop['amplitude'] * 1e6:.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"leak_ua = {currents['leak'] * 1e6:.3f}")
    print(f"reset_ps = {loop['reset'] * 1e12:.1f}")
    print(f"pump_ma = {loop['currents']['c'] * 1e3:.4f}")
    print(f"pfd_ma = {loop['currents']['p'] * 1e3:.4f}")
    print(f"lpf_ma = {loop['currents']['f'] * 1e3:.4f}")
    print(f"bias_ma = {loop['currents']['b'] * 1e3:.4f}")
    if hold:
        print(f"hold_vtune_mv = {hold['vtune'] * 1e3:.3f}")
        print(f"hold_c1_mv = {hold['c1'] * 1e3:.3f}")
        print(f"hold_mid_mv = {hold['mid'] * 1e3:.3f}")
        print(f"hold_pulses = {hold['pulses']}")
    print(f"cpu_s = {oscillator.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spur.MeasureError, oscillator.MeasureError) as failure:
        print(f"pump: measure failed: {failure}", file=sys.stderr)
        sys.exit(1)

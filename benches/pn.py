# Oscillator phase noise estimate

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

import oscillator

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

OFFSET_HZ = 1e6
TARGETS_HZ = (4.0e9, 4.2e9)

# kicks for the impulse sensitivity function
KICKS = 20
KICK_SPACING = 10
KICK_CHARGE = 30e-15
KICK_WIDTH = 4e-12
# crossings skipped after each kick while the amplitude recovers
RECOVERY = 5

# bias points of the cycle for .noise, and the white-noise frequency
NOISE_PHASES = 8
WHITE_HZ = 200e6

# moves of the slow sources for their sensitivities
SHIFT_V = 0.02
SEGMENT_NS = 25.0
WINDOW_NS = 3.0

# The supply is outside the IP, so its noise is assumed, not simulated: 10 nV/rtHz at 1 MHz,
# the floor of a quiet low-dropout regulator.
SUPPLY_NOISE = 10e-9

GROUPS = ("core", "vref", "regulator", "varactor_bias", "supply")


class MeasureError(oscillator.MeasureError):
    pass


# measurement

def to_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a single-sided phase density in rad^2/Hz."""
    if not phase_density > 0:
        raise MeasureError("phase density must be positive")
    return 10.0 * math.log10(phase_density / 2.0)


def slow_source_density(sensitivity, density, offset=OFFSET_HZ):
    """Phase density in rad^2/Hz at offset from a source of density V/rtHz moving f by sensitivity Hz/V."""
    if not (math.isfinite(sensitivity) and math.isfinite(density)) or density < 0 or offset <= 0:
        raise MeasureError("slow source needs a finite sensitivity, a density of zero or more and a positive offset")
    return (sensitivity * density / offset) ** 2


def kick_steps(edges, kicks, recovery=RECOVERY):
    """Timing step of the rising crossings at each kick, in s.

    edges: rising crossing times in order. kicks: kick times in order, at least 2 + recovery periods
    apart. A line of one slope with a step at the kick is fitted to the crossings from recovery
    periods after the kick before through the next kick, so a slow drift of the period cancels. The
    first kick looks back as far as the kicks' spacing.
    A positive step is a delay.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(edges) < 4 or len(kicks) < 1:
        raise MeasureError("kick steps need crossings and kicks")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("crossings and kicks must rise")
    period = float(np.median(np.diff(edges)))
    bounds = list(kicks) + [edges[-1] + period]
    steps = []
    for index, kick in enumerate(kicks):
        begin = kicks[index - 1] if index else kick - (kicks[1] - kicks[0] if len(kicks) > 1 else kick - edges[0])
        before = edges[(edges > begin + recovery * period) & (edges < kick)]
        after = edges[(edges > kick + recovery * period) & (edges < bounds[index + 1])]
        if len(before) < 2 or len(after) < 2:
            raise MeasureError(f"kick {index} has too few settled crossings on one side")
        times = np.concatenate([before, after])
        counts = np.concatenate([np.searchsorted(edges, before), np.searchsorted(edges, after)])
        matrix = np.column_stack([np.ones_like(times), counts, np.r_[np.zeros(len(before)), np.ones(len(after))]])
        solution = np.linalg.lstsq(matrix, times, rcond=None)[0]
        steps.append(float(solution[2]))
    return np.array(steps)


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle, 0 to 1 from the last rising crossing before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(edges, kick) - 1
        if index < 0 or index + 1 >= len(edges):
            raise MeasureError("a kick lies outside the crossings")
        phases.append((kick - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(phases)


def periodic_interp(phases, values, points):
    """Values at points (0 to 1) from samples at phases over one period, linear and wrapping."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if len(phases) < 3 or np.any(np.diff(phases) <= 0):
        raise MeasureError("the samples need three distinct phases")
    return np.interp(np.asarray(points, dtype=float) % 1.0, phases, values, period=1.0)


def device_phase_density(isf, white, flicker, frequency, offset=OFFSET_HZ):
    """Phase density in rad^2/Hz at offset from one noisy node.

    isf: timing shift per charge (s/C) at each bias point, evenly spread over a period. white,
    flicker: single-sided noise current densities (A^2/Hz) injected there at each point, flicker
    at the offset. Returns (white part, flicker part).
    """
    isf, white, flicker = (np.asarray(item, dtype=float) for item in (isf, white, flicker))
    if not len(isf) == len(white) == len(flicker) or len(isf) < 3:
        raise MeasureError("one sensitivity and one density are needed for each bias point")
    if np.any(white < 0) or np.any(flicker < 0) or frequency <= 0 or offset <= 0:
        raise MeasureError("densities and frequencies must not be negative")
    scale = (frequency / offset) ** 2
    white_part = scale * float(np.mean(isf ** 2 * white))
    flicker_part = scale * float(np.mean(isf * np.sqrt(flicker))) ** 2
    return white_part, flicker_part


def flicker_corner(white_part, flicker_part, offset=OFFSET_HZ):
    """Offset where the 1/f^3 part equals the 1/f^2 part, from their values at offset."""
    if white_part <= 0:
        raise MeasureError("no white part")
    return offset * flicker_part / white_part


# decks

def _environment():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def _saved(saves):
    return [name for index, name in enumerate(saves) if name not in saves[:index]]


def _transient(work, header, netlist, code, vtune, state, center, stop_ns, name, saves, probes):
    table_path = work / f"{name}.txt"
    if table_path.exists():
        table_path.unlink()
    deck, stop = oscillator._deck(header, netlist, ROOT, code, vtune, (stop_ns * 1e-9, 0.0), state, center,
                                  _saved(saves), table_path.name, True, probes)
    deck_path = work / f"{name}.sp"
    deck_path.write_text(deck)
    oscillator.run_ngspice(deck_path, work / f"{name}.log")
    table = oscillator.read_table(table_path)
    if abs(table["time"][-1] - stop) > 1e-12:
        raise MeasureError(f"{name} stopped at {table['time'][-1]:.4g} s")
    return table


def kick_run(work, header, netlist, code, vtune, state, center, settle_ns=15.0, name="kick"):
    """Charge kicks into tankp; returns timing shift per charge at each kick, the kick phases, the
    frequency and the tank's bias points over one settled cycle."""
    period = 1.0 / 4.1e9
    first = settle_ns * 1e-9
    kicks = [first + index * (KICK_SPACING + 1.0 / KICKS) * period for index in range(KICKS)]
    stop_ns = (kicks[-1] + (KICK_SPACING + 1) * period) * 1e9
    current = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - 1e-12:.6e} 0", f"{kick:.6e} {current:.6e}", f"{kick + KICK_WIDTH - 1e-12:.6e} {current:.6e}",
                   f"{kick + KICK_WIDTH:.6e} 0"]
    extra = "* charge kicks into tankp\nikick 0 tankp pwl(" + " ".join(points) + ")"
    saves = ["v(tankp)", "v(tankn)", "v(x1.vcore)", "v(x1.ct)"]
    table = _transient(work, header, netlist, code, vtune, state, center, stop_ns, name, saves,
                       {"extra": extra, "step": "2p"})
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    edges = oscillator.rising_crossings(t, differential)
    steps = kick_steps(edges, kicks)
    phases = kick_phases(edges, kicks)
    before = edges[(edges > first - 6 * period) & (edges < kicks[0])]
    if len(before) < 3:
        raise MeasureError("too few crossings before the first kick")
    frequency = (len(before) - 1) / (before[-1] - before[0])
    start, end = before[-2], before[-1]
    grid = start + (end - start) * np.arange(NOISE_PHASES) / NOISE_PHASES
    bias = {net: np.interp(grid, t, table[f"v({net})"]) for net in ("tankp", "tankn", "x1.vcore")}
    return {"isf": steps / KICK_CHARGE, "phases": phases, "freq_hz": frequency, "bias": bias,
            "amp_v": oscillator.amplitude(t, differential, start - 2 * period, end)}


def _noise_values(log_path, names):
    values = {}
    for line in log_path.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "value":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"noise value {words[1]} is not numeric") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{log_path.name} lacks {', '.join(missing[:4])}")
    return values


def core_noise(work, header, netlist, bias, name="core_noise"):
    """Noise current density into tankp (A^2/Hz) at each bias point, at the offset and at WHITE_HZ.

    The tank nodes and vcore are held at their values of that instant by sources whose current is read,
    so each core device sees its bias of that point of the cycle."""
    lines = [f"* core noise at {NOISE_PHASES} bias points", f".include {header}", f".include {netlist}",
             ".option sparse", "vfp outp 0 dc 0 ac 1", "vfn outn 0 0", "vfc vcore 0 0", "hsense sense 0 vfp 1",
             "x1 outp outn vcore 0 vco_core", ".control", "set num_threads=1"]
    names = []
    for index in range(NOISE_PHASES):
        lines += [f"alter vfp dc = {bias['tankp'][index]:.5f}", f"alter vfn dc = {bias['tankn'][index]:.5f}",
                  f"alter vfc dc = {bias['x1.vcore'][index]:.5f}",
                  f"noise v(sense) vfp lin 2 {OFFSET_HZ:.6g} {WHITE_HZ:.6g}",
                  f"setplot noise{2 * index + 1}", f"let low{index} = onoise_spectrum[0]^2", f"let high{index} = onoise_spectrum[1]^2",
                  f"echo value low{index} $&low{index}", f"echo value high{index} $&high{index}"]
        names += [f"low{index}", f"high{index}"]
    lines += [".endc", ".end"]
    deck_path = work / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    oscillator.run_ngspice(deck_path, work / f"{name}.log")
    values = _noise_values(work / f"{name}.log", names)
    high = np.array([values[f"high{index}"] for index in range(NOISE_PHASES)])
    low = np.array([values[f"low{index}"] for index in range(NOISE_PHASES)])
    return high, np.maximum(low - high, 0.0)


def coil_noise(frequency, temperature):
    """Noise current density (A^2/Hz) of one half winding, as its parallel loss at the oscillation frequency."""
    half = 0.5e-9
    series = 2 * math.pi * 4.1e9 * half / 10.0
    parallel = (2 * math.pi * frequency * half) ** 2 / series + series
    return 4 * BOLTZMANN * (temperature + 273.15) / parallel


def _noise_deck(work, header, netlist, code, vtune, nodes, name, probes=None):
    deck, _ = oscillator._deck(header, netlist, ROOT, code, vtune, (1e-9, 1e-9), None, 0.0, [], "", True, probes)
    body = deck.split(".ic ")[0].replace("ven en 0 {vdd}", "ven en 0 dc {vdd} ac 1")
    low, high = OFFSET_HZ * 0.995, OFFSET_HZ * 1.005
    body += ".option sparse\n.control\nset num_threads=1\nop\nlet dc = v(vref)\necho value vref $&dc\n"
    for index, node in enumerate(nodes):
        body += f"noise v({node}) ven lin 2 {low:.6g} {high:.6g} 1\n"
        body += f"let total{index} = onoise_total\necho value total{index} $&total{index}\n"
    body += ".endc\n.end\n"
    deck_path = work / f"{name}.sp"
    deck_path.write_text(body)
    log_path = work / f"{name}.log"
    oscillator.run_ngspice(deck_path, log_path)
    values = _noise_values(log_path, ["vref"] + [f"total{index}" for index in range(len(nodes))])
    root = math.sqrt(high - low)
    return values["vref"], [values[f"total{index}"] / root for index in range(len(nodes))]


def slow_noise(work, header, netlist, code, vtune, name="slow_noise"):
    """Noise densities at the offset (V/rtHz) of vref, of the regulator's own devices at ct, and of the
    varactor's bias, from .noise of the bench at its DC point.

    The regulator's own part comes from a second deck whose regulator input is a quiet source at the
    same vref, so the bias cell's noise is left out."""
    vref, (reference, bias) = _noise_deck(work, header, netlist, code, vtune, ("vref", "x1.x3.vbias"), name)
    quiet = {"vref": f"* quiet reference for the regulator's own noise\nvquiet vref 0 {vref:.6f}"}
    _, (regulator,) = _noise_deck(work, header, netlist, code, vtune, ("x1.ct",), name + "_quiet", quiet)
    return {"vref": reference, "regulator": regulator, "varactor_bias": bias}


def _pwl(levels, edges, base=""):
    points = [f"0 {{{base}{levels[0]:+.4f}}}" if base else f"0 {levels[0]:.4f}"]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        for moment, level in ((edge, before), (edge + 0.2e-9, after)):
            points.append(f"{moment:.6e} {{{base}{level:+.4f}}}" if base else f"{moment:.6e} {level:.4f}")
    return "pwl(" + " ".join(points) + ")"


def sensitivity_run(work, header, netlist, code, vtune, state, center, settle_ns=10.0, name="shift"):
    """Frequency sensitivity (Hz/V) to vref, vdd_osc and the varactor's bias, from one run that moves
    each by +-SHIFT_V in turn, the frequency read at the end of each segment."""
    segment = SEGMENT_NS * 1e-9
    edges = [settle_ns * 1e-9 + index * segment for index in range(6)]
    stop = edges[-1] + segment
    vref = [0, SHIFT_V, -SHIFT_V, 0, 0, 0, 0]
    supply = [0, 0, 0, SHIFT_V, -SHIFT_V, 0, 0]

    # Move the varactor bias by charge, because its filter holds it for far longer than a segment.
    # The moved value is read from the run, so the capacitance here only sizes the charge.
    capacitance = 4.5e-12
    pulses = ["0 0"]
    for edge, amount in ((edges[4], SHIFT_V), (edges[5], -2 * SHIFT_V)):
        current = amount * capacitance / 1e-9
        pulses += [f"{edge:.6e} 0", f"{edge + 0.1e-9:.6e} {current:.6e}", f"{edge + 0.9e-9:.6e} {current:.6e}",
                   f"{edge + 1.0e-9:.6e} 0"]
    probes = {
        "vref": "* vref and the varactor bias moved in turn\nvshift vref vref_bias " + _pwl(vref, edges),
        "extra": "ivbias 0 x1.x3.vbias pwl(" + " ".join(pulses) + ")",
        "supply": _pwl(supply, edges, base="vdd_osc"),
    }
    saves = ["v(tankp)", "v(tankn)", "v(vref)", "v(vdd_osc)", "v(x1.x3.vbias)", "v(x1.ct)"]
    table = _transient(work, header, netlist, code, vtune, state, center, stop * 1e9, name, saves, probes)
    t = table["time"]
    differential = table["v(tankp)"] - table["v(tankn)"]
    windows = [(edge - WINDOW_NS * 1e-9, edge) for edge in edges[1:] + [stop]]
    frequency = [oscillator.frequency(t, differential, *span) for span in windows]
    level = {net: [oscillator.mean(t, table[f"v({net})"], *span) for span in windows]
             for net in ("vref", "vdd_osc", "x1.x3.vbias")}
    found = {}
    for source, net, up, down in (("vref", "vref", 0, 1), ("supply", "vdd_osc", 2, 3),
                                  ("varactor_bias", "x1.x3.vbias", 4, 5)):
        moved = level[net][up] - level[net][down]
        if abs(moved) < 0.25 * SHIFT_V:
            raise MeasureError(f"{net} moved only {moved * 1e3:.1f} mV in the sensitivity run")
        found[source] = (frequency[up] - frequency[down]) / moved
    found["freq_hz"] = frequency[-1]
    return found


def find_setting(work, header, netlist, target, vtunes, seed, slope=150e6, tries=5):
    """Bank code and tuning voltage that put the oscillator at target, from a few short runs at mid-rail."""
    middle = vtunes[1]
    code, frequency = 16, None
    state, center = seed["state"], seed["ct_v"]
    step = 25e6
    tried = {}
    for _ in range(tries):
        run = oscillator.run_vco(work, header, netlist, code, [middle], ROOT, first_ns=8.0, settle_ns=1.0,
                                 measure_ns=2.0, initial=state, kick_center=center, tag=f"find_c{code:02d}")
        frequency = run["freq_hz"][0]
        tried[code] = run
        state, center = run["state"], run["ct_v"]
        if len(tried) > 1:
            codes = sorted(tried)
            step = abs(tried[codes[0]]["freq_hz"][0] - tried[codes[-1]]["freq_hz"][0]) / max(codes[-1] - codes[0], 1)
        guess = int(round(code + (frequency - target) / step))
        guess = min(max(guess, 0), 31)
        if guess == code:
            break
        code = guess
    if code not in tried:
        raise MeasureError(f"no run settled the code for {target / 1e9:.2f} GHz")
    run = tried[code]
    vtune = middle + (target - run["freq_hz"][0]) / slope
    vtune = min(max(vtune, vtunes[0]), vtunes[-1])
    return code, vtune, run["state"], run["ct_v"]


def phase_noise(work, header, netlist, code, vtune, state=None, center=None, temperature=None):
    """Phase noise estimate at OFFSET_HZ of the oscillator at one bank code and tuning voltage.

    work: folder for decks and logs. header, netlist: the model header and the cells netlist. state,
    center: regulator state and tank common mode to start from (as run_vco returns them), found by a
    settling run when left out. Returns a dict with pn_dbc (all groups), freq_hz, corner_hz (the
    core's 1/f^3 corner), the phase density in rad^2/Hz of each group in GROUPS (keys density_NAME),
    each group's dBc/Hz (keys NAME_dbc), and sensitivity_NAME in Hz/V and noise_NAME in V/rtHz of
    each slow source.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if temperature is None:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    if state is None:
        seed = oscillator.settle_vco(work, header, netlist, code=code, vtune=vtune, root=ROOT, span_ns=60.0)
        state, center = seed["state"], seed["ct_v"]
    tag = f"c{code:02d}_{int(round(vtune * 1000)):04d}"

    kicked = kick_run(work, header, netlist, code, vtune, state, center, name=f"kick_{tag}")
    frequency = kicked["freq_hz"]
    points = np.arange(NOISE_PHASES) / NOISE_PHASES
    isf = periodic_interp(kicked["phases"], kicked["isf"], points)
    white, flicker = core_noise(work, header, netlist, kicked["bias"], name=f"core_noise_{tag}")

    # add the coil, and count both sides of the tank alike
    white = white + coil_noise(frequency, temperature)
    white_part, flicker_part = device_phase_density(isf, white, flicker, frequency)
    result = {"freq_hz": frequency, "amp_v": kicked["amp_v"], "density_core": 2 * (white_part + flicker_part),
              "corner_hz": flicker_corner(white_part, flicker_part)}

    moved = sensitivity_run(work, header, netlist, code, vtune, state, center, name=f"shift_{tag}")
    noise = slow_noise(work, header, netlist, code, vtune, name=f"slow_noise_{tag}")
    noise["supply"] = SUPPLY_NOISE
    sensitivity = dict(moved)
    sensitivity["regulator"] = moved["vref"]
    for source in GROUPS[1:]:
        result[f"sensitivity_{source}"] = sensitivity[source]
        result[f"noise_{source}"] = noise[source]
        result[f"density_{source}"] = slow_source_density(sensitivity[source], noise[source])
    for source in GROUPS:
        result[f"{source}_dbc"] = to_dbc(result[f"density_{source}"])
    result["pn_dbc"] = to_dbc(sum(result[f"density_{source}"] for source in GROUPS))
    return result


def prepare(work):
    init = work / ".spiceinit"
    if not init.exists():
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        init.write_text(kit.read_text() + "\nset num_threads=1\n")


def main():
    header, netlist, work = _environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work.mkdir(parents=True, exist_ok=True)
    prepare(work)
    vtunes = [0.3, vdd / 2, vdd - 0.3]
    print(f"pn bench at {corner}: estimate from charge kicks and .noise, not a periodic noise analysis")

    begin = time.time()
    seed = oscillator.settle_vco(work, header, netlist, code=16, vtune=vtunes[1], root=ROOT, span_ns=60.0)
    print(f"start-up run done in {time.time() - begin:.0f} s")

    results = []
    for target in TARGETS_HZ:
        begin = time.time()
        code, vtune, state, center = find_setting(work, header, netlist, target, vtunes, seed)
        print(f"{target / 1e9:.1f} GHz: code {code}, vtune {vtune:.3f} V")
        result = phase_noise(work, header, netlist, code, vtune, state, center)
        shares = " ".join(f"{source} {result[source + '_dbc']:.1f}" for source in GROUPS)
        print(f"{target / 1e9:.1f} GHz: runs at {result['freq_hz'] / 1e9:.4f} GHz, swing {result['amp_v']:.3f} V, "
              f"L(1 MHz) {result['pn_dbc']:.1f} dBc/Hz ({shares}), {time.time() - begin:.0f} s")
        result["target"] = target
        results.append(result)

    # keep each group's density for the plot
    rows = ["target_ghz,freq_hz,corner_hz," + ",".join(f"density_{source}" for source in GROUPS)]
    for result in results:
        rows.append(f"{result['target'] / 1e9:.1f},{result['freq_hz']:.6e},{result['corner_hz']:.6e},"
                    + ",".join(f"{result['density_' + source]:.6e}" for source in GROUPS))
    (work / "pn_sources.csv").write_text("\n".join(rows) + "\n")

    worst = max(results, key=lambda item: item["pn_dbc"])
    label = f"{worst['target'] / 1e9:.1f}"
    print(f"worse of the two at {label} GHz; every figure is an estimate")
    print(f"pn_1mhz_dbc = {worst['pn_dbc']:.2f}")
    for source in GROUPS:
        print(f"pn_{source}_dbc = {worst[source + '_dbc']:.2f}")
    print(f"pn_core_corner_khz = {worst['corner_hz'] / 1e3:.1f}")
    for result in results:
        band = f"{result['target'] / 1e9:.1f}".replace(".", "p")
        print(f"pn_{band}ghz_dbc = {result['pn_dbc']:.2f}")
        for source in GROUPS[1:]:
            print(f"sens_{source}_{band}ghz_mhz_per_v = {result['sensitivity_' + source] / 1e6:.1f}")
            print(f"noise_{source}_{band}ghz_nv = {result['noise_' + source] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (oscillator.MeasureError, KeyError, OSError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr)
        sys.exit(1)

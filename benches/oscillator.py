# Oscillator runs and measurements

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import waveforms

ROOT = Path(__file__).resolve().parents[1]

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_MODELS = LV_MODELS + ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")

# regulator state carried from one run to the next as .ic
STATE_NODES = ("x1.vcore", "x1.x5.pg", "x1.x5.n1", "x1.x5.nz")

# tank kick, each side off the common mode
KICK_V = 0.01

# conduction current of the outp side's lv follower and the current of its coupling capacitor, both into gp
DRIVE_CURRENTS = ("@n.x1.x1.xmp2.nsg13_lv_pmos[ids]", "@c.x1.x1.xcf1.c1[i]")


class MeasureError(RuntimeError):
    pass


class StepError(MeasureError):
    """ngspice stopped with its time step too small."""


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# waveform tables

def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale into {name: array}."""
    return waveforms.read_table(path, MeasureError)


def window(t, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return mask


# frequency and amplitude

def rising_crossings(t, v, level=0.0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start, stop, min_cycles=4):
    """Mean frequency of the whole cycles between start and stop, from rising zero crossings."""
    mask = window(t, start, stop)
    edges = rising_crossings(np.asarray(t)[mask], np.asarray(v)[mask])
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings between {start:.4g} s and {stop:.4g} s, "
                           f"need {min_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def amplitude(t, v, start, stop):
    """Peak amplitude, half the peak-to-peak value between start and stop."""
    mask = window(t, start, stop)
    segment = np.asarray(v)[mask]
    return 0.5 * (segment.max() - segment.min())


def fundamental(t, v, frequency, start, stop):
    """Complex amplitude of the component at frequency over the whole cycles between start and stop."""
    if not frequency > 0:
        raise MeasureError("the fundamental needs a positive frequency")
    cycles = math.floor((stop - start) * frequency)
    if cycles < 1:
        raise MeasureError("the fundamental needs a whole cycle in the window")
    end = start + cycles / frequency
    mask = window(t, start, end)
    grid = np.linspace(start, end, 64 * cycles, endpoint=False)
    values = np.interp(grid, np.asarray(t)[mask], np.asarray(v)[mask])
    return 2.0 * complex(np.mean(values * np.exp(-2j * math.pi * frequency * grid)))


def mean(t, v, start, stop):
    mask = window(t, start, stop)
    x = np.asarray(t)[mask]
    y = np.asarray(v)[mask]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (x[-1] - x[0]))


# figures over codes

def overlap_pct(ranges):
    """Smallest overlap of adjacent codes' tuning ranges, as a share of the step between their centres.

    ranges holds (lowest, highest) frequency for each code in code order. A gap gives a negative share.
    """
    if len(ranges) < 2:
        raise MeasureError("overlap needs at least two codes")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        if not (low_a <= high_a and low_b <= high_b):
            raise MeasureError("a tuning range is given highest first")
        step = abs(0.5 * (low_a + high_a) - 0.5 * (low_b + high_b))
        if step == 0:
            raise MeasureError("two adjacent codes have the same centre")
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / step
        worst = share if worst is None else min(worst, share)
    return worst


def spread_pct(values):
    values = list(values)
    if not values or min(values) <= 0:
        raise MeasureError("spread needs positive values")
    return 100.0 * (max(values) - min(values)) / min(values)


def end_slopes(x, y):
    """Slopes at the low and high ends of a curve, each the secant over its two outermost points.

    With the bench's three points these are the slopes over the lower and the upper half of the window.
    """
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("end slopes need three points or more")
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    y = np.asarray(y, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("end slopes need distinct points")
    low = (y[1] - y[0]) / (x[1] - x[0])
    high = (y[-1] - y[-2]) / (x[-1] - x[-2])
    return float(low), float(high)


def _checked_curves(curves):
    codes = sorted(curves)
    if len(codes) < 2:
        raise MeasureError("reach needs at least two codes")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("reach needs consecutive codes")
    for code in codes:
        curve = curves[code]
        if len(curve) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                                      for value in curve):
            raise MeasureError(f"code {code} needs three positive frequencies")
    return codes


def reach_steps(curves):
    """Smallest reach from mid-rail to each window end over codes, in local bank steps.

    curves maps each code to its frequencies at the low window end, at mid-rail and at the high
    window end. Reaching up is measured against the mid-rail step to the next lower code and
    reaching down against the step to the next higher code; the first and last codes use their
    only neighbour. Returns (up, down). A falling curve gives a negative reach.
    """
    codes = _checked_curves(curves)
    middles = [float(curves[code][1]) for code in codes]
    steps = [upper - lower for upper, lower in zip(middles[:-1], middles[1:])]
    if min(steps) <= 0:
        raise MeasureError("the mid-rail frequency must fall as the code rises")
    up, down = [], []
    for index, code in enumerate(codes):
        low, middle, high = (float(value) for value in curves[code])
        up.append((high - middle) / steps[max(index - 1, 0)])
        down.append((middle - low) / steps[min(index, len(steps) - 1)])
    return min(up), min(down)


def band_codes(ranges, low, high):
    """Codes whose tuning range overlaps the band from low to high, in code order.

    ranges maps each code to its (lowest, highest) frequency.
    """
    if not low < high:
        raise MeasureError("the band is given highest first")
    found = []
    for code in sorted(ranges):
        bottom, top = ranges[code]
        if not bottom <= top:
            raise MeasureError(f"code {code} has its range highest first")
        if bottom <= high and top >= low:
            found.append(code)
    if not found:
        raise MeasureError("no code covers the band")
    return found


# netlist walk for the stress figure

def parse_subckts(text):
    """Subcircuits of a SPICE text as {name: (ports, [(instance, nodes, model)])}, instances only."""
    joined = []
    for line in text.split("\n"):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckts = {}
    current = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            plain = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            subckts[current] = ([port.lower() for port in plain], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word]
            subckts[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return subckts


def lv_devices(subckts, instances):
    """Every sg13_lv device below the given top-level instances, as (path, [d, g, s, b]) with flat net names.

    instances holds (name, nodes, subckt) as in the bench. Net 0 and gnd stand for ground.
    """
    found = []

    def walk(prefix, nodes, name, depth):
        if depth > 20:
            raise MeasureError("subcircuit nesting deeper than 20")
        if name in LV_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{prefix} has {len(nodes)} nodes")
            found.append((prefix, nodes))
            return
        if name in KIT_MODELS:
            return
        if name not in subckts:
            raise MeasureError(f"no subcircuit {name} for {prefix}")
        ports, body = subckts[name]
        if len(ports) != len(nodes):
            raise MeasureError(f"{prefix} has {len(nodes)} nodes, {name} has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for instance, inner, model in body:
            flat = [mapping.get(node, f"{prefix}.{node}") for node in inner]
            walk(f"{prefix}.{instance}", flat, model, depth + 1)

    for name, nodes, subckt in instances:
        walk(name.lower(), [node.lower() for node in nodes], subckt.lower(), 0)
    return found


def stress(devices, table, mask):
    """Largest |Vgs|, |Vgd|, |Vds| or |Vgb| over the masked samples, as (volts, device, pair)."""
    def voltage(net):
        if net in ("0", "gnd"):
            return 0.0
        key = f"v({net})"
        if key not in table:
            raise MeasureError(f"no waveform for net {net}")
        return table[key][mask]

    worst = (-1.0, "", "")
    for path, (drain, gate, source, bulk) in devices:
        vd, vg, vs, vb = (voltage(net) for net in (drain, gate, source, bulk))
        for pair, value in (("gs", vg - vs), ("gd", vg - vd), ("ds", vd - vs), ("gb", vg - vb)):
            peak = float(np.max(np.abs(value)))
            if peak > worst[0]:
                worst = (peak, path, pair)
    if not worst[1]:
        raise MeasureError("no device for the stress figure")
    return worst


# vco runs

def bench_instances(loads=True):
    """Top-level instances whose sg13_lv devices the stress figure watches: the oscillator, the bias
    and, with loads, the buffer on the tank."""
    bits = [f"b{bit}" for bit in range(5)]
    instances = [
        ("x1", ["tankp", "tankn", "vtune"] + bits + ["vref", "en", "vdd_osc", "0"], "vco"),
        ("xbias", ["vdd", "0", "en", "iref_cp", "iref_div", "iref_buf", "vref"], "bias"),
    ]
    if loads:
        instances.append(("xbuf", ["tankp", "tankn", "clkp", "clkn", "iref_buf", "0", "vdd"], "vco_buf"))
    return instances


def _deck(header, netlist, root, code, vtune, timing, initial, kick_center, saves, table, loads, probes=None):
    first, measure = timing
    probes = probes or {}
    step = probes.get("step", "5p")
    supply = probes.get("supply", "{vdd_osc}")
    reference = "vref"
    if "vref" in probes:
        reference = "vref_bias"
    bits = "\n".join(f"vb{bit} b{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(5))
    stop = first + measure

    ic = dict(initial or {})
    kick = probes.get("kick", KICK_V)
    ic["tankp"] = kick_center + kick
    ic["tankn"] = kick_center - kick
    ic_text = " ".join(f"v({net})={value:.5f}" for net, value in ic.items())

    load_text = ""
    if loads:
        load_text = """
* loads, the buffer with the divider's first cell and the clock output behind it
xbuf tankp tankn clkp clkn iref_buf 0 vdd vco_buf
xdiv clkp clkn modin p divp divn modout iref_div vdd 0 div_cml
xconv divp divn divout vdd 0 cml2cmos
xout clkp clkn clkout vdd 0 out_buf
vmod modin 0 0
vp p 0 0
* estimated input of the first cmos divider cell
cdiv divout 0 3f
* clock tree
ctree clkout 0 200f
"""
    else:
        load_text = """
* estimated load of the buffer
cla tankp 0 25f
clb tankn 0 25f
xldp iref_div iref_div 0 0 sg13_lv_nmos w=5u l=1u
xldb iref_buf iref_buf 0 0 sg13_lv_nmos w=5u l=1u
"""

    return f"""* vco run, code {code}
.include "{header}"
.include "{netlist}"
.include "{root / 'cells' / 'vco.spice'}"

vdd vdd 0 {{vdd}}
vddo vdd_osc 0 {supply}
ven en 0 {{vdd}}
{bits}

* tuning voltage through a real source impedance and the filter's last capacitor
vts vts 0 dc {vtune:.4f}
xrt vts vtune 0 rppd w=4u l=4u
xct vtune 0 cap_cmim w=18u l=18u

xbias vdd 0 en iref_cp iref_div iref_buf {reference} bias
{probes.get("vref", "")}
{probes.get("extra", "")}
* pump input stand-in
xldc iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u

x1 tankp tankn vtune b0 b1 b2 b3 b4 vref en vdd_osc 0 vco
{load_text}
.ic {ic_text}
.option method=trap
.control
set num_threads=1
save {' '.join(saves)}
tran {step} {stop:.4e} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {table} {' '.join(saves)}
.endc
.end
""", stop


def run_ngspice(deck_path, log_path):
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True, env=environment)
    log_path.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if re.search(r"(?i)timestep too small", text):
        raise StepError(f"ngspice stopped with its time step too small on {deck_path.name}, see {log_path.name}")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|aborted", text):
        raise MeasureError(f"ngspice failed on {deck_path.name}, see {log_path.name}")


# 10 Gohm from every node to ground, under 1 nA a node
SHUNT_OPTION = ".option method=trap rshunt=1e10"


def run_point(deck, deck_path, log_path, run=None):
    """Run one oscillator deck, and once more with SHUNT_OPTION when ngspice stops on its time step.

    A seeded start has stopped ngspice 50 fs into its run (ff, wcs passives, 125 C, 1.26 V,
    2.625 V, code 2 at 0.3 V), and the shunt lets gmin stepping find the same start. Returns True
    when the deck ran with the shunt. Any other failure, or a second stop, raises MeasureError.
    """
    run = run or run_ngspice
    deck_path.write_text(deck)
    try:
        run(deck_path, log_path)
        return False
    except StepError:
        if deck.count(".option method=trap\n") != 1:
            raise MeasureError(f"{deck_path.name} has no single trapezoidal option line to add the shunt to")
        deck_path.write_text(deck.replace(".option method=trap\n", SHUNT_OPTION + "\n"))
        run(deck_path, log_path)
        return True


def run_vco(work, header, netlist, code, vtunes, root=ROOT, first_ns=None, settle_ns=3.0, measure_ns=2.5,
            initial=None, kick_center=None, stress_devices=None, loads=True, tag=None, kick_v=KICK_V,
            whole_stress=False, drive_share=False, step_ps=None):
    """Run the oscillator with its regulator, bias and loads at one bank code, for each tuning voltage.

    Every tuning voltage gets a transient of its own from its own operating point, because the
    varactor's gate bias settles over microseconds and would still carry an earlier step.

    work: folder for the deck, log and waveforms. header, netlist: the model header and the cells
    netlist (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST). code: bank code 0 to 31 (b0 the LSB).
    vtunes: tuning voltages in V. Each point runs first_ns (start-up; default 12 ns with initial,
    80 ns without) and settle_ns before its measure window of measure_ns. initial: {net: volts}
    used as .ic, or a list of them with one for each point (for example the states returned by an
    earlier run); without it the bench's DC operating point seeds the regulator. kick_center: tank
    common mode for the differential kick, one value or one for each point (default the operating
    point's ct, or 0.55 V with initial).
    stress_devices: list from lv_devices to take the lv stress over the measure windows, or None.
    kick_v: differential kick on each tank side. whole_stress: take the stress over each whole run
    (for a run from the DC state) rather than from the end of first_ns (after the seeded start).
    drive_share: measure the follower's share of the hv gate drive (follower_share in the result).
    step_ps: largest transient step in ps (default 5).
    loads: False replaces the real loads by estimated capacitance (only for early exploration).

    Returns a dict with lists over vtunes of freq_hz, amp_v (peak differential), vcore_v, dropout_v
    (vdd_osc - vcore) and ct_offset_v (ct - vref); shunted, the indexes of the points that ran with
    SHUNT_OPTION (see run_point); stress as (volts, device, pair) or None; states and
    ct_values, the STATE_NODES' and ct's means over each point's window for chaining; state and ct_v,
    the same for the last point. Raises
    MeasureError when ngspice fails or a measure cannot be made.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if not 0 <= code <= 31:
        raise MeasureError(f"bank code {code} is out of range")
    if not vtunes:
        raise MeasureError("no tuning voltage")
    name = tag or f"vco_c{code:02d}"
    if initial is None:
        # the regulator rails while .ic holds the tank, so seed it with the DC state
        initial = operating_point(work, header, netlist, code, vtunes[0], root, loads)
        operating_center = initial.pop("x1.ct")
        if kick_center is None:
            kick_center = operating_center
        if first_ns is None:
            first_ns = 80.0
    if first_ns is None:
        first_ns = 12.0
    saves = ["v(tankp)", "v(tankn)", "v(x1.ct)", "v(vref)", "v(vdd_osc)", "v(vtune)", "i(vddo)"]
    if drive_share:
        saves += list(DRIVE_CURRENTS)
    saves += [f"v({net})" for net in STATE_NODES if f"v({net})" not in saves]
    if stress_devices:
        for _, nets in stress_devices:
            for net in nets:
                if net not in ("0", "gnd") and f"v({net})" not in saves:
                    saves.append(f"v({net})")
    if isinstance(initial, dict):
        initial = [initial] * len(vtunes)
    if kick_center is None or isinstance(kick_center, (int, float)):
        kick_center = [0.55 if kick_center is None else kick_center] * len(vtunes)
    if len(initial) != len(vtunes) or len(kick_center) != len(vtunes):
        raise MeasureError("one state and one kick centre are needed for each tuning voltage")

    probes = {"kick": kick_v}
    if step_ps is not None:
        probes["step"] = f"{step_ps:g}p"
    result = {"freq_hz": [], "amp_v": [], "vcore_v": [], "dropout_v": [], "ct_offset_v": [], "supply_a": [],
              "states": [], "ct_values": [], "stress": None, "follower_share": [], "shunted": []}
    for index, vtune in enumerate(vtunes):
        point = f"{name}_p{index}"
        table_path = work / f"{point}.txt"
        if table_path.exists():
            table_path.unlink()
        deck, stop = _deck(header, netlist, Path(root), code, vtune, ((first_ns + settle_ns) * 1e-9, measure_ns * 1e-9),
                           initial[index], kick_center[index], saves, table_path.name, loads, probes)
        deck_path = work / f"{point}.sp"
        if run_point(deck, deck_path, work / f"{point}.log"):
            result["shunted"].append(index)
        table = read_table(table_path)
        t = table["time"]
        if abs(t[-1] - stop) > 1e-12:
            raise MeasureError(f"{point} stopped at {t[-1]:.4g} s, expected {stop:.4g} s")

        start, end = stop - measure_ns * 1e-9, stop
        differential = table["v(tankp)"] - table["v(tankn)"]
        result["freq_hz"].append(frequency(t, differential, start, end))
        result["amp_v"].append(amplitude(t, differential, start, end))
        vcore = mean(t, table["v(x1.vcore)"], start, end)
        result["vcore_v"].append(vcore)
        result["dropout_v"].append(mean(t, table["v(vdd_osc)"], start, end) - vcore)
        result["ct_offset_v"].append(mean(t, table["v(x1.ct)"] - table["v(vref)"], start, end))
        result["supply_a"].append(-mean(t, table["i(vddo)"], start, end))
        last = window(t, start, end)
        result["states"].append({net: float(np.mean(table[f"v({net})"][last])) for net in STATE_NODES})
        result["ct_values"].append(float(np.mean(table["v(x1.ct)"][last])))
        if drive_share:
            frequency_now = result["freq_hz"][-1]
            follower, capacitor = (abs(fundamental(t, table[name], frequency_now, start, end)) for name in DRIVE_CURRENTS)
            result["follower_share"].append(follower / (follower + capacitor))
        if stress_devices:
            since = 0.0 if whole_stress else first_ns * 1e-9
            worst = stress(stress_devices, table, window(t, since, end))
            if result["stress"] is None or worst[0] > result["stress"][0]:
                result["stress"] = worst
    result["state"] = result["states"][-1]
    result["ct_v"] = result["ct_values"][-1]
    return result


def settle_vco(work, header, netlist, code=16, vtune=None, root=ROOT, span_ns=120.0, loads=True, stress_devices=None,
               step_ps=None):
    """Run one long point from the bench's DC state to find the regulator's oscillating state.

    Returns the run_vco result, whose state and ct_v seed the short runs.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    point = vdd / 2 if vtune is None else vtune
    initial = operating_point(work, header, netlist, code, point, root, loads)
    center = initial.pop("x1.ct")
    return run_vco(work, header, netlist, code, [point], root, first_ns=span_ns, initial=initial,
                   kick_center=center, loads=loads, tag=f"settle_c{code:02d}", stress_devices=stress_devices,
                   whole_stress=True, step_ps=step_ps)


def operating_point(work, header, netlist, code, vtune, root=ROOT, loads=True):
    """DC state of the bench without oscillation: STATE_NODES and x1.ct in volts."""
    deck, _ = _deck(header, netlist, Path(root), code, vtune, (1e-9, 1e-9), None, 0.0, [], "", loads)
    body = deck.split(".ic ")[0]
    nets = list(STATE_NODES) + ["x1.ct"]
    body += ".control\nset num_threads=1\nop\n"
    for index, net in enumerate(nets):
        body += f"let point{index} = v({net})\necho point {net} $&point{index}\n"
    body += ".endc\n.end\n"
    deck_path = Path(work) / f"op_c{code:02d}.sp"
    deck_path.write_text(body)
    log_path = Path(work) / f"op_c{code:02d}.log"
    run_ngspice(deck_path, log_path)
    values = {}
    for line in log_path.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"operating point of {words[1]} is not numeric") from None
    missing = [net for net in nets if net not in values or not math.isfinite(values[net])]
    if missing:
        raise MeasureError(f"operating point lacks {', '.join(missing)}")
    return values

# Block runs for the loop model

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# Import the package model before pump, which puts benches/ (and the bench model.py) first on the path.
from model import loop as linear
from model import noise
from model import timedomain as td

import oscillator
import pn
import pump
import simulate
import spur

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
BAND_HZ = (26.67 * REFERENCE_HZ, 28.00 * REFERENCE_HZ)
WINDOW_MARGIN_V = 0.3
TRIM = 4
SOURCE_OHM = 100
EDGE_PS = 30

# Codes the search only tries get a shorter run, because it needs them to a fraction of a step
# and 1.5 ns still holds six periods.
FAR_FIRST_NS = 6.0
FAR_MEASURE_NS = 1.5

# A whole curve moves its code's mid-rail point by a few MHz, which can move the search, so the
# choice is repeated on the new plant.
CHOICE_ROUNDS = 3

# first guesses of the bank step and the oscillator gain, for codes with no run yet
BANK_STEP_GUESS_HZ = 25e6
STAND_IN_SLOPE = 150e6

# AC sweep of the filter
AC_START_HZ = 10e3
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 40
FIT_LIMIT_DB = 0.5
FIT_LIMIT_DEG = 3.0

# The five-element fit stops at 50 MHz, because above it the parts' own parasitics add a zero
# that no element of the filter stands for. The loop's figures use the AC run itself.
FIT_STOP_HZ = 50e6
FIT_START = {"r1": 11e3, "c1": 47e-12, "c2": 2.35e-12, "r3": 10e3, "c3": 1.5e-12}

# The bank moves the tank's differential capacitance only, so one code serves every AC run.
FILTER_CODE = 16

# slow sources' noise sweep
SHAPE_SWEEP = "dec 10 1e3 1e9"

# The kick run takes ten kicks where the pn bench takes twenty. The coarser ISF reads the core's
# noise about 0.3 dB low, which moves the jitter by under 0.001 ps.
KICKS = 10

# vref's sensitivity run: a segment at rest and one moved. The regulator settles within 15 ns at
# tt and fast, and its 32 ns time constant at slow needs the pn bench's full segment, so slow
# starts there rather than paying for a 40 ns run whose fit fails.
SENSITIVITY_SETTLE_NS = 10.0
SENSITIVITY_SEGMENTS_NS = (40.0, 80.0)
SENSITIVITY_FIRST_NS = {"slow": 80.0}

# pump states for .noise: name, UP, DN
PUMP_STATES = (("both", 1, 1), ("up", 1, 0), ("dn", 0, 1), ("off", 0, 0))

# Reset pulse run. From the second period on every pulse is the same within 0.01 ps, so three
# periods are run and the first is left out.
RESET_LAG_PS = 200
RESET_PERIODS = 3
RESET_SKIP_PERIODS = 1

STARTED = time.time()

# CPU seconds of each part of the bench, its own and its simulators'
CPU_PARTS = {}


class BlockError(RuntimeError):
    pass


def say(text):
    print(f"blocks: {time.time() - STARTED:.0f} s, {text}", flush=True)


def cpu_seconds():
    """User and system CPU of this process and of its waited-for children."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                            resource.getrusage(resource.RUSAGE_CHILDREN)))


def charged(part, function, *arguments, **options):
    """function's result, with the CPU it took added to CPU_PARTS[part]."""
    before = cpu_seconds()
    try:
        return function(*arguments, **options)
    finally:
        CPU_PARTS[part] = CPU_PARTS.get(part, 0.0) + cpu_seconds() - before


def tuning_window(vdd):
    return [WINDOW_MARGIN_V, 0.45, vdd / 2, vdd - 0.45, vdd - WINDOW_MARGIN_V]


# tuning curves
def borrowed_curve(window, shape, middle_hz, vmid):
    """A curve through middle_hz at vmid with the relative shape of a measured neighbour."""
    shape = np.asarray(shape, dtype=float)
    return np.asarray(window, dtype=float), middle_hz * shape / np.interp(vmid, window, shape)


def middle_runs(settings, work, codes, seed, middles):
    """Each of codes at mid-rail in a short run from the state of code 16, added to middles."""
    vmid = settings["vdd"] / 2
    for code in sorted(codes):
        run = oscillator.run_vco(work, settings["header"], settings["netlist"], code, [vmid], first_ns=FAR_FIRST_NS,
                                 settle_ns=0.0, measure_ns=FAR_MEASURE_NS, initial=dict(seed["state"]),
                                 kick_center=seed["centre"], tag=f"mid_c{code:02d}")
        middles[code] = run["freq_hz"][0]


def provisional_middles(middles):
    """Mid-rail frequencies of all 32 codes: the measured ones, and between them 1 / f^2 taken as
    linear in the code, which the bank's capacitance is. With one measured code the step is guessed.

    Only codes that no search reads keep a provisional value, so none of them reaches a figure.
    """
    codes = sorted(middles)
    if not codes:
        raise BlockError("no code was measured at mid-rail")
    if any(middles[lower] <= middles[upper] for lower, upper in zip(codes, codes[1:])):
        raise BlockError("the mid-rail frequency does not fall as the code rises: "
                         + ", ".join(f"{code}: {middles[code] / 1e9:.4f}" for code in codes) + " GHz")
    if len(codes) == 1:
        only = codes[0]
        return {code: middles[only] - BANK_STEP_GUESS_HZ * (code - only) for code in range(32)}
    inverse = np.array([middles[code] ** -2 for code in codes])
    found = {}
    for code in range(32):
        if code in middles:
            found[code] = middles[code]
            continue
        upper = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
        lower = upper - 1
        slope = (inverse[upper] - inverse[lower]) / (codes[upper] - codes[lower])
        found[code] = float((inverse[lower] + slope * (code - codes[lower])) ** -0.5)
    return found


def centre_runs(settings, work, codes, seed, centres):
    """Each of codes at mid-rail with a whole curve's start and window, added to centres."""
    vmid = settings["vdd"] / 2
    for code in sorted(codes):
        run = oscillator.run_vco(work, settings["header"], settings["netlist"], code, [vmid], first_ns=12.0,
                                 initial=dict(seed["state"]), kick_center=seed["centre"], tag=f"centre_c{code:02d}")
        centres[code] = run["freq_hz"][0]
        say(f"code {code} at mid-rail with a whole curve's start: {centres[code] / 1e9:.4f} GHz")


def whole_curves(settings, work, codes, seed, states, centres):
    """Each code over the whole tuning window, as {code: frequencies}, its mid-rail point taken
    from centres. states takes each code's regulator state and tank common mode at the last
    point's end."""
    window = tuning_window(settings["vdd"])
    middle = window.index(settings["vdd"] / 2)
    others = window[:middle] + window[middle + 1:]
    missing = sorted(set(codes) - set(centres))
    if missing:
        raise BlockError("no mid-rail run with a whole curve's start for codes " + ", ".join(map(str, missing)))
    full = {}
    for code in sorted(codes):
        run = oscillator.run_vco(work, settings["header"], settings["netlist"], code, others, first_ns=12.0,
                                 initial=dict(seed["state"]), kick_center=seed["centre"], tag=f"curve_c{code:02d}")
        frequencies = np.insert(np.asarray(run["freq_hz"], dtype=float), middle, centres[code])
        if np.any(np.diff(frequencies) <= 0):
            raise BlockError(f"code {code}: the frequency does not rise with vtune ({frequencies})")
        full[code] = frequencies
        states[code] = {"state": run["state"], "centre": run["ct_v"]}
        say(f"code {code}: " + ", ".join(f"{value / 1e9:.4f}" for value in frequencies) + " GHz over the window")
    return full


def assemble_curves(window, middles, full, vmid):
    """Curves of all 32 codes: measured where whole, else borrowed from the nearest whole curve.

    A borrowed curve runs through its code's own mid-rail point. The search meets those codes
    with vtune held at mid-rail, so only that point bears on it.
    """
    if not full:
        raise BlockError("no code was measured over the whole window")
    curves = {}
    for code in range(32):
        if code in full:
            curves[code] = (np.asarray(window, dtype=float), np.asarray(full[code], dtype=float))
        else:
            nearest = min(full, key=lambda measured: (abs(measured - code), measured))
            curves[code] = borrowed_curve(window, full[nearest], middles[code], vmid)
    return curves


# pump currents
def pump_table(settings, voltages):
    """UP and DN currents and the constant offset at each output voltage, the trim at TRIM."""
    env = {"header": settings["header"], "netlist": settings["netlist"], "dir": settings["dir"],
           "vdd": settings["vdd"]}
    rows = []
    for vout in voltages:
        currents = pump.pump_currents(env, vout)

        # signed offset into the filter, the trimmed UP and DN as steps from it
        offset = -currents["leak"]
        rows.append({"vtune": float(vout), "up": currents["up"], "down": currents["dn"], "offset": offset,
                     "net": currents["net"][TRIM]})
    return rows


def noise_control(runs):
    """Control block for decks with .noise runs, which need the sparse solver because KLU breaks .noise."""
    return "\n".join([".option sparse", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9", *runs, ".endc", ".end"]) + "\n"


def pump_noise_deck(settings, voltages, table):
    """.noise of the pump's output current at each voltage with both sources, UP, DN and none on."""
    vdd = settings["vdd"]
    env = {"header": settings["header"], "netlist": settings["netlist"], "vdd": vdd}
    sweep = f"dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    runs, plot = [], 1
    for index, vout in enumerate(voltages):
        for state, up, down in PUMP_STATES:
            runs.append(f"alter vout dc={vout:.5f}\nalter vup dc={vdd if up else 0}\nalter vupb dc={0 if up else vdd}\n"
                        f"alter vdn dc={vdd if down else 0}\nalter vdnb dc={0 if down else vdd}\n"
                        f"noise v(sense) vout {sweep}\nsetplot noise{plot}\nlet fr = real(frequency)\n"
                        f"let density = onoise_spectrum\nwrdata {table}_{state}{index}.txt fr density")
            plot += 2
    return pump.header_lines(env, "pump output noise") + pump.fixed_lines(env, TRIM) + f"""
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb out iref_cp icp0 icp1 trim0 trim1 trim2 0 vddc 0 cp

* output held at the locked voltage, its current read as a voltage
vout out 0 dc {voltages[0]:.5f} ac 1
hsense sense 0 vout 1

{noise_control(runs)}"""


def pump_noise(settings, voltages, frequency):
    """Output current noise of the pump (A^2/Hz) on frequency, as {state: [density at each voltage]}."""
    work = settings["dir"]
    simulate.run(pump_noise_deck(settings, voltages, "pump_noise"), work, "pump_noise")
    found = {}
    for state, _, _ in PUMP_STATES:
        found[state] = []
        for index in range(len(voltages)):
            points, density = read_noise(work / f"pump_noise_{state}{index}.txt")
            if not np.allclose(points, frequency, rtol=1e-6):
                raise BlockError("the pump's noise run and the filter's AC run differ in frequency")
            found[state].append(density**2)
    return found


def pump_noise_at(measured, vtune):
    """The locked pump's output current noise (A^2/Hz) at vtune, with its on fractions.

    Both sources are on for the reset pulse. The offset current's charge is carried back by the
    opposite source alone, for the offset's share of its current.
    """
    window = measured["window"]
    pump = pump_at(measured["currents"], vtune)
    single = "up" if pump["offset"] < 0 else "dn"
    single_fraction = abs(pump["offset"]) / (pump["up"] if single == "up" else pump["down"])
    reset_fraction = measured["reset_s"] * REFERENCE_HZ
    states = {}
    for name, state in (("both", "both"), ("single", single), ("off", "off")):
        states[name] = interpolate(window, measured["pump_noise"][state], vtune)
    return noise.pump_density(measured["frequency"], states, reset_fraction, single_fraction, REFERENCE_HZ)


def interpolate(points, records, value):
    """Records (arrays of one length) at value, linear between the two nearest points."""
    if not points[0] <= value <= points[-1]:
        raise BlockError(f"{value:.3f} V lies outside the runs from {points[0]:.3f} to {points[-1]:.3f} V")
    upper = int(np.clip(np.searchsorted(points, value), 1, len(points) - 1))
    share = (value - points[upper - 1]) / (points[upper] - points[upper - 1])
    return (1 - share) * np.asarray(records[upper - 1]) + share * np.asarray(records[upper])


def pump_at(rows, vtune):
    """UP, DN and offset currents interpolated to vtune."""
    points = [row["vtune"] for row in rows]
    return {name: float(np.interp(vtune, points, [row[name] for row in rows])) for name in ("up", "down", "offset")}


# loop filter with its real load
def filter_deck(settings, biases, table, noise_table=None):
    vdd = settings["vdd"]
    bits = " ".join(f"b{bit}" for bit in range(5))
    bank = "\n".join(f"vb{bit} b{bit} 0 {vdd if FILTER_CODE >> bit & 1 else 0}" for bit in range(5))
    sweep = f"dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    runs = []
    for index, bias in enumerate(biases):
        runs.append(f"alter vbias dc={bias:.5f}\nac {sweep}\n"
                    f"let zr = real(v(vtune))\nlet zi = imag(v(vtune))\nlet fr = real(frequency)\n"
                    f"wrdata {table}{index}.txt fr zr zi\n"
                    f"op\nlet vmid_op = v(vmid)\nlet vtune_op = v(vtune)\necho filterop {index} $&vmid_op $&vtune_op"
                    + (f"\nnoise v(vtune) iac {sweep}\nsetplot noise{2 * index + 1}\n"
                       f"let fr = real(frequency)\nlet density = onoise_spectrum\nwrdata {noise_table}{index}.txt fr density"
                       if noise_table else ""))
    return f"""* loop filter with the varactor network on vtune
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{simulate.ROOT / 'cells' / 'vco.spice'}"

vdd vdd 0 {vdd}
vddo vdd_osc 0 {{vdd_osc}}
ven en 0 {vdd}
xbias vdd 0 en iref_cp iref_div iref_buf vref bias
xldc iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u

* hold released
vhold hold_src 0 0
rhold hold_src hold {SOURCE_OHM}
xlpf in vtune hold vmid vdd 0 lpf

* oscillator at code {FILTER_CODE} as the filter's load, with its buffer, the divider's first cell and the clock output
* The whole cell is used because its regulator holds the tank's common mode at vref, and the
* varactor network returns to that node. The tank sits at its balanced operating point, and the
* AC source on vtune drives both halves alike, so the unstable differential mode is never excited.
xvco tankp tankn vtune {bits} vref en vdd_osc 0 vco
{bank}
xbuf tankp tankn clkp clkn iref_buf 0 vdd vco_buf
xdiv clkp clkn modin p divp divn modout iref_div vdd 0 div_cml
xconv divp divn divout vdd 0 cml2cmos
xout clkp clkn clkout vdd 0 out_buf
vmod modin 0 0
vp p 0 0
cdiv divout 0 3f
ctree clkout 0 200f

* The pump node's DC level comes through a 1 MH choke, which is open from 10 kHz up (63 Gohm
* against the filter's few Mohm), so the AC current reaches the filter alone.
vbias bias 0 dc {vdd / 2}
lfeed bias in 1e6
iac 0 in dc 0 ac 1

{noise_control(runs)}"""


def filter_responses(settings, biases, noise=True):
    """Measured transimpedance from the pump node to vtune at each bias: (frequencies, [Z], vmid, [noise]).

    The noise is the open-loop voltage noise on vtune (V^2/Hz) of the filter and its load, with
    the pump's output left open. noise=False leaves the noise runs out and gives no noise.
    """
    work = settings["dir"]
    output, _ = simulate.run(filter_deck(settings, biases, "filter_ac", "filter_noise" if noise else None), work,
                             "filter_ac")
    mids = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "filterop":
            try:
                mids[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise BlockError(f"the filter's operating point is not numeric: {line}") from None
    if sorted(mids) != list(range(len(biases))):
        raise BlockError("the filter deck did not report every operating point")
    responses, noises, frequency = [], [], None
    for index, bias in enumerate(biases):
        rows = read_ac(work / f"filter_ac{index}.txt")
        if frequency is None:
            frequency = rows[:, 0]
        elif len(rows) != len(frequency) or np.any(rows[:, 0] != frequency):
            raise BlockError("the filter's AC runs differ in frequency")
        if abs(mids[index][1] - bias) > 5e-3:
            raise BlockError(f"vtune sits at {mids[index][1]:.4f} V, not at the bias {bias:.4f} V")
        responses.append(rows[:, 1] + 1j * rows[:, 2])
        if not noise:
            continue
        noise_frequency, density = read_noise(work / f"filter_noise{index}.txt")
        if not np.allclose(noise_frequency, frequency, rtol=1e-6):
            raise BlockError("the filter's noise run and AC run differ in frequency")
        noises.append(density**2)
    vmid = float(np.mean([value[0] for value in mids.values()]))
    return frequency, responses, vmid, noises


def read_noise(path):
    """Frequency and output noise density (V/rtHz) from a wrdata table with the columns frequency fr density."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no noise table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "fr", "density"]:
        raise BlockError(f"{path} does not start with the columns frequency fr density")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 10:
        raise BlockError(f"{path} needs ten rows of three columns or more")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] < 0) or np.any(np.diff(rows[:, 1]) <= 0):
        raise BlockError(f"{path} holds a value that is not finite, a negative density or a frequency that does not rise")
    return rows[:, 1], rows[:, 2]


def read_ac(path):
    """Frequency, real and imaginary part from an AC wrdata table with the columns frequency fr zr zi."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no AC table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "fr", "zr", "zi"]:
        raise BlockError(f"{path} does not start with the columns frequency fr zr zi")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 10:
        raise BlockError(f"{path} needs ten rows of four columns or more")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 1]) <= 0):
        raise BlockError(f"{path} holds a value that is not finite or a frequency that does not rise")
    return rows[:, 1:]


def resistor_ratio(text):
    """R3 / R1 of the drawn filter, from the rppd lengths and widths of xr3 and xr1."""
    sizes = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in ("xr1", "xr3") and "rppd" in (word.lower() for word in words):
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                sizes[words[0].lower()] = float(values["l"].rstrip("u")) / float(values["w"].rstrip("u"))
            except (KeyError, ValueError):
                raise BlockError(f"cannot read the size of {words[0]}") from None
    if sorted(sizes) != ["xr1", "xr3"]:
        raise BlockError("the filter cell lacks xr1 or xr3 on rppd")
    return sizes["xr3"] / sizes["xr1"]


def fit_filter(frequency, impedance, ratio=None, start=None):
    """R1, C1, C2, R3 and C3 that match the measured transimpedance, with the worst misfit in dB and degrees.

    The response fixes only four numbers (the zero, the total capacitance and two pole terms), so
    R3 is tied to R1 by ratio, which holds across corners because both are rppd of one width.
    """
    from scipy import optimize

    if ratio is None:
        ratio = resistor_ratio((simulate.ROOT / "cells" / "lpf.spice").read_text())
    start = dict(start or FIT_START)
    keys = ("r1", "c1", "c2", "c3")
    frequency, measured = np.asarray(frequency), np.asarray(impedance)
    if measured.shape != frequency.shape or not np.all(np.isfinite(measured)):
        raise BlockError("the filter response needs finite points at matching frequencies")
    inside = frequency <= FIT_STOP_HZ
    if np.count_nonzero(inside) < 10:
        raise BlockError("the filter response needs ten points or more below the fit's top frequency")
    s, measured = 2j * np.pi * frequency[inside], measured[inside]

    def values_of(logs):
        values = dict(zip(keys, np.exp(logs).tolist()))
        values["r3"] = values["r1"] * ratio
        return values

    def residual(logs):
        ratio_to_measured = linear.filter_impedance(s, **values_of(logs)) / measured
        return np.concatenate([np.log(np.abs(ratio_to_measured)), np.angle(ratio_to_measured)])

    result = optimize.least_squares(residual, np.log([start[key] for key in keys]), max_nfev=2000,
                                    ftol=1e-12, xtol=1e-12, gtol=1e-12)
    values = {key: values_of(result.x)[key] for key in td.FILTER_KEYS}
    misfit = linear.filter_impedance(s, **values) / measured
    return values, float(np.max(np.abs(20 * np.log10(np.abs(misfit))))), float(np.max(np.abs(np.degrees(np.angle(misfit)))))


# oscillator noise at a locked case
def slow_shapes(settings, work, code, vtune):
    """Noise power of each slow source relative to its value at the pn bench's offset, as
    {source: (frequencies, ratios)}, from .noise sweeps of the oscillator at its DC point.

    The regulator's part is read at ct with a quiet source in place of vref, as the pn bench does.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = settings["header"], settings["netlist"]
    runs = (("shape", {}, ("vref", "x1.x3.vbias")), ("shape_quiet", None, ("x1.ct",)))
    found, vref = {}, None
    for name, probes, nodes in runs:
        if probes is None:
            probes = {"vref": f"* quiet reference\nvquiet vref 0 {vref:.6f}"}
        deck, _ = oscillator._deck(header, netlist, simulate.ROOT, code, vtune, (1e-9, 1e-9), None, 0.0, [], "", True,
                                   probes)
        body = deck.split(".ic ")[0].replace("ven en 0 {vdd}", "ven en 0 dc {vdd} ac 1")
        body += (".option sparse\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
                 "op\nlet dc = v(vref)\necho vrefop $&dc\n")
        for index, node in enumerate(nodes):
            body += (f"noise v({node}) ven {SHAPE_SWEEP}\nsetplot noise{2 * index + 1}\nlet fr = real(frequency)\n"
                     f"let density = onoise_spectrum\nwrdata {name}{index}.txt fr density\n")
        body += ".endc\n.end\n"

        # Run as the pn bench runs its own .noise decks, because at the fast corner's -40 C the operating
        # point meets a singular matrix at the varactor's bias and converges through gmin stepping.
        deck_path = work / f"{name}.sp"
        deck_path.write_text(body)
        oscillator.run_ngspice(deck_path, work / f"{name}.log")
        output = (work / f"{name}.log").read_text()
        if vref is None:
            words = [line.split() for line in output.split("\n") if line.startswith("vrefop")]
            try:
                vref = float(words[-1][1])
            except (IndexError, ValueError):
                raise BlockError("the shape run did not report vref") from None
        for index, node in enumerate(nodes):
            frequency, density = read_noise(work / f"{name}{index}.txt")
            power = density**2
            at_offset = np.exp(np.interp(math.log(pn.OFFSET_HZ), np.log(frequency), np.log(power)))
            if not at_offset > 0:
                raise BlockError(f"the noise on {node} is zero at the offset")
            found[node] = (frequency, power / at_offset)
    return {"vref": found["vref"], "varactor_bias": found["x1.x3.vbias"], "regulator": found["x1.ct"]}


def moved_sensitivity(edges, t, vref, starts, stop):
    """Sensitivity (Hz/V) of f to vref and the longer fitted time constant (s), from a run at rest
    until starts[1] and with vref moved from there to stop.

    Both segments are fitted as the pn bench fits its own, from FIT_SKIP_NS after their start, and
    both are read at starts[1], so a slow drift common to both cancels. vref's move is its mean
    over the last WINDOW_NS of each segment.
    """
    edges = np.asarray(edges, dtype=float)
    window = pn.WINDOW_NS * 1e-9
    skip = pn.FIT_SKIP_NS * 1e-9
    if len(starts) != 2 or not starts[0] < starts[1] < stop:
        raise BlockError("the sensitivity run needs a rest and a moved segment in order")
    before = edges[(edges >= starts[0] - window) & (edges <= starts[0])]
    if len(before) < 3:
        raise BlockError("too few crossings before the sensitivity run's rest segment")
    reference = (len(before) - 1) / (before[-1] - before[0])
    times, frequencies = pn.period_samples(edges)
    rest, rest_tau = pn.settled_value(times, frequencies, starts[0] + skip, starts[1], reference)
    moved, moved_tau = pn.settled_value(times, frequencies, starts[1] + skip, stop, rest, at=starts[1])
    shift = oscillator.mean(t, vref, stop - window, stop) - oscillator.mean(t, vref, starts[1] - window, starts[1])
    if abs(shift) < 0.25 * pn.SHIFT_V:
        raise BlockError(f"vref moved only {shift * 1e3:.1f} mV in the sensitivity run")
    return (moved - rest) / shift, max(rest_tau, moved_tau)


def vref_sensitivity(settings, work, code, vtune, state, centre, tag):
    """Sensitivity (Hz/V) of f to vref at code and vtune, with its segment length (ns) and tau (s).

    vref alone moves up by the pn bench's step after a segment at rest. The first run's segments
    last SENSITIVITY_SEGMENTS_NS[0], or the corner's own first length in SENSITIVITY_FIRST_NS, and a
    run whose fit fails is repeated with the next length.
    """
    header, netlist = settings["header"], settings["netlist"]
    first = SENSITIVITY_FIRST_NS.get(settings.get("name"), SENSITIVITY_SEGMENTS_NS[0])
    for length in [value for value in SENSITIVITY_SEGMENTS_NS if value >= first]:
        starts = [SENSITIVITY_SETTLE_NS * 1e-9, (SENSITIVITY_SETTLE_NS + length) * 1e-9]
        stop = (SENSITIVITY_SETTLE_NS + 2 * length) * 1e-9
        probes = {"vref": "* vref moved up\nvshift vref vref_bias " + pn._pwl([0.0, 0.0, pn.SHIFT_V], starts),
                  "step": pn.SHIFT_STEP}
        table = pn._transient(work, header, netlist, code, vtune, state, centre, stop * 1e9, f"shift_{tag}",
                              ["v(tankp)", "v(tankn)", "v(vref)"], probes)
        t = table["time"]
        edges = oscillator.rising_crossings(t, table["v(tankp)"] - table["v(tankn)"])
        try:
            sensitivity, tau = moved_sensitivity(edges, t, table["v(vref)"], starts, stop)
        except (oscillator.MeasureError, BlockError) as failure:
            if length == SENSITIVITY_SEGMENTS_NS[-1]:
                raise
            say(f"sensitivity run with {length:.0f} ns segments failed ({failure}), repeated longer")
            continue
        return sensitivity, length, tau


def oscillator_noise(settings, code, vtune, start, kvco):
    """The pn bench's estimate at code and vtune with a shorter slow-source run, and the
    free-running L(f) it gives (dBc/Hz).

    The kicks and the tank's and the slow sources' noise are the pn bench's own runs. vref's
    sensitivity comes from one move, which the regulator's noise on ct shares. The varactor's
    bias moves f as vtune does, so its sensitivity is kvco, the curve's local slope. The supply's
    assumed noise is left out. The tank keeps its 1/f^2 and 1/f^3 parts and the slow sources the
    shape of their .noise sweeps.
    """
    work = Path(settings["dir"]) / "pn"
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = settings["header"], settings["netlist"]
    tag = f"c{code:02d}_{int(round(vtune * 1000)):04d}"

    # tank sensitivity and noise
    frequency, state, centre = pn.setting_run(work, header, netlist, code, vtune, dict(start["state"]),
                                              start["centre"], f"setting_{tag}")
    kicked = pn.kick_run(work, header, netlist, code, vtune, state, centre, frequency, name=f"kick_{tag}",
                         count=KICKS)
    frequency = kicked["freq_hz"]
    isf = pn.periodic_interp(kicked["phases"], kicked["isf"], np.arange(pn.NOISE_PHASES) / pn.NOISE_PHASES)
    readings = pn.core_noise(work, header, netlist, kicked["bias"], frequency, name=f"core_noise_{tag}")
    coil = pn.coil_noise(work, header, frequency, name=f"coil_noise_{tag}")
    result = pn.tank_groups(isf, readings[:-1], readings[-1], coil, frequency)

    # slow sources
    sensitivity, length, tau = vref_sensitivity(settings, work, code, vtune, state, centre, tag)
    levels = pn.slow_noise(work, header, netlist, code, vtune, name=f"slow_noise_{tag}")
    sensitivities = {"vref": sensitivity, "regulator": sensitivity, "varactor_bias": kvco}
    for source, value in sensitivities.items():
        result[f"density_{source}"] = pn.slow_source_density(value, levels[source])
        result[f"sensitivity_{source}"] = value
    result.update(freq_hz=frequency, segment_ns=length, settle_tau_s=tau,
                  pn_dbc=pn.to_dbc(result["density_tank"] + sum(result[f"density_{source}"] for source in sensitivities)))

    shapes = slow_shapes(settings, work, code, vtune)
    slow = {source: (result[f"density_{source}"], shapes[source]) for source in sensitivities}
    return result, noise.oscillator_profile(result["density_tank"], result["corner_hz"], slow, offset=pn.OFFSET_HZ)


# detector reset
def reset_deck(settings, vout, table):
    vdd = settings["vdd"]
    env = {"vdd": vdd}
    lag = RESET_LAG_PS * 1e-12
    stop = (RESET_PERIODS + 0.5) * PERIOD
    return f"""* detector reset pulse, the feedback lagging then leading
.include "{settings['header']}"
.include "{settings['netlist']}"
{pump.fixed_lines(env, TRIM)}
{pump.clock_source('ref', 'ref', vdd, 1e-9, PERIOD)}
{pump.clock_source('fb', 'fb', vdd, 1e-9 + lag, PERIOD)}
{pump.clock_source('ref2', 'ref2', vdd, 1e-9 + lag, PERIOD)}
{pump.clock_source('fb2', 'fb2', vdd, 1e-9, PERIOD)}
vhold hold_src 0 0
rhold hold_src hold {SOURCE_OHM}

* the pump as the detector's load, its output held at the locked voltage
xpfd ref fb hold up upb dn dnb vddp 0 pfd
xcp up upb dn dnb out iref_cp icp0 icp1 trim0 trim1 trim2 0 vddc 0 cp
vout out 0 {vout:.4f}
xpfd2 ref2 fb2 hold up2 upb2 dn2 dnb2 vddp 0 pfd
xcp2 up2 upb2 dn2 dnb2 out2 iref_cp icp0 icp1 trim0 trim1 trim2 0 vddc 0 cp
vout2 out2 0 {vout:.4f}

.option method=trap
.control
set num_threads=1
tran 5p {stop:.6e} 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {table} v(dn) v(up2)
.endc
.end
""", stop


def pulse_widths(t, v, level, start):
    rises = spur.rising_edges(t, v, level)
    falls = spur.rising_edges(t, -np.asarray(v), -level)
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later) and later[0] - rise < PERIOD / 2:
            widths.append(later[0] - rise)
    return np.asarray(widths)


def reset_width(settings, vout):
    """Mean width of the late output's pulse, which lasts the detector's reset delay."""
    deck, stop = reset_deck(settings, vout, "reset.txt")
    _, _, shunted = simulate.run_or_shunt(deck, settings["dir"], "reset")
    if shunted:
        say("reset: ngspice stopped on its time step, so the run was repeated with the 10 Gohm shunt")
    table = spur.read_table(settings["dir"] / "reset.txt")
    if table["time"][-1] < stop - 1e-12:
        raise BlockError("the reset run stopped early")
    start = RESET_SKIP_PERIODS * PERIOD
    late_dn = pulse_widths(table["time"], table["v(dn)"], settings["vdd"] / 2, start)
    late_up = pulse_widths(table["time"], table["v(up2)"], settings["vdd"] / 2, start)
    if min(len(late_dn), len(late_up)) < RESET_PERIODS - RESET_SKIP_PERIODS:
        raise BlockError(f"the reset run gives {len(late_dn)} DN and {len(late_up)} UP pulses")
    return float(np.mean(np.concatenate([late_dn, late_up])))


# the measured plant
def measure(settings, choose, reads):
    """Block runs at the corner, one ngspice run at a time, returned as a dict with the plant and
    the raw responses.

    fit_misses lists each AC run that the five-element fit misses by more than FIT_LIMIT_DB or
    FIT_LIMIT_DEG. The plant's filter is then not to be trusted, though the AC runs are.

    choose(plant) names the codes to measure over the whole window, and reads(plant) the codes
    whose mid-rail frequency the searches read, given a plant whose other codes are provisional.
    """
    work = Path(settings["dir"])
    vdd = settings["vdd"]
    window = tuning_window(vdd)
    middle = window.index(vdd / 2)

    say("oscillator at mid-rail, pump, filter and detector runs, one at a time")
    start = charged("oscillator settling", oscillator.settle_vco, work / "vco", settings["header"],
                    settings["netlist"], code=16, vtune=vdd / 2, span_ns=60.0)
    seed = {"state": start["state"], "centre": start["ct_v"]}
    say(f"code 16 at mid-rail: {start['freq_hz'][0] / 1e9:.4f} GHz")

    currents = charged("pump currents", pump_table, settings, window)
    for row in currents:
        say(f"pump at {row['vtune']:.3f} V: UP {row['up'] * 1e6:.2f} uA, DN {row['down'] * 1e6:.2f} uA, "
            f"offset {row['offset'] * 1e6:.3f} uA")

    frequency, responses, vmid, filter_noise = charged("filter AC and noise", filter_responses, settings, window)
    pump_noises = charged("pump noise", pump_noise, settings, window, frequency)
    fits, misses = [], []
    for bias, response in zip(window, responses):
        values, misfit_db, misfit_deg = fit_filter(frequency, response)
        if misfit_db > FIT_LIMIT_DB or misfit_deg > FIT_LIMIT_DEG:
            misses.append(f"the five-element filter misses the AC run at {bias:.3f} V by {misfit_db:.2f} dB "
                          f"and {misfit_deg:.2f} deg")
        fits.append(values)
        say(f"filter at {bias:.3f} V: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items())
            + f", misfit {misfit_db:.3f} dB, {misfit_deg:.2f} deg")

    reset = charged("detector reset", reset_width, settings, vdd / 2)
    say(f"reset pulse {reset * 1e12:.1f} ps")

    # The time-domain plant takes one filter and one pump, both at mid-rail.
    at_mid = pump_at(currents, vdd / 2)

    # A straight stand-in slope through each mid-rail point serves until a whole curve is measured.
    def plant_of(middles, full):
        points = provisional_middles(middles)
        if full:
            curves = assemble_curves(window, points, full, vdd / 2)
        else:
            ends = np.array([window[0], window[-1]])
            curves = {code: (ends, value + STAND_IN_SLOPE * (ends - vdd / 2)) for code, value in points.items()}
        return td.Plant(reference_hz=REFERENCE_HZ, pump_up=at_mid["up"], pump_down=at_mid["down"],
                        pump_offset=at_mid["offset"], reset_s=reset, filter=fits[middle], vmid=vmid,
                        vtune_low=window[0], vtune_high=window[-1], curves=curves)

    # Measure the codes the searches read until none is left, then the chosen codes' mid-rail
    # points with a whole curve's start until the choice holds, then the rest of those curves, and
    # again while a new curve moves the choice. A code that the choice passes through on the way
    # costs one point rather than a whole curve.
    middles, centres, full, states = {16: start["freq_hz"][0]}, {}, {}, {}
    for _ in range(CHOICE_ROUNDS):
        for _ in range(64):
            plant = plant_of(middles, full)
            wanted = sorted(set(reads(plant)) - set(middles))
            if wanted:
                say("mid-rail runs for codes " + ", ".join(str(code) for code in wanted))
                charged("oscillator at mid-rail", middle_runs, settings, work / "vco", wanted, seed, middles)
                continue
            wanted = sorted(set(choose(plant)) - set(centres))
            if not wanted:
                break
            charged("whole tuning curves", centre_runs, settings, work / "vco", wanted, seed, centres)
            middles.update(centres)
        codes = sorted(set(choose(plant)) - set(full))
        if not codes:
            break
        say("whole tuning window for codes " + ", ".join(str(code) for code in codes))
        full.update(charged("whole tuning curves", whole_curves, settings, work / "vco", codes, seed, states, centres))
    else:
        plant = plant_of(middles, full)
        if set(choose(plant)) - set(full) or set(reads(plant)) - set(middles):
            raise BlockError(f"the search still reads codes without a run after {CHOICE_ROUNDS} rounds")
    say("mid-rail frequencies " + ", ".join(f"{code}: {middles[code] / 1e9:.4f}" for code in sorted(middles))
        + " GHz; the other codes are never read")
    return {"plant": plant, "fit_misses": misses, "full_codes": set(full), "middle_codes": set(middles),
            "window": window, "currents": currents, "frequency": frequency, "responses": responses, "fits": fits,
            "reset_s": reset, "vmid": vmid, "filter_noise": filter_noise, "pump_noise": pump_noises, "seed": seed,
            "states": states}


def response_at(blocks, vtune):
    """Filter transimpedance at vtune, interpolated between the AC runs' biases."""
    return interpolate(blocks["window"], blocks["responses"], vtune)


def filter_noise_at(blocks, vtune):
    """Open-loop voltage noise on vtune (V^2/Hz) at vtune, between the noise runs' biases."""
    return interpolate(blocks["window"], blocks["filter_noise"], vtune)


def kvco_at(plant, code, vtune):
    vtunes, frequencies = plant.curves[code]
    return spur.tuning_slope(vtunes, frequencies, vtune)

# Block runs for the loop model

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# Import the package model before pump, which puts benches/ (and the bench model.py) first on the path.
from model import loop as linear
from model import timedomain as td

import oscillator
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

# Codes away from the band get a shorter run, because the search needs them to a fraction of a
# step and 1.5 ns still holds six periods.
FAR_FIRST_NS = 6.0

# A whole curve moves its code's mid-rail point by a few MHz, which can move the search, so the
# choice is repeated on the new plant.
CHOICE_ROUNDS = 3
FAR_MEASURE_NS = 1.5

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

# reset pulse run
RESET_LAG_PS = 200
RESET_PERIODS = 8

STARTED = time.time()


class BlockError(RuntimeError):
    pass


def say(text):
    print(f"blocks: {time.time() - STARTED:.0f} s, {text}", flush=True)


def tuning_window(vdd):
    return [WINDOW_MARGIN_V, 0.45, vdd / 2, vdd - 0.45, vdd - WINDOW_MARGIN_V]


# tuning curves
def borrowed_curve(window, shape, middle_hz, vmid):
    """A curve through middle_hz at vmid with the relative shape of a measured neighbour."""
    shape = np.asarray(shape, dtype=float)
    return np.asarray(window, dtype=float), middle_hz * shape / np.interp(vmid, window, shape)


def middle_frequencies(settings, work):
    """Every code at mid-rail in short runs, with the regulator state that seeds later runs."""
    header, netlist, vmid = settings["header"], settings["netlist"], settings["vdd"] / 2

    # start-up at code 16, then each code from its state
    start = oscillator.settle_vco(work, header, netlist, code=16, vtune=vmid, span_ns=60.0)
    seed = {"state": start["state"], "centre": start["ct_v"]}
    say(f"code 16 at mid-rail: {start['freq_hz'][0] / 1e9:.4f} GHz")

    middles = {16: start["freq_hz"][0]}
    for code in range(32):
        if code in middles:
            continue
        run = oscillator.run_vco(work, header, netlist, code, [vmid], first_ns=FAR_FIRST_NS, settle_ns=0.0,
                                 measure_ns=FAR_MEASURE_NS, initial=dict(seed["state"]), kick_center=seed["centre"],
                                 tag=f"mid_c{code:02d}")
        middles[code] = run["freq_hz"][0]
    codes = sorted(middles)
    if any(middles[lower] <= middles[upper] for lower, upper in zip(codes, codes[1:])):
        raise BlockError("the mid-rail frequency does not fall as the code rises")
    say("mid-rail frequencies " + ", ".join(f"{code}: {middles[code] / 1e9:.3f}" for code in codes) + " GHz")
    return middles, seed


def whole_curves(settings, work, codes, seed):
    """Each code over the whole tuning window, as {code: frequencies}."""
    window = tuning_window(settings["vdd"])
    full = {}
    for code in sorted(codes):
        run = oscillator.run_vco(work, settings["header"], settings["netlist"], code, window, first_ns=12.0,
                                 initial=dict(seed["state"]), kick_center=seed["centre"], tag=f"curve_c{code:02d}")
        frequencies = np.asarray(run["freq_hz"])
        if np.any(np.diff(frequencies) <= 0):
            raise BlockError(f"code {code}: the frequency does not rise with vtune ({frequencies})")
        full[code] = frequencies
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


def pump_at(rows, vtune):
    """UP, DN and offset currents interpolated to vtune."""
    points = [row["vtune"] for row in rows]
    return {name: float(np.interp(vtune, points, [row[name] for row in rows])) for name in ("up", "down", "offset")}


# loop filter with its real load
def filter_deck(settings, biases, table):
    vdd = settings["vdd"]
    runs = []
    for index, bias in enumerate(biases):
        runs.append(f"alter vbias dc={bias:.5f}\nac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}\n"
                    f"let zr = real(v(vtune))\nlet zi = imag(v(vtune))\nlet fr = real(frequency)\n"
                    f"wrdata {table}{index}.txt fr zr zi\n"
                    f"op\nlet vmid_op = v(vmid)\nlet vtune_op = v(vtune)\necho filterop {index} $&vmid_op $&vtune_op")
    return f"""* loop filter with the varactor network on vtune
.include {settings['header']}
.include {settings['netlist']}
.include {simulate.ROOT / 'cells' / 'vco.spice'}

vdd vdd 0 {vdd}
vddo vdd_osc 0 {{vdd_osc}}
ven en 0 {vdd}
xbias vdd 0 en iref_cp iref_div iref_buf vref bias
xldc iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u
xldd iref_div iref_div 0 0 sg13_lv_nmos w=5u l=1u
xldb iref_buf iref_buf 0 0 sg13_lv_nmos w=5u l=1u

* hold released
vhold hold_src 0 0
rhold hold_src hold {SOURCE_OHM}
xlpf in vtune hold vmid vdd 0 lpf

* varactor with its bias, the tank at its common mode vref
xtune tankp tankn vtune vref vdd_osc en 0 tuning
xrtp vref tankp 0 rppd w=0.5u l=4u
xrtn vref tankn 0 rppd w=0.5u l=4u

* The pump node's DC level comes through a 1 MH choke, which is open from 10 kHz up (63 Gohm
* against the filter's few Mohm), so the AC current reaches the filter alone.
vbias bias 0 dc {vdd / 2}
lfeed bias in 1e6
iac 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(runs)}
.endc
.end
"""


def filter_responses(settings, biases):
    """Measured transimpedance from the pump node to vtune at each bias: (frequencies, [Z], vmid)."""
    work = settings["dir"]
    output, _ = simulate.run(filter_deck(settings, biases, "filter_ac"), work, "filter_ac")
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
    responses, frequency = [], None
    for index, bias in enumerate(biases):
        rows = read_ac(work / f"filter_ac{index}.txt")
        if frequency is None:
            frequency = rows[:, 0]
        elif len(rows) != len(frequency) or np.any(rows[:, 0] != frequency):
            raise BlockError("the filter's AC runs differ in frequency")
        if abs(mids[index][1] - bias) > 5e-3:
            raise BlockError(f"vtune sits at {mids[index][1]:.4f} V, not at the bias {bias:.4f} V")
        responses.append(rows[:, 1] + 1j * rows[:, 2])
    vmid = float(np.mean([value[0] for value in mids.values()]))
    return frequency, responses, vmid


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


# detector reset
def reset_deck(settings, vout, table):
    vdd = settings["vdd"]
    env = {"vdd": vdd}
    lag = RESET_LAG_PS * 1e-12
    stop = (RESET_PERIODS + 0.5) * PERIOD
    return f"""* detector reset pulse, the feedback lagging then leading
.include {settings['header']}
.include {settings['netlist']}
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
    simulate.run(deck, settings["dir"], "reset")
    table = spur.read_table(settings["dir"] / "reset.txt")
    if table["time"][-1] < stop - 1e-12:
        raise BlockError("the reset run stopped early")
    start = 3 * PERIOD
    late_dn = pulse_widths(table["time"], table["v(dn)"], settings["vdd"] / 2, start)
    late_up = pulse_widths(table["time"], table["v(up2)"], settings["vdd"] / 2, start)
    if len(late_dn) < RESET_PERIODS - 4 or len(late_up) < RESET_PERIODS - 4:
        raise BlockError(f"the reset run gives {len(late_dn)} DN and {len(late_up)} UP pulses")
    return float(np.mean(np.concatenate([late_dn, late_up])))


# the measured plant
def measure(settings, choose):
    """Block runs at the corner, returned as a dict with the plant and the raw responses.

    fit_misses lists each AC run that the five-element fit misses by more than FIT_LIMIT_DB or
    FIT_LIMIT_DEG. The plant's filter is then not to be trusted, though the AC runs are.

    choose(plant) names the codes to measure over the whole window, given a plant whose curves
    are true at mid-rail only.
    """
    work = Path(settings["dir"])
    vdd = settings["vdd"]
    window = tuning_window(vdd)
    middle = window.index(vdd / 2)

    say("pump currents over the window")
    currents = pump_table(settings, window)
    for row in currents:
        say(f"pump at {row['vtune']:.3f} V: UP {row['up'] * 1e6:.2f} uA, DN {row['down'] * 1e6:.2f} uA, "
            f"offset {row['offset'] * 1e6:.3f} uA")

    say("filter AC with the varactor network on vtune")
    frequency, responses, vmid = filter_responses(settings, window)
    fits, misses = [], []
    for bias, response in zip(window, responses):
        values, misfit_db, misfit_deg = fit_filter(frequency, response)
        if misfit_db > FIT_LIMIT_DB or misfit_deg > FIT_LIMIT_DEG:
            misses.append(f"the five-element filter misses the AC run at {bias:.3f} V by {misfit_db:.2f} dB "
                          f"and {misfit_deg:.2f} deg")
        fits.append(values)
        say(f"filter at {bias:.3f} V: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items())
            + f", misfit {misfit_db:.3f} dB, {misfit_deg:.2f} deg")

    say("detector reset pulse")
    reset = reset_width(settings, vdd / 2)
    say(f"reset pulse {reset * 1e12:.1f} ps")

    say("oscillator at mid-rail, every code")
    middles, seed = middle_frequencies(settings, work / "vco")

    # The time-domain plant takes one filter and one pump, both at mid-rail.
    at_mid = pump_at(currents, vdd / 2)

    def plant_of(curves):
        return td.Plant(reference_hz=REFERENCE_HZ, pump_up=at_mid["up"], pump_down=at_mid["down"],
                        pump_offset=at_mid["offset"], reset_s=reset, filter=fits[middle], vmid=vmid,
                        vtune_low=window[0], vtune_high=window[-1], curves=curves)

    # a straight stand-in slope through each mid-rail point picks the codes
    provisional = {code: (np.array([window[0], window[-1]]),
                          value + 150e6 * (np.array([window[0], window[-1]]) - vdd / 2))
                   for code, value in middles.items()}
    plant, full = plant_of(provisional), {}
    for _ in range(CHOICE_ROUNDS):
        codes = sorted(set(choose(plant)) - set(full))
        if not codes:
            break
        say("whole tuning window for codes " + ", ".join(str(code) for code in codes))
        full.update(whole_curves(settings, work / "vco", codes, seed))
        for code, frequencies in full.items():
            middles[code] = float(frequencies[middle])
        plant = plant_of(assemble_curves(window, middles, full, vdd / 2))
    else:
        if set(choose(plant)) - set(full):
            raise BlockError(f"the search still ends on codes without a whole curve after {CHOICE_ROUNDS} rounds")
    return {"plant": plant, "fit_misses": misses, "full_codes": set(full), "window": window, "currents": currents, "frequency": frequency,
            "responses": responses, "fits": fits, "reset_s": reset, "vmid": vmid}


def response_at(blocks, vtune):
    """Filter transimpedance at vtune, interpolated between the AC runs' biases."""
    window = blocks["window"]
    if not window[0] <= vtune <= window[-1]:
        raise BlockError(f"{vtune:.3f} V lies outside the filter's AC runs")
    upper = int(np.clip(np.searchsorted(window, vtune), 1, len(window) - 1))
    share = (vtune - window[upper - 1]) / (window[upper] - window[upper - 1])
    return (1 - share) * blocks["responses"][upper - 1] + share * blocks["responses"][upper]


def kvco_at(plant, code, vtune):
    vtunes, frequencies = plant.curves[code]
    return spur.tuning_slope(vtunes, frequencies, vtune)

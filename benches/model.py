# Loop model on the measured blocks

import math
import os
import sys
import time
from collections import Counter
from pathlib import Path

# one thread for every numerical library
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np

# Put the root first, so the package model wins over this file's own name.
sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from model import loop as linear
from model import mash
from model import noise
from model import sequencer
from model import timedomain as td

import blocks
import oscillator
import simulate
import spur

BANDWIDTH_RATIOS = (26.67, 28.00)
CURVE_RATIOS = (26.67, 27.335, 28.00)
SEARCH_PHASES = 16
SWEEP_STEP = 0.005

# Each start-up runs 1,000 reference cycles after release. A search that ends on a code above 0
# releases after 1,380 cycles, so the record ends 2 cycles past 15 us and a lock window. At tt the
# 267 start-ups gave the same lock times with 800 to 1,500 cycles.
LOCK_RECORD_CYCLES = 1000
SPUR_STEP = 0.02
FRACTION_DEPTH = 7
SEED = 1
BANDWIDTH_LIMITS_MHZ = (1.0, 2.0)
REFERENCE_HZ = blocks.REFERENCE_HZ

# oscillator level while the other sources pick the case for the pn estimate
SILENT_DBC = -250.0

# A failure of the event model costs its lock case, never the bench.
MODEL_FAILURES = (RuntimeError, ValueError, ArithmeticError)


def say(text):
    print(f"model: {time.time() - blocks.STARTED:.0f} s, {text}", flush=True)


def settings_of(ratio):
    units = round(ratio * mash.MODULUS)
    nint, frac = divmod(units, mash.MODULUS)
    if nint > mash.NINT_RANGE[1]:
        nint, frac = mash.NINT_RANGE[1], 0
    return int(nint), int(frac)


def search_codes(plant, ratios):
    """Codes the search ends on at each ratio."""
    codes = set()
    for ratio in ratios:
        codes.update(sequencer.chosen_codes(plant, *settings_of(ratio), phases=SEARCH_PHASES, seed=SEED))
    return codes


def curve_codes(plant):
    """Codes that get a whole curve: every code the search ends on where the loop is judged, and
    at the band's middle only the code it ends on most often, lowest first on a tie."""
    codes = search_codes(plant, BANDWIDTH_RATIOS)
    for ratio in CURVE_RATIOS:
        if ratio in BANDWIDTH_RATIOS:
            continue
        ends = Counter(sequencer.held_search(plant, *setting)[1]
                       for setting in sequencer.phase_settings(*settings_of(ratio), phases=SEARCH_PHASES, seed=SEED))
        codes.add(min(ends, key=lambda code: (-ends[code], code)))
    return codes


def read_codes(plant):
    """Codes whose mid-rail frequency the model reads: every trial of the lock sweep's searches and
    of the curve choice's, and both neighbours of each code chosen where the loop is judged, whose
    steps bound the residual."""
    settings = sequencer.sweep_settings(lock_case_count(), seed=SEED)
    for ratio in CURVE_RATIOS:
        settings += sequencer.phase_settings(*settings_of(ratio), phases=SEARCH_PHASES, seed=SEED)
    codes = set()
    for setting in settings:
        codes |= sequencer.read_codes(plant, *setting)
    for code in search_codes(plant, BANDWIDTH_RATIOS):
        codes |= {other for other in (code - 1, code + 1) if 0 <= other <= 31}
    return codes


def residual_bound(plant, code, nint):
    """The search's stated residual at code: half the larger neighbouring bank step and one count."""
    middle = plant.frequency(code, plant.vmid)
    steps = [abs(plant.frequency(other, plant.vmid) - middle) for other in (code - 1, code + 1) if other in plant.curves]
    return sequencer.residual_bound_hz(nint, plant.reference_hz, max(steps))


def locked_cases(measured, ratios):
    """Every (N, code) the search can reach at the given ratios, locked at the target and at both ends
    of the stated residual from the code's mid-rail frequency."""
    plant = measured["plant"]
    cases = []
    for ratio in ratios:
        nint, frac = settings_of(ratio)
        value = td.ratio_value(nint, frac)
        target = value * plant.reference_hz
        for code in sequencer.chosen_codes(plant, nint, frac, phases=SEARCH_PHASES, seed=SEED):
            if code not in measured["full_codes"]:
                raise blocks.BlockError(f"the search ends on code {code} at N = {value:.4f}, which has no measured curve")
            middle = plant.frequency(code, plant.vmid)
            bound = residual_bound(plant, code, nint)
            for kind, frequency in (("target", target), ("low", middle - bound), ("high", middle + bound)):
                vtune = plant.vtune_for(code, frequency)
                if not plant.vtune_low < vtune < plant.vtune_high:
                    raise blocks.BlockError(f"code {code} reaches {frequency / 1e9:.4f} GHz only at {vtune:.3f} V, "
                                            "at or past the window's end")
                pump = blocks.pump_at(measured["currents"], vtune)
                cases.append({"ratio": value, "nint": nint, "frac": frac, "code": code, "vtune": vtune, "kind": kind,
                              "residual": target - middle, "bound": bound,
                              "kvco": blocks.kvco_at(plant, code, vtune), "icp": 0.5 * (pump["up"] + pump["down"]),
                              "impedance": blocks.response_at(measured, vtune)})
    return cases


def loop_figures(measured, cases):
    """Bandwidth and phase margin of each case from the measured filter."""
    for case in cases:
        case["fc"], case["margin"] = linear.sampled_crossover(measured["frequency"], case["impedance"], case["icp"],
                                                              case["kvco"], case["ratio"])
        say(f"N = {case['ratio']:.4f}, code {case['code']}, {case['kind']}: vtune {case['vtune']:.3f} V, "
            f"Kvco {case['kvco'] / 1e6:.1f} MHz/V, Icp {case['icp'] * 1e6:.1f} uA, "
            f"fc {case['fc'] / 1e6:.3f} MHz, margin {case['margin']:.2f} deg")
    return cases


def lock_case(plant, nint, frac, phase):
    """One start-up from reset release, with the event model's failure kept as text."""
    case = {"ratio": td.ratio_value(nint, frac), "phase": phase, "code": None, "cal_fail": False,
            "lock_s": math.inf, "misses": 0, "worst_miss": 0.0, "failure": ""}
    try:
        result = sequencer.startup(plant, nint, frac, phase, settle_cycles=LOCK_RECORD_CYCLES)
    except MODEL_FAILURES as failure:
        case["failure"] = str(failure) or type(failure).__name__
        return case
    case.update(code=result.code, cal_fail=result.cal_fail, lock_s=result.lock_time_s)
    if result.trace is not None:
        case.update(misses=result.trace.edge_misses, worst_miss=result.trace.worst_edge_miss_cycles)
    return case


def counted_lock_s(case):
    """Lock time that the row sees: never for a failed search, a failed model or a divided edge off its count."""
    if case["cal_fail"] or case["failure"] or case["misses"]:
        return math.inf
    return case["lock_s"]


def lock_summary(cases):
    """Worst counted lock time over the sweep, with its N and the counts of failed and missed cases."""
    if not cases:
        raise ValueError("the lock sweep has no cases")
    for case in cases:
        misses, worst_miss, lock_s = case["misses"], case["worst_miss"], case["lock_s"]
        if isinstance(misses, bool) or not isinstance(misses, (int, np.integer)) or misses < 0:
            raise ValueError(f"N = {case['ratio']:.5f}: edge misses {misses!r} is not a count")
        if not math.isfinite(worst_miss) or worst_miss < 0 or (misses == 0) != (worst_miss == 0):
            raise ValueError(f"N = {case['ratio']:.5f}: worst edge miss {worst_miss!r} does not match {misses} misses")
        if math.isnan(lock_s) or lock_s < 0:
            raise ValueError(f"N = {case['ratio']:.5f}: lock time {lock_s!r} is not a time")

    worst = max(cases, key=counted_lock_s)
    return {"lock_s": counted_lock_s(worst), "ratio": worst["ratio"], "cases": len(cases),
            "cal_fail_cases": sum(bool(case["cal_fail"]) for case in cases),
            "model_fail_cases": sum(bool(case["failure"]) for case in cases),
            "edge_miss_cases": sum(case["misses"] > 0 for case in cases),
            "edge_misses": int(sum(case["misses"] for case in cases)),
            "worst_edge_miss_cycles": max(case["worst_miss"] for case in cases)}


def describe_lock_case(case):
    text = f"N = {case['ratio']:.5f}, counter phase {case['phase']:.3f}: "
    if case["failure"]:
        return text + f"the event model failed ({case['failure']}), counted as never locking"
    text += f"code {case['code']}, lock {case['lock_s'] * 1e6:.2f} us"
    if case["misses"]:
        text += (f", {case['misses']} divided edges missed their count by up to {case['worst_miss']:.2e} cycles, "
                 "counted as never locking")
    return text


def lock_lines(lock):
    """Printed figures of the lock sweep.

    A sweep with a case that never locks leaves lock_us out, so its row fails as not measured
    while the bench's other rows keep their figures.
    """
    lines = [f"lock_us = {lock['lock_s'] * 1e6:.3f}"] if math.isfinite(lock["lock_s"]) else []
    lines += [f"lock_worst_ratio = {lock['ratio']:.5f}", f"lock_cases = {lock['cases']}",
              f"lock_cal_fail_cases = {lock['cal_fail_cases']}", f"lock_model_fail_cases = {lock['model_fail_cases']}",
              f"lock_edge_miss_cases = {lock['edge_miss_cases']}", f"lock_edge_misses = {lock['edge_misses']}",
              f"lock_worst_edge_miss_cycles = {lock['worst_edge_miss_cycles']:.3e}"]
    return lines


def lock_case_count():
    """As many lock cases as steps of SWEEP_STEP from 26.67 to 28.00."""
    return round((BANDWIDTH_RATIOS[1] - BANDWIDTH_RATIOS[0]) / SWEEP_STEP) + 1


def lock_sweep(plant):
    """Lock figures over the sequencer's N sweep in lock_case_count() cases, each with a seeded
    counter phase."""
    cases = []
    for nint, frac, phase in sequencer.sweep_settings(lock_case_count(), seed=SEED):
        cases.append(lock_case(plant, nint, frac, phase))
        say(describe_lock_case(cases[-1]))
    return lock_summary(cases)


def fraction_settings():
    """The N sweep of the spur and the MASH jitter: steps of SPUR_STEP, both ends and every NINT + k / 128."""
    return noise.fraction_sweep(BANDWIDTH_RATIOS[0], BANDWIDTH_RATIOS[1], SPUR_STEP, depth=FRACTION_DEPTH)


def mash_table(settings):
    """The MASH's lines at each setting, {setting: (frequencies, powers)}, for the spur and the jitter alike."""
    return {setting: noise.mash_lines(*setting, REFERENCE_HZ) for setting in settings}


def fractional_spur(measured, cases, table):
    """Largest MASH line at the output over the N sweep, through the widest case's loop, with its offset and N."""
    widest = max(cases, key=lambda case: case["fc"])
    open_loop = linear.sampled_open_loop(measured["frequency"], widest["impedance"], widest["icp"], widest["kvco"],
                                         widest["ratio"])
    low_pass, _ = noise.closed_loop(open_loop)
    offsets = {}

    def level(setting):
        spur_level, offsets[setting] = noise.largest_spur_dbc(*setting, measured["frequency"], low_pass, REFERENCE_HZ,
                                                              lines=table[setting])
        return spur_level

    spur_level, setting = noise.worst_of(sorted(table), level)
    return spur_level, offsets[setting], td.ratio_value(*setting)


def mash_worst(frequency, cases, lines):
    """Each case's largest MASH jitter (s) over the N sweep through its own closed loop, with the ratio
    that gives it, as case["mash"]. lines is mash_table's result."""
    loops = []
    for case in cases:
        open_loop = linear.sampled_open_loop(frequency, case["impedance"], case["icp"], case["kvco"], case["ratio"])
        loops.append(noise.closed_loop(open_loop)[0])

    # every case's MASH jitter at each setting, from one sequence a setting
    settings = sorted(lines)
    table = {}
    for setting in settings:
        carrier = td.ratio_value(*setting) * REFERENCE_HZ
        table[setting] = [noise.mash_jitter_s(*lines[setting], frequency, low_pass, carrier) for low_pass in loops]

    # worst setting for each case
    for index, case in enumerate(cases):
        jitter, setting = noise.worst_of(settings, lambda setting: table[setting][index])
        case["mash"] = (jitter, td.ratio_value(*setting))


def case_jitter(measured, case, oscillator_level):
    """Each source's jitter (s) at one locked case, the MASH term at its worst fraction through this loop."""
    frequency = measured["frequency"]
    open_loop = linear.sampled_open_loop(frequency, case["impedance"], case["icp"], case["kvco"], case["ratio"])
    _, jitter = noise.jitter_budget(frequency, open_loop, case["ratio"], REFERENCE_HZ, case["icp"], case["kvco"],
                                    blocks.pump_noise_at(measured, case["vtune"]),
                                    blocks.filter_noise_at(measured, case["vtune"]), oscillator_level,
                                    case["nint"], case["frac"], mash_jitter=case["mash"][0])
    return jitter


def silent(frequency):
    return np.full_like(np.asarray(frequency, dtype=float), SILENT_DBC)


def noisiest_case(measured, cases, lines):
    """The case that the sources other than the oscillator make worst, after each case's MASH term."""
    mash_worst(measured["frequency"], cases, lines)
    for case in cases:
        case["jitter"] = case_jitter(measured, case, silent)
    return max(cases, key=lambda case: case["jitter"]["total"])


def jitter_figures(measured, cases, oscillator_run):
    """Worst jitter over the cases, with the oscillator's estimate (result and level, from
    blocks.oscillator_noise) at the noisiest case."""
    result, oscillator_level = oscillator_run
    say(f"oscillator L(1 MHz) {result['pn_dbc']:.1f} dBc/Hz at {result['freq_hz'] / 1e9:.4f} GHz, 1/f^3 corner "
        f"{result['corner_hz'] / 1e3:.0f} kHz, vref's sensitivity {result['sensitivity_vref'] / 1e6:.0f} MHz/V "
        f"from {result['segment_ns']:.0f} ns segments, estimate from charge kicks and .noise")
    for case in cases:
        case["jitter"] = case_jitter(measured, case, oscillator_level)
        shares = ", ".join(f"{name} {value * 1e15:.0f}" for name, value in case["jitter"].items() if name != "total")
        say(f"N = {case['ratio']:.4f}, code {case['code']}, {case['kind']}: jitter {case['jitter']['total'] * 1e12:.3f} ps "
            f"({shares} fs, MASH at N = {case['mash'][1]:.4f})")
    return max(cases, key=lambda case: case["jitter"]["total"]), result


def sweeps(measured, cases, plant, lines):
    """Fractional spur and lock time, printed, or left unprinted where the filter's fit misses."""
    # Bandwidth, margin and jitter rest on the AC and noise runs alone, so they stand when the fit
    # misses. The spur and the lock time need the fitted plant, so they are left unprinted and
    # their rows fail as not measured.
    if measured["fit_misses"]:
        for miss in measured["fit_misses"]:
            print(f"model: {miss}, so the spur and the lock time are not given", file=sys.stderr)
    else:
        say(f"fractional spurs over {len(lines)} settings of N")
        spur_level, spur_offset, spur_ratio = blocks.charged("fractional spur", fractional_spur, measured, cases, lines)
        print(f"frac_spur_dbc = {spur_level:.2f}")
        print(f"frac_spur_offset_mhz = {spur_offset / 1e6:.4f}")
        print(f"frac_spur_ratio = {spur_ratio:.5f}")

        say("lock time over the N sweep")
        lock = blocks.charged("lock sweep", lock_sweep, plant)
        for line in lock_lines(lock):
            print(line)
        if not math.isfinite(lock["lock_s"]):
            print(f"model: no lock time, N = {lock['ratio']:.5f} never locked", file=sys.stderr)


def main():
    settings = simulate.corner()
    say(f"corner {settings['name']}, vdd {settings['vdd']} V")

    # whole curves where the loop is judged, and one at the band's middle for the lock sweep
    measured = blocks.measure(settings, curve_codes, read_codes)
    plant = measured["plant"]

    say("bandwidth and margin at the locked voltages")
    cases = loop_figures(measured, locked_cases(measured, BANDWIDTH_RATIOS))
    fc_values = [case["fc"] / 1e6 for case in cases]
    print(f"bandwidth_mhz = {linear.nearest_to_limits(fc_values, *BANDWIDTH_LIMITS_MHZ):.4f}")
    print(f"bandwidth_min_mhz = {min(fc_values):.4f}")
    print(f"bandwidth_max_mhz = {max(fc_values):.4f}")
    print(f"phase_margin_deg = {min(case['margin'] for case in cases):.3f}")
    print(f"kvco_min_mhz_per_v = {min(case['kvco'] for case in cases) / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {max(case['kvco'] for case in cases) / 1e6:.2f}")
    gains = [case["kvco"] * case["icp"] for case in cases]
    print(f"kvco_icp_min_hz_a_per_v = {min(gains):.1f}")
    print(f"kvco_icp_max_hz_a_per_v = {max(gains):.1f}")
    print(f"kvco_icp_spread = {max(gains) / min(gains):.3f}")
    print(f"search_residual_mhz = {max(abs(case['residual']) for case in cases) / 1e6:.2f}")
    print(f"search_residual_share = {max(abs(case['residual']) / case['bound'] for case in cases):.3f}")
    print(f"icp_up_ua = {plant.pump_up * 1e6:.2f}")
    print(f"icp_down_ua = {plant.pump_down * 1e6:.2f}")
    print(f"pump_offset_ua = {plant.pump_offset * 1e6:.3f}")
    print(f"reset_ps = {plant.reset_s * 1e12:.1f}")
    for key, value in plant.filter.items():
        scale, unit = (1e-3, "kohm") if key.startswith("r") else (1e12, "pf")
        print(f"filter_{key}_{unit} = {value * scale:.4f}")

    lines = blocks.charged("MASH lines", mash_table, fraction_settings())
    chosen = blocks.charged("jitter without the oscillator", noisiest_case, measured, cases, lines)
    sweeps(measured, cases, plant, lines)

    say(f"oscillator noise at code {chosen['code']}, vtune {chosen['vtune']:.3f} V (N = {chosen['ratio']:.4f})")
    oscillator_run = blocks.charged("oscillator noise", blocks.oscillator_noise, settings, chosen["code"],
                                    chosen["vtune"], measured["states"][chosen["code"]], chosen["kvco"])

    say("jitter from 10 kHz to 40 MHz, an estimate from .noise runs and the pn bench's method")
    noisiest, oscillator_result = jitter_figures(measured, cases, oscillator_run)
    print(f"jitter_ps = {noisiest['jitter']['total'] * 1e12:.4f}")
    for name, value in noisiest["jitter"].items():
        if name != "total":
            print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ratio = {noisiest['ratio']:.5f}")
    print(f"jitter_mash_ratio = {noisiest['mash'][1]:.5f}")
    print(f"jitter_pn_1mhz_dbc = {oscillator_result['pn_dbc']:.2f}")

    # own CPU, with every ngspice run, and wall time
    cpu = blocks.cpu_seconds()
    say("CPU by part: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in blocks.CPU_PARTS.items())
        + f", the rest {cpu - sum(blocks.CPU_PARTS.values()):.0f} s")
    print(f"model_wall_s = {time.time() - blocks.STARTED:.0f}")
    print(f"model_cpu_s = {cpu:.0f}")
    print(f"cpu_s = {cpu:.0f}")

    return True


if __name__ == "__main__":
    try:
        sys.exit(0 if main() else 1)
    except (simulate.SimulationFailed, oscillator.MeasureError, spur.MeasureError, blocks.BlockError,
            td.PlantError, ValueError, RuntimeError, ArithmeticError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)

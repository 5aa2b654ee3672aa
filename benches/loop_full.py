"""Full transistor loop at one corner, from a held start at mid-rail."""

import argparse
import dataclasses
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import lockcheck
import loop
import pump
import simulate
from model import compare, mash, timedomain

SPAN_US = 3.0
PROBES = ["v(xpll.up)", "v(xpll.dn)"]


def plot(table, ref_edges, fb_edges, released, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    times, errors = lockcheck.paired_errors(released, fb_edges, loop.PERIOD)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(table["time"] * 1e6, table["v(vtune)"], linewidth=0.6)
    top.set_ylabel("vtune (V)")
    bottom.plot(times * 1e6, errors * 1e12, ".", markersize=1.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title("Transistor loop lock at N = 27.75, typical corner (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="full transistor loop at one corner")
    parser.add_argument("--span-us", type=float, default=SPAN_US, help="run length after release")
    parser.add_argument("--table", type=Path, help="judge this earlier run's full.txt in place of a new run")
    args = parser.parse_args(argv)
    settings = simulate.corner()
    work, vdd = settings["dir"], settings["vdd"]

    # block runs: pick the code and the oscillator's start state
    loop.say("fitting the oscillator")
    code, window, frequencies, lock_voltage, state, centre = loop.fit_oscillator(settings, work / "fit")
    print(f"fit_code = {code}")
    print(f"fit_lock_vtune_v = {lock_voltage:.4f}")

    # block runs: pump currents at the locked voltage, for the model
    loop.say("measuring the pump currents")
    (work / "pump").mkdir(exist_ok=True)
    environment = {"vdd": vdd, "header": settings["header"], "netlist": settings["netlist"], "dir": work / "pump"}
    try:
        currents = pump.pump_currents(environment, lock_voltage)
    except pump.spur.MeasureError as failure:
        raise loop.LoopFailed(str(failure)) from None
    print(f"pump_up_ua = {currents['up'] * 1e6:.2f}")
    print(f"pump_down_ua = {currents['dn'] * 1e6:.2f}")
    print(f"pump_leak_ua = {currents['leak'] * 1e6:.3f}")

    # held start: detector reset and filter at mid-rail until a reference edge after 100 ns
    start = {"state": state, "centre": centre}
    release = loop.release_ns(loop.REFERENCE_DELAY_NS, loop.HOLD_NS)
    stop = release + args.span_us * 1e3
    print(f"full_span_us = {args.span_us:.3f}")
    if args.table is None:
        loop.say(f"full transistor run of {args.span_us:.2f} us after release")
        deck = loop.transistor_deck(settings, code, start, loop.REFERENCE_DELAY_NS, release, stop, "full",
                                    hold_filter=True, probes=PROBES)
        output, cpu = simulate.run(deck, work, "full")
        points = simulate.values(output, ["points"])["points"]
    else:
        # An earlier run's waveform is judged again with this file's measurements.
        loop.say(f"judging the earlier run {args.table.name}")
        shutil.copyfile(args.table, work / "full.txt")
        cpu, points = None, None
    table = loop.transistor_table(work / "full.txt", PROBES)
    ref_edges = lockcheck.crossings(table["time"], table["v(ref)"], vdd / 2)
    fb_edges = lockcheck.crossings(table["time"], table["v(div_clk)"], vdd / 2)
    released = ref_edges[ref_edges > release * 1e-9]
    _, first = lockcheck.paired_errors(released, fb_edges, loop.PERIOD)
    devices = loop.device_count(settings)
    print(f"full_devices = {devices['transistors']}")
    if points is not None:
        print(f"full_points = {int(points)}")
        print(f"full_cpu_s = {cpu:.0f}")
    print(f"full_initial_phase_error_ps = {first[0] * 1e12:.1f}")
    plot(table, ref_edges, fb_edges, released, work / "lock_transient.png")
    last = table["time"] > table["time"][-1] - 8 * loop.PERIOD
    print(f"full_vtune_v = {table['v(vtune)'][last].mean():.4f}")
    divided = fb_edges[fb_edges > released[0]]
    print(f"full_mean_ratio_last_us = {mean_ratio(table, divided):.5f}")

    # event model from the same start
    loop.say("replaying the run on the event model")
    error_pct, peak, compared = model_error(settings, code, window, frequencies, currents, table, released, fb_edges)
    print(f"full_model_cycles = {compared}")
    print(f"full_peak_phase_error_ps = {peak * 1e12:.1f}")
    print(f"full_model_error_pct = {error_pct:.2f}")

    # lock: a window of the last 128 cycles within 10 ppm, with no slip
    try:
        ratios = mash.divider_ratios(loop.NINT, loop.NFRAC, len(released) + lockcheck.SEARCH_EDGES)
        error_ppm, errors = lockcheck.window_frequency_error_ppm(released, fb_edges, loop.PERIOD, loop.HOLD_WINDOW_CYCLES,
                                                                 ratios, loop.RATIO)
        settled_at = lockcheck.settling_time(released, fb_edges, loop.PERIOD, 64, loop.TOLERANCE_PPM, ratios, loop.RATIO)
    except ValueError as reason:
        print(f"loop_full: not locked: {reason}")
        print("full_locked = 0")
        return True
    print(f"full_frequency_error_ppm = {error_ppm:.3f}")
    print(f"full_phase_error_ps = {errors.mean() * 1e12:.1f}")
    print(f"full_settle_us = {(settled_at - released[0]) * 1e6:.3f}")
    print(f"full_locked = {int(abs(error_ppm) <= loop.TOLERANCE_PPM)}")
    return True


def model_error(settings, code, window, frequencies, currents, table, released, fb_edges):
    """Run the event model from the transistor run's release and compare the phase error edge by edge.

    The model starts with the run's vtune at release and its first phase error, and counts
    the ratio that the run's divider was given for each period. The difference is taken in %
    of the run's largest phase error, which the frequency error at release sets.
    """
    vdd = settings["vdd"]
    times, errors = lockcheck.paired_errors(released, fb_edges, loop.PERIOD)
    paired = fb_edges[fb_edges > released[0] - loop.PERIOD / 2]
    previous = fb_edges[fb_edges < paired[0]]
    if len(previous) == 0:
        raise loop.LoopFailed("no divided edge before the first one paired after release")
    ends = np.concatenate(([previous[-1]], paired[:len(errors) - 1]))
    sequence = loop.commanded_ratios(table, ends, vdd)
    count = len(sequence) - 1

    # tank cycles of each compared period against its commanded ratio
    tank = lockcheck.crossings(table["time"], table["v(xpll.tankp)"] - table["v(xpll.tankn)"], 0.0)
    slips = lockcheck.count_errors(tank, ends, sequence[:-1])
    print(f"full_count_errors = {slips}")

    # plant at the run's own reset pulse and its start
    reset_s = loop.both_on_s({"time": table["time"], "v(up)": table["v(xpll.up)"], "v(dn)": table["v(xpll.dn)"]},
                             times[0], times[count], vdd)
    start_vtune = loop.window_mean(table, "v(vtune)", released[0] - loop.PERIOD)
    print(f"full_reset_ps = {reset_s * 1e12:.1f}")
    print(f"full_release_vtune_v = {start_vtune:.4f}")
    plant = loop.corner_plant(settings, code, window, frequencies, currents, reset_s, start_vtune)
    error_pct, peak, _ = replay_error(plant, code, errors[:count], sequence[:count], start_vtune)
    return error_pct, peak, count


def replay_error(plant, code, errors, sequence, start_vtune):
    """The event model's phase error from a released start, against the run's, in % of the run's peak.

    errors[k] and sequence[k] belong to the k-th divided edge after release and the period
    it ends. Returns the difference, the peak and the model's record.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or len(sequence) != len(errors):
        raise loop.LoopFailed(f"{len(errors)} phase errors against {len(sequence)} ratios")
    count = len(errors)
    frequency = float(plant.frequency(code, start_vtune))
    phase = errors[0] - (sequence[0] / frequency - loop.PERIOD)
    model = timedomain.Loop(dataclasses.replace(plant, divider_latency=0), code, vtune=start_vtune, phase_s=phase)
    edges = np.arange(count + 2) * loop.PERIOD
    trace = timedomain.drive(model, edges, list(sequence), release_at=loop.PERIOD / 2)
    if len(trace.phase_error_s) < count or list(trace.counted_ratios[:count]) != list(sequence):
        raise loop.LoopFailed("the model did not replay the run's divided periods")
    peak = float(np.max(np.abs(errors)))
    return compare.model_error_pct(errors, trace.phase_error_s[:count], peak), peak, trace.phase_error_s[:count]


def mean_ratio(table, divided):
    """Oscillator cycles a divided period over the run's last microsecond."""
    late = divided[divided > divided[-1] - 1e-6]
    tank = lockcheck.crossings(table["time"], table["v(xpll.tankp)"] - table["v(xpll.tankn)"], 0.0)
    cycles = np.count_nonzero((tank >= late[0]) & (tank < late[-1]))
    return cycles / (len(late) - 1)


if __name__ == "__main__":
    try:
        sys.exit(0 if main() else 1)
    except (simulate.SimulationFailed, loop.LoopFailed, ValueError) as failure:
        print(f"loop_full: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {loop.bench_cpu():.1f}", flush=True)

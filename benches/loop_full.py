"""Full transistor loop at one corner, from a held start at mid-rail."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lockcheck
import loop
import simulate
from model import mash

SPAN_US = 3.0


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


def main():
    settings = simulate.corner()
    work, vdd = settings["dir"], settings["vdd"]

    # block runs: pick the code and the oscillator's start state
    code, window, frequencies, lock_voltage, state, centre = loop.fit_oscillator(settings, work / "fit")
    print(f"fit_code = {code}")
    print(f"fit_lock_vtune_v = {lock_voltage:.4f}")

    # held start: detector reset and filter at mid-rail until a reference edge after 100 ns
    start = {"state": state, "centre": centre}
    release = loop.release_ns(loop.REFERENCE_DELAY_NS, loop.HOLD_NS)
    stop = release + SPAN_US * 1e3
    deck = loop.transistor_deck(settings, code, start, loop.REFERENCE_DELAY_NS, release, stop, "full", hold_filter=True)
    output, cpu = simulate.run(deck, work, "full")
    points = simulate.values(output, ["points"])["points"]
    table = loop.transistor_table(work / "full.txt")
    ref_edges = lockcheck.crossings(table["time"], table["v(ref)"], vdd / 2)
    fb_edges = lockcheck.crossings(table["time"], table["v(div_clk)"], vdd / 2)
    released = ref_edges[ref_edges > release * 1e-9]
    _, first = lockcheck.paired_errors(released, fb_edges, loop.PERIOD)
    devices = loop.device_count(settings)
    print(f"full_devices = {devices['transistors']}")
    print(f"full_points = {int(points)}")
    print(f"full_cpu_s = {cpu:.0f}")
    print(f"full_initial_phase_error_ps = {first[0] * 1e12:.1f}")
    plot(table, ref_edges, fb_edges, released, work / "lock_transient.png")
    last = table["time"] > table["time"][-1] - 8 * loop.PERIOD
    print(f"full_vtune_v = {table['v(vtune)'][last].mean():.4f}")
    divided = fb_edges[fb_edges > released[0]]
    print(f"full_mean_ratio_last_us = {mean_ratio(table, divided):.5f}")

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

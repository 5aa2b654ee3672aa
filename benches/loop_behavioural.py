"""Behavioural loop at the typical corner: every block behavioural, the MASH as RTL."""

import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import behavioural
import cosim
import lockcheck
import simulate
from model import loop as loop_model
from model import mash

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
NINT, NFRAC = 27, 49152
RATIO = mash.mean_ratio(NINT, NFRAC)
VDD = 1.2
KVCO = 150e6
PUMP_CURRENT = 160e-6
HOLD_NS = 100.0
START_OFFSET_V = 0.08


def deck(span_ns, folder):
    """Deck text: lock from mid-rail with the tuning curve placed START_OFFSET_V above it."""
    lock_voltage = VDD / 2 + START_OFFSET_V
    window = np.array([0.0, VDD])
    frequencies = RATIO * REFERENCE_HZ + KVCO * (window - lock_voltage)
    f = loop_model.FILTER
    release = 1.015 + 15 * PERIOD * 1e9 + 0.2
    lines = [
        "Behavioural loop",
        "vdd vdd 0 1.2",
        f"vref_src ref_src 0 pulse(0 {VDD} 1n 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})",
        "rref_src ref_src ref 50",
        f"vhold hold 0 pwl(0 {VDD} {release}n {VDD} {release + 0.05}n 0)",
        f"vrun run_a 0 pwl(0 0 {release}n 0 {release + 0.05}n {VDD})",
        f"vrst rst_a 0 pwl(0 0 1n 0 1.05n {VDD})",
        f"vdivrst divrst 0 pwl(0 0 {release - 0.2}n 0 {release - 0.19}n {VDD})",
        # detector: two flip-flops reset together after 150 ps, or by hold
        "aref_in [ref hold] [ref_d hold_d] to_digital",
        f".model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12)",
        "aone one_d high_source",
        ".model high_source d_pullup(load=0)",
        "aup one_d ref_d null_d clear_d up_d upb_d ff",
        "adn one_d fb_d null_d clear_d dn_d dnb_d ff",
        "azero null_d low_source",
        ".model low_source d_pulldown(load=0)",
        ".model ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)",
        "aboth [up_d dn_d] both_d and_gate",
        ".model and_gate d_and(rise_delay=150e-12 fall_delay=10e-12)",
        "aclear [both_d hold_d] clear_d or_gate",
        ".model or_gate d_or(rise_delay=1e-12 fall_delay=1e-12)",
        "apump [up_d dn_d] [up_a dn_a] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)",
        f"bpump 0 pump i={PUMP_CURRENT}*(v(up_a)-v(dn_a))",
        # filter, held at mid-rail by the hold switch
        f"r1 pump n1 {f['r1']}",
        f"c1 n1 0 {f['c1']}",
        f"c2 pump 0 {f['c2']}",
        f"r3 pump vtune {f['r3']}",
        f"c3 vtune 0 {f['c3']}",
        "vmid mid 0 0.6",
        "shold pump mid hold 0 hold_switch",
        ".model hold_switch sw(vt=0.6 vh=0.05 ron=100 roff=1e12)",
        "afb_in [fb_a] [fb_d_in] to_digital_one",
        f".model to_digital_one adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12)",
        "afb_copy fb_d_in fb_d buffer_gate",
        ".model buffer_gate d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
    ]
    lines += behavioural.oscillator_lines("osc", "vtune", "vco_clk", list(window), list(frequencies))
    lines += cosim.divided_loop_lines("logic", vco_clk="vco_clk", reset="rst_a", run="run_a", divided="div_d",
                                      vdd=VDD, nint=NINT, nfrac=NFRAC, folder=folder, divider_reset="divrst")
    lines += behavioural.driver_lines("fbdrv", "div_d", "fb_a", VDD)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 20p {HOLD_NS + span_ns:.1f}n 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata behavioural.txt v(ref) v(fb_a) v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", lock_voltage


def main():
    span_ns = 5000.0
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="loop_behavioural_"))
    folder.mkdir(parents=True, exist_ok=True)
    text, lock_voltage = deck(span_ns, folder)
    output, cpu = simulate.run(text, folder, "behavioural")
    table = lockcheck.read_table(folder / "behavioural.txt", ["v(ref)", "v(fb_a)", "v(vtune)"])
    reference = lockcheck.crossings(table["time"], table["v(ref)"], VDD / 2)
    feedback = lockcheck.crossings(table["time"], table["v(fb_a)"], VDD / 2)
    released = reference[reference > (1.015 + 15 * PERIOD * 1e9 + 0.2) * 1e-9]
    ratios = mash.divider_ratios(NINT, NFRAC, len(released) + lockcheck.SEARCH_EDGES)
    error_ppm, errors = lockcheck.window_frequency_error_ppm(released, feedback, PERIOD, 128, ratios, RATIO)
    settle = lockcheck.settling_time(released, feedback, PERIOD, 64, 10.0, ratios, RATIO) - released[0]
    frequency_step = KVCO * START_OFFSET_V / (RATIO * REFERENCE_HZ) * 1e6
    model_settle = loop_model.settling_time(PUMP_CURRENT, KVCO, RATIO, frequency_step_ppm=frequency_step)
    end = table["time"] > table["time"][-1] - 8 * PERIOD
    print(f"frequency_error_ppm = {error_ppm:.3f}")
    print(f"phase_error_ps = {errors.mean() * 1e12:.2f}")
    print(f"vtune_v = {table['v(vtune)'][end].mean():.4f} (expected {lock_voltage:.4f})")
    print(f"settle_us = {settle * 1e6:.3f} (linear model {model_settle * 1e6:.3f})")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    return abs(error_ppm) <= 10


def bench_cpu():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        passed = main()
    finally:
        print(f"cpu_s = {bench_cpu():.1f}", flush=True)
    sys.exit(0 if passed else 1)

# Oscillator bench over every bank code

import os
import sys
import time
from pathlib import Path

import oscillator

ROOT = Path(__file__).resolve().parents[1]
CODES = range(32)


def prepare(work):
    # give ngspice the kit's start-up file when the run folder has none
    init = work / ".spiceinit"
    if not init.exists():
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        init.write_text(kit.read_text() + "\nset num_threads=1\n")


def stress_devices(netlist):
    text = Path(netlist).read_text()
    for extra in (ROOT / "cells" / "vco.spice", ROOT / "models" / "coil.spice"):
        text += "\n" + extra.read_text()
    subckts = oscillator.parse_subckts(text)
    devices = oscillator.lv_devices(subckts, oscillator.bench_instances(loads=True))
    if not devices:
        raise oscillator.MeasureError("no sg13_lv device found for the stress figure")
    return devices


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work.mkdir(parents=True, exist_ok=True)
    prepare(work)
    vtunes = [0.3, vdd / 2, vdd - 0.3]
    devices = stress_devices(netlist)
    print(f"vco bench at {corner}: {len(devices)} lv devices watched, vtune {vtunes[0]:.2f} {vtunes[1]:.2f} {vtunes[2]:.2f} V")

    # find the regulator's oscillating state once
    start = time.time()
    seed = oscillator.settle_vco(work, header, netlist, code=CODES[0], vtune=vtunes[0], root=ROOT, span_ns=60.0)
    state, center = seed["state"], seed["ct_v"]
    print(f"start-up run done in {time.time() - start:.0f} s")

    # step vtune through the window at every code, each run seeded by the last
    results = {}
    for code in CODES:
        begin = time.time()
        run = oscillator.run_vco(work, header, netlist, code, vtunes, root=ROOT, first_ns=10.0, settle_ns=2.5, measure_ns=2.0,
                                 initial=state, kick_center=center, stress_devices=devices)
        state, center = run["state"], run["ct_v"]
        results[code] = run
        frequencies = " ".join(f"{value / 1e9:.4f}" for value in run["freq_hz"])
        swings = " ".join(f"{value:.3f}" for value in run["amp_v"])
        volts, device, pair = run["stress"]
        print(f"code {code:2d}: {frequencies} GHz, swing {swings} V, stress {volts:.3f} V on {device} ({pair}), "
              f"{time.time() - begin:.0f} s")

    # figures over codes
    frequencies = [value for run in results.values() for value in run["freq_hz"]]
    ranges = [(min(results[code]["freq_hz"]), max(results[code]["freq_hz"])) for code in CODES]
    swings = [results[code]["amp_v"][1] for code in CODES]
    slopes = [slope for code in CODES for slope in oscillator.end_slopes(vtunes, results[code]["freq_hz"])]
    worst = max((results[code]["stress"] for code in CODES), key=lambda item: item[0])
    print(f"largest lv stress on {worst[1]} ({worst[2]})")

    print(f"f_low_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_high_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_pct = {oscillator.overlap_pct(ranges):.1f}")
    print(f"swing_spread_pct = {oscillator.spread_pct(swings):.1f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"swing_max_v = {max(max(results[code]['amp_v']) for code in CODES):.3f}")
    print(f"lv_stress_v = {worst[0]:.3f}")
    print(f"kvco_low_mhz_per_v = {min(slopes) / 1e6:.1f}")
    print(f"kvco_high_mhz_per_v = {max(slopes) / 1e6:.1f}")
    for code in CODES:
        run = results[code]
        offset = max(run["ct_offset_v"], key=abs)
        print(f"vcore_v_c{code:02d} = {max(run['vcore_v']):.3f}")
        print(f"dropout_v_c{code:02d} = {min(run['dropout_v']):.3f}")
        print(f"ct_offset_mv_c{code:02d} = {offset * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (oscillator.MeasureError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

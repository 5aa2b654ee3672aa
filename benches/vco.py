# Oscillator bench over every bank code

import os
import sys
import time
from pathlib import Path

import oscillator

ROOT = Path(__file__).resolve().parents[1]
CODES = range(32)

# band the loop must cover, for the gain figures over the codes that serve it
BAND_HZ = (4.0e9, 4.2e9)

# Start each point with the tank's energy in the coil, about the swing over twice Q, so it reaches
# its full swing within a few nanoseconds instead of growing from a small kick.
KICK_V = 0.045

# Time each point from its seeded start. The first code starts from the start-up run's state at the
# low end of the window, so its other two points need longer for the varactor's gate feeds.
FIRST_CODE_NS = 15.0
FIRST_NS = 2.0
SETTLE_NS = 1.0
MEASURE_NS = 1.5
START_UP_NS = 45.0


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


def sweep_codes(work, header, netlist, vtunes, seed, devices):
    """Runs of every code, each point seeded by the same point of the code before."""
    states = [seed["state"]] * len(vtunes)
    centers = [seed["ct_v"]] * len(vtunes)
    results = {}
    for code in CODES:
        begin = time.time()
        first = FIRST_CODE_NS if code == CODES[0] else FIRST_NS
        run = oscillator.run_vco(work, header, netlist, code, vtunes, root=ROOT, first_ns=first, settle_ns=SETTLE_NS,
                                 measure_ns=MEASURE_NS, initial=states, kick_center=centers, stress_devices=devices,
                                 kick_v=KICK_V, drive_share=True)
        states, centers = run["states"], run["ct_values"]
        results[code] = run
        frequencies = " ".join(f"{value / 1e9:.4f}" for value in run["freq_hz"])
        swings = " ".join(f"{value:.3f}" for value in run["amp_v"])
        volts, device, pair = run["stress"]
        shares = " ".join(f"{value * 100:.0f}" for value in run["follower_share"])
        print(f"code {code:2d}: {frequencies} GHz, swing {swings} V, stress {volts:.3f} V on {device} ({pair}), "
              f"follower share {shares} %, {time.time() - begin:.0f} s", flush=True)
        for index in run["shunted"]:
            print(f"code {code:2d}: point at vtune {vtunes[index]:.2f} V ran with the 10 Gohm shunt after ngspice stopped "
                  f"on its time step", flush=True)
    return results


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
    seed = oscillator.settle_vco(work, header, netlist, code=CODES[0], vtune=vtunes[0], root=ROOT,
                                 span_ns=START_UP_NS, stress_devices=devices)
    volts, device, pair = seed["stress"]
    print(f"start-up run done in {time.time() - start:.0f} s, stress {volts:.3f} V on {device} ({pair}) from enable")

    # run every code at each tuning voltage
    results = sweep_codes(work, header, netlist, vtunes, seed, devices)

    # figures over codes
    frequencies = [value for run in results.values() for value in run["freq_hz"]]
    ranges = [(min(results[code]["freq_hz"]), max(results[code]["freq_hz"])) for code in CODES]
    swings = [results[code]["amp_v"][1] for code in CODES]
    slopes = {code: oscillator.end_slopes(vtunes, results[code]["freq_hz"]) for code in CODES}
    every_slope = [slope for pair in slopes.values() for slope in pair]
    band = oscillator.band_codes(dict(zip(CODES, ranges)), *BAND_HZ)
    band_slopes = [slope for code in band for slope in slopes[code]]
    reach_up, reach_down = oscillator.reach_steps({code: results[code]["freq_hz"] for code in CODES})
    worst = max([results[code]["stress"] for code in CODES] + [seed["stress"]], key=lambda item: item[0])
    shares = [share for code in CODES for share in results[code]["follower_share"]]
    print(f"largest lv stress on {worst[1]} ({worst[2]})")
    print(f"codes {band[0]} to {band[-1]} cover {BAND_HZ[0] / 1e9:.1f} to {BAND_HZ[1] / 1e9:.1f} GHz")

    print(f"f_low_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_high_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_pct = {oscillator.overlap_pct(ranges):.1f}")
    print(f"swing_spread_pct = {oscillator.spread_pct(swings):.1f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"swing_max_v = {max(max(results[code]['amp_v']) for code in CODES):.3f}")
    print(f"lv_stress_v = {worst[0]:.3f}")
    print(f"kvco_low_mhz_per_v = {min(every_slope) / 1e6:.1f}")
    print(f"kvco_high_mhz_per_v = {max(every_slope) / 1e6:.1f}")
    print(f"kvco_band_low_mhz_per_v = {min(band_slopes) / 1e6:.1f}")
    print(f"kvco_band_high_mhz_per_v = {max(band_slopes) / 1e6:.1f}")
    print(f"reach_up_steps = {reach_up:.2f}")
    print(f"reach_down_steps = {reach_down:.2f}")
    print(f"follower_share_min_pct = {min(shares) * 100:.1f}")
    print(f"follower_share_max_pct = {max(shares) * 100:.1f}")
    print(f"shunted_points = {sum(len(results[code]['shunted']) for code in CODES)}")
    for code in CODES:
        run = results[code]
        offset = max(run["ct_offset_v"], key=abs)
        print(f"vcore_v_c{code:02d} = {max(run['vcore_v']):.3f}")
        print(f"dropout_v_c{code:02d} = {min(run['dropout_v']):.3f}")
        print(f"ct_offset_mv_c{code:02d} = {offset * 1e3:.1f}")
    print(f"cpu_s = {oscillator.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (oscillator.MeasureError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

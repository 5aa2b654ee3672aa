# Open-loop gain at mid-rail

import os
import sys
import time
from pathlib import Path

# one thread for every numerical library
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

# Put the root first, so the package model wins over the bench model.py.
sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from model import loop as linear

import blocks
import oscillator
import pump
import simulate
import spur

CODE = 16
GAIN_STEP_V = 0.15
STARTED = time.time()


def say(text):
    print(f"loop_gain: {time.time() - STARTED:.0f} s, {text}", flush=True)


def two_point_gain(frequencies, step):
    """Oscillator gain (Hz/V) from the frequencies at vmid - step and vmid + step."""
    low, high = (float(value) for value in frequencies)
    if not step > 0:
        raise ValueError(f"the gain's voltage step must be positive, not {step!r}")
    if not high > low > 0:
        raise ValueError(f"the frequency must rise with vtune: {low / 1e9:.4f} then {high / 1e9:.4f} GHz")
    return (high - low) / (2 * step)


def main():
    settings = simulate.corner()
    work = Path(settings["dir"])
    vdd = settings["vdd"]
    vmid = vdd / 2
    say(f"corner {settings['name']}, code {CODE}, vtune {vmid:.3f} V")

    # filter with the varactor network, AC alone
    frequency, responses, _, _ = blocks.filter_responses(settings, [vmid], noise=False)

    # pump at mid-rail, trim at the bench's code
    env = {"header": settings["header"], "netlist": settings["netlist"], "dir": work, "vdd": vdd}
    currents = pump.pump_currents(env, vmid)
    icp = 0.5 * (currents["up"] + currents["dn"])
    say(f"pump UP {currents['up'] * 1e6:.2f} uA, DN {currents['dn'] * 1e6:.2f} uA")

    # oscillator settled at mid-rail, then either side of it
    start = oscillator.settle_vco(work / "vco", settings["header"], settings["netlist"], code=CODE, vtune=vmid,
                                  span_ns=60.0)
    middle = start["freq_hz"][0]
    sides = oscillator.run_vco(work / "vco", settings["header"], settings["netlist"], CODE,
                               [vmid - GAIN_STEP_V, vmid + GAIN_STEP_V], first_ns=12.0, initial=dict(start["state"]),
                               kick_center=start["ct_v"], tag=f"gain_c{CODE:02d}")
    kvco = two_point_gain(sides["freq_hz"], GAIN_STEP_V)
    ratio = middle / blocks.REFERENCE_HZ
    say(f"oscillator {middle / 1e9:.4f} GHz at mid-rail, "
        + ", ".join(f"{value / 1e9:.4f}" for value in sides["freq_hz"]) + f" GHz at +-{GAIN_STEP_V:.2f} V")

    fc, margin = linear.sampled_crossover(frequency, responses[0], icp, kvco, ratio)
    print(f"bandwidth_mhz = {fc / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"ratio = {ratio:.4f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return True


if __name__ == "__main__":
    try:
        sys.exit(0 if main() else 1)
    except (simulate.SimulationFailed, oscillator.MeasureError, spur.MeasureError, blocks.BlockError,
            ValueError, RuntimeError, ArithmeticError) as failure:
        print(f"loop_gain: {failure}", file=sys.stderr)
        sys.exit(1)

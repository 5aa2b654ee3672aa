#!/usr/bin/env python3
"""Clock output swing and duty cycle"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waveforms  # noqa: E402

WAVEFORM_FILE = "buffer_out.txt"
MIN_CYCLES = 10

# share of each phase, after its vdd/2 crossing, where the level is read
LEVEL_WINDOW = (0.35, 0.75)


class MeasureError(Exception):
    pass


def read_waveform(path):
    """Time, output and supply from the four columns wrdata writes for v(out) v(vddbuf) without
    wr_vecnames and wr_singlescale: time, out, time, vdd."""
    _, data = waveforms.read_rows(path, MeasureError, named=False)
    if data.shape[0] < 100 or data.shape[1] != 4:
        raise MeasureError(f"expected time, out, time, vdd columns in {path}, got shape {data.shape}")
    time, out, supply = data[:, 0], data[:, 1], data[:, 3]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"time does not increase in {path}")
    return time, out, supply


def crossings(time, value, level, rising):
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_level(time, value, start, stop):
    first = start + LEVEL_WINDOW[0] * (stop - start)
    last = start + LEVEL_WINDOW[1] * (stop - start)
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points between {first:.4g} s and {last:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(time, out, supply):
    vdd = float(np.mean(supply))
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply of {vdd:.3g} V is not a 1.2 V domain")
    threshold = vdd / 2
    rises = crossings(time, out, threshold, rising=True)
    falls = crossings(time, out, threshold, rising=False)

    swings = []
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the cycle from {start:.4g} s")
        high = phase_level(time, out, start, fall[0])
        low = phase_level(time, out, fall[0], end)
        swings.append((high - low) / vdd)
        duties.append((fall[0] - start) / (end - start))

    if len(swings) < MIN_CYCLES:
        raise MeasureError(f"only {len(swings)} whole cycles, at least {MIN_CYCLES} needed")
    return 100 * min(swings), 100 * float(np.mean(duties)), len(swings)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else run_folder / WAVEFORM_FILE
    try:
        swing_pct, duty_pct, cycles = measure(*read_waveform(path))
    except MeasureError as error:
        print(f"buffer measure failed: {error}", file=sys.stderr)
        return 1
    print(f"measured {cycles} cycles from {path}")
    print(f"swing_pct = {swing_pct:.2f}")
    print(f"duty_pct = {duty_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
FREQUENCY = 4.2e9

# a stretch this many periods long without a rising crossing holds a lost cycle
LOST_PERIODS = 1.5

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
    """Smallest swing as a share of the supply and mean duty cycle, both in percent, with the
    number of whole cycles read and of cycles lost. A lost cycle counts as no swing, so an output
    that stops or drops pulses reads 0. The duty cycle is None when no whole cycle is left."""
    vdd = float(np.mean(supply))
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply of {vdd:.3g} V is not a 1.2 V domain")
    period = 1 / FREQUENCY
    if time[-1] - time[0] < MIN_CYCLES * period:
        raise MeasureError(f"window of {time[-1] - time[0]:.4g} s holds fewer than {MIN_CYCLES} periods")
    threshold = vdd / 2
    rises = crossings(time, out, threshold, rising=True)
    falls = crossings(time, out, threshold, rising=False)

    # gaps without a rise, the window's ends included
    gaps = np.diff(np.concatenate([[time[0]], rises, [time[-1]]])) / period
    long_gaps = gaps[gaps > LOST_PERIODS]
    lost = int(np.sum(np.maximum(np.round(long_gaps) - 1, 1)))

    swings = []
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        if end - start > LOST_PERIODS * period:
            continue
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the cycle from {start:.4g} s")
        high = phase_level(time, out, start, fall[0])
        low = phase_level(time, out, fall[0], end)
        swings.append((high - low) / vdd)
        duties.append((fall[0] - start) / (end - start))

    swing = 0.0 if lost or not swings else 100 * min(swings)
    duty = 100 * float(np.mean(duties)) if duties else None
    return swing, duty, len(swings), lost


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else run_folder / WAVEFORM_FILE
    try:
        swing_pct, duty_pct, cycles, lost = measure(*read_waveform(path))
    except MeasureError as error:
        print(f"buffer measure failed: {error}", file=sys.stderr)
        return 1
    print(f"measured {cycles} whole cycles and {lost} lost from {path}")
    print(f"swing_pct = {swing_pct:.2f}")
    print(f"lost_cycles = {lost}")
    if duty_pct is None:
        print("no whole cycle, so no duty cycle")
    else:
        print(f"duty_pct = {duty_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

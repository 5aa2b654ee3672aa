"""Divider bench counts"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from divider_measure import (  # noqa: E402
    LOW_PERIODS, PERIODS, SEGMENTS, MeasureError, count_errors, cycles, input_segments, mean_current,
    read_wave)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    path = os.path.join(folder, "divider_wave.txt")
    print(f"reading {path}")
    wave = read_wave(path)
    time = wave["time"]

    # supply level from the environment, else from the ratio bits' high level
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else max(wave["v(p3)"])

    # one span per input frequency
    segments = input_segments(time, wave["v(clkp)"], wave["v(clkn)"])
    if len(segments) != SEGMENTS:
        raise MeasureError(f"found {len(segments)} input frequencies, expected {SEGMENTS}")

    # count each span on its own input period, ten periods a ratio at the higher frequency
    bits = [wave[f"v(p{index})"] for index in range(4)]
    shortest = min(period for _, _, period in segments)
    errors = 0
    first_list = None
    for start, end, period in segments:
        print(f"input period {period * 1e12:.2f} ps from {start * 1e9:.1f} ns to {end * 1e9:.1f} ns")
        cycle_list = cycles(time, wave["v(div_clk)"], bits, period, vdd, span=(start, end))
        if len(cycle_list) < 2:
            raise MeasureError("div_clk made fewer than two periods")
        if first_list is None:
            first_list = cycle_list
        periods = PERIODS if period == shortest else LOW_PERIODS
        span_errors, report = count_errors(cycle_list, periods=periods)
        errors += span_errors
        for ratio, (lengths, wrong, missing) in report.items():
            shown = " ".join(f"{length:.2f}" for length in lengths)
            print(f"ratio {ratio}: {len(lengths)} periods, {wrong} wrong, {missing} missing: {shown}")

    # divider chain current over the counted periods at the first frequency
    current = mean_current(time, wave["i(vdiv)"], first_list[0][0], first_list[-1][0])
    print(f"count_errors = {errors}")
    print(f"divider_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider count failed: {error}", file=sys.stderr)
        sys.exit(1)

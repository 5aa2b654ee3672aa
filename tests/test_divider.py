"""Divider counting tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import divider_count  # noqa: E402
from divider_measure import (  # noqa: E402
    COLUMNS, MeasureError, count_errors, cycles, input_period, input_segments, mean_current,
    read_wave, rising_crossings)

FIN = 4.6e9
TIN = 1.0 / FIN
FIN_LOW = 3.9e9
VDD = 1.2
ORDER = (25, 30, 26, 29, 27, 28)


def plan_for(order, periods=10, warmup=2):
    """Ratio set for each cycle: a warm-up at 31, then each ratio for exactly `periods` cycles."""
    ratios = [31] * warmup
    for ratio in order:
        ratios += [ratio] * periods
    return ratios


def make_wave(set_ratios, lengths=None, drop=(), clock_scale=1.0, steps=12, current=-3.0e-3,
              fin=FIN, offset=0.0):
    """Synthetic bench record: input clock, div_clk edges, ratio bits changing after each edge."""
    TIN = 1.0 / fin
    lengths = list(set_ratios) if lengths is None else lengths
    edges = [5 * TIN]
    for length in lengths:
        edges.append(edges[-1] + length * TIN)
    end = edges[-1] + 4 * TIN
    kept = [edge for index, edge in enumerate(edges) if index not in drop]

    # the bits take the value for cycle k 100 ps after edge k - 1
    changes = [(0.0, set_ratios[0] - 16)]
    for index in range(1, len(set_ratios)):
        changes.append((edges[index - 1] + 100e-12, set_ratios[index] - 16))

    rows = []
    count = int(end / (TIN / steps))
    change_index = 0
    edge_index = 0
    for step in range(count):
        time = step * TIN / steps
        phase = 2 * math.pi * fin * clock_scale * time
        clkp = 1.0 + 0.2 * math.sin(phase)
        clkn = 1.0 - 0.2 * math.sin(phase)
        while change_index + 1 < len(changes) and changes[change_index + 1][0] <= time:
            change_index += 1
        code = changes[change_index][1]
        while edge_index + 1 < len(kept) and kept[edge_index + 1] <= time:
            edge_index += 1
        high = kept[edge_index] <= time < kept[edge_index] + 2 * TIN
        bits = [VDD * ((code >> weight) & 1) for weight in range(4)]
        rows.append([time + offset, clkp, clkn, VDD if high else 0.0] + bits + [current])
    return rows


def two_frequency_wave(first=None, second=None):
    """Record at 4.6 GHz followed by one at 3.9 GHz, each a list of (set_ratios, options)."""
    first = first or (plan_for(ORDER) + [28], {})
    second = second or (plan_for(ORDER) + [28], {})
    rows = make_wave(first[0], **first[1])
    rows += make_wave(second[0], fin=FIN_LOW, offset=rows[-1][0] + TIN / 12, **second[1])
    return rows


def as_columns(rows):
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def errors_of(rows):
    wave = as_columns(rows)
    period = input_period(wave["time"], wave["v(clkp)"], wave["v(clkn)"])
    bits = [wave[f"v(p{index})"] for index in range(4)]
    return count_errors(cycles(wave["time"], wave["v(div_clk)"], bits, period, VDD))


def write_wave(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_crossings_interpolate():
    print("checking crossing interpolation")
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 2.0]
    assert rising_crossings(time, values, 0.5) == pytest.approx([0.5, 2.25])


def test_clean_record_has_no_errors():
    print("checking a clean record")
    errors, report = errors_of(make_wave(plan_for(ORDER)))
    assert errors == 0
    for ratio in ORDER:
        lengths, wrong, missing = report[ratio]
        assert len(lengths) == 10 and wrong == 0 and missing == 0
        assert lengths == pytest.approx([ratio] * 10, abs=0.1)


def test_swapped_order_has_no_errors():
    print("checking the ratio order reversed")
    errors, report = errors_of(make_wave(plan_for(tuple(reversed(ORDER)))))
    assert errors == 0
    assert report[30][0] == pytest.approx([30] * 10, abs=0.1)


def test_doubled_period_counts_one():
    print("checking one period of ratio 26 lasting twice as long")
    ratios = plan_for(ORDER) + [28]
    lengths = list(ratios)
    index = ratios.index(26) + 3
    lengths[index] = 52
    errors, report = errors_of(make_wave(ratios, lengths))
    assert errors == 1
    assert report[26][1] == 1 and report[26][2] == 0


def test_missing_edge_counts_wrong_and_missing():
    print("checking a missing div_clk edge inside ratio 29")
    ratios = plan_for(ORDER)
    index = ratios.index(29) + 4
    errors, report = errors_of(make_wave(ratios, drop={index}))
    assert errors == 2
    lengths, wrong, missing = report[29]
    assert wrong == 1 and missing == 1
    assert 58 in [round(length) for length in lengths]


def test_bits_against_wrong_ratio_are_caught():
    print("checking periods one input cycle longer than their bits")
    ratios = plan_for(ORDER)
    lengths = [ratio + 1 if ratio in ORDER else ratio for ratio in ratios]
    errors, _ = errors_of(make_wave(ratios, lengths))
    assert errors == 60


def test_input_clock_factor_two_is_caught():
    print("checking an input clock at twice the frequency")
    errors, _ = errors_of(make_wave(plan_for(ORDER), clock_scale=2.0))
    assert errors == 60


def test_dead_divider_misses_everything():
    print("checking a record without div_clk edges")
    rows = make_wave(plan_for(ORDER))
    for row in rows:
        row[3] = 0.0
    errors, report = errors_of(rows)
    assert errors == 60
    assert all(missing == 10 for _, _, missing in report.values())


def test_period_past_the_tenth_is_judged():
    print("checking a wrong eleventh period of ratio 26")
    ratios = plan_for((25, 30)) + [26] * 11 + plan_for((29, 27, 28), warmup=0)
    lengths = list(ratios)
    lengths[ratios.index(29) - 1] = 27
    errors, report = errors_of(make_wave(ratios, lengths))
    assert errors == 1
    lengths, wrong, missing = report[26]
    assert len(lengths) == 11 and wrong == 1 and missing == 0


def test_fewer_periods_count_missing():
    print("checking the count against a smaller least number of periods")
    cycle_list = [(index * 1e-9, 25.0, 25) for index in range(2)] + [(5e-9, 26.0, 26)] * 3
    errors, report = count_errors(cycle_list, ratios=(25, 26), periods=3)
    assert errors == 1
    assert report[25][2] == 1 and report[26][2] == 0


def test_mean_current():
    print("checking the current average")
    time = [0.0, 1.0, 2.0, 3.0]
    assert mean_current(time, [-2e-3] * 4, 0.0, 3.0) == pytest.approx(2e-3)
    assert mean_current(time, [0.0, -1e-3, -2e-3, -3e-3], 1.0, 3.0) == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        mean_current(time, [0.0] * 4, 2.0, 2.0)


def test_segments_split_by_frequency():
    print("checking the split into input frequencies")
    wave = as_columns(two_frequency_wave())
    segments = input_segments(wave["time"], wave["v(clkp)"], wave["v(clkn)"])
    assert len(segments) == 2
    assert segments[0][2] == pytest.approx(1 / FIN, rel=1e-3)
    assert segments[1][2] == pytest.approx(1 / FIN_LOW, rel=1e-3)
    assert segments[0][1] <= segments[1][0]


def test_segments_in_reversed_order():
    print("checking the split with the lower frequency first")
    rows = make_wave(plan_for(ORDER), fin=FIN_LOW)
    rows += make_wave(plan_for(ORDER), offset=rows[-1][0] + TIN / 12)
    wave = as_columns(rows)
    segments = input_segments(wave["time"], wave["v(clkp)"], wave["v(clkn)"])
    assert [round(1 / period / 1e8) for _, _, period in segments] == [39, 46]


def test_one_frequency_is_one_segment():
    print("checking a record at one frequency")
    wave = as_columns(make_wave(plan_for(ORDER)))
    segments = input_segments(wave["time"], wave["v(clkp)"], wave["v(clkn)"])
    assert len(segments) == 1


def test_span_keeps_periods_inside():
    print("checking that periods across a span edge are left out")
    wave = as_columns(make_wave(plan_for(ORDER)))
    bits = [wave[f"v(p{index})"] for index in range(4)]
    every = cycles(wave["time"], wave["v(div_clk)"], bits, TIN, VDD)
    middle = every[len(every) // 2][0]
    inside = cycles(wave["time"], wave["v(div_clk)"], bits, TIN, VDD, span=(0.0, middle))
    assert 0 < len(inside) < len(every)
    assert all(start + length * TIN <= middle + 1e-15 for start, length, _ in inside)


def test_post_script_prints_counts(tmp_path, monkeypatch, capsys):
    print("checking the post script end to end")
    write_wave(tmp_path / "divider_wave.txt", two_frequency_wave())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    output = capsys.readouterr().out
    assert "count_errors = 0\n" in output
    assert "divider_ma = 3.000\n" in output


def test_post_script_counts_errors(tmp_path, monkeypatch, capsys):
    print("checking the post script with a missing edge")
    ratios = plan_for(ORDER) + [28]
    wave = two_frequency_wave(first=(ratios, {"drop": {ratios.index(25) + 2}}))
    write_wave(tmp_path / "divider_wave.txt", wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    assert "count_errors = 2\n" in capsys.readouterr().out


def test_post_script_counts_the_low_frequency(tmp_path, monkeypatch, capsys):
    print("checking the post script with a double swallow at 3.9 GHz only")
    ratios = plan_for(ORDER) + [28]
    lengths = [ratio + 1 if ratio in (27, 29) else ratio for ratio in ratios]
    write_wave(tmp_path / "divider_wave.txt", two_frequency_wave(second=(ratios, {"lengths": lengths})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    assert "count_errors = 20\n" in capsys.readouterr().out


def run_post_script(tmp_path, monkeypatch, capsys, rows):
    write_wave(tmp_path / "divider_wave.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    return capsys.readouterr().out


def test_post_script_takes_three_periods_at_the_low_frequency(tmp_path, monkeypatch, capsys):
    print("checking three periods a ratio at 3.9 GHz")
    wave = two_frequency_wave(second=(plan_for(ORDER, periods=3) + [28], {}))
    assert "count_errors = 0\n" in run_post_script(tmp_path, monkeypatch, capsys, wave)


def test_post_script_counts_two_periods_at_the_low_frequency(tmp_path, monkeypatch, capsys):
    print("checking two periods a ratio at 3.9 GHz")
    wave = two_frequency_wave(second=(plan_for(ORDER, periods=2) + [28], {}))
    assert "count_errors = 5\n" in run_post_script(tmp_path, monkeypatch, capsys, wave)


def test_post_script_needs_ten_periods_at_the_high_frequency(tmp_path, monkeypatch, capsys):
    print("checking three periods a ratio at 4.6 GHz")
    wave = two_frequency_wave(first=(plan_for(ORDER, periods=3) + [28], {}))
    assert "count_errors = 41\n" in run_post_script(tmp_path, monkeypatch, capsys, wave)


def test_post_script_takes_the_frequencies_in_either_order(tmp_path, monkeypatch, capsys):
    print("checking the lower frequency first")
    rows = make_wave(plan_for(ORDER, periods=3) + [28], fin=FIN_LOW)
    rows += make_wave(plan_for(ORDER) + [28], offset=rows[-1][0] + TIN / 12)
    assert "count_errors = 0\n" in run_post_script(tmp_path, monkeypatch, capsys, rows)
    rows = make_wave(plan_for(ORDER) + [28], fin=FIN_LOW)
    rows += make_wave(plan_for(ORDER, periods=3) + [28], offset=rows[-1][0] + TIN / 12)
    assert "count_errors = 41\n" in run_post_script(tmp_path, monkeypatch, capsys, rows)


def test_post_script_needs_both_frequencies(tmp_path, monkeypatch):
    print("checking the post script on a record at one frequency")
    write_wave(tmp_path / "divider_wave.txt", make_wave(plan_for(ORDER) + [28]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        divider_count.main()


def test_missing_file_raises(tmp_path, monkeypatch):
    print("checking a missing record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider_count.main()


@pytest.mark.parametrize("content", [
    "",
    "time v(clkp)\n0 1\n1 2\n2 3\n",
    " ".join(COLUMNS) + "\n0 1 2 3 4 5 6 7 8\n1 1 2 3 x 5 6 7 8\n2 1 2 3 4 5 6 7 8\n",
    " ".join(COLUMNS) + "\n0 1 2 3 4 5 6 7 8\n1 1 2 3 4 5 6 7\n",
    " ".join(COLUMNS) + "\n0 1 2 3 4 5 6 7 8\n0 1 2 3 4 5 6 7 8\n0 1 2 3 4 5 6 7 8\n",
    " ".join(COLUMNS) + "\n0 1 2 3 4 5 6 7 8\n1 1 2 3 nan 5 6 7 8\n2 1 2 3 4 5 6 7 8\n",
])
def test_garbled_file_raises(tmp_path, content):
    print("checking a garbled record")
    path = tmp_path / "divider_wave.txt"
    path.write_text(content)
    with pytest.raises(MeasureError):
        read_wave(path)


def test_too_few_clock_edges_raise():
    print("checking a record without an input clock")
    rows = make_wave(plan_for(ORDER))
    wave = as_columns(rows)
    with pytest.raises(MeasureError):
        input_period(wave["time"], wave["v(clkp)"], wave["v(clkp)"])

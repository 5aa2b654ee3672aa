"""Divider counting tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import divider_count  # noqa: E402
from divider_measure import (  # noqa: E402
    COLUMNS, MeasureError, count_errors, cycles, input_period, mean_current, read_wave,
    rising_crossings)

FIN = 4.6e9
TIN = 1.0 / FIN
VDD = 1.2
ORDER = (25, 30, 26, 29, 27, 28)


def plan_for(order, periods=10, warmup=2):
    """Ratio set for each cycle: a warm-up at 31, then each ratio for exactly `periods` cycles."""
    ratios = [31] * warmup
    for ratio in order:
        ratios += [ratio] * periods
    return ratios


def make_wave(set_ratios, lengths=None, drop=(), clock_scale=1.0, steps=12, current=-3.0e-3):
    """Synthetic bench record: input clock, div_clk edges, ratio bits changing after each edge."""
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
        phase = 2 * math.pi * FIN * clock_scale * time
        clkp = 1.0 + 0.2 * math.sin(phase)
        clkn = 1.0 - 0.2 * math.sin(phase)
        while change_index + 1 < len(changes) and changes[change_index + 1][0] <= time:
            change_index += 1
        code = changes[change_index][1]
        while edge_index + 1 < len(kept) and kept[edge_index + 1] <= time:
            edge_index += 1
        high = kept[edge_index] <= time < kept[edge_index] + 2 * TIN
        bits = [VDD * ((code >> weight) & 1) for weight in range(4)]
        rows.append([time, clkp, clkn, VDD if high else 0.0] + bits + [current])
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


def test_mean_current():
    print("checking the current average")
    time = [0.0, 1.0, 2.0, 3.0]
    assert mean_current(time, [-2e-3] * 4, 0.0, 3.0) == pytest.approx(2e-3)
    assert mean_current(time, [0.0, -1e-3, -2e-3, -3e-3], 1.0, 3.0) == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        mean_current(time, [0.0] * 4, 2.0, 2.0)


def test_post_script_prints_counts(tmp_path, monkeypatch, capsys):
    print("checking the post script end to end")
    write_wave(tmp_path / "divider_wave.txt", make_wave(plan_for(ORDER) + [28]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    output = capsys.readouterr().out
    assert "count_errors = 0\n" in output
    assert "divider_ma = 3.000\n" in output


def test_post_script_counts_errors(tmp_path, monkeypatch, capsys):
    print("checking the post script with a missing edge")
    ratios = plan_for(ORDER)
    write_wave(tmp_path / "divider_wave.txt", make_wave(ratios, drop={ratios.index(25) + 2}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider_count.main()
    assert "count_errors = 2\n" in capsys.readouterr().out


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

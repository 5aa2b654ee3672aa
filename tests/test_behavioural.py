import pytest

import behavioural


def test_oscillator_lines_carry_the_curve_in_order():
    lines = behavioural.oscillator_lines("osc", "vtune", "clk", [0.3, 0.6, 0.9], [4.1e9, 4.15e9, 4.2e9])
    assert lines[0].split() == ["aosc", "vtune", "clk", "osc_model"]
    assert "cntl_array=[0.3 0.6 0.9]" in lines[1]
    assert "4.150000000e+09" in lines[1]


def test_oscillator_curve_must_be_valid():
    with pytest.raises(ValueError):
        behavioural.oscillator_lines("osc", "v", "c", [0.9, 0.3], [4.1e9, 4.2e9])
    with pytest.raises(ValueError):
        behavioural.oscillator_lines("osc", "v", "c", [0.3], [4.1e9])
    with pytest.raises(ValueError):
        behavioural.oscillator_lines("osc", "v", "c", [0.3, 0.9], [4.1e9, -1])


def test_integer_divider_ratio():
    assert "div_factor=28" in behavioural.integer_divider_lines("div", "clk", "out", 28)[1]
    with pytest.raises(ValueError):
        behavioural.integer_divider_lines("div", "clk", "out", 27.75)


def test_driver_has_real_edges_and_source_resistance():
    lines = behavioural.driver_lines("fb", "d", "fb", 1.2, edge_ps=30, source_ohm=100)
    assert "t_rise=30e-12" in lines[1] and "out_high=1.2" in lines[1]
    assert lines[2].split() == ["rfb", "fb_ideal", "fb", "100"]
    with pytest.raises(ValueError):
        behavioural.driver_lines("fb", "d", "fb", 1.2, source_ohm=0)


def test_state_divider_counts_sixteen_plus_code():
    rows = behavioural.divider_states()
    for code in (0, 9, 11, 12, 14, 15):
        rises = behavioural.period_edges(rows, code)
        assert [b - a for a, b in zip(rises, rises[1:])] == [16 + code] * (len(rises) - 1)


def test_state_divider_reads_code_once_a_period():
    rows = behavioural.divider_states()
    reading = {state for state, _, code, following in rows if following != rows[state * 16][3]}
    assert reading == {behavioural.RESET_STATE}


def test_state_divider_code_sets_the_next_period():
    rows = behavioural.divider_states()
    table = {(state, code): following for state, _, code, following in rows}
    # the code changes from 11 to 14 during the second period, which stays 27 long
    state, starts = behavioural.RESET_STATE, []
    for edge in range(100):
        code = 11 if edge < 40 else 14
        state = table[(state, code)]
        if state < 16:
            starts.append(edge)
    assert [b - a for a, b in zip(starts, starts[1:])] == [27, 27, 30]


def test_state_divider_file_format():
    text = behavioural.divider_state_text(behavioural.divider_states())
    lines = text.splitlines()
    assert len(lines) == 1 + behavioural.STATES * 16
    assert lines[1] == "0 1s 0 0 0 0 -> 16"
    assert lines[1 + 32 * 16 + 11] == "32 0s 1 0 1 1 -> 11"
    with pytest.raises(ValueError):
        behavioural.divider_states(high_edges=3)

"""Behavioural oscillator and divider lines for the loop and pump benches."""


def oscillator_lines(name, vtune, clock, vtunes, frequencies, jitter_free=True):
    """Return ngspice lines for an XSPICE d_osc that turns vtune into a digital clock.

    vtunes and frequencies (Hz) are the fitted tuning curve, in rising vtune order. The
    oscillator is flat outside the fitted span, so the curve must cover the window.
    """
    if len(vtunes) != len(frequencies) or len(vtunes) < 2:
        raise ValueError("the tuning curve needs two or more matching points")
    if any(b <= a for a, b in zip(vtunes, vtunes[1:])):
        raise ValueError("tuning voltages must rise")
    if any(f <= 0 for f in frequencies):
        raise ValueError("frequencies must be positive")
    cntl = " ".join(f"{v:.6g}" for v in vtunes)
    freq = " ".join(f"{f:.9e}" for f in frequencies)
    return [
        f"a{name} {vtune} {clock} {name}_model",
        f".model {name}_model d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 "
        f"init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
    ]


def integer_divider_lines(name, clock, divided, ratio):
    """Return lines for a fixed-ratio XSPICE divider (integer lock only)."""
    if int(ratio) != ratio or ratio < 2:
        raise ValueError("an integer ratio of 2 or more is needed")
    return [
        f"a{name} {clock} {divided} {name}_model",
        f".model {name}_model d_fdiv(div_factor={int(ratio)} high_cycles={int(ratio) // 2} i_count=0 "
        f"rise_delay=1e-12 fall_delay=1e-12)",
    ]


def driver_lines(name, digital, analog, vdd, edge_ps=30, source_ohm=100):
    """Return lines that turn a digital node into a clock of vdd volts with real edges through a source resistance."""
    if vdd <= 0 or edge_ps <= 0 or source_ohm <= 0:
        raise ValueError("supply, edge time and source resistance must be positive")
    return [
        f"a{name} [{digital}] [{name}_ideal] {name}_model",
        f".model {name}_model dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={edge_ps:.6g}e-12 t_fall={edge_ps:.6g}e-12)",
        f"r{name} {name}_ideal {analog} {source_ohm:.6g}",
    ]


# The divider reads its code at the oscillator edge that starts a period, as the
# transistor chain does, so a code that the MASH registers on one div_clk edge sets the
# period after it. div_clk is high for the first HIGH_EDGES edges of a period.
HIGH_EDGES = 2
STATES = 2 * 16 + 32
# from reset the first edge reads the code and starts a period
RESET_STATE = 32


def divider_states(high_edges=HIGH_EDGES):
    """State table of the programmable divider: (state, output, code, next state) rows.

    State 16 * k + r - 16 (k below high_edges) is edge k of a period of r edges, with the
    output high. Countdown state 32 + m has m edges left; from countdown state 32 the
    code p (0 to 15) is read and the next period of 16 + p edges begins.
    """
    if high_edges != 2:
        raise ValueError("the table holds two high states a period")
    rows = []
    for state in range(STATES):
        for code in range(16):
            if state < 16:
                following = state + 16
            elif state < 32:
                following = 32 + (state - 16 + 16) - 3
            elif state == 32:
                following = code
            else:
                following = state - 1
            rows.append((state, int(state < 32), code, following))
    return rows


def divider_state_text(rows):
    """The rows in the format of XSPICE's d_state file, code bits p3 to p0."""
    lines = ["* programmable divider, 16 + p oscillator edges a period"]
    for state, output, code, following in rows:
        bits = " ".join(str((code >> bit) & 1) for bit in (3, 2, 1, 0))
        lines.append(f"{state} {output}s {bits} -> {following}")
    return "\n".join(lines) + "\n"


def divider_lines(name, clock, code_nodes, divided, reset, state_file):
    """Lines for the state-machine divider; code_nodes are digital p3 to p0, reset is digital, active high."""
    return [
        f"a{name} [{' '.join(code_nodes)}] {clock} {reset} [{divided}] {name}_model",
        f".model {name}_model d_state(clk_delay=1e-12 reset_delay=1e-12 state_file=\"{state_file}\" reset_state={RESET_STATE})",
    ]


def period_edges(rows, code, periods=3, reset_state=32):
    """Walk the table from reset with a fixed code and return the edges at which the output rises."""
    table = {(state, c): (output, following) for state, output, c, following in rows}
    state, rises, previous = reset_state, [], 0
    for edge in range(1, periods * 32):
        state = table[(state, code)][1]
        output = table[(state, code)][0]
        if output and not previous:
            rises.append(edge)
        previous = output
    return rises


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3 or sys.argv[1] != "divider-states":
        raise SystemExit("usage: behavioural.py divider-states FILE")
    with open(sys.argv[2], "w") as stream:
        stream.write(divider_state_text(divider_states()))

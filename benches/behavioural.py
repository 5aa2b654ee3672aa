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

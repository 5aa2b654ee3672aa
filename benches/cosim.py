"""Co-simulation lines for the MASH (and the behavioural divider) in ngspice decks."""

import shutil
from pathlib import Path

import behavioural

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = ROOT / "build" / "cosim"


def library(top, folder):
    """Copy the library into the run folder and return the name that the deck gives d_cosim.

    ngspice lowercases the whole netlist, sim_args included, so an absolute path through a
    folder with a capital letter never loads. The deck runs in folder and names the copy alone.
    """
    path = LIBRARIES / f"{top}.vvp"
    if not path.is_file():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing: run 'make cosim' first")
    name = path.name
    if name != name.lower():
        raise ValueError(f"co-simulation library {name} would not survive ngspice's lowercasing")
    shutil.copyfile(path, Path(folder) / name)
    return name


def input_lines(name, analog_nodes, digital_nodes, vdd):
    return [
        f"a{name}_in [{' '.join(analog_nodes)}] [{' '.join(digital_nodes)}] {name}_in_model",
        f".model {name}_in_model adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)",
    ]


def divided_loop_lines(name, vco_clk, reset, run, divided, vdd, nint, nfrac, folder, divider_reset=None):
    """MASH RTL with the behavioural state-machine divider, for the settling run.

    vco_clk is the behavioural oscillator's digital clock and divided the digital
    div_clk; reset (active low) and run are analog logic nodes. The MASH registers its
    code on div_clk and the divider reads it 1.9 ns later, so a co-simulation event
    taken late by a rejected time step moves no divider edge. divider_reset (active
    low, analog) presets the divider apart from the MASH; it defaults to reset.
    """
    state_file = Path(folder) / f"{name}_divider_states.txt"
    state_file.write_text(behavioural.divider_state_text(behavioural.divider_states()))
    codes = [f"{name}_p{bit}" for bit in (3, 2, 1, 0)]
    lines = input_lines(name, [reset, run, divider_reset or reset], [f"{name}_rst", f"{name}_run", f"{name}_drst"], vdd)
    lines += [
        f"a{name}_clear {name}_drst {name}_clear {name}_clear_model",
        f".model {name}_clear_model d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
    ]
    lines += behavioural.divider_lines(f"{name}_divider", vco_clk, codes, divided, f"{name}_clear", state_file.name)
    lines += [
        f"a{name} [{divided} {name}_rst {name}_run] [{' '.join(codes)}] {name}_model",
        f".model {name}_model d_cosim simulation=\"ivlng\" "
        f"sim_args=[\"{library('loop_logic', folder)}\" \"+nint={nint}\" \"+nfrac={nfrac}\"] delay=200e-12",
    ]
    return lines


def logic_lines(name, divided, reset, run, code_nodes, vdd, nint, nfrac, folder, buffer_cell="sg13g2_buf_1"):
    """MASH alone: analog div_clk in, p3..p0 out through kit buffers onto the analog nodes code_nodes.

    The MASH registers p on div_clk; the register's clock-to-output delay stands in the
    co-simulation's output delay, and the kit buffers give real edges and drive. The deck
    must run in folder, where the library is copied.
    """
    lines = input_lines(name, [divided, reset, run], [f"{name}_clk", f"{name}_rst", f"{name}_run"], vdd)
    digital = [f"{name}_{node}" for node in code_nodes]
    raw = [f"{name}_{node}_raw" for node in code_nodes]
    lines += [
        f"a{name} [{name}_clk {name}_rst {name}_run] [{' '.join(digital)}] {name}_model",
        f".model {name}_model d_cosim simulation=\"ivlng\" "
        f"sim_args=[\"{library('loop_logic', folder)}\" \"+nint={nint}\" \"+nfrac={nfrac}\"] delay=200e-12",
        f"a{name}_out [{' '.join(digital)}] [{' '.join(raw)}] {name}_out_model",
        f".model {name}_out_model dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=40e-12 t_fall=40e-12)",
    ]
    for node, source in zip(code_nodes, raw):
        lines += [f"r{name}_{node} {source} {source}_r 500", f"x{name}_{node}_buf {node} {source}_r vdd vss {buffer_cell}"]
    return lines

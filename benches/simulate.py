"""ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FAILURE = re.compile(
    r"(^error|\berror:|fatal|doAnalyses|aborted|timestep too small|singular matrix|could not find|"
    r"unknown subckt|no such vector|measure .* failed|simulation interrupted)",
    re.IGNORECASE | re.MULTILINE,
)


REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$", re.MULTILINE)

# Icarus cannot step back when ngspice rejects a time step, so it takes an input
# event up to one rejected step late. The co-simulation only computes the divider's
# code, which is read 1.9 ns (behavioural) or up to 3 ns (transistor) after div_clk,
# so a late event larger than 1 ns fails the run.
LARGEST_REVERSAL = 1e-9


# A co-simulation library that does not load leaves the logic out, and ngspice runs on.
COSIM_LOAD = re.compile(r"(unable to open input file|mismatched XSPICE/co-simulator (input|output) counts)",
                        re.IGNORECASE)

# Line buffering lets run() see a load failure as ngspice prints it, not at exit.
NGSPICE = ["stdbuf", "-oL", "-eL", "ngspice", "-b"]


SINGULAR = re.compile(r"^Warning: singular matrix.*$", re.IGNORECASE | re.MULTILINE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)
STEPPING_LOST = re.compile(r"(source stepping failed|simulation interrupted|^error|\berror:)", re.IGNORECASE)


class SimulationFailed(RuntimeError):
    pass


def failure_in(output):
    """First error in the output, or None.

    A singular matrix met during gmin stepping is no error when a later stepping of the same
    operating point completes, because ngspice then goes on from the converged point.
    """
    load = COSIM_LOAD.search(output)
    if load:
        return load
    kept = []
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if SINGULAR.match(line):
            for later in lines[index + 1:]:
                if STEPPING_LOST.search(later):
                    break
                if STEPPING_DONE.search(later):
                    line = ""
                    break
        kept.append(line)
    return FAILURE.search("\n".join(kept))


def reversals(output):
    """Count and largest size (s) of the co-simulation's late events, and the output without their lines."""
    sizes = [float(first) - float(second) for first, second in REVERSAL.findall(output)]
    return len(sizes), max(sizes, default=0.0), REVERSAL.sub("", output)


def corner():
    """The corner's settings from signoff's environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdd_osc": float(os.environ["SIGNOFF_VDD_OSC"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SystemExit(f"not started by signoff: {missing} is not set") from None


def kit_cells():
    """Path of the kit's standard-cell SPICE netlist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SystemExit(f"no standard-cell netlist at {path}")
    return path


def run(deck_text, folder, name):
    """Write and run one deck; return its output and the CPU seconds it took.

    Raises SimulationFailed on a non-zero exit or any error line in the output, except
    the co-simulation's late events up to LARGEST_REVERSAL, which reversals() counts. A
    co-simulation load failure stops ngspice at once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    load = None
    with subprocess.Popen(NGSPICE + [deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace") as process:
        for line in process.stdout:
            lines.append(line)
            load = COSIM_LOAD.search(line)
            if load:
                process.kill()
                break
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = "".join(lines)
    (folder / f"{name}.log").write_text(output)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if load:
        raise SimulationFailed(f"{name}: the co-simulation did not load ('{load.group(0)}'); see {name}.log")
    if process.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exited {process.returncode}; see {name}.log")
    count, largest, remaining = reversals(output)
    if largest > LARGEST_REVERSAL:
        raise SimulationFailed(f"{name}: a co-simulation event came {largest * 1e12:.1f} ps late; see {name}.log")
    failure = failure_in(remaining)
    if failure:
        raise SimulationFailed(f"{name}: '{failure.group(0)}' in {name}.log")
    return output, cpu


# 10 Gohm from every node to ground, under 1 nA a node
SHUNT_OPTION = ".option method=trap rshunt=1e10"
STEP_STOP = re.compile(r"timestep too small", re.IGNORECASE)


def run_or_shunt(deck_text, folder, name, runner=None):
    """run(), and once more with SHUNT_OPTION when ngspice stops on its time step.

    With ss devices and bcs passives at -40 C the detector's reset deck stopped in its operating
    point, where the shunt lets gmin stepping converge. Returns the output, the CPU seconds of
    both runs and whether the shunt was used. Any other failure, or a second stop, raises
    SimulationFailed.
    """
    runner = runner or run
    try:
        output, cpu = runner(deck_text, folder, name)
        return output, cpu, False
    except SimulationFailed:
        log = Path(folder) / f"{name}.log"
        if not log.exists() or not STEP_STOP.search(log.read_text()):
            raise
    if deck_text.count(".option method=trap\n") != 1:
        raise SimulationFailed(f"{name}: no single trapezoidal option line to add the shunt to")
    output, cpu = runner(deck_text.replace(".option method=trap\n", SHUNT_OPTION + "\n"), folder, name)
    return output, cpu, True


def values(output, names):
    """Read 'name = number' lines that a deck printed; a missing or non-numeric one raises."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationFailed(f"no value printed for {name}")
        try:
            result[name] = float(found[name.lower()])
        except ValueError:
            raise SimulationFailed(f"{name} = {found[name.lower()]} is not a number") from None
    return result


KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")


def subcircuits(texts):
    """Map each subcircuit name to the element lines in its body, from SPICE texts."""
    bodies, current = {}, None
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                bodies[current].append(words)
    return bodies


def device_count(texts, top_lines):
    """Transistors and other elements below the given instance lines, counted through the hierarchy."""
    bodies = subcircuits(texts)
    counts = {"transistors": 0, "elements": 0}

    def visit(words, depth):
        if depth > 20:
            raise ValueError("subcircuit nesting too deep")
        kind = words[0][0].lower()
        if kind != "x":
            counts["elements"] += 1
            return
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        if model in KIT_DEVICES:
            counts["elements"] += 1
            if model.startswith("sg13_"):
                counts["transistors"] += 1
        elif model in bodies:
            for child in bodies[model]:
                visit(child, depth + 1)
        elif model.startswith("sg13g2_"):
            counts["elements"] += 1
        else:
            raise ValueError(f"unknown subcircuit {model}")

    for line in top_lines:
        visit(line.split(), 0)
    return counts

"""CPU of each bench run of a signoff run, from the run folders it leaves."""

import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class TableError(RuntimeError):
    pass


def run_seconds(folder):
    """Seconds of one run folder and how they were found.

    A command bench prints its own CPU as cpu_s in command.log, the last such line counting. A
    deck has no such line, so its ngspice run is timed from the netlist written before it to its
    run.log's last write, which is wall time of a single-threaded run.
    """
    command = folder / "command.log"
    if command.is_file():
        printed = PRINTED.findall(command.read_text(errors="replace"))
        if not printed:
            raise TableError(f"{command}: the bench printed no cpu_s")
        try:
            return float(printed[-1]), "cpu"
        except ValueError:
            raise TableError(f"{command}: cpu_s = {printed[-1]} is not a number") from None
    log, netlist = folder / "run.log", folder / "cells.spice"
    if not (folder / "run.sp").is_file() or not log.is_file():
        raise TableError(f"{folder}: neither a command's log nor a deck's run")
    if not netlist.is_file():
        raise TableError(f"{folder}: a deck run without its cells.spice")
    return max(0.0, log.stat().st_mtime - netlist.stat().st_mtime), "wall"


def runs(out):
    """(part, bench, point, seconds, how) for every bench run under a signoff out folder.

    The rows' runs lie in spec/BENCH/POINT, and each fault's in faults/NAME/run/spec/BENCH/POINT.
    """
    out = Path(out)
    if not (out / "spec").is_dir():
        raise TableError(f"{out}: no spec folder, so no rows ran")
    found = []
    for spec in sorted(out.glob("spec")) + sorted(out.glob("faults/*/run/spec")):
        part = "rows" if spec.parent == out else f"fault {spec.parents[1].name}"
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            seconds, how = run_seconds(folder)
            found.append((part, folder.parent.name, folder.name, seconds, how))
    if not found:
        raise TableError(f"{out}: no bench run found")
    return found


def table(found):
    lines = ["| Part | Bench | Point | Seconds | Measure |", "|---|---|---|---|---|"]
    for part, bench, point, seconds, how in found:
        lines.append(f"| {part} | {bench} | {point} | {seconds:.0f} | {how} |")
    totals = {}
    for part, bench, _, seconds, how in found:
        key = (part, bench, how)
        totals[key] = totals.get(key, 0.0) + seconds
    lines += ["", "| Part | Bench | Total seconds | Measure |", "|---|---|---|---|"]
    for (part, bench, how), seconds in totals.items():
        lines.append(f"| {part} | {bench} | {seconds:.0f} | {how} |")
    cpu = sum(seconds for *_, seconds, how in found if how == "cpu")
    wall = sum(seconds for *_, seconds, how in found if how == "wall")
    lines.append("")
    lines.append(f"command benches, their own CPU: {cpu:.0f} s; deck runs, wall time: {wall:.0f} s")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: cpu_table.py build/signoff/NAME [...]")
    for out in argv[1:]:
        print(f"CPU of the bench runs in {out}")
        print(table(runs(out)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        raise SystemExit(f"cpu_table: {error}")

"""Print the README's table of results from a signoff run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")


def limits():
    rows = {}
    for path in (ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f">= {row['min']}")
            if "max" in row:
                bound.append(f"<= {row['max']}")
            rows[row["name"]] = (" and ".join(bound), row.get("unit", ""), row["figure"].split(".")[0],
                                 row.get("stretch", False), row.get("corners", list(CORNERS)))
    return rows


def main(values_path):
    table = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append((record["value"], record["netlist"]))
    bounds = limits()
    print("| Row | Limit | tt | slow | fast | Bench, source |")
    print("|---|---|---|---|---|---|")
    for name, (bound, unit, bench, stretch, corners) in bounds.items():
        found = table.get(name, {})
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("-")
                continue
            values = [value for value, _ in found.get(corner, [])]
            if corner == "tt" and len(values) > 1:
                numbers = sorted(float(value) for value in values)
                cells.append(f"{numbers[0]:g} to {numbers[-1]:g} ({len(values)} samples)")
            else:
                cells.append(values[0] if values else "not run")
        sources = sorted({netlist for runs in found.values() for _, netlist in runs}) or ["pending"]
        label = f"{name} (stretch)" if stretch else name
        print(f"| {label} | {bound} {unit} | {' | '.join(cells)} | {bench}, {', '.join(sources)} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: results_table.py build/signoff/pll/spec/values.csv")
    main(sys.argv[1])

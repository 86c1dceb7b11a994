#!/usr/bin/env python3
# ============================================================================
# results_table.py  README table of results from a signoff run
# ============================================================================

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def meets(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def table(limits_path, values_path):
    specs = tomllib.loads(Path(limits_path).read_text())["spec"]
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["netlist"])

    lines = ["| row | limit | tt | worst corner | met | view |", "|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        if name not in values or "tt" not in values[name]:
            lines.append(f"| {name} | {limit_text(spec)} | no figure | | not built | |")
            continue
        corners = values[name]
        value, view = corners["tt"]
        worst_corner, (worst, _) = min(corners.items(), key=lambda item: margin(spec, item[1][0]))
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | {value:.4g} | {worst:.4g} at {worst_corner} "
                     f"| {'yes' if meets(spec, worst) else 'no'} | {view} |")
    return "\n".join(lines)


def margin(spec, value):
    return min(value - spec.get("min", -float("inf")), spec.get("max", float("inf")) - value)


def main(argv):
    limits = ROOT / "signoff" / "column.limits.toml"
    values = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "column" / "spec" / "values.csv"
    if not values.exists():
        raise SystemExit(f"results_table: {values} not found; run signoff first")
    print(table(limits, values))


if __name__ == "__main__":
    main(sys.argv)

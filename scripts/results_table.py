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


def table(limits_path, values_path, drawn=""):
    specs = tomllib.loads(Path(limits_path).read_text())["spec"]
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["netlist"])

    lines = ["| row | limit | tt | worst corner | met | view |", "|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        corners = values.get(name, {})
        # A row of fixed-seed samples runs at tt alone; its worst sample stands for tt.
        samples = {where: figure for where, figure in corners.items() if where.startswith("tt sample")}
        if "tt" not in corners and samples:
            corners = dict(corners, tt=min(samples.values(), key=lambda figure: margin(spec, figure[0])))
        if "tt" not in corners:
            lines.append(f"| {name} | {limit_text(spec)} | no figure | | not built | |")
            continue
        value, view = corners["tt"]
        worst_corner, (worst, _) = min(corners.items(), key=lambda item: margin(spec, item[1][0]))
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | {value:.4g} | {worst:.4g} at {worst_corner} "
                     f"| {'yes' if meets(spec, worst) else 'no'} | {view_of(spec, view, drawn)} |")
    return "\n".join(lines)


# signoff names a configuration "schematic" while any block in it is, so the
# view is read from the row itself.
def view_of(spec, netlist, drawn):
    if "(model" in spec.get("about", ""):
        return "model"
    if spec["figure"].split(".")[0] in ("logic", "flow"):
        return "RTL" if spec["figure"].startswith("logic.") else "routed logic"
    if netlist == "schematic" and drawn:
        return f"schematic, {drawn} extracted"
    return netlist


def margin(spec, value):
    return min(value - spec.get("min", -float("inf")), spec.get("max", float("inf")) - value)


def main(argv):
    limits = ROOT / "signoff" / "column.limits.toml"
    values = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "column" / "spec" / "values.csv"
    # argv[2] names the drawn blocks, for example "OTA and array"
    if not values.exists():
        raise SystemExit(f"results_table: {values} not found; run signoff first")
    drawn = argv[2] if len(argv) > 2 else ""
    print(table(limits, values, drawn))


if __name__ == "__main__":
    main(sys.argv)

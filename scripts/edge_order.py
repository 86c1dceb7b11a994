#!/usr/bin/env python3
# ============================================================================
# edge_order.py  Break and make order of switch gates at each edge
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

import rows_file

BAND = 0.1            # share of a driver's supply that still counts as its rail
SAMPLE_NS = 2.0       # enables are read this long before each falling edge
REQUIRED = ("time", "clk", "vdd", "vtop", "brk_b_n")
GATE = re.compile(r"^(gb?)_(top|bottom)_(\w+)$")


# ---------------------------------------------------------------- waveforms
def read_waves(path):
    """Columns of an ngspice wrdata file with one time scale and vector names,
    time in ns."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0]]
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name is repeated")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9
    return waves


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    steps = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    times = []
    for index in steps:
        share = (level - wave[index]) / (wave[index + 1] - wave[index])
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return times


def first_crossing(time, wave, level, rising, start, stop):
    for moment in crossings(time, wave, level, rising):
        if start <= moment < stop:
            return moment
    return None


def span(time, wave, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, wave)
    return np.concatenate(([ends[0]], wave[inside], [ends[1]]))


# ---------------------------------------------------------------- switches
def switches(waves):
    """{(kind, name): [(polarity, wave)]}, every switch with its enable and a g gate."""
    found = {}
    for column, wave in waves.items():
        match = GATE.match(column)
        if match:
            polarity, kind, name = match.groups()
            found.setdefault((kind, name), []).append((polarity, wave))
    if not found:
        raise ValueError("no gate columns")
    for (kind, name), gates in found.items():
        if f"en_{kind}_{name}" not in waves:
            raise ValueError(f"no enable for switch {kind} {name}")
        if "g" not in [polarity for polarity, _ in gates]:
            raise ValueError(f"switch {kind} {name} has no g gate")
    return found


def logic_level(time, wave, supply, moment, label):
    value = float(np.interp(moment, time, wave))
    if value > (1 - BAND) * supply:
        return 1
    if value < BAND * supply:
        return 0
    raise ValueError(f"{label} is {value:.3f} V at {moment:.1f} ns, neither low nor high")


def rail(polarity, state, supply):
    return supply if (polarity == "g") == bool(state) else 0.0


def move_times(time, gates, old, new, supply, edge, end, label, errors):
    """When the first gate of a switch leaves its old rail and the last one
    reaches the new rail, or None where a gate fails to move cleanly."""
    band = BAND * supply
    starts, dones = [], []
    for polarity, wave in gates:
        source, target = rail(polarity, old, supply), rail(polarity, new, supply)
        rising = target > source
        toward = 1.0 if rising else -1.0
        start = first_crossing(time, wave, source + toward * band, rising, edge, end)
        done = None if start is None else first_crossing(time, wave, target - toward * band, rising, start, end)
        if done is None:
            errors.append(f"{edge:.1f} ns: {label} gate {polarity} does not complete its move")
            return None

        # the first point is the crossing itself, on the band's edge
        settled = float(np.max(np.abs(span(time, wave, done, end)[1:] - target)))
        if settled > band:
            errors.append(f"{edge:.1f} ns: {label} gate {polarity} leaves its new level by {settled:.3f} V")
        starts.append(start)
        dones.append(done)
    return min(starts), max(dones)


# ---------------------------------------------------------------- judging
# A gate is at a rail while within BAND of it. A move begins when the first
# gate of a switch leaves its old rail and is over when the last one reaches the
# new rail. Closings are timed against the later of the bottom break strobe and
# every opening at the same edge, so an edge with no opening still needs a break.
def judge(waves):
    """Order errors, gaps and glitch of every edge after the first, and the list
    of what went wrong."""
    time, vdd = waves["time"], waves["vdd"]
    found = switches(waves)
    rises = crossings(time, waves["clk"], 0.5 * float(np.max(vdd)), True)
    falls = crossings(time, waves["clk"], 0.5 * float(np.max(vdd)), False)

    errors, break_gaps, make_gaps, glitch = [], [], [], 0.0
    kinds = dict.fromkeys(("top opens", "top closes", "bottom opens", "bottom closes", "stays on", "stays off"), 0)
    edges, paired = 0, False
    for edge in rises[1:]:
        before = [fall for fall in falls if fall < edge]
        after = [fall for fall in falls if fall > edge]
        if not before or not after:
            continue
        launch, end = before[-1], after[0]
        edges += 1
        supply_logic = float(np.interp(edge, time, vdd))
        openings, closings, opening_kinds = [], [], set()

        for (kind, name), gates in sorted(found.items()):
            supply = float(np.interp(edge, time, waves["vtop" if kind == "top" else "vdd"]))
            band = BAND * supply
            enable = waves[f"en_{kind}_{name}"]
            label = f"{kind} {name}"
            old = logic_level(time, enable, supply_logic, launch - SAMPLE_NS, f"enable of {label}")
            new = logic_level(time, enable, supply_logic, end - SAMPLE_NS, f"enable of {label}")

            # held until the edge
            early = max(float(np.max(np.abs(span(time, wave, launch, edge) - rail(polarity, old, supply))))
                        for polarity, wave in gates)
            if early > band:
                errors.append(f"{edge:.1f} ns: {label} moves {early:.3f} V before the edge")

            if old == new:
                kinds["stays on" if old else "stays off"] += 1
                deviation = max(float(np.max(np.abs(span(time, wave, edge, end) - rail(polarity, old, supply))))
                                for polarity, wave in gates)
                glitch = max(glitch, deviation)
                if deviation > band:
                    errors.append(f"{edge:.1f} ns: {label} is held but its gate moves {deviation:.3f} V")
                continue

            kinds[f"{kind} {'closes' if new else 'opens'}"] += 1
            if not new:
                opening_kinds.add(kind)
            times = move_times(time, gates, old, new, supply, edge, end, label, errors)
            if times:
                (closings if new else openings).append((kind, name, *times))

        # tops open before bottoms begin to
        paired = paired or opening_kinds == {"top", "bottom"}
        for top in [item for item in openings if item[0] == "top"]:
            for bottom in [item for item in openings if item[0] == "bottom"]:
                gap = bottom[2] - top[3]
                break_gaps.append(gap)
                if gap <= 0:
                    errors.append(f"{edge:.1f} ns: bottom {bottom[1]} begins to open {-gap:.3f} ns before "
                                  f"top {top[1]} has opened")

        # closings after every break
        strobe = first_crossing(time, waves["brk_b_n"], (1 - BAND) * supply_logic, False, edge, end)
        for closing in closings:
            if strobe is None:
                errors.append(f"{edge:.1f} ns: {closing[0]} {closing[1]} closes with no bottom break strobe")
                continue
            reference = max([strobe] + [opening[3] for opening in openings])
            gap = closing[2] - reference
            make_gaps.append(gap)
            if gap <= 0:
                errors.append(f"{edge:.1f} ns: {closing[0]} {closing[1]} begins to close {-gap:.3f} ns "
                              f"before the break is over")

    if edges == 0:
        raise ValueError("no rising clock edge to judge")
    absent = [kind for kind, count in kinds.items() if count == 0]
    if absent:
        raise ValueError(f"the sequence has no switch that {', '.join(absent)}")
    if not paired:
        raise ValueError("no edge opens a top and a bottom switch together")

    results = {
        "order_errors": len(errors),
        "edges_judged": edges,
        "moves_judged": sum(kinds[kind] for kind in ("top opens", "top closes", "bottom opens", "bottom closes")),
        "glitch_max_mv": 1e3 * glitch,
    }
    # A gap is left out where a move it needs failed, which is counted above.
    if break_gaps:
        results["break_gap_min_ns"] = min(break_gaps)
    if make_gaps:
        results["make_gap_min_ns"] = min(make_gaps)
    return results, errors


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: edge_order.py [gates.txt]   (default $SIGNOFF_DIR/gates.txt)")
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("SIGNOFF_DIR is not set")
        path = Path(folder) / "gates.txt"
    try:
        results, errors = judge(read_waves(path))
    except (OSError, ValueError) as error:
        raise SystemExit(f"edge_order: {error}")
    for error in errors:
        print(f"edge at {error}")
    rows_file.print_figures(results)


if __name__ == "__main__":
    main(sys.argv)

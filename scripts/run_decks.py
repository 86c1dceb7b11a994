#!/usr/bin/env python3
# ============================================================================
# run_decks.py  Parallel column decks of the command benches
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_post  # noqa: E402
import rows_file  # noqa: E402
import stimulus  # noqa: E402

VDD_STEP = 0.01


# ---------------------------------------------------------------- deck assembly
INCLUDE = re.compile(r'^\.include "\$ROOT/([^"]+)"\s*$', re.M)


def inline(text):
    """Project includes in place, with $ROOT resolved, as signoff does for its decks."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def deck_text(body, header, netlist, stimulus_path=None, clock=None):
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    if stimulus_path:
        rest = re.sub(r'\.include "\$ROOT/build/stim/[^"]+"', f'.include "{stimulus_path}"', rest)
    rest = inline(rest)
    if clock:
        if "\n.control\n" not in rest:
            raise ValueError("deck has no .control line to put the clock before")
        rest = rest.replace("\n.control\n", f"\n{clock}\n\n.control\n", 1)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{rest}\n"


def write_deck(folder, name, body, header, rows, cut_ns=None, clock=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    stimulus_path = work / "stimulus.sp"
    stimulus_path.write_text(stimulus.stimulus(rows, cut_ns))
    deck = work / "deck.sp"
    deck.write_text(deck_text(body, header, os.environ["SIGNOFF_NETLIST"], stimulus_path, clock))
    return work


def run_all(works):
    jobs = []
    for work in works:
        log = open(work / "deck.log", "w")
        jobs.append((work, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log,
                                            stderr=subprocess.STDOUT)))
    failed = [work.name for work, job in jobs if job.wait() != 0]
    for work, _ in jobs:
        text = (work / "deck.log").read_text(errors="replace")
        # ngspice goes on after a failed measure or a d_cosim that did not load
        if re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|failed to load", text, re.M):
            failed.append(work.name)
    if failed:
        raise SystemExit(f"run_decks: deck {', '.join(sorted(set(failed)))} failed, see deck.log")


def corner_header(folder, vdd):
    """The corner header with the supply moved to vdd."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:.4f}", text, flags=re.M)
    if count != 1:
        raise SystemExit("run_decks: the header sets vdd other than once")
    path = folder / f"header_{vdd:.4f}.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- column_ramp
def column_ramp(folder):
    table = ROOT / "benches" / "levels" / "column_ramp.csv"
    rows = stimulus.read_levels(table)
    body = (ROOT / "benches" / "column.sp").read_text()
    header = os.environ["SIGNOFF_HEADER"]
    parts = [rows[index::3] for index in range(3)]
    works = [write_deck(folder, f"part{index}", body, header, part) for index, part in enumerate(parts)]
    run_all(works)

    merged, kinds = [], []
    for work, part in zip(works, parts):
        merged += column_post.read_rows(work / "rows.txt")
        kinds += [(kind, gain) for kind, gain, _, _ in part]
    return column_post.figures(merged, kinds)


# ---------------------------------------------------------------- settle
# Gain 1 rows whose first decision is +1, one just above VTHP and one with the
# bench threshold 100 mV low so that the DAC step reaches Vref.
SETTLE_CASES = (("nominal", 0.965, 0.555), ("low_threshold", 0.865, 0.445))
AMPLIFY_NS = 2300.0       # rising edge that starts A2
STRETCH_NS = 1000.0


def settle_clock(stretched):
    """Bench clock with A2 and S2 stretched, or as usual."""
    amplify = stimulus.FIRST_NS + AMPLIFY_NS
    long_edges = (amplify, amplify + STRETCH_NS) if stretched else ()
    edges, time = [], 50.0
    while time < amplify + 2 * STRETCH_NS + 300.0:
        period = STRETCH_NS if any(abs(time - edge) < 1.0 for edge in long_edges) else 100.0
        edges.append((time, period))
        time += period
    points = ["0 0"]
    for rise, period in edges:
        fall = rise + period / 2
        points += [f"{rise - 0.5:.1f}n 0", f"{rise + 0.5:.1f}n {{vdd}}", f"{fall - 0.5:.1f}n {{vdd}}",
                   f"{fall + 0.5:.1f}n 0"]
    return "Vclock clk_source 0 PWL(" + " ".join(points) + ")\nRclock clk_source clk 100"


def settle(folder):
    body = (ROOT / "benches" / "settle.sp").read_text()
    header = os.environ["SIGNOFF_HEADER"]
    works = []
    for name, threshold, swing in SETTLE_CASES:
        rows = [("level", 1, 1.2, round(1.2 - swing, 4))]
        for stretched in (False, True):
            text = body.replace("{vthp_bench}", f"{threshold}")
            text = text.replace("{phase_ns}", f"{STRETCH_NS if stretched else 100.0}")
            works.append(write_deck(folder, f"{name}_{'stretched' if stretched else 'clocked'}", text, header,
                                    rows, clock=settle_clock(stretched)))
    run_all(works)

    results, worst = {}, 0.0
    for index, (name, _, _) in enumerate(SETTLE_CASES):
        clocked = read_values(works[2 * index] / "settle.txt")
        settled = read_values(works[2 * index + 1] / "settle.txt")
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        if clocked["hi"] < half or settled["hi"] < half:
            raise SystemExit(f"run_decks: case {name} did not decide +1 in both runs")
        for phase in ("amplify", "sample"):
            error = 1e3 * abs(clocked[f"y_{phase}"] - settled[f"y_{phase}"])
            results[f"err_{phase}_{name}_mv"] = error
            results[f"step_{phase}_{name}_mv"] = 1e3 * abs(settled[f"y_{phase}"] - clocked[f"y_before_{phase}"])
            worst = max(worst, error)
    results["err_mv"] = worst
    return results


def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"run_decks: {path}: unreadable line {line!r}")
        if not math.isfinite(values[name.strip()]):
            raise SystemExit(f"run_decks: {path}: {name.strip()} is not finite")
    return values


# ---------------------------------------------------------------- psr
PSR_CUT_NS = 2400.0       # rows end after A2
PSR_FIELDS = ("row", "gain", "y_s1", "y_a2")


def psr(folder):
    table = ROOT / "benches" / "levels" / "psr.csv"
    rows = stimulus.read_levels(table)
    body = (ROOT / "benches" / "psr_sampled.sp").read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    works = [write_deck(folder, name, body, corner_header(folder, level), rows, cut_ns=PSR_CUT_NS)
             for name, level in (("nominal", vdd), ("raised", vdd + VDD_STEP))]

    ac = folder / "ac"
    ac.mkdir(exist_ok=True)
    ac_body = (ROOT / "benches" / "psr_ac.sp").read_text()
    (ac / "deck.sp").write_text(deck_text(ac_body, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run_all(works + [ac])

    results = {}
    nominal = rows_file.read_rows(works[0] / "rows.txt", PSR_FIELDS)
    raised = rows_file.read_rows(works[1] / "rows.txt", PSR_FIELDS)
    if len(nominal) != len(rows) or len(raised) != len(rows):
        raise SystemExit("run_decks: psr decks did not convert every row")
    sampled = []
    for before, after in zip(nominal, raised):
        gain = int(before["gain"])
        for point in ("y_s1", "y_a2"):
            change = abs(after[point] - before[point]) / VDD_STEP
            rejection = -20 * math.log10(max(change, 1e-6))
            results[f"sampled_{point}_g{gain}_db"] = rejection
            sampled.append(rejection)
    results["sampled_worst_db"] = min(sampled)

    ac_figures = printed_figures(ac / "deck.log")
    for name in ("psr_ac_100k_db", "psr_ac_5m_db"):
        if name not in ac_figures:
            raise SystemExit(f"run_decks: {name} missing from the hold .ac deck")
        results[name] = ac_figures[name]
    results["psr_100k_db"] = min(results["psr_ac_100k_db"], results["sampled_worst_db"])
    results["psr_5m_db"] = min(results["psr_ac_5m_db"], results["sampled_worst_db"])
    return results


def printed_figures(log):
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# ---------------------------------------------------------------- main
PLANS = {"column_ramp": column_ramp, "settle": settle, "psr": psr}


def main(argv):
    if len(argv) != 2 or argv[1] not in PLANS:
        raise SystemExit(f"usage: run_decks.py {'|'.join(PLANS)}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"run_decks: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = PLANS[argv[1]](folder)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"run_decks: {error}")
    rows_file.print_figures(results)


if __name__ == "__main__":
    main(sys.argv)

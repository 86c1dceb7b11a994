#!/usr/bin/env python3
# ============================================================================
# run_decks.py  Decks and figures of the command benches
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
import cycle_check  # noqa: E402
import pga_post  # noqa: E402
import rows_file  # noqa: E402
import stimulus  # noqa: E402
import tone_spectrum  # noqa: E402

VDD_STEP = 0.01
PRINTED_VOLTS = 1e-6      # resolution of the levels that the decks echo
HELD_VOLTS = 1e-7         # resolution of the levels that psr_sampled.sp prints


# ---------------------------------------------------------------- deck assembly
INCLUDE = re.compile(r'^\.include "\$ROOT/([^"]+)"\s*$', re.M)


def inline(text):
    """Project includes in place, with $ROOT resolved, as signoff does for its decks."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def deck_text(body, header, netlist, stimulus_path=None):
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    if stimulus_path:
        rest = re.sub(r'\.include "\$ROOT/build/stim/[^"]+"', f'.include "{stimulus_path}"', rest)
    rest = with_corner_params(inline(rest))
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{rest}\n"


# The header sets the corner's parameters ahead of the deck, whose own
# defaults would then win. A corner's reference current is set again after
# them, as signoff does for its plain decks.
def with_corner_params(text):
    value = os.environ.get("SIGNOFF_IREF")
    if not value:
        return text
    ends = [match.start() for match in re.finditer(r"^\.end\s*$", text, re.M)]
    at = ends[-1] if ends else len(text)
    return f"{text[:at]}.param iref={value}\n{text[at:]}"


def write_deck(folder, name, body, header, rows, edit=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    stimulus_path = work / "stimulus.sp"
    stimulus_path.write_text(stimulus.stimulus(rows))
    text = deck_text(body, header, os.environ["SIGNOFF_NETLIST"], stimulus_path)
    (work / "deck.sp").write_text(edit(text) if edit else text)
    return work


# The comparator thresholds ramp up with the supply like every reference.
def moved_thresholds(text, thresholds):
    for name, level in zip(("Vvthp", "Vvthn"), thresholds):
        text, count = re.subn(rf"^({name}\s+\S+\s+0\s+PWL\(0 0\s+200n )[0-9.]+\)",
                              rf"\g<1>{level:.3f})", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"run_decks: {name} not found once in the deck")
    return text


def run_all(works, at_once=1):
    """Runs the decks, at most at_once of them side by side, and adds up their CPU time."""
    failed, pending, running = [], list(works), []
    while pending or running:
        while pending and len(running) < at_once:
            work = pending.pop(0)
            with open(work / "deck.log", "w") as log:
                running.append((work, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log,
                                                       stderr=subprocess.STDOUT)))
        work, job = running.pop(0)
        if job.wait() != 0:
            failed.append(work.name)
    for work in works:
        text = (work / "deck.log").read_text(errors="replace")
        # ngspice goes on after a failed measure or a d_cosim that did not load
        if re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|failed to load", text, re.M):
            failed.append(work.name)
    if failed:
        raise SystemExit(f"run_decks: deck {', '.join(sorted(set(failed)))} failed, see deck.log")
    return sum(read_values(work / "cpu.txt")["cpu_s"] for work in works)


def corner_header(folder, vdd):
    """The corner header with the supply moved to vdd."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:.4f}", text, flags=re.M)
    if count != 1:
        raise SystemExit("run_decks: the header sets vdd other than once")
    path = folder / f"header_{vdd:.4f}.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- column and column_ramp
# Each share of level rows is one deck from power-up, and the decks run side
# by side. The rows come back in the order of the shares. Power is the
# row-weighted mean of the figures of the first powered decks, all by default.
def run_shares(folder, shares, edits, header=None, powered=None):
    body = (ROOT / "benches" / "column.sp").read_text()
    header = header or os.environ["SIGNOFF_HEADER"]
    works = [write_deck(folder, f"part{index}", body, header, share, edit)
             for index, (share, edit) in enumerate(zip(shares, edits))]
    cpu = run_all(works, at_once=len(works))

    powered = len(shares) if powered is None else powered
    merged, power, total = [], 0.0, sum(len(share) for share in shares[:powered])
    cycles = {"illegal_enables": 0, "residue_error_mv": 0.0}
    for index, (work, share) in enumerate(zip(works, shares)):
        rows = column_post.read_rows(work / "rows.txt")
        if len(rows) != len(share):
            raise SystemExit(f"run_decks: {work.name} converted {len(rows)} rows of {len(share)}")
        merged += rows
        figures = printed_figures(work / "deck.log")
        if "p_mw" not in figures:
            raise SystemExit(f"run_decks: p_mw missing from {work.name}")
        if index < powered:
            power += figures["p_mw"] * len(share) / total
        checked = cycle_check.figures(work, len(share))
        write_cycle_report(work, checked)
        cycles["illegal_enables"] += checked["illegal_enables"]
        cycles["residue_error_mv"] = max(cycles["residue_error_mv"], checked["residue_error_mv"])
    return merged, power, cpu, cycles


def write_cycle_report(work, checked):
    """Each enable fault and DAC mismatch of a deck, for reading after a run."""
    lines = [f"{time * 1e9:.1f} ns  {reason}" for time, reason in checked["enable_faults"]]
    lines += [f"row {row} count {count}  decision {digit:+d}, DAC enables closed: {', '.join(closed) or 'none'}"
              for row, count, digit, closed in checked["dac_mismatches"]]
    row, count, error = checked["worst_residue"]
    lines.append(f"worst residue error {1e3 * error:+.3f} mV in row {row}, amplify at count {count}")
    (work / "cycles.txt").write_text("\n".join(lines) + "\n")


def column_rows(folder, levels, parts, edit=None, extra=()):
    """Figures of the level rows in parts decks, and of each (name, rows,
    edit, parts) of extra, all decks side by side. An extra's figures end in
    its name."""
    rows = stimulus.read_levels(ROOT / "benches" / "levels" / f"{levels}.csv")
    shares, edits = [rows[index::parts] for index in range(parts)], [edit] * parts
    for _, extra_rows, extra_edit, extra_parts in extra:
        size = math.ceil(len(extra_rows) / extra_parts)
        shares += [extra_rows[first:first + size] for first in range(0, len(extra_rows), size)]
        edits += [extra_edit] * math.ceil(len(extra_rows) / size)
    merged, power, cpu, cycles = run_shares(folder, shares, edits, powered=parts)

    count = len(rows)
    kinds = [(kind, gain) for share in shares[:parts] for kind, gain, _, _ in share]
    results = column_post.figures(merged[:count], kinds)
    results["p_mw"] = power
    for name, extra_rows, _, _ in extra:
        part = merged[count:count + len(extra_rows)]
        count += len(extra_rows)
        figures = column_post.figures(part, [(kind, gain) for kind, gain, _, _ in extra_rows])
        for key in ("err_lsb", *(key for key in figures if key.startswith("code_"))):
            results[f"{key}_{name}"] = figures[key]
    results.update(cycles)
    results["cpu_s"] = cpu
    return results


# At tt the rows of column run again at 9 and 11 uA of reference current,
# each in two decks of consecutive rows, so that rows of one gain follow one
# another as in a frame. Power is that of the 10 uA decks alone.
IREF_STEPS = (("iref9", "9u"), ("iref11", "11u"))
IREF_LINE = re.compile(r"^\.param iref = 10u\s*$", re.M)


def with_iref(value):
    def edit(text):
        text, count = IREF_LINE.subn(f".param iref = {value}", text)
        if count != 1:
            raise SystemExit("run_decks: the default reference current not found once in the deck")
        return text
    return edit


def column(folder):
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        return column_rows(folder, "column", 2)
    if os.environ.get("SIGNOFF_IREF"):
        raise SystemExit("run_decks: a corner that sets iref leaves no room for the 9 and 11 uA rows")
    rows = stimulus.read_levels(ROOT / "benches" / "levels" / "column.csv")
    return column_rows(folder, "column", 2, extra=[(name, rows, with_iref(value), 2) for name, value in IREF_STEPS])


# The conversion of make: dark and full scale at gain 8 in one deck.
def one(folder):
    return column_rows(folder, "one", 1)


def column_ramp(folder):
    return column_rows(folder, "column_ramp", 3)


# ---------------------------------------------------------------- s1_step
# Dark and full scale of gains 1 and 8 from the rows of column, each a deck
# that stops after S1, at the tolerance of s1_step.sp.
# The resolution is the spread's change from reltol 1e-5 to 1e-6 at ff_hot,
# rounded up (doc/notes.md, 49).
S1_GAINS = (1, 8)
S1_RESOLUTION_MV = 0.025


def s1_step(folder):
    rows = [row for row in stimulus.read_levels(ROOT / "benches" / "levels" / "column.csv")
            if row[1] in S1_GAINS and row[0] in ("dark", "full")]
    body = (ROOT / "benches" / "s1_step.sp").read_text()
    works = [write_deck(folder, f"{row[0]}_g{row[1]}", body, os.environ["SIGNOFF_HEADER"], [row]) for row in rows]
    results = {"cpu_s": run_all(works, at_once=len(works))}

    steps, faults = {}, 0
    for work, (kind, gain, _, _) in zip(works, rows):
        values = read_values(work / "s1.txt")
        steps.setdefault(gain, []).append(1e3 * (values["y_s1"] - values["y_signal"]))
        results[f"s1_step_mv_{kind}_g{gain}"] = steps[gain][-1]
        faults += len(cycle_check.strobe_faults(work))
    for gain in S1_GAINS:
        if len(steps.get(gain, [])) < 2:
            raise SystemExit(f"run_decks: no dark and full rows at gain {gain} in column.csv")
        results[f"s1_step_spread_mv_g{gain}"] = max(steps[gain]) - min(steps[gain])
    results["s1_step_resolution_mv"] = S1_RESOLUTION_MV
    results["illegal_enables"] = faults
    return results


# Outside CI: the top of the gain-1 range, and the ramp with both comparator
# thresholds moved 100 mV outwards, which the redundancy must absorb.
def range_end(folder):
    return column_rows(folder, "range_end", 3)


def threshold_ramp(folder):
    return column_rows(folder, "column_ramp", 3, edit=lambda text: moved_thresholds(text, (VTHP + 0.1, VTHN - 0.1)))


# Dark and full scale at gain 8 with the largest OTA input offset of the
# fixed-seed samples of ota_offset (tt, schematic), lumped at the OTA's VCMI
# input.
OTA_OFFSET_MV = 9.83


def offset_at_ota(text):
    text, count = re.subn(r"^(xota\s+)vcmi(\s)", r"\1vcmi_offset\2", text, flags=re.M)
    if count != 1:
        raise SystemExit("run_decks: the OTA instance of the core not found once")
    return text.replace("\nxota", f"\nVota_offset vcmi_offset vcmi {OTA_OFFSET_MV}m\nxota", 1)


def mismatch_column(folder):
    results = column_rows(folder, "mismatch_column", 1, edit=offset_at_ota)
    results["ota_offset_mv"] = OTA_OFFSET_MV
    return results


# ---------------------------------------------------------------- psr_tone
# Outside CI: gain-8 rows at mid-scale with a dither of a quarter LSB a row,
# repeating every four rows, and a VDD tone of 7 cycles over the 16 rows, so
# that the tone falls on bin 7 and the dither on bins 4 and 8. The supply is
# centred inside 1.71 to 1.89 V, and the clock and the logic levels sit at
# that centre.
TONE_V = 0.04
TONE_CYCLES = 7
TONE_PARTS = 4
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_LINE = re.compile(r"^Vsupply\s+vdd_source\s+0\s+PWL\(0 0\s+200n \{vdd\}\)[ \t]*$", re.M)


def supply_tone(text, amplitude, frequency, phase):
    """The deck with a tone in series with its supply from the end of the
    ramp, at phase (degrees) there."""
    held = amplitude * math.sin(math.radians(phase))
    lines = [
        "* ---------------------------------------------------------------- supply tone",
        "* This deck converts a run of consecutive rows, and its tone has the phase",
        "* that one continuous tone would have at the first of them. Every row starts",
        "* from a full reset of the column, so a row's code depends only on the supply",
        "* during that row, and the decks together give the codes of one long run.",
        "* The tone source holds its starting value until its delay, so the ramp",
        "* starts from minus that value and VDD still rises from zero.",
        f"Vsupply   vdd_ramp    0           PWL(0 {-held:.6f}  {RAMP_NS:.0f}n {{vdd}})",
        f"Vtone     vdd_source  vdd_ramp    SIN(0 {amplitude} {frequency:.9g} {RAMP_NS:.0f}n 0 {phase:.6f})",
    ]
    text, count = SUPPLY_LINE.subn(lambda _: "\n".join(lines), text)
    if count != 1:
        raise SystemExit("run_decks: the supply source not found once in the deck")
    return text


def tone_phase(frequency, first_row):
    """Phase in degrees at the end of the ramp of a deck whose first row is
    first_row, for a tone that starts at zero phase with row 0."""
    seconds = (RAMP_NS + first_row * stimulus.ROW_NS - stimulus.FIRST_NS) * 1e-9
    return 360 * ((frequency * seconds) % 1.0)


def psr_tone(folder):
    levels = stimulus.read_levels(ROOT / "benches" / "levels" / "psr_tone.csv")
    if len(levels) % TONE_PARTS:
        raise SystemExit(f"run_decks: {len(levels)} rows do not share out over {TONE_PARTS} decks")
    size = len(levels) // TONE_PARTS
    firsts = range(0, len(levels), size)
    frequency = TONE_CYCLES / (len(levels) * stimulus.ROW_NS * 1e-9)

    # supply centre
    low, high = SUPPLY_RANGE
    centre = min(max(float(os.environ["SIGNOFF_VDD"]), low + TONE_V), high - TONE_V)
    header = corner_header(folder, centre)

    def edit(first):
        return lambda text: supply_tone(text, TONE_V, frequency, tone_phase(frequency, first))

    shares = [levels[first:first + size] for first in firsts]
    merged, power, cpu, _ = run_shares(folder, shares, [edit(first) for first in firsts], header)

    # merged rows, numbered as one run
    lines = [" ".join(column_post.FIELDS)]
    for number, row in enumerate(merged):
        row["row"] = number
        lines.append(" ".join(f"{row[field]:.9g}" for field in column_post.FIELDS))
    (folder / "rows.txt").write_text("\n".join(lines) + "\n")

    results = {"supply_dc_v": centre, "tone_mv_peak": 1e3 * TONE_V, "tone_hz": frequency}
    results.update(tone_spectrum.figures(merged, levels, frequency, TONE_V))
    results["p_mw"] = power
    results["cpu_s"] = cpu
    return results


# ---------------------------------------------------------------- frozen transients
# The frozen column holds every gate on a source that follows its driver's
# supply. A switch that moves in the run gets its real driver instead, with its
# enable from the bench at the falling edge before the strobes, as the control
# launches it.
TOP_SWITCHES = ("rst", "tx_a", "tx_b", "tx_c", "tx_d", "tx_e", "tx_f", "tx_g",
                "tv_a", "tv_b", "tv_c", "tv_d", "tv_e", "tv_f", "tv_g")
EDGE_NS = 0.2             # enable edge, as from a standard-cell output
ENABLE_OHMS = 100
SETUP_EDGES = (250.0, 350.0)  # strobes that set every driver once the supply is up
SIGNAL_EDGE_NS = 450.0    # RST ends and SIG starts at this rising edge
SIGNAL_NS = 1000.0
RAMP_NS = 200.0
VTHP = 0.97               # VCM plus a quarter of Vref
VTHN = 0.75


# ---------------------------------------------------------------- strobe times
# Every frozen bench first runs nov on its column loads at its own corner and
# supply levels, and takes the strobes from there. Lines are (name, active low)
# and each is read as (start, end, start edge, end edge) in ns: the break and
# make lines after the rising clock edge, the comparator strobe from the
# falling edge to after the next rising one.
STROBE_LINES = (("brk_t_n", True), ("brk_b_n", True), ("mk", False))
STROBE_PARTS = ("start_ns", "end_ns", "start_edge_ns", "end_edge_ns")
LONGEST_EDGE_NS = 1.0


def strobe_times(folder, name, header=None):
    """Runs nov_strobes.sp with header and returns {line: (start, end, start
    edge, end edge)} for the break, make and comparator strobes, and its CPU
    seconds."""
    body = (ROOT / "benches" / "nov_strobes.sp").read_text()
    work = write_frozen(folder, name, inline(body), header)
    cpu = run_all([work])
    values = read_values(work / "strobes.txt")
    timing = {}
    for line in [line for line, _ in STROBE_LINES] + ["strobe"]:
        keys = [f"{line}_{part}" for part in STROBE_PARTS]
        missing = [key for key in keys if key not in values]
        if missing:
            raise SystemExit(f"run_decks: {', '.join(missing)} missing from {name}")
        start, end, start_edge, end_edge = (values[key] for key in keys)
        # The comparator strobe ends half a clock after it starts.
        length = end + 50 - start if line == "strobe" else end - start
        if not (0 < start < 50 and 0 < end < 50 and length > 0 and 0 < start_edge < LONGEST_EDGE_NS
                and 0 < end_edge < LONGEST_EDGE_NS):
            raise SystemExit(f"run_decks: {name} read {line} from {start} to {end} ns with edges of "
                             f"{start_edge} and {end_edge} ns")
        timing[line] = (start, end, start_edge, end_edge)
    return timing, cpu


def strobe_figures(timing, prefix="nov"):
    return {f"{prefix}_{line}_{part}": value for line, times in timing.items()
            for part, value in zip(STROBE_PARTS, times)}


def pulse_source(name, node, pulses, low=False):
    """Logic pulses (start, end, start edge, end edge) in ns through 100 ohm,
    active high or active low, each edge a straight ramp centred on its time.
    An active-low line rises with the supply."""
    idle, active = ("{vdd}", "0") if low else ("0", "{vdd}")
    points = ["0 0", f"{RAMP_NS:.0f}n {idle}"] if low else ["0 0", "1n 0"]
    for start, end, start_edge, end_edge in pulses:
        points += [f"{start - start_edge / 2:.4f}n {idle}", f"{start + start_edge / 2:.4f}n {active}",
                   f"{end - end_edge / 2:.4f}n {active}", f"{end + end_edge / 2:.4f}n {idle}"]
    return f"V{name} {node}_source 0 PWL({' '.join(points)})\nR{name} {node}_source {node} {ENABLE_OHMS}"


def level_source(name, node, first, changes, high="{vdd}"):
    """A logic level that starts at first and takes each (time, level) in turn."""
    points, level = [f"0 {high if first else 0}"], first
    for time, new in changes:
        if new != level:
            points += [f"{time:.1f}n {high if level else 0}", f"{time + EDGE_NS:.1f}n {high if new else 0}"]
            level = new
    return f"V{name} {node}_source 0 PWL({' '.join(points)})\nR{name} {node}_source {node} {ENABLE_OHMS}"


def powered_sources(vthp=VTHP, vthn=VTHN):
    """Supply, references and bias ramped from zero, as in a row from power-up.
    The operating point at zero has one solution, where the drivers' latches
    at full supply have two and the time steps after it can stall. The
    top-plate drivers' supply comes from the column's own regulator, so it
    moves with VDD as the column makes it do."""
    ramp = f"{RAMP_NS:.0f}n"
    lines = [f"Vsupply vdd 0 PWL(0 0 {ramp} {{vdd}})", f"Iref vdd iref PWL(0 0 {ramp} {{iref}})"]
    for name, value in (("vrp", 1.30), ("vcm", 0.86), ("vrn", 0.42), ("vthp", vthp), ("vthn", vthn),
                        ("vcmi", 0.46)):
        lines.append(f"V{name} {name}_source 0 PWL(0 0 {ramp} {value})")
    return lines


def frozen_deck(body, on, moves, edges, timing, compare=None, sources=(), thresholds=(VTHP, VTHN)):
    """The frozen column of body with the switches in on held closed, the
    switches of moves ({switch: [(ns, state)]}) on their drivers with the
    strobes of timing at the rising edges in edges, a comparator strobe in the
    low clock that ends at the rising edge compare (ns), and the bench's own
    sources in place of the frozen ones of the same name."""
    text = inline(body)
    sources = [*sources, *powered_sources(*thresholds)]
    # The inductor that closes the loop for .op and .ac costs a transient
    # many steps and does nothing in it.
    replaced = {source.split()[0] for source in sources} | {"Vstrobe", "Lclose"}
    lines = []
    for line in text.splitlines():
        words = line.split()
        gate = re.match(r"^[ER]gb?_(\w+)$", words[0]) if words else None
        if gate and gate.group(1) in moves:
            continue
        if gate and words[0].startswith("Eg_") and gate.group(1) in on:
            line = " ".join(words[:-1] + ["1"])
        if words and words[0] in replaced:
            continue
        # a real reset driver's enable refreshes the regulator
        if words and words[0] in ("Erst_en", "Rrst_en") and "rst" in moves:
            if words[0] == "Rrst_en":
                lines.append("Rrst_en en_rst rst_en 1m")
            continue
        lines.append(line)
    drives = ["* ---------------------------------------------------------------- drivers and strobes",
              *sources]
    for name, low in STROBE_LINES:
        start, end, start_edge, end_edge = timing[name]
        drives.append(pulse_source(name, name, [(edge + start, edge + end, start_edge, end_edge) for edge in edges],
                                   low))
    start, end, start_edge, end_edge = timing["strobe"]
    pulses = [(compare - 50 + start, compare + end, start_edge, end_edge)] if compare else []
    drives.append(pulse_source("strobe", "strobe", pulses))
    for switch, changes in moves.items():
        breaker, supply = ("brk_t_n", "vtop") if switch in TOP_SWITCHES else ("brk_b_n", "vdd")
        drives.append(f"xd_{switch} en_{switch} {breaker} mk g_{switch} gb_{switch} {supply} 0 swdrv")
        drives.append(level_source(f"en_{switch}", f"en_{switch}", switch in on, changes))
    return "\n".join(lines).replace("{drives}", "\n".join(drives))


def write_frozen(folder, name, text, header=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    lines = text.splitlines()
    header, netlist = header or os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (work / "deck.sp").write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n"
                                  + with_corner_params("\n".join(lines[1:]) + "\n"))
    return work


def regular_edges(first_ns, last_ns):
    return [float(time) for time in range(int(first_ns), int(last_ns) + 1, 100)]


def phase_moves(phases, clock):
    """Closed switches of the first (edge, state) and the enable changes after
    it, each launched at the falling edge that follows the last rising clock
    edge before its strobes, and the rising edges that need strobes."""
    first = phases[0][1]
    moves, previous = {}, first
    for edge, state in phases[1:]:
        launch = max(rise for rise in clock if rise < edge) + 50
        for switch in sorted(previous ^ state):
            moves.setdefault(switch, []).append((launch, int(switch in state)))
        previous = state
    return first, moves, [*SETUP_EDGES, *(edge for edge, _ in phases[1:])]


def pixel_source(reset, signal, transfer=SIGNAL_EDGE_NS + stimulus.TRANSFER_DELAY_NS):
    """Follower source: the reset level, then the signal level after the transfer."""
    drop = stimulus.LINE_DROP_V
    return stimulus.pwl([(0.0, reset + drop), (transfer, reset + drop),
                         (transfer + stimulus.TRANSFER_EDGE_NS, signal + drop)])


def switch_table():
    """Closed switches of each configuration, from the table of benches/stab.sp."""
    text = (ROOT / "benches" / "stab.sp").read_text()
    configs = re.search(r"^set configs = \( ([^)]*) \)", text, re.M).group(1).split()
    table = {config: set() for config in configs}
    for switch, values in re.findall(r"^compose on_(\w+)\s+values\s+([01 ]+)$", text, re.M):
        states = values.split()
        if len(states) != len(configs):
            raise ValueError(f"stab.sp: {switch} has {len(states)} states for {len(configs)} configurations")
        for config, state in zip(configs, states):
            if state == "1":
                table[config].add(switch)
    return table


# ---------------------------------------------------------------- settle
# Each case runs a gain-1 row whose S1 level lies 10 mV past a bench threshold,
# so that the first decision is the one named. The far cases move the
# threshold 100 mV, so that the DAC step is near Vref. A2 and S2 are stretched
# to read the settled values in the same run, with the enables moving 50 ns
# after each edge as in a row.
SETTLE_CASES = (
    # name            S1 level  VTHP   VTHN   decision
    ("up",           0.980,    0.970, 0.750, +1),
    ("up_far",       0.880,    0.870, 0.750, +1),
    ("down",         0.740,    0.970, 0.750, -1),
    ("down_far",     0.840,    0.970, 0.850, -1),
)
SETTLE_SIGNAL_NS = 400.0  # gain 1 settles well within it
LONG_NS = 300.0           # thirty time constants of the residue
RESOLUTION = 3e-5         # relative tolerance of settle.sp
TOP_LEVEL = 1.3           # highest residue, volts


def settle(folder):
    body = (ROOT / "benches" / "settle.sp").read_text()
    table = switch_table()
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    park = SIGNAL_EDGE_NS + SETTLE_SIGNAL_NS
    amplify = park + 300
    sample = amplify + LONG_NS
    stop = sample + LONG_NS
    clock = regular_edges(50, amplify - 100) + [amplify, sample]
    timing, strobe_cpu = strobe_times(folder, "strobes")
    works = []
    for name, level, vthp, vthn, decision in SETTLE_CASES:
        dac = "a_vrp" if decision > 0 else "a_vrn"
        phases = [(0, table["rst_g1"]), (SIGNAL_EDGE_NS, table["sig_g1"]), (park, table["park_g1"]),
                  (park + 100, table["transfer_g1"]), (amplify, table["amplify"] - {"a_vcm"} | {dac}),
                  (sample, table["sample"])]
        on, moves, edges = phase_moves(phases, clock)
        text = frozen_deck(body, on, moves, edges, timing, compare=amplify,
                           sources=[f"Vpixel pixel 0 {pixel_source(1.2, 1.2 - (level - 0.46))}"],
                           thresholds=(vthp, vthn))
        for key, value in (("amplify_edge_ns", amplify), ("sample_edge_ns", sample), ("stop_ns", stop)):
            text = text.replace("{" + key + "}", f"{value}")
        works.append(write_frozen(folder, name, text))
    results = {"cpu_s": strobe_cpu + run_all(works)}
    results.update(strobe_figures(timing))

    worst = 0.0
    for work, (name, _, _, _, decision) in zip(works, SETTLE_CASES):
        values = read_values(work / "settle.txt")
        decided = (values["hi"] > half) - (values["lo"] > half)
        if decided != decision:
            raise SystemExit(f"run_decks: case {name} decided {decided}, not {decision}")
        amplify_error = 1e3 * abs(values["y_a90"] - values["y_a_end"])
        sample_error = 1e3 * abs(values["y_s90"] - values["y_s_end"])
        results[f"err_amplify_{name}_mv"] = amplify_error
        results[f"err_sample_{name}_mv"] = sample_error
        results[f"step_amplify_{name}_mv"] = 1e3 * (values["y_a_end"] - values["y_before"])
        worst = max(worst, amplify_error, sample_error)
    results["err_mv"] = worst
    results["resolution_mv"] = 1e3 * RESOLUTION * TOP_LEVEL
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


# ---------------------------------------------------------------- pga
# Each level starts in the RST state of its gain. The reset switch breaks at
# the rising edge at 350 ns, the pixel moves to its signal 10 ns later, and Y
# is read at the end of SIG, 1 us after the break, as in a row.
PGA_FIELDS = ("row", "gain", "y_signal", "vin_reset", "vin_signal")


def pga_works(folder, rows, timing):
    """One deck for each level row (kind, gain, reset, signal)."""
    body = (ROOT / "benches" / "pga.sp").read_text()
    table = switch_table()
    stop = SIGNAL_EDGE_NS + SIGNAL_NS
    works = []
    for index, (_, gain, reset, signal) in enumerate(rows):
        on, moves, edges = phase_moves([(0, table[f"rst_g{gain}"]), (SIGNAL_EDGE_NS, table[f"sig_g{gain}"])],
                                       regular_edges(50, stop))
        text = frozen_deck(body, on, moves, edges, timing, sources=[f"Vpixel pixel 0 {pixel_source(reset, signal)}"])
        for key, value in (("stop_ns", stop), ("reset_ns", SIGNAL_EDGE_NS - 5), ("signal_ns", stop - 5)):
            text = text.replace("{" + key + "}", f"{value}")
        works.append(write_frozen(folder, f"row{index}_g{gain}", text))
    return works


def pga(folder):
    rows = stimulus.read_levels(ROOT / "benches" / "levels" / "pga.csv")
    timing, strobe_cpu = strobe_times(folder, "strobes")
    works = pga_works(folder, rows, timing)
    cpu = strobe_cpu + run_all(works)

    lines = [" ".join(PGA_FIELDS)]
    for index, (work, (_, gain, _, _)) in enumerate(zip(works, rows)):
        values = read_values(work / "pga.txt")
        lines.append(f"{index} {gain} {values['y_signal']} {values['vin_reset']} {values['vin_signal']}")
    (folder / "rows.txt").write_text("\n".join(lines) + "\n")
    results = pga_post.gains(pga_post.read_rows(folder / "rows.txt"))
    results.update(strobe_figures(timing))
    results["cpu_s"] = cpu
    return results


# ---------------------------------------------------------------- psr
# Each gain runs RST, SIG, the park and transfer clocks of S1 and A2 from the
# switch table, at VDD and VDD + 10 mV. The levels put Y near VCM at the end of
# S1, so A2 takes the middle DAC level of the amplify state.
# RST lasts 1.25 us after the supply ramp, as the first row of a column does.
# With the break at 450 ns, X and Y were still settling from power-up when the
# reset was sampled, and the rest of that settling moved with VDD.
PSR_SIGNAL_EDGE_NS = 1450.0


def psr_deck(table, gain, reset, signal, timing, reltol=None):
    """The frozen deck of one psr row, at the tolerance of psr_sampled.sp unless
    reltol is given."""
    park = PSR_SIGNAL_EDGE_NS + SIGNAL_NS
    stop = park + 400
    transfer = PSR_SIGNAL_EDGE_NS + stimulus.TRANSFER_DELAY_NS
    phases = [(0, f"rst_g{gain}"), (PSR_SIGNAL_EDGE_NS, f"sig_g{gain}"), (park, f"park_g{gain}"),
              (park + 100, f"transfer_g{gain}"), (park + 300, "amplify")]
    on, moves, edges = phase_moves([(edge, table[state]) for edge, state in phases], regular_edges(50, stop))
    text = frozen_deck((ROOT / "benches" / "psr_sampled.sp").read_text(), on, moves, edges, timing,
                       sources=[f"Vpixel pixel 0 {pixel_source(reset, signal, transfer)}"])
    for key, value in (("stop_ns", stop), ("s1_ns", park + 295), ("a2_ns", park + 395)):
        text = text.replace("{" + key + "}", f"{value}")
    return with_reltol(text, reltol) if reltol else text


def with_reltol(text, reltol):
    text, count = re.subn(r"^(\.options .*\breltol=)\S+", rf"\g<1>{reltol:g}", text, flags=re.M)
    if count != 1:
        raise SystemExit("run_decks: the deck sets reltol other than once")
    return text


def sampled_db(change, step):
    """Rejection of a held change for a supply step, and how far it can read
    high at the resolution of the printed levels."""
    floor = max(abs(change), HELD_VOLTS)
    return -20 * math.log10(floor / abs(step)), 20 * math.log10((floor + HELD_VOLTS) / floor)


def psr(folder):
    table = switch_table()
    rows = stimulus.read_levels(ROOT / "benches" / "levels" / "psr.csv")
    vdd = float(os.environ["SIGNOFF_VDD"])
    works, strobe_cpu, results = [], 0.0, {}
    for level, prefix in ((vdd, "nov"), (vdd + VDD_STEP, "nov_step")):
        header = corner_header(folder, level)
        timing, cpu = strobe_times(folder, f"strobes_{level:.3f}", header)
        strobe_cpu += cpu
        results.update(strobe_figures(timing, prefix))
        for _, gain, reset, signal in rows:
            works.append(write_frozen(folder, f"g{gain}_{level:.3f}", psr_deck(table, gain, reset, signal, timing),
                                      header))

    # The .ac decks, and the step between the samples that checks the weighted
    # .ac of SIG.
    small = ["psr_ac", "psr_step"]
    for name in small:
        (folder / name).mkdir(exist_ok=True)
        (folder / name / "deck.sp").write_text(deck_text((ROOT / "benches" / f"{name}.sp").read_text(),
                                                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    results["cpu_s"] = strobe_cpu + run_all(works + [folder / name for name in small])

    sampled = []
    for index, (_, gain, _, _) in enumerate(rows):
        before = read_values(works[index] / "psr.txt")
        after = read_values(works[len(rows) + index] / "psr.txt")
        for point in ("y_s1", "y_a2"):
            rejection, resolution = sampled_db(after[point] - before[point], VDD_STEP)
            results[f"sampled_{point}_g{gain}_db"] = rejection
            results[f"sampled_{point}_g{gain}_resolution_db"] = resolution
            sampled.append(rejection)
    results["sampled_worst_db"] = min(sampled)

    expected = {"psr_ac": ["psr_ac_100k_db", "psr_ac_5m_db", "psr_cds_100k_db", "psr_cds_5m_db"]
                + [f"psr_cds_{band}_db_g{gain}" for band in ("100k", "5m") for gain in (1, 2, 4, 8)],
                "psr_step": ["psr_step_db_g8", "psr_step_predicted_db_g8", "vtop_change_mv"]}
    for name in small:
        figures = printed_figures(folder / name / "deck.log")
        for figure in expected[name]:
            if figure not in figures:
                raise SystemExit(f"run_decks: {figure} missing from {name}")
            results[figure] = figures[figure]
    results["psr_step_error_db"] = abs(results["psr_step_db_g8"] - results["psr_step_predicted_db_g8"])
    for band in ("100k", "5m"):
        results[f"psr_{band}_db"] = min(results[f"psr_ac_{band}_db"], results[f"psr_cds_{band}_db"],
                                        results["sampled_worst_db"])
    return results


# ---------------------------------------------------------------- psr_column
# Outside CI: the frozen supply deck of gain 8 against the whole column at the
# end of S1, each at VDD and at VDD moved by 80 mV inside 1.71 to 1.89 V, on
# the gain-8 levels of psr (reset 0.9 V, signal 0.85 V). Both run at a
# relative tolerance of 1e-6. At 1e-4 the whole column's Y scatters by up to
# 0.08 mV between runs, about the tolerance times Y, which no supply step
# inside the range resolves to 2 dB at 60 dB. The whole column prints Y to
# 1 uV, so 80 mV resolves 2 dB up to about 70 dB.
AGREEMENT_STEP_V = 0.08
AGREEMENT_RELTOL = 1e-6


def resolved_db(change, step, error):
    """Rejection of a change for a supply step, and the most that an error of
    the change moves it either way. An error as large as the change resolves
    nothing and stops the bench."""
    if abs(change) <= error:
        raise SystemExit(f"run_decks: a change of {change * 1e6:.2f} uV is not above its resolution of "
                         f"{error * 1e6:.2f} uV")
    low, high = abs(change) - error, abs(change) + error
    return -20 * math.log10(abs(change / step)), max(20 * math.log10(high / abs(change)),
                                                     20 * math.log10(abs(change) / low))


def psr_column(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    step = AGREEMENT_STEP_V if vdd + AGREEMENT_STEP_V <= SUPPLY_RANGE[1] + 1e-9 else -AGREEMENT_STEP_V
    levels = (vdd, vdd + step)
    gain, reset, signal = next((gain, reset, signal) for _, gain, reset, signal
                               in stimulus.read_levels(ROOT / "benches" / "levels" / "psr.csv") if gain == 8)
    table = switch_table()
    body = (ROOT / "benches" / "column.sp").read_text()

    results, cpu, columns, frozen = {"step_mv": 1e3 * step}, 0.0, [], []
    headers = [corner_header(folder, level) for level in levels]
    for level, header, prefix in zip(levels, headers, ("nov", "nov_step")):
        timing, strobe_cpu = strobe_times(folder, f"strobes_{level:.3f}", header)
        cpu += strobe_cpu
        results.update(strobe_figures(timing, prefix))
        frozen.append(write_frozen(folder, f"frozen_{level:.3f}",
                                   psr_deck(table, gain, reset, signal, timing, AGREEMENT_RELTOL), header))
        columns.append(write_deck(folder, f"column_{level:.3f}", body, header, [("level", gain, reset, signal)],
                                  lambda text: with_reltol(text, AGREEMENT_RELTOL)))
    cpu += run_all(columns + frozen, at_once=2)

    held = []
    for work in columns:
        rows = column_post.read_rows(work / "rows.txt")
        if len(rows) != 1 or int(rows[0]["gain"]) != gain:
            raise SystemExit(f"run_decks: {work.name} did not convert one row at gain {gain}")
        held.append(rows[0]["y_s1"])
    column_change = held[1] - held[0]
    frozen_change = (read_values(frozen[1] / "psr.txt")["y_s1"] - read_values(frozen[0] / "psr.txt")["y_s1"])

    # Each reading is good to the tolerance times its level, and to the last
    # printed digit.
    for name, change, values, printed in (
            ("column", column_change, held, PRINTED_VOLTS),
            ("frozen", frozen_change, [read_values(work / "psr.txt")["y_s1"] for work in frozen], HELD_VOLTS)):
        error = sum(max(AGREEMENT_RELTOL * abs(value), printed) for value in values)
        rejection, resolution = resolved_db(change, step, error)
        results[f"{name}_s1_change_uv"] = 1e6 * change
        results[f"{name}_s1_db"] = rejection
        results[f"{name}_s1_resolution_db"] = resolution
    results["agreement_db"] = abs(results["frozen_s1_db"] - results["column_s1_db"])
    results["agreement_resolution_db"] = results["frozen_s1_resolution_db"] + results["column_s1_resolution_db"]
    results["cpu_s"] = cpu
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
PLANS = {"one": one, "column": column, "s1_step": s1_step, "column_ramp": column_ramp, "range_end": range_end,
         "threshold_ramp": threshold_ramp, "mismatch_column": mismatch_column, "settle": settle, "pga": pga, "psr": psr,
         "psr_tone": psr_tone, "psr_column": psr_column}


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
    (folder / "cpu.txt").write_text(f"cpu_s = {results['cpu_s']:.1f}\n")
    rows_file.print_figures(results)


if __name__ == "__main__":
    main(sys.argv)

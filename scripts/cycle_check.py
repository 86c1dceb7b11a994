#!/usr/bin/env python3
# ============================================================================
# cycle_check.py  Enable patterns and cycle residues of a column deck
# ============================================================================

import math
from pathlib import Path

import numpy as np

CLOCKS = 43              # clocks of a row
FIRST_AMPLIFY = 23       # count of the first amplify phase, after S1
LAST_AMPLIFY = 39
LOGIC_LOW = 0.2          # fractions of VDD that bound a clean logic level
LOGIC_HIGH = 0.8

ENABLES = ("en_rst", "en_tx_a", "en_tx_b", "en_tx_c", "en_tx_d", "en_tx_e", "en_tx_f", "en_tx_g",
           "en_tv_a", "en_tv_b", "en_tv_c", "en_tv_d", "en_tv_e", "en_tv_f", "en_tv_g",
           "en_a_vin", "en_a_y", "en_a_vrp", "en_a_vcm", "en_a_vrn", "en_b_vin", "en_b_y", "en_b_vcm",
           "en_c_vin", "en_c_y", "en_d_vin", "en_d_y", "en_e_y", "en_f_y", "en_g_vin", "en_thr_p", "en_thr_v")

# Switches of which at most one may be closed: each bottom plate's sources,
# each top plate's two sides and the high comparator's two thresholds.
EXCLUSIVE = (
    ("en_a_vin", "en_a_y", "en_a_vrp", "en_a_vcm", "en_a_vrn"),
    ("en_b_vin", "en_b_y", "en_b_vcm"),
    ("en_c_vin", "en_c_y"),
    ("en_d_vin", "en_d_y"),
    *((f"en_tx_{group}", f"en_tv_{group}") for group in "abcdefg"),
    ("en_thr_p", "en_thr_v"),
)


def read_samples(path, names):
    """Columns of a wrdata file with a header line, the scale first; every
    name asked for must be there and every value finite."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: unreadable number")
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    columns = {name: table[:, header.index(name)] for name in names}
    columns["time"] = table[:, 0]
    return columns


def enable_faults(samples):
    """Sample instants with an enable between the logic levels or with two
    exclusive switches closed, as (time, reason) in time order."""
    vdd = samples["vdd"]
    faults = []
    for index, time in enumerate(samples["time"]):
        low, high = LOGIC_LOW * vdd[index], LOGIC_HIGH * vdd[index]
        unclean = [name for name in ENABLES if low < samples[name][index] < high]
        if unclean:
            faults.append((float(time), f"{', '.join(unclean)} between logic levels"))
            continue
        for group in EXCLUSIVE:
            closed = [name for name in group if samples[name][index] >= high]
            if len(closed) > 1:
                faults.append((float(time), f"{' and '.join(closed)} closed together"))
                break
    return faults


def decision(high, low):
    """+1, 0 or -1 from the two latched decisions, as the control reads them."""
    return (1 if high and not low else -1 if low and not high else 0)


def residues(ends, middles, rows):
    """Error of Y at the end of each amplify phase against 2 Y - VDAC, with Y
    at the end of the phase before and VDAC the reference that the decisions
    ask for, and the amplify phases whose DAC enable differs from them."""
    needed = rows * CLOCKS
    for name, samples in (("end", ends), ("middle", middles)):
        if len(samples["time"]) < needed:
            raise ValueError(f"{len(samples['time'])} {name} samples for {rows} rows of {CLOCKS} clocks")
    errors, mismatches = [], []
    for row in range(rows):
        for count in range(FIRST_AMPLIFY, LAST_AMPLIFY + 1, 2):
            middle = row * CLOCKS + count          # sample inside the amplify phase
            before, after = middle, middle + 1     # ends of the phase before and of this one
            half = middles["vdd"][middle] / 2
            digit = decision(middles["hi"][middle] > half, middles["lo"][middle] > half)
            reference = {1: ends["vrp"], 0: ends["vcm"], -1: ends["vrn"]}[digit][after]
            ideal = 2 * ends["y"][before] - reference
            errors.append((row, count, float(ends["y"][after] - ideal)))
            wanted = {1: "en_a_vrp", 0: "en_a_vcm", -1: "en_a_vrn"}[digit]
            closed = [name for name in ("en_a_vrp", "en_a_vcm", "en_a_vrn") if middles[name][middle] > half]
            if closed != [wanted]:
                mismatches.append((row, count, digit, closed))
    return errors, mismatches


def strobe_faults(folder):
    """Enable faults at the break and the make strobes of one deck folder."""
    faults = []
    for name in ("samples_break.txt", "samples_make.txt"):
        faults += enable_faults(read_samples(Path(folder) / name, ["vdd", *ENABLES]))
    return faults


def figures(folder, rows):
    """Figures of one deck folder that holds the four sample files."""
    folder = Path(folder)
    faults = strobe_faults(folder)
    ends = read_samples(folder / "samples_end.txt", ["y", "vrp", "vcm", "vrn"])
    middles = read_samples(folder / "samples_middle.txt", ["vdd", "hi", "lo", "en_a_vrp", "en_a_vcm", "en_a_vrn"])
    errors, mismatches = residues(ends, middles, rows)
    worst = max(errors, key=lambda item: abs(item[2]))
    if not math.isfinite(worst[2]):
        raise ValueError("residue error not finite")
    return {
        "illegal_enables": len(faults) + len(mismatches),
        "enable_faults": sorted(faults),
        "dac_mismatches": mismatches,
        "residue_error_mv": 1e3 * abs(worst[2]),
        "worst_residue": worst,
    }

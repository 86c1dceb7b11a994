#!/usr/bin/env python3
# ============================================================================
# column_post.py  Code error, offsets and steps of a column bench
# ============================================================================

import os
import sys

import numpy as np

import rows_file
import stimulus

FIELDS = ("row", "gain", "y_signal", "y_s1", "x_min", "vrp", "vcm", "vrn", "code", "flag")
GAINS = (1, 2, 4, 8)


def read_rows(path):
    return rows_file.read_rows(path, FIELDS)


def read_kinds(path):
    return [(kind, gain) for kind, gain, _, _ in stimulus.read_levels(path)]


# Real-valued and unclipped, so a saturated level and a fraction of an LSB
# both count as error. Code k spans k - 0.5 to k + 0.5 of this value.
def ideal_code(y_signal, vrp, vcm, vrn):
    reference = (vrp - vrn) / 2
    return 512 * (y_signal - vcm) / reference + 511.5


def figures(rows, kinds):
    if len(rows) != len(kinds):
        raise ValueError(f"{len(rows)} rows converted, {len(kinds)} in the level table")

    results = {}
    errors, darks = [], set()
    for row, (kind, gain) in zip(rows, kinds):
        if int(row["gain"]) != gain:
            raise ValueError(f"row {int(row['row'])} ran at gain {int(row['gain'])}, table says {gain}")
        if not 0 <= row["code"] <= 1023 or row["code"] != int(row["code"]):
            raise ValueError(f"row {int(row['row'])} code {row['code']} is not a 10-bit code")
        errors.append(row["code"] - ideal_code(row["y_signal"], row["vrp"], row["vcm"], row["vrn"]))
        if kind == "dark":
            darks.add(gain)
        if kind in ("dark", "full"):
            results.setdefault(f"code_{kind}_g{gain}", int(row["code"]))

    missing = sorted({gain for _, gain in kinds} - darks)
    if missing:
        raise ValueError(f"no dark row at gain {missing}")

    # Each gain's offset is the mean error of its rows. The error of one row
    # carries that row's own quantization, up to half an LSB, so an offset
    # read from the dark row alone would widen the figure by as much.
    offsets = {gain: float(np.mean([error for error, (_, g) in zip(errors, kinds) if g == gain]))
               for gain in darks}

    residual = [abs(error - offsets[gain]) for error, (_, gain) in zip(errors, kinds)]
    results["err_lsb"] = max(residual)
    for gain in GAINS:
        if gain in offsets:
            results[f"offset_lsb_g{gain}"] = offsets[gain]

    # S1 step and lowest X
    for gain in GAINS:
        steps = [1e3 * (row["y_s1"] - row["y_signal"]) for row, (_, g) in zip(rows, kinds) if g == gain]
        if steps:
            results[f"s1_step_mv_g{gain}"] = float(np.mean(steps))
            if len(steps) > 1:
                results[f"s1_step_spread_mv_g{gain}"] = float(np.ptp(steps))
    results["x_min_v"] = min(row["x_min"] for row in rows)
    results["flagged_rows"] = int(sum(row["flag"] > 0.5 for row in rows))
    return results


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: column_post.py LEVELS.csv   (reads $SIGNOFF_DIR/rows.txt)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        results = figures(read_rows(os.path.join(folder, "rows.txt")), read_kinds(argv[1]))
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"column_post: {error}")
    rows_file.print_figures(results)


if __name__ == "__main__":
    main(sys.argv)

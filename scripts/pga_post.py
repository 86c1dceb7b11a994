#!/usr/bin/env python3
# ============================================================================
# pga_post.py  PGA gain from pairs of CDS rows
# ============================================================================

import os
import sys

import rows_file

FIELDS = ("row", "gain", "y_signal", "vin_reset", "vin_signal")
GAINS = (1, 2, 4, 8)


def read_rows(path):
    return rows_file.read_rows(path, FIELDS)


def gains(rows):
    results = {}
    for gain in GAINS:
        pair = [row for row in rows if int(row["gain"]) == gain]
        if len(pair) != 2:
            raise ValueError(f"gain {gain} has {len(pair)} rows, not 2")
        first, second = pair
        swing = (second["vin_reset"] - second["vin_signal"]) - (first["vin_reset"] - first["vin_signal"])
        if abs(swing) < 1e-3:
            raise ValueError(f"gain {gain}: the two rows differ by {swing * 1e3:.3f} mV at the input")
        results[f"gain{gain}"] = (second["y_signal"] - first["y_signal"]) / swing
    return results


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        results = gains(read_rows(os.path.join(folder, "rows.txt")))
    except (OSError, ValueError) as error:
        raise SystemExit(f"pga_post: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
# ============================================================================
# gain.py  Gain of the column from pixel levels and outputs
# ============================================================================

import sys

import numpy as np
from scipy import stats

import rows_file

BITS = 10
VREF = 0.44
LSB = 2 * VREF / 2 ** BITS
FIELDS = ("gain", "reset", "signal", "code", "y_signal")


def read_rows(path):
    """Rows of a model ramp, with the header of FIELDS."""
    return rows_file.read_rows(path, FIELDS)


def slope(inputs, outputs):
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise ValueError("fewer than two distinct input levels")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("level not finite")
    return float(stats.linregress(inputs, outputs).slope)


# The CDS input is the reset level less the signal level, so a brighter pixel
# gives a larger output.
def gain_from_levels(reset, signal, output):
    return slope(np.asarray(reset) - np.asarray(signal), output)


def gain_from_codes(reset, signal, codes, lsb=LSB, bits=BITS):
    """Gain in V/V from codes, leaving out the clipped end codes."""
    codes = np.asarray(codes)
    inside = (codes > 0) & (codes < 2 ** bits - 1)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two codes inside the range")
    return lsb * slope((np.asarray(reset) - np.asarray(signal))[inside], codes[inside])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: gain.py ROWS")
    try:
        rows = read_rows(argv[1])
        for setting in sorted({int(row["gain"]) for row in rows}):
            chosen = [row for row in rows if int(row["gain"]) == setting]
            columns = {field: np.array([row[field] for row in chosen]) for field in FIELDS}
            print(f"gain{setting}_levels = {gain_from_levels(columns['reset'], columns['signal'], columns['y_signal']):.6g}")
            if len(chosen) > 2:
                print(f"gain{setting}_codes = "
                      f"{gain_from_codes(columns['reset'], columns['signal'], columns['code']):.6g}")
    except (OSError, ValueError) as error:
        raise SystemExit(f"gain: {error}")


if __name__ == "__main__":
    main(sys.argv)

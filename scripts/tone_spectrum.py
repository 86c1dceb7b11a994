#!/usr/bin/env python3
# ============================================================================
# tone_spectrum.py  Supply tone in the code spectrum of the rows
# ============================================================================

import math
import sys

import numpy as np

import column_post
import rows_file
import stimulus

CODES = 1024
DITHER_FLOOR_V = 1e-9     # level-table lines below this are rounding, not dither


def amplitudes(values):
    """Peak amplitude of each bin, 0 to N/2, of a real sequence."""
    values = np.asarray(values, dtype=float)
    size = len(values)
    lines = np.abs(np.fft.rfft(values)) / size
    lines[1:(size + 1) // 2] *= 2
    return lines


def tone_bin(frequency, row_s, count):
    """Bin of a tone that makes a whole number of cycles over count rows."""
    cycles = frequency * row_s * count
    index = round(cycles)
    if abs(cycles - index) > 1e-6:
        raise ValueError(f"tone of {frequency:.6g} Hz makes {cycles:.6f} cycles over {count} rows, not a whole number")
    if not 0 < index < count / 2:
        raise ValueError(f"tone falls on bin {index} of {count} rows, outside 1 to {(count - 1) // 2}")
    return index


def dither_bins(differences):
    """Bins that carry the pixel levels' own pattern, DC included."""
    lines = amplitudes(differences)
    return {0} | {index for index, line in enumerate(lines) if line > DITHER_FLOOR_V}


def tone_and_floor(values, index, skipped):
    """Amplitude at the tone bin, and the largest of the bins that carry
    neither the tone nor the dither."""
    lines = amplitudes(values)
    others = [line for number, line in enumerate(lines) if number != index and number not in skipped]
    if not others:
        raise ValueError("no bin left beside the tone and the dither to set the floor")
    return float(lines[index]), float(max(others))


def quantization_line(count):
    """Expected line of uniform quantization error, in LSB, over count rows."""
    return 2 / math.sqrt(12 * count)


def rejection_db(supply_v, held_v):
    if held_v <= 0:
        raise ValueError("no line at the tone nor beside it, so there is nothing to bound the tone")
    return 20 * math.log10(supply_v / held_v)


def figures(rows, levels, frequency, supply_v, row_s=stimulus.ROW_NS * 1e-9):
    """Tone in the codes and in Y at the end of S1, referred to the held
    residue and to the supply tone of amplitude supply_v."""
    if len(rows) != len(levels):
        raise ValueError(f"{len(rows)} rows converted, {len(levels)} in the level table")
    for row in rows:
        code = row["code"]
        if code != int(code) or not 0 < code < CODES - 1:
            raise ValueError(f"row {int(row['row'])} code {code} is not a 10-bit code inside the range")

    # tone and dither bins
    index = tone_bin(frequency, row_s, len(rows))
    skipped = dither_bins([reset - signal for _, _, reset, signal in levels])
    if index in skipped:
        raise ValueError(f"tone bin {index} carries the dither too")

    # LSB at Y from the references
    lsb_v = float(np.mean([(row["vrp"] - row["vrn"]) / CODES for row in rows]))

    results = {"tone_bin": index, "lsb_mv": 1e3 * lsb_v}

    # code spectrum
    # The dither repeats exactly, so a tone too small to move a code leaves
    # every other line at zero. The floor is therefore never taken below the
    # line of uniform quantization error, and at or under the floor the figure
    # is the floor's bound.
    tone, floor = tone_and_floor([row["code"] for row in rows], index, skipped)
    quantization = quantization_line(len(rows))
    bound = max(floor, quantization)
    results["tone_lsb"] = tone
    results["floor_lsb"] = floor
    results["quantization_lsb"] = quantization
    results["tone_mv"] = 1e3 * tone * lsb_v
    results["floor_mv"] = 1e3 * bound * lsb_v
    results["tone_at_floor"] = int(tone <= bound)
    results["psr_tone_db"] = rejection_db(supply_v, max(tone, bound) * lsb_v)

    # Y at the end of S1
    tone, floor = tone_and_floor([row["y_s1"] for row in rows], index, skipped)
    results["y_s1_tone_mv"] = 1e3 * tone
    results["y_s1_floor_mv"] = 1e3 * floor
    results["y_s1_at_floor"] = int(tone <= floor)
    results["psr_y_s1_db"] = rejection_db(supply_v, max(tone, floor))

    results["flagged_rows"] = int(sum(row["flag"] > 0.5 for row in rows))
    return results


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: tone_spectrum.py ROWS.txt LEVELS.csv TONE_HZ TONE_V")
    try:
        rows = column_post.read_rows(argv[1])
        levels = stimulus.read_levels(argv[2])
        results = figures(rows, levels, float(argv[3]), float(argv[4]))
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"tone_spectrum: {error}")
    rows_file.print_figures(results)


if __name__ == "__main__":
    main(sys.argv)

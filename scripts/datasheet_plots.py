#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Datasheet curves from a signoff run of the column
# ============================================================================

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_post  # noqa: E402
import curve_files  # noqa: E402
import dnl  # noqa: E402
import gain  # noqa: E402
import stimulus  # noqa: E402

MAX_BYTES = 200_000
LIMITS = ROOT / "signoff" / "column.limits.toml"
GAINS = (1, 2, 4, 8)
PAPER = "A Column Parallel Cyclic ADC with an Embedded Programmable Gain Amplifier for CMOS Image Sensors"
PAPER_NOISE_UV = {1: 218, 8: 128}     # section 3, Fig. 5, measured
NOISE_LIMIT_UV = 180                  # noise_gain8
PSR_LIMIT_DB = 40                     # psr_100k and psr_5m


# ---------------------------------------------------------------- run results
# A command bench shares its level table out over its first decks, row k to
# deck k modulo their number, so the rows are put back in table order. Decks
# after them (the 9 and 11 uA rows of column at tt) are left out.
def converted_levels(bench_folder, levels):
    decks = sorted(bench_folder.glob("part*/rows.txt"), key=lambda path: int(path.parent.name[4:]))
    if not decks:
        raise SystemExit(f"datasheet_plots: no rows under {bench_folder}")
    table = stimulus.read_levels(ROOT / "benches" / "levels" / f"{levels}.csv")
    rows, count = [], 0
    for deck in decks:
        if count >= len(table):
            break
        rows.append(column_post.read_rows(deck))
        count += len(rows[-1])
    if count != len(table):
        raise SystemExit(f"datasheet_plots: {bench_folder} does not hold the rows of {levels}.csv")
    ordered = [rows[index % len(rows)][index // len(rows)] for index in range(len(table))]
    return [(gain, reset - signal, int(row["code"])) for (_, gain, reset, signal), row in zip(table, ordered)]


# ---------------------------------------------------------------- transfer
def transfer(run, picture):
    points = converted_levels(run / "spec" / "column_ramp" / "tt", "column_ramp")
    points += [point for point in converted_levels(run / "spec" / "column" / "tt", "column") if point[0] in (2, 4)]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for gain, marker in ((1, "o"), (2, "s"), (4, "^"), (8, "D")):
        chosen = sorted((swing, code) for g, swing, code in points if g == gain)
        axes.plot([swing * 1e3 for swing, _ in chosen], [code for _, code in chosen], marker=marker,
                  label=f"gain {gain}")
    axes.set_xlabel("reset level minus signal level (mV)")
    axes.set_ylabel("output code")
    axes.set_ylim(0, 1023)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Transfer at tt, extracted OTA and array (column_ramp, column)", fontsize=9)
    save(figure, picture)


# ---------------------------------------------------------------- linearity
def linearity(run, picture):
    rows = gain.read_rows(run / "spec" / "model" / "tt" / "model" / "rows.txt")
    codes = [int(row["code"]) for row in rows if int(row["gain"]) == 1]
    results = dnl.linearity(dnl.histogram(codes))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    upper.plot(range(1, len(results["dnl"]) + 1), results["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(range(1, len(results["inl"]) + 1), results["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.set_title(f"Gain 1 at tt, model on extracted ratios, {results['hits_per_code']:.0f} hits a code "
                    f"(model bench)", fontsize=9)
    save(figure, picture)


# ---------------------------------------------------------------- noise against gain
def noise(run, picture, corners):
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    for corner in corners:
        values = curve_files.noise_by_gain(run / "spec" / "noise" / corner / "run.log")
        axes.plot(GAINS, [values[gain] for gain in GAINS], marker="o", label=corner)
    axes.plot(list(PAPER_NOISE_UV), list(PAPER_NOISE_UV.values()), color="black", marker="x", linestyle=":",
              label="reference paper, measured")
    axes.plot([8], [NOISE_LIMIT_UV], color="red", marker="v", linestyle="none", label="limit at gain 8")
    axes.set_xscale("log", base=2)
    axes.set_xticks(GAINS, [str(gain) for gain in GAINS])
    axes.set_xlabel("PGA gain")
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Input-referred noise at each gain, extracted OTA and array (noise)", fontsize=9)
    save(figure, picture, "Estimated from .noise in each frozen phase and summed over the sampling instants, "
         "with the quantization of the 10-bit conversion included. The crosses are the noise measured at gains "
         f"1 and 8 on the prototype of \"{PAPER}\", section 3 (Fig. 5). Neither includes the pixel source "
         "follower.")


# ---------------------------------------------------------------- supply rejection against frequency
def supply(run, picture, corners):
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    for corner in corners:
        rows = curve_files.psr_curve(run / "spec" / "psr" / corner / "psr_ac" / "psr_curve.txt")
        frequencies, worst = curve_files.rejection(rows, "cds_worst_db")
        line, = axes.plot(frequencies, worst, label=corner)
        axes.plot(*curve_files.rejection(rows, "cds_g8_db"), color=line.get_color(), linestyle="--")
    axes.axhline(PSR_LIMIT_DB, color="red", linewidth=1, label=f"limit {PSR_LIMIT_DB} dB")
    axes.set_xscale("log")
    axes.set_xlabel("supply frequency (Hz)")
    axes.set_ylabel("rejection from VDD to the held residue (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Supply rejection, extracted OTA and array (psr, .ac of psr_ac.sp)", fontsize=9)
    save(figure, picture, "Lower of the hold term and the CDS term, at the worst gain (solid) and at gain 8 "
         "(dashed). Above 500 kHz the CDS weight is taken at its bound of 2, as for the 5 MHz figure. The "
         "sampled term of psr is a transient at one VDD step, so it has no curve and is not drawn.")


def save(figure, picture, caption=None):
    figure.text(0.99, 0.01, "made by scripts/datasheet_plots.py", fontsize=6, ha="right", alpha=0.6)
    if caption:
        lines = textwrap.wrap(caption, 120)
        figure.text(0.01, 0.04, "\n".join(lines), fontsize=7, va="bottom")
        figure.tight_layout(rect=(0, 0.05 + 0.14 * len(lines) / figure.get_figheight(), 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    size = picture.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"datasheet_plots: {picture} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {picture}: {size} bytes")


PLOTS = {"transfer": transfer, "linearity": linearity, "noise": noise, "supply": supply}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/column.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--plots", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", help="corners of the noise and supply curves (default: every corner)")
    arguments = parser.parse_args(argv[1:])
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        corners = arguments.corners or curve_files.corner_names(LIMITS)
        for name in arguments.plots:
            if name in ("noise", "supply"):
                PLOTS[name](arguments.run, arguments.out / f"{name}.png", corners)
            else:
                PLOTS[name](arguments.run, arguments.out / f"{name}.png")
    except (OSError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Datasheet curves from a signoff run of the column
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_post  # noqa: E402
import dnl  # noqa: E402
import gain  # noqa: E402
import stimulus  # noqa: E402

MAX_BYTES = 200_000


# ---------------------------------------------------------------- run results
# A command bench shares its level table out over its decks, row k to deck
# k modulo the number of decks, so the rows are put back in table order.
def converted_levels(bench_folder, levels):
    decks = sorted(bench_folder.glob("part*/rows.txt"))
    if not decks:
        raise SystemExit(f"datasheet_plots: no rows under {bench_folder}")
    rows = [column_post.read_rows(deck) for deck in decks]
    table = stimulus.read_levels(ROOT / "benches" / "levels" / f"{levels}.csv")
    if sum(len(deck) for deck in rows) != len(table):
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


def save(figure, picture):
    figure.text(0.99, 0.01, "made by scripts/datasheet_plots.py", fontsize=6, ha="right", alpha=0.6)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    size = picture.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"datasheet_plots: {picture} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {picture}: {size} bytes")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/column.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv[1:])
    transfer(arguments.run, arguments.out / "transfer.png")
    linearity(arguments.run, arguments.out / "linearity.png")


if __name__ == "__main__":
    main(sys.argv)

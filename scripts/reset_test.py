#!/usr/bin/env python3
# ============================================================================
# reset_test.py  Icarus reset test of the control
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("column_pkg.sv", "column_seq.sv", "column_digital.sv", "column_ctrl.sv")
BENCH = ROOT / "tests" / "reset_tb.sv"


def fail(message):
    raise SystemExit(f"reset_test: {message}")


# One sample just after the release and two a clock, before each edge.
def expected_samples(clocks):
    return 1 + 2 * clocks


def unknown_outputs(log, clocks):
    summaries = re.findall(r"^reset_tb samples (\d+) unknown (\d+)$", log, re.M)
    if len(summaries) != 1:
        fail("the testbench printed no single summary line")
    samples, unknown = map(int, summaries[0])
    if samples != expected_samples(clocks):
        fail(f"{samples} samples against {expected_samples(clocks)} expected")
    named = re.findall(r"^reset_tb unknown \S+ = ", log, re.M)
    if len(named) != unknown:
        fail(f"{unknown} unknown outputs counted but {len(named)} named")
    return unknown


def run(rtl, clocks, seed, short_reset_at, work):
    sources = [Path(rtl) / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            fail(f"{source} is missing")
    image = Path(work) / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image), f"+clocks={clocks}", f"+seed={seed}",
                                 f"+short_reset_at={short_reset_at}"], capture_output=True, text=True)
    (Path(work) / "reset_tb.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        fail(f"vvp failed:\n{simulation.stdout}{simulation.stderr}")
    return simulation.stdout


def main(argv):
    parser = argparse.ArgumentParser(description="Unknown outputs of column_ctrl after reset, in Icarus")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--clocks", type=int, default=300)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--short-reset-at", type=int, default=150)
    options = parser.parse_args(argv[1:])
    if options.clocks < 1 or not 0 <= options.short_reset_at < options.clocks:
        fail("the short reset must fall within the clocks run")

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        log = run(options.rtl, options.clocks, options.seed, options.short_reset_at, work or scratch)
    for line in log.splitlines():
        if line.startswith("reset_tb unknown "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {unknown_outputs(log, options.clocks)}")


if __name__ == "__main__":
    main(sys.argv)

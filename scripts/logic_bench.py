#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Self-checking control bench in Icarus
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reset_test  # noqa: E402

SOURCES = ["rtl/column_pkg.sv", "rtl/column_seq.sv", "rtl/column_digital.sv", "rtl/column_ctrl.sv",
           "model/column_model.sv", "benches/logic_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model" / "ideal.par"
FIGURES = ("rows", "checks", "unknown_outputs", "failures")
RESET_CLOCKS = 300
RESET_SEED = 1
RESET_SHORT_AT = 150


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    commands = [
        ["iverilog", "-g2012", f"-DPARAMETER_FILE=\"{PARAMETERS}\"", "-o", str(image),
         *(str(ROOT / source) for source in SOURCES)],
        ["vvp", "-n", str(image)],
    ]
    output = ""
    for command in commands:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output += run.stdout + run.stderr
        if run.returncode != 0:
            (folder / "logic.log").write_text(output)
            raise SystemExit(f"logic_bench: {command[0]} failed, see {folder / 'logic.log'}")
    (folder / "logic.log").write_text(output)

    # The failed checks are printed ahead of the figures.
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.M))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"logic_bench: {', '.join(missing)} not printed, see {folder / 'logic.log'}")
    # The reset test adds its own count of unknown outputs, from reset with
    # every input unknown and a short reset in mid-row.
    reset_log = reset_test.run(ROOT / "rtl", RESET_CLOCKS, RESET_SEED, RESET_SHORT_AT, folder)
    reset_unknown = reset_test.unknown_outputs(reset_log, RESET_CLOCKS)
    print(f"bench_unknown_outputs = {figures['unknown_outputs']}")
    print(f"reset_unknown_outputs = {reset_unknown}")
    figures["unknown_outputs"] = int(figures["unknown_outputs"]) + reset_unknown
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cpu.txt").write_text(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n")


if __name__ == "__main__":
    main()

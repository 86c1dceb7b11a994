#!/usr/bin/env python3
# ============================================================================
# bench_times.py  CPU and wall time of each bench run
# ============================================================================

import re
import sys
from pathlib import Path


# Each deck writes cpu.txt as it ends, and a command bench writes the sum of its
# decks. A run that timed out or failed has none, and is printed so.
def run_times(folder):
    runs = []
    for command in sorted(Path(folder).glob("spec/*/*/*.log.cmd")):
        run = command.parent
        if runs and runs[-1][0] == run:
            continue
        files = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
        wall = max(files) - min(path.stat().st_mtime for path in run.glob("*.log.cmd"))
        cpu = None
        record = run / "cpu.txt"
        if record.is_file():
            match = re.fullmatch(r"cpu_s = ([0-9.]+)\s*", record.read_text())
            if match:
                cpu = float(match.group(1))
        runs.append((run, wall, cpu))
    return [(run.parent.name, run.name, wall, cpu) for run, wall, cpu in runs]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    times = run_times(argv[1])
    if not times:
        raise SystemExit(f"bench_times: no bench runs under {argv[1]}")
    print(f"{'bench':<16} {'corner':<8} {'cpu s':>8} {'wall s':>8}")
    missing = 0
    for bench, corner, wall, cpu in times:
        if cpu is None:
            missing += 1
            print(f"{bench:<16} {corner:<8} {'none':>8} {wall:8.0f}   no CPU time: timed out, failed or not recorded")
        else:
            print(f"{bench:<16} {corner:<8} {cpu:8.0f} {wall:8.0f}")
    total = sum(cpu for _, _, _, cpu in times if cpu is not None)
    print(f"{'total':<25} {total:8.0f}   CPU minutes {total / 60:.1f}"
          + (f", {missing} runs without a CPU time" if missing else ""))


if __name__ == "__main__":
    main(sys.argv)

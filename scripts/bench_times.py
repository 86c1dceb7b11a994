#!/usr/bin/env python3
# ============================================================================
# bench_times.py  Wall time of each bench run of a signoff run
# ============================================================================

import sys
from pathlib import Path


def run_times(folder):
    starts = {}
    for command in Path(folder).glob("spec/*/*/*.log.cmd"):
        run = command.parent
        starts[run] = min(starts.get(run, command.stat().st_mtime), command.stat().st_mtime)
    times = []
    for run in sorted(starts):
        last = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
        times.append((run.parent.name, run.name, last - starts[run]))
    return times


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    times = run_times(argv[1])
    if not times:
        raise SystemExit(f"bench_times: no bench runs under {argv[1]}")
    for bench, corner, seconds in times:
        print(f"{bench:<14} {corner:<8} {seconds:8.0f} s")
    print(f"{'total':<23} {sum(seconds for _, _, seconds in times):8.0f} s")


if __name__ == "__main__":
    main(sys.argv)

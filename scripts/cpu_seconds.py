#!/usr/bin/env python3
# ============================================================================
# cpu_seconds.py  CPU time of the calling ngspice run
# ============================================================================

import os
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def fields(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def main():
    pid = os.getppid()
    while pid > 1:
        name, rest = fields(pid)
        if name == "ngspice":
            seconds = (int(rest[11]) + int(rest[12])) / TICKS
            Path("cpu.txt").write_text(f"cpu_s = {seconds:.1f}\n")
            return
        pid = int(rest[1])
    raise SystemExit("cpu_seconds: not called from ngspice")


if __name__ == "__main__":
    main()

# ============================================================================
# test_control_trace.py  Control in Icarus against its stored cycle trace
# ============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in ("column_pkg.sv", "column_seq.sv", "column_digital.sv", "column_ctrl.sv")]
BENCH = ROOT / "tests" / "control_tb.sv"
STORED = ROOT / "tests" / "cases" / "control" / "trace.txt"

# columns of a trace line
CYCLE, ENABLE, RESET_N, CHANGE = 0, 1, 6, 7


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    image = tmp_path_factory.mktemp("control") / "control.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    lines = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    assert lines, run.stdout
    return lines


def test_enables_code_and_flags_unchanged(trace):
    # The stored trace holds enables, code, VALID, FLAG and the comparator
    # strobe enable, 1 ns before each rising edge.
    stored = [line.split() for line in STORED.read_text().splitlines()[1:]]
    assert len(trace) == len(stored)
    for now, then in zip(trace, stored):
        assert now[:6] == then, f"cycle {then[CYCLE]}"


def test_strobes_at_every_change(trace):
    for before, now in zip(trace, trace[1:]):
        if now[ENABLE] != before[ENABLE]:
            assert now[CHANGE] == "1", f"cycle {now[CYCLE]}"


def test_no_strobes_without_change(trace):
    # Only a reset and the first edge after it strobe an unchanged pattern.
    for before, now in zip(trace, trace[1:]):
        assert now[CHANGE] in ("0", "1"), f"cycle {now[CYCLE]}"
        if now[CHANGE] == "1" and now[ENABLE] == before[ENABLE]:
            assert "0" in (before[RESET_N], now[RESET_N]), f"cycle {now[CYCLE]}"

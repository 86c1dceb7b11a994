# ============================================================================
# test_dnl.py  Code-density DNL on ramps with known edges
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dnl  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dnl"
HITS = 20


def ramp_codes(moves=(), hits=HITS):
    """Codes of a fine ramp through a 10-bit converter whose edge k sits at k
    LSB, moved by moves [(edge, LSB)]."""
    edges = np.arange(1, 1024, dtype=float)
    for edge, shift in moves:
        edges[edge - 1] += shift
    levels = (np.arange(-2 * hits, 1026 * hits) + 0.5) / hits
    return np.searchsorted(edges, levels, side="right")


def linearity(moves=()):
    return dnl.linearity(dnl.histogram(ramp_codes(moves)))


# ---------------------------------------------------------------- known answers
def test_ideal_ramp():
    result = linearity()
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["missing_codes"] == 0
    assert result["hits_per_code"] == pytest.approx(HITS)


def test_edge_moved_up_widens_the_code_below():
    result = linearity([(500, 0.5)])
    assert result["dnl"][499 - 1] == pytest.approx(0.5, abs=1e-3)
    assert result["dnl"][500 - 1] == pytest.approx(-0.5, abs=1e-3)
    assert result["inl"][500 - 1] == pytest.approx(0.5, abs=1e-3)
    assert result["inl"][499 - 1] == pytest.approx(0, abs=1e-3)
    assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert result["dnl_min_lsb"] == pytest.approx(-0.5, abs=1e-3)


def test_double_width_code_and_the_missing_one():
    result = linearity([(301, 1.0)])
    assert result["dnl"][300 - 1] == pytest.approx(1.0, abs=1e-3)
    assert result["dnl"][301 - 1] == pytest.approx(-1.0, abs=1e-3)
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_two_missing_codes():
    assert linearity([(301, 1.0), (801, 1.0)])["missing_codes"] == 2


# ---------------------------------------------------------------- worst of unequal values
# A narrow code of -0.8 beside wide ones of +0.4, then the other way round,
# each with a smaller error elsewhere placed before and after it.
@pytest.mark.parametrize("moves, worst", [
    ([(100, 0.15), (101, -0.15), (400, 0.4), (401, -0.4)], 0.8),
    ([(100, 0.4), (101, -0.4), (400, 0.15), (401, -0.15)], 0.8),
    ([(100, -0.15), (101, 0.15), (400, -0.4), (401, 0.4)], 0.8),
    ([(100, -0.4), (101, 0.4), (400, -0.15), (401, 0.15)], 0.8),
])
def test_worst_dnl_in_both_orders(moves, worst):
    assert linearity(moves)["dnl_lsb"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_inl_in_both_orders(first, second):
    # edges 200 and 700 moved up by first and down by second
    result = linearity([(200, first), (700, -second)])
    assert result["inl_lsb"] == pytest.approx(max(first, second), abs=1e-3)


# ---------------------------------------------------------------- missing and garbled input
@pytest.mark.parametrize("codes", [[], [0, 1024], [-1, 5]])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        dnl.histogram(codes)


def test_ramp_short_of_an_end_fails():
    codes = ramp_codes()
    with pytest.raises(ValueError):
        dnl.linearity(dnl.histogram(codes[codes < 1023]))
    with pytest.raises(ValueError):
        dnl.linearity(dnl.histogram(codes[codes > 0]))


def test_too_few_hits_fail():
    with pytest.raises(ValueError):
        dnl.linearity(dnl.histogram(ramp_codes(hits=4)))


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        dnl.read_codes(CASES / "garbled.txt")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "dnl.py"), str(CASES / "garbled.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "dnl_lsb" not in run.stdout


def test_missing_file_fails():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "dnl.py"), str(CASES / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "dnl_lsb" not in run.stdout


def test_command_prints_figures(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code}\n" for code in ramp_codes([(500, 0.5)])))
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "dnl.py"), str(path)],
                         capture_output=True, text=True, check=True)
    assert "dnl_lsb = 0.5\n" in run.stdout
    assert "missing_codes = 0\n" in run.stdout

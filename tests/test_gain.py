# ============================================================================
# test_gain.py  Gain from pixel levels and codes with known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gain  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gain"
VRN = 0.42
VCMI = 0.46


def ideal(setting, deltas, reset=0.9):
    deltas = np.asarray(deltas, dtype=float)
    output = VCMI + setting * deltas
    codes = np.clip(np.floor((output - VRN) / gain.LSB), 0, 1023).astype(int)
    return np.full_like(deltas, reset), reset - deltas, output, codes


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("setting", [1, 2, 4, 8])
def test_gain_from_levels(setting):
    reset, signal, output, _ = ideal(setting, [0.0125, 0.0875])
    assert gain.gain_from_levels(reset, signal, output) == pytest.approx(setting, rel=1e-9)


def test_darker_pixel_gives_positive_gain():
    # reset and signal swapped gives the negative of the gain
    reset, signal, output, _ = ideal(8, [0.0125, 0.0875])
    assert gain.gain_from_levels(signal, reset, output) == pytest.approx(-8, rel=1e-9)


@pytest.mark.parametrize("setting", [1, 2])
def test_gain_from_codes_leaves_clipped_codes_out(setting):
    # a ramp that runs well past both ends of the range
    reset, signal, _, codes = ideal(setting, np.linspace(-0.2, 1.0, 4001))
    assert np.count_nonzero(codes == 0) > 100 and np.count_nonzero(codes == 1023) > 100
    assert gain.gain_from_codes(reset, signal, codes) == pytest.approx(setting, rel=2e-3)


# ---------------------------------------------------------------- missing and garbled input
def test_one_level_fails():
    with pytest.raises(ValueError):
        gain.gain_from_levels([0.9, 0.9], [0.8, 0.8], [0.56, 0.56])


def test_all_codes_clipped_fail():
    with pytest.raises(ValueError):
        gain.gain_from_codes([0.9, 0.9, 0.9], [0.9, 0.5, 0.4], [0, 1023, 1023])


def test_level_not_finite_fails():
    with pytest.raises(ValueError):
        gain.gain_from_levels([0.9, 0.9], [0.8, 0.7], [0.56, float("nan")])


def test_rows_file():
    rows = gain.read_rows(CASES / "rows.txt")
    assert len(rows) == 5
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gain.py"), str(CASES / "rows.txt")],
                         capture_output=True, text=True, check=True)
    assert "gain1_levels = 1\n" in run.stdout
    assert "gain8_levels = 8\n" in run.stdout


def test_garbled_rows_fail():
    with pytest.raises(ValueError):
        gain.read_rows(CASES / "garbled.txt")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gain.py"), str(CASES / "garbled.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "gain" not in run.stdout


def test_missing_rows_fail():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gain.py"), str(CASES / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "gain" not in run.stdout

# ============================================================================
# test_pga_post.py  Known gains and bad input of the PGA figures
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pga_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pga"


def test_known_gains():
    results = pga_post.gains(pga_post.read_rows(CASES / "rows.txt"))
    assert results["gain1"] == pytest.approx(1.0)
    assert results["gain2"] == pytest.approx(2.0)
    assert results["gain4"] == pytest.approx(4.0)
    assert results["gain8"] == pytest.approx(8.0)


def test_rows_in_either_order():
    rows = pga_post.read_rows(CASES / "rows.txt")
    assert pga_post.gains(rows[::-1])["gain8"] == pytest.approx(8.0)


def test_sign_of_the_swing():
    rows = pga_post.read_rows(CASES / "rows.txt")
    rows[1]["y_signal"], rows[0]["y_signal"] = rows[0]["y_signal"], rows[1]["y_signal"]
    assert pga_post.gains(rows)["gain1"] == pytest.approx(-1.0)


def test_missing_row_fails():
    rows = pga_post.read_rows(CASES / "rows.txt")[:-1]
    with pytest.raises(ValueError):
        pga_post.gains(rows)


def test_equal_levels_fail():
    rows = pga_post.read_rows(CASES / "rows.txt")
    rows[1].update(vin_reset=rows[0]["vin_reset"], vin_signal=rows[0]["vin_signal"])
    with pytest.raises(ValueError):
        pga_post.gains(rows)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("row gain y_signal vin_reset vin_signal\n0 1 0.56 x 1.0\n")
    with pytest.raises(ValueError):
        pga_post.read_rows(path)

# ============================================================================
# test_column_post.py  Known answers and bad input of the column figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "column"


# ---------------------------------------------------------------- ideal code
def test_ideal_code_ends_of_range():
    assert column_post.ideal_code(0.46, 1.28, 0.86, 0.44) == 24
    assert column_post.ideal_code(1.26, 1.28, 0.86, 0.44) == 999
    assert column_post.ideal_code(0.86, 1.28, 0.86, 0.44) == 512


def test_ideal_code_is_not_clipped():
    assert column_post.ideal_code(1.40, 1.28, 0.86, 0.44) > 1023
    assert column_post.ideal_code(0.40, 1.28, 0.86, 0.44) < 0


# ---------------------------------------------------------------- figures
def test_known_case():
    rows = column_post.read_rows(CASES / "rows.txt")
    kinds = column_post.read_kinds(CASES / "levels.csv")
    results = column_post.figures(rows, kinds)

    # gain 1 errors +2 and +2, gain 8 errors -9 (dark at 0.465 V is code 30) and -4
    assert results["offset_lsb_g1"] == 2
    assert results["offset_lsb_g8"] == -9
    assert results["err_lsb"] == 5
    assert results["code_dark_g8"] == 21
    assert results["code_full_g1"] == 1001
    assert results["s1_step_mv_g8"] == pytest.approx(4.9)
    assert results["s1_step_spread_mv_g8"] == pytest.approx(0.2)
    assert results["x_min_v"] == pytest.approx(0.08)


@pytest.mark.parametrize("codes, worst", [((26, 1006, 21, 992), 5), ((26, 1003, 21, 995), 5)])
def test_worst_error_in_either_order(codes, worst):
    rows = column_post.read_rows(CASES / "rows.txt")
    for row, code in zip(rows, codes):
        row["code"] = code
    kinds = column_post.read_kinds(CASES / "levels.csv")
    assert column_post.figures(rows, kinds)["err_lsb"] == worst


def test_gain_error_of_two_is_seen():
    rows = column_post.read_rows(CASES / "rows.txt")
    rows[3]["code"] = 512 + (995 - 512) // 2
    kinds = column_post.read_kinds(CASES / "levels.csv")
    assert column_post.figures(rows, kinds)["err_lsb"] > 200


# ---------------------------------------------------------------- bad input
def test_garbled_rows_fail():
    with pytest.raises(ValueError):
        column_post.read_rows(CASES / "garbled.txt")


def test_missing_dark_row_fails():
    rows = column_post.read_rows(CASES / "rows.txt")
    kinds = [("level", gain) for _, gain in column_post.read_kinds(CASES / "levels.csv")]
    with pytest.raises(ValueError):
        column_post.figures(rows, kinds)


def test_row_count_mismatch_fails():
    rows = column_post.read_rows(CASES / "rows.txt")[:3]
    with pytest.raises(ValueError):
        column_post.figures(rows, column_post.read_kinds(CASES / "levels.csv"))


def test_missing_file_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "column_post.py"), str(CASES / "levels.csv")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout

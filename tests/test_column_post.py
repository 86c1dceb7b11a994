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
def level(code):
    """Y whose ideal conversion is code, with the bench references."""
    return 0.86 + (code - 511.5) * 0.42 / 512


def test_ideal_code_ends_of_range():
    assert column_post.ideal_code(0.46, 1.28, 0.86, 0.44) == pytest.approx(23.881, abs=1e-3)
    assert column_post.ideal_code(1.26, 1.28, 0.86, 0.44) == pytest.approx(999.119, abs=1e-3)
    assert column_post.ideal_code(0.86, 1.28, 0.86, 0.44) == pytest.approx(511.5)
    assert column_post.ideal_code(level(600.3), 1.28, 0.86, 0.44) == pytest.approx(600.3)


def test_ideal_code_is_not_clipped():
    assert column_post.ideal_code(1.40, 1.28, 0.86, 0.44) > 1023
    assert column_post.ideal_code(0.40, 1.28, 0.86, 0.44) < 0


# ---------------------------------------------------------------- figures
def test_known_case():
    rows = column_post.read_rows(CASES / "rows.txt")
    kinds = column_post.read_kinds(CASES / "levels.csv")
    results = column_post.figures(rows, kinds)

    # gain 1 errors +2.119 and +1.881, gain 8 errors -8.976 and -4.119
    assert results["offset_lsb_g1"] == pytest.approx(2.0, abs=1e-3)
    assert results["offset_lsb_g8"] == pytest.approx(-6.5475, abs=1e-3)
    assert results["err_lsb"] == pytest.approx(2.4285, abs=1e-3)
    assert results["code_dark_g8"] == 21
    assert results["code_full_g1"] == 1001
    assert results["s1_step_mv_g8"] == pytest.approx(4.9)
    assert results["s1_step_spread_mv_g8"] == pytest.approx(0.2)
    assert results["x_min_v"] == pytest.approx(0.08)


# An integer ideal and a dark-row offset read each of these as 2 LSB.
@pytest.mark.parametrize("dark, full, error", [(100.0, 800.4, 0.8), (100.0, 800.6, 0.7),
                                              (100.4, 800.0, 1.2), (100.6, 800.0, 1.3)])
def test_fraction_of_an_lsb_is_kept(dark, full, error):
    rows = column_post.read_rows(CASES / "rows.txt")
    rows[0]["y_signal"], rows[0]["code"] = level(dark), 100
    rows[1]["y_signal"], rows[1]["code"] = level(full), 802
    for row, code in zip(rows[2:], (30, 990)):
        row["y_signal"], row["code"] = level(code), code
    results = column_post.figures(rows, column_post.read_kinds(CASES / "levels.csv"))
    assert results["offset_lsb_g1"] == pytest.approx((100 - dark + 802 - full) / 2)
    assert results["offset_lsb_g8"] == pytest.approx(0, abs=1e-9)
    assert results["err_lsb"] == pytest.approx(error)


@pytest.mark.parametrize("codes, worst", [((26, 1006, 21, 992), 2.381), ((26, 1003, 21, 995), 2.4285)])
def test_worst_error_in_either_order(codes, worst):
    rows = column_post.read_rows(CASES / "rows.txt")
    for row, code in zip(rows, codes):
        row["code"] = code
    kinds = column_post.read_kinds(CASES / "levels.csv")
    assert column_post.figures(rows, kinds)["err_lsb"] == pytest.approx(worst, abs=1e-3)


def test_gain_error_of_two_is_seen():
    rows = column_post.read_rows(CASES / "rows.txt")
    rows[3]["code"] = 512 + (995 - 512) // 2
    kinds = column_post.read_kinds(CASES / "levels.csv")
    assert column_post.figures(rows, kinds)["err_lsb"] > 100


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

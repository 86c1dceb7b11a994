# ============================================================================
# test_curve_files.py  Noise and supply-rejection curve files of a run
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import curve_files  # noqa: E402

CASES = ROOT / "tests" / "cases" / "curves"
FIELDS = " ".join(curve_files.PSR_FIELDS)


def curve_file(tmp_path, lines):
    path = tmp_path / "psr_curve.txt"
    path.write_text("\n".join([FIELDS, *lines]) + "\n")
    return path


# ---------------------------------------------------------------- known answers
def test_corners_of_the_limits():
    names = curve_files.corner_names(ROOT / "signoff" / "column.limits.toml")
    assert names == ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_noise_at_each_gain():
    noise = curve_files.noise_by_gain(CASES / "noise_run.log")
    assert noise == {1: 358.31, 2: 209.154, 4: 149.573, 8: 121.65}


# The column-line and unit figures sit beside the totals and are not read as gains.
def test_noise_beside_line_figures(tmp_path):
    log = tmp_path / "run.log"
    extra = "unit_top_ff = 86.68\nunit_ff = 79.709\nnoise_line_2p_uv = 121.65\nnoise_line_8p_uv = 138.78\n"
    log.write_text(extra + (CASES / "noise_run.log").read_text())
    assert curve_files.noise_by_gain(log) == {1: 358.31, 2: 209.154, 4: 149.573, 8: 121.65}


def test_curve_rows():
    rows = curve_files.psr_curve(CASES / "psr_curve.txt")
    assert [row["frequency_hz"] for row in rows] == [1e3, 1e5, 1e6]
    assert rows[1]["hold_db"] == pytest.approx(69.336876811)


# The lower rejection is taken whichever term holds it.
def test_rejection_takes_the_lower_term(tmp_path):
    rows = curve_files.psr_curve(curve_file(tmp_path, ["1e3 50 60 70", "1e4 60 50 40"]))
    assert curve_files.rejection(rows) == ([1e3, 1e4], [50, 50])
    assert curve_files.rejection(rows, "cds_g8_db") == ([1e3, 1e4], [50, 40])


# ---------------------------------------------------------------- missing and garbled input
def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        curve_files.noise_by_gain(tmp_path / "run.log")
    with pytest.raises(OSError):
        curve_files.psr_curve(tmp_path / "psr_curve.txt")
    with pytest.raises(OSError):
        curve_files.corner_names(tmp_path / "column.limits.toml")


def test_noise_not_finite_fails():
    with pytest.raises(ValueError):
        curve_files.noise_by_gain(CASES / "noise_garbled.log")


def test_noise_gain_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vin_uv = 121.65\nvin_uv_g1 = 358.31\nvin_uv_g2 = 209.154\n")
    with pytest.raises(ValueError, match="vin_uv_g4"):
        curve_files.noise_by_gain(log)


def test_noise_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "noise_run.log").read_text() + "vin_uv = 130\n")
    with pytest.raises(ValueError):
        curve_files.noise_by_gain(log)


def test_garbled_curve_fails():
    with pytest.raises(ValueError):
        curve_files.psr_curve(CASES / "psr_garbled.txt")


def test_falling_frequencies_fail(tmp_path):
    with pytest.raises(ValueError):
        curve_files.psr_curve(curve_file(tmp_path, ["1e4 50 60 70", "1e3 60 50 40"]))


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "column.limits.toml"
    limits.write_text("[[corner]\nname = tt\n")
    with pytest.raises(ValueError):
        curve_files.corner_names(limits)

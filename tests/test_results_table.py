# ============================================================================
# test_results_table.py  Rows, worst corners and missing figures of the table
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

LIMITS = ROOT / "signoff" / "column.limits.toml"
VALUES = ROOT / "tests" / "cases" / "results" / "values.csv"


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


# tt meets the row and ff_hot misses it, so the row is not met.
def test_tt_figure_and_worst_corner():
    line = row(results_table.table(LIMITS, VALUES), "pga_gain_8")
    assert "| 7.99 |" in line
    assert "8.1 at ff_hot" in line
    assert "| no |" in line


def test_row_met_at_its_one_corner():
    assert "| yes |" in row(results_table.table(LIMITS, VALUES), "power")


def test_row_without_figure():
    assert "not built" in row(results_table.table(LIMITS, VALUES), "dnl")


def test_missing_values_file_fails(tmp_path):
    try:
        results_table.main(["results_table.py", str(tmp_path / "values.csv")])
    except SystemExit as error:
        assert "not found" in str(error)
    else:
        raise AssertionError("a missing values file must fail")


def test_worst_sample_stands_for_tt():
    line = row(results_table.table(LIMITS, VALUES), "dnl_mismatch")
    assert "| 0.6 |" in line
    assert "0.6 at tt sample 2" in line


def test_view_names_the_model_and_the_drawn_blocks():
    text = results_table.table(LIMITS, VALUES, "OTA and array")
    assert row(text, "dnl_mismatch").endswith("| model |")
    assert row(text, "pga_gain_8").endswith("| schematic, OTA and array extracted |")

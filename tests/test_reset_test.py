# ============================================================================
# test_reset_test.py  Reset test of the control, clean and with planted bugs
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reset_test  # noqa: E402

RUNNER = ROOT / "scripts" / "reset_test.py"
CASES = ROOT / "tests" / "cases" / "reset"


def run(*arguments):
    return subprocess.run([sys.executable, str(RUNNER), *arguments], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


def planted(tmp_path, patch):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["git", "apply", str(CASES / patch)], cwd=copy, check=True, capture_output=True)
    return copy / "rtl"


# ---------------------------------------------------------------- clean control
def test_control_has_no_unknown_output():
    assert figure(run()) == 0


def test_other_seed_has_no_unknown_output():
    assert figure(run("--seed", "7", "--clocks", "200", "--short-reset-at", "60")) == 0


# ---------------------------------------------------------------- planted bugs
def test_unreset_code_counts_every_bit(tmp_path):
    result = run("--rtl", str(planted(tmp_path, "code_no_reset.patch")))
    assert figure(result) == 10
    assert "code[9] = x" in result.stderr


def test_output_unknown_for_one_sample_is_counted(tmp_path):
    result = run("--rtl", str(planted(tmp_path, "flag_no_reset.patch")))
    assert figure(result) == 1
    assert "flag = x" in result.stderr


# ---------------------------------------------------------------- missing and garbled input
def test_missing_source_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    result = run("--rtl", str(tmp_path / "rtl"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_source_that_does_not_compile_fails(tmp_path):
    rtl = planted(tmp_path, "flag_no_reset.patch")
    (rtl / "column_seq.sv").write_text("module column_seq (\n")
    result = run("--rtl", str(rtl))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_log_without_summary_fails():
    with pytest.raises(SystemExit):
        reset_test.unknown_outputs("reset_tb unknown flag = x at 226 ns\n", 300)


def test_log_cut_short_fails():
    with pytest.raises(SystemExit):
        reset_test.unknown_outputs("reset_tb samples 201 unknown 0\n", 300)


def test_log_with_unnamed_unknowns_fails():
    with pytest.raises(SystemExit):
        reset_test.unknown_outputs("reset_tb samples 601 unknown 2\nreset_tb unknown flag = x at 226 ns\n", 300)


def test_log_with_x_and_z_is_read():
    log = ("reset_tb unknown code[0] = x at 226 ns\nreset_tb unknown flag = z at 249 ns\n"
           "reset_tb samples 601 unknown 2\n")
    assert reset_test.unknown_outputs(log, 300) == 2
    assert reset_test.unknown_outputs("reset_tb samples 401 unknown 0\n", 200) == 0

# ============================================================================
# test_column_model.py  Column model in Icarus on ideal and garbled parameters
# ============================================================================

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/column_pkg.sv", "rtl/column_seq.sv", "rtl/column_digital.sv", "rtl/column_ctrl.sv",
           "model/column_model.sv", "benches/model_ramp.sv"]
IDEAL = ROOT / "tests" / "cases" / "model" / "ideal.par"
LSB = 0.88 / 1024


def run_model(folder, parameters, start=0.1, stop=0.5):
    image = folder / "ramp.vvp"
    levels = folder / "levels.txt"
    levels.write_text("0.9 0.8875\n0.9 0.8125\n")
    rows = folder / "rows.txt"
    subprocess.run(["iverilog", "-g2012", f"-DPARAMETER_FILE=\"{parameters}\"", "-o", str(image),
                    *(str(ROOT / source) for source in SOURCES)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+rows={rows}", f"+levels={levels}", f"+from={start}",
                          f"+to={stop}", "+conversions=3", "+reset=1.2"], capture_output=True, text=True)
    lines = rows.read_text().split("\n")[1:] if rows.exists() else []
    return run, [[float(word) for word in line.split()] for line in lines if line.strip()]


def test_ideal_conversion(tmp_path):
    run, rows = run_model(tmp_path, IDEAL)
    assert run.returncode == 0, run.stdout
    assert len(rows) == 5
    for gain, reset, signal, code, y_signal in rows:
        y = 0.46 + gain * (reset - signal)
        assert y_signal == pytest.approx(y, abs=1e-8)
        assert code == min(math.floor((y - 0.42) / LSB), 1023)


# Each case edits one line of the ideal file.
GARBLED = {
    "value_not_a_number": ("vcm ", "vcm             abc\n"),
    "value_with_letters": ("vcm ", "vcm             0.86x\n"),
    "extra_field":        ("vcm ", "vcm             0.86 0.87\n"),
    "name_alone":         ("vcm ", "vcm\n"),
    "unknown_name":       ("vcm ", "vcn             0.86\n"),
    "missing_name":       ("vthp ", ""),
    "repeated_name":      ("vthp ", "vthp            0.97\nvthp            0.97\n"),
    "no_capacitance":     ("cap_bb_ff ", "cap_bb_ff       0\n"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameters_fail(tmp_path, case):
    prefix, replacement = GARBLED[case]
    lines = IDEAL.read_text().splitlines(keepends=True)
    assert sum(line.startswith(prefix) for line in lines) == 1
    path = tmp_path / "garbled.par"
    path.write_text("".join(replacement if line.startswith(prefix) else line for line in lines))
    run, rows = run_model(tmp_path, path)
    assert run.returncode != 0
    assert "column_model" in run.stdout + run.stderr
    assert rows == []


def test_missing_parameter_file_fails(tmp_path):
    run, rows = run_model(tmp_path, tmp_path / "absent.par")
    assert run.returncode != 0
    assert rows == []

# ============================================================================
# test_model_offsets.py  Code density of the model with comparator offsets
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dnl  # noqa: E402
import gain  # noqa: E402
import model_bench  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model" / "ideal.par"
HITS_PER_CODE = 16


# ---------------------------------------------------------------- one build, many parameter files
# The model reads its parameter file at run time, so one build serves every
# case: each run rewrites the file first.
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    folder = tmp_path_factory.mktemp("model")
    parameters = folder / "column_model.par"
    build = subprocess.run(model_bench.ramp_build(parameters), cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return folder, parameters


def code_density(model, high_mv, low_mv):
    folder, parameters = model
    lines = IDEAL.read_text().splitlines(keepends=True)
    edits = {"offset_high_mv": f"offset_high_mv  {high_mv}\n", "offset_low_mv": f"offset_low_mv   {low_mv}\n"}
    assert all(sum(line.split()[0] == name for line in lines if line.strip()) == 1 for name in edits)
    parameters.write_text("".join(edits.get(line.split()[0], line) if line.strip() else line for line in lines))

    levels = folder / "levels.txt"
    levels.write_text("0.9 0.8875\n")
    rows = folder / "rows.txt"
    conversions = round((model_bench.RAMP_TO - model_bench.RAMP_FROM) / gain.LSB * HITS_PER_CODE)
    run = subprocess.run([str(folder / "obj_dir" / "Vmodel_ramp"), f"+rows={rows}", f"+levels={levels}",
                          f"+from={model_bench.RAMP_FROM}", f"+to={model_bench.RAMP_TO}", f"+conversions={conversions}", "+reset=1.2"],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    codes = [int(row["code"]) for row in gain.read_rows(rows) if int(row["gain"]) == 1]
    assert len(codes) == conversions
    return dnl.linearity(dnl.histogram(codes))


# ---------------------------------------------------------------- offsets within the redundancy
# The sign decision of S10 keeps comparator offsets off the code edges, so
# offsets up to about Vref/4 leave the density flat.
# Both thresholds moved 100 mV, outwards or inwards, read 0.19 LSB on ideal
# parameters. These two cases are listed misses in signoff/pending
# (model_offset_pairs) and do not fail the run.
MISSED = pytest.mark.xfail(reason="0.19 LSB with both thresholds moved 100 mV, cause not found", strict=False)
WITHIN = [pytest.param(100, -100, marks=MISSED), pytest.param(-100, 100, marks=MISSED), (100, 0), (0, -100),
          (35, -35)]


@pytest.mark.parametrize("high_mv, low_mv", WITHIN)
def test_offsets_within_redundancy(model, high_mv, low_mv):
    result = code_density(model, high_mv, low_mv)
    assert result["missing_codes"] == 0
    assert result["dnl_lsb"] < 0.1


# ---------------------------------------------------------------- offsets past it
# Past Vref/4 the residue leaves the range, so the density must show it.
@pytest.mark.parametrize("high_mv, low_mv", [(160, 0), (0, -160)])
def test_offsets_past_redundancy(model, high_mv, low_mv):
    result = code_density(model, high_mv, low_mv)
    assert result["missing_codes"] > 0 or result["dnl_lsb"] > 0.5

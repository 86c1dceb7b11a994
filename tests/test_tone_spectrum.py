# ============================================================================
# test_tone_spectrum.py  Supply tone in known code sequences
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import stimulus  # noqa: E402
import tone_spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tone"
LEVELS = stimulus.read_levels(ROOT / "benches" / "levels" / "psr_tone.csv")
ROW_S = stimulus.ROW_NS * 1e-9
ROWS = len(LEVELS)
VRP, VCM, VRN = 1.30, 0.86, 0.42
LSB = (VRP - VRN) / 1024
SUPPLY_V = 0.04


def frequency(index):
    return index / (ROWS * ROW_S)


def rows_of(lines_lsb, offset_lsb=3.3):
    """Rows whose Y at the end of S1 carries the dither at gain 8 and the
    sine lines {bin: amplitude in LSB}, with codes rounded from it."""
    rows = []
    for number, (_, _, reset, signal) in enumerate(LEVELS):
        level = offset_lsb + 8 * (reset - signal - 0.05) / LSB
        level += sum(amplitude * math.sin(2 * math.pi * index * number / ROWS + 0.4)
                     for index, amplitude in lines_lsb.items())
        code = 511.5 + level
        rows.append({"row": number, "gain": 8, "y_signal": VCM, "y_s1": VCM + (code - 511.5) * LSB,
                     "x_min": 0.3, "vrp": VRP, "vcm": VCM, "vrn": VRN, "code": float(math.floor(code + 0.5)),
                     "flag": 0})
    return rows


# ---------------------------------------------------------------- known answers
def test_amplitudes_of_a_known_sequence():
    number = np.arange(16)
    values = 512 + 3 * np.sin(2 * np.pi * 5 * number / 16 + 1.1) + 0.5 * np.cos(np.pi * number)
    lines = tone_spectrum.amplitudes(values)
    assert lines[0] == pytest.approx(512)
    assert lines[5] == pytest.approx(3)
    assert lines[8] == pytest.approx(0.5)
    assert np.delete(lines, [0, 5, 8]) == pytest.approx(0, abs=1e-12)


def test_dither_of_the_bench_sits_on_bins_4_and_8():
    assert tone_spectrum.dither_bins([reset - signal for _, _, reset, signal in LEVELS]) == {0, 4, 8}


def test_tone_in_codes_reads_its_amplitude():
    results = tone_spectrum.figures(rows_of({7: 2.5}), LEVELS, frequency(7), SUPPLY_V)
    assert results["tone_bin"] == 7
    assert results["lsb_mv"] == pytest.approx(0.859375)
    assert results["tone_lsb"] == pytest.approx(2.5, abs=0.2)
    assert results["tone_at_floor"] == 0
    assert results["psr_tone_db"] == pytest.approx(20 * math.log10(SUPPLY_V / (results["tone_lsb"] * LSB)))
    assert results["psr_tone_db"] == pytest.approx(25.4, abs=0.8)

    # Y is not quantized, so it gives the amplitude exactly
    assert results["y_s1_tone_mv"] == pytest.approx(2.5 * LSB * 1e3, rel=1e-9)
    assert results["y_s1_floor_mv"] == pytest.approx(0, abs=1e-9)
    assert results["psr_y_s1_db"] == pytest.approx(20 * math.log10(SUPPLY_V / (2.5 * LSB)), rel=1e-9)


def test_sub_lsb_tone_reads_through_the_dither():
    results = tone_spectrum.figures(rows_of({7: 0.6}), LEVELS, frequency(7), SUPPLY_V)
    assert results["tone_lsb"] == pytest.approx(0.6, abs=0.15)
    assert results["tone_at_floor"] == 0


def test_no_tone_gives_the_quantization_bound():
    # 2 / sqrt(12 * 16) LSB, 0.1443 LSB or 0.124 mV
    results = tone_spectrum.figures(rows_of({7: 0.05}), LEVELS, frequency(7), SUPPLY_V)
    assert results["tone_at_floor"] == 1
    assert results["floor_mv"] == pytest.approx(0.12403, abs=1e-4)
    assert results["psr_tone_db"] == pytest.approx(50.17, abs=0.01)


def test_analog_sequence_with_no_line_fails():
    with pytest.raises(ValueError):
        tone_spectrum.figures(rows_of({}), LEVELS, frequency(7), SUPPLY_V)


def test_tone_on_another_bin_is_not_read_as_the_tone():
    results = tone_spectrum.figures(rows_of({5: 2.0}), LEVELS, frequency(7), SUPPLY_V)
    assert results["tone_lsb"] < 0.3
    assert results["floor_lsb"] == pytest.approx(2.0, abs=0.2)
    assert results["tone_at_floor"] == 1
    assert results["y_s1_tone_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lines", [{2: 1.5, 5: 0.8}, {2: 0.8, 5: 1.5}])
def test_floor_is_the_larger_of_two_lines(lines):
    results = tone_spectrum.figures(rows_of(lines), LEVELS, frequency(7), SUPPLY_V)
    assert results["y_s1_floor_mv"] == pytest.approx(1.5 * LSB * 1e3, rel=1e-9)


# ---------------------------------------------------------------- bad input
def test_tone_off_the_bins_fails():
    with pytest.raises(ValueError):
        tone_spectrum.figures(rows_of({7: 1.0}), LEVELS, 100e3, SUPPLY_V)


def test_tone_on_the_dither_fails():
    with pytest.raises(ValueError):
        tone_spectrum.figures(rows_of({4: 1.0}), LEVELS, frequency(4), SUPPLY_V)


def test_code_at_the_end_of_the_range_fails():
    rows = rows_of({7: 1.0})
    rows[3]["code"] = 1023.0
    with pytest.raises(ValueError):
        tone_spectrum.figures(rows, LEVELS, frequency(7), SUPPLY_V)


def test_fewer_rows_than_levels_fail():
    with pytest.raises(ValueError):
        tone_spectrum.figures(rows_of({7: 1.0})[:12], LEVELS, frequency(7), SUPPLY_V)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt"])
def test_bad_code_file_fails(name):
    arguments = [str(CASES / name), str(ROOT / "benches" / "levels" / "psr_tone.csv"), f"{frequency(7)}",
                 f"{SUPPLY_V}"]
    with pytest.raises(SystemExit) as failure:
        tone_spectrum.main(["tone_spectrum.py", *arguments])
    assert failure.value.code not in (0, None)

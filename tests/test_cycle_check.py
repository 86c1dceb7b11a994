# ============================================================================
# test_cycle_check.py  Known answers and bad input of the cycle check
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cycle_check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cycles"
VDD = 1.8
ROWS = 2
SAMPLES = ROWS * cycle_check.CLOCKS


# ---------------------------------------------------------------- sample sets
def strobe_samples(changes=()):
    """Idle-like enables at every edge, with (index, name, volts) changed."""
    samples = {"time": np.arange(SAMPLES) * 100e-9, "vdd": np.full(SAMPLES, VDD)}
    for name in cycle_check.ENABLES:
        samples[name] = np.zeros(SAMPLES)
    for name in ("en_rst", "en_tv_a", "en_tv_b", "en_a_vcm", "en_thr_p"):
        samples[name][:] = VDD
    for index, name, volts in changes:
        samples[name][index] = volts
    return samples


def cycle_samples(y_old=0.9, high=0.0, low=0.0, dac="en_a_vcm", error=0.0, row=0, count=25):
    """End and middle samples in which every amplify phase doubles Y about
    VCM exactly, except the one at row and count, whose Y has error added
    and whose decisions and DAC enable are given."""
    ends = {"time": np.arange(SAMPLES) * 100e-9, "y": np.full(SAMPLES, 0.86), "vrp": np.full(SAMPLES, 1.30),
            "vcm": np.full(SAMPLES, 0.86), "vrn": np.full(SAMPLES, 0.42)}
    middles = {"time": ends["time"], "vdd": np.full(SAMPLES, VDD), "hi": np.zeros(SAMPLES),
               "lo": np.zeros(SAMPLES), "en_a_vrp": np.zeros(SAMPLES), "en_a_vcm": np.full(SAMPLES, VDD),
               "en_a_vrn": np.zeros(SAMPLES)}
    middle = row * cycle_check.CLOCKS + count
    digit = cycle_check.decision(high > VDD / 2, low > VDD / 2)
    reference = {1: 1.30, 0: 0.86, -1: 0.42}[digit]
    ends["y"][middle] = y_old
    ends["y"][middle + 1] = 2 * y_old - reference + error
    middles["hi"][middle], middles["lo"][middle] = high, low
    middles["en_a_vcm"][middle] = 0.0
    middles[dac][middle] = VDD
    return ends, middles


# ---------------------------------------------------------------- enables
def test_idle_pattern_is_clean():
    assert cycle_check.enable_faults(strobe_samples()) == []


@pytest.mark.parametrize("first, second", [("en_a_vrp", "en_a_vrn"), ("en_a_vrn", "en_a_y"),
                                           ("en_b_y", "en_b_vin"), ("en_tx_g", "en_tv_g"),
                                           ("en_thr_v", "en_thr_p")])
def test_two_exclusive_switches_are_caught(first, second):
    faults = cycle_check.enable_faults(strobe_samples([(7, "en_a_vcm", 0.0), (7, "en_thr_p", 0.0),
                                                       (7, first, VDD), (7, second, VDD)]))
    assert len(faults) == 1
    assert faults[0][0] == pytest.approx(700e-9)
    assert first in faults[0][1] and second in faults[0][1]


def test_enable_between_levels_is_caught():
    faults = cycle_check.enable_faults(strobe_samples([(3, "en_e_y", 0.9)]))
    assert len(faults) == 1 and "en_e_y" in faults[0][1]


def test_levels_near_the_rails_are_clean():
    assert cycle_check.enable_faults(strobe_samples([(3, "en_e_y", 0.3), (4, "en_rst", 1.5)])) == []


# ---------------------------------------------------------------- residues
@pytest.mark.parametrize("high, low, dac, y_old", [(VDD, 0.0, "en_a_vrp", 1.10), (0.0, VDD, "en_a_vrn", 0.62),
                                                   (0.0, 0.0, "en_a_vcm", 0.95), (VDD, VDD, "en_a_vcm", 0.86)])
def test_known_residue_error(high, low, dac, y_old):
    ends, middles = cycle_samples(y_old, high, low, dac, error=1.2e-3, row=1, count=31)
    errors, mismatches = cycle_check.residues(ends, middles, ROWS)
    assert mismatches == []
    worst = max(errors, key=lambda item: abs(item[2]))
    assert worst[:2] == (1, 31)
    assert worst[2] == pytest.approx(1.2e-3, abs=1e-9)


def test_a_doubled_reference_reads_as_error():
    # Y formed with VRP while the decisions ask for VCM reads 440 mV out
    ends, middles = cycle_samples(1.1, VDD, 0.0, "en_a_vrp")
    middles["hi"][25] = 0.0
    errors, _ = cycle_check.residues(ends, middles, ROWS)
    assert max(abs(error) for _, _, error in errors) == pytest.approx(0.44, abs=1e-9)


def test_dac_enable_against_the_decision_is_caught():
    ends, middles = cycle_samples(1.1, VDD, 0.0, "en_a_vrn")
    _, mismatches = cycle_check.residues(ends, middles, ROWS)
    assert mismatches == [(0, 25, 1, ["en_a_vrn"])]


@pytest.mark.parametrize("first, second", [(-2e-3, 1e-3), (1e-3, -2e-3)])
def test_worst_residue_in_both_orders(tmp_path, first, second):
    ends, middles = cycle_samples(0.9, error=first, count=25)
    ends["y"][27], ends["y"][28] = 0.9, 0.94 + second
    write_folder(tmp_path, ends, middles)
    results = cycle_check.figures(tmp_path, ROWS)
    assert results["residue_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert results["illegal_enables"] == 0


def test_too_few_samples_fail():
    ends, middles = cycle_samples()
    short = {name: values[:-1] for name, values in ends.items()}
    with pytest.raises(ValueError, match="samples"):
        cycle_check.residues(short, middles, ROWS)


# ---------------------------------------------------------------- files
def write_table(path, scale, columns):
    names = [scale, *columns]
    lines = [" ".join(names)]
    times = next(iter(columns.values()))
    for index in range(len(times)):
        lines.append(" ".join(f"{value:.9e}" for value in [index * 100e-9, *(columns[name][index] for name in columns)]))
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, ends, middles, strobes=None):
    strobes = strobes or strobe_samples()
    columns = {name: strobes[name] for name in ["vdd", *cycle_check.ENABLES]}
    write_table(folder / "samples_break.txt", "t_break", columns)
    write_table(folder / "samples_make.txt", "t_make", columns)
    write_table(folder / "samples_end.txt", "t_end", {name: ends[name] for name in ("y", "vrp", "vcm", "vrn")})
    write_table(folder / "samples_middle.txt", "t_middle",
                {name: middles[name] for name in ("vdd", "hi", "lo", "en_a_vrp", "en_a_vcm", "en_a_vrn")})


def test_figures_count_faults_of_both_strobes(tmp_path):
    ends, middles = cycle_samples()
    write_folder(tmp_path, ends, middles, strobe_samples([(5, "en_a_vrp", VDD), (5, "en_a_vcm", VDD)]))
    results = cycle_check.figures(tmp_path, ROWS)
    assert results["illegal_enables"] == 2


def test_missing_column_fails(tmp_path):
    (tmp_path / "samples_end.txt").write_text("t_end y vrp vcm\n0 0.86 1.3 0.86\n")
    with pytest.raises(ValueError, match="no column vrn"):
        cycle_check.read_samples(tmp_path / "samples_end.txt", ["y", "vrp", "vcm", "vrn"])


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="unreadable"):
        cycle_check.read_samples(CASES / "garbled.txt", ["y", "vrp", "vcm", "vrn"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        cycle_check.figures(tmp_path, ROWS)

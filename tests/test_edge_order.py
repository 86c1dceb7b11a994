# ============================================================================
# test_edge_order.py  Known orders, swapped orders and bad input
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import edge_order  # noqa: E402

CASES = ROOT / "tests" / "cases" / "edge_order"
SUPPLY = 1.8
STOP = 310.0
STEP = 0.05


# ---------------------------------------------------------------- synthetic runs
# Rising clock edges at 50, 150 and 250 ns, falling edges 50 ns later. The
# edge at 150 ns moves one switch of each kind; the one at 250 ns moves none.
def level(value):
    return [(0.0, value), (STOP, value)]


def step(first, moves):
    """A 0.2 ns ramp from first to the other rail at each time in moves."""
    points, value = [(0.0, first)], first
    for moment in moves:
        other = SUPPLY - value
        points += [(moment, value), (moment + 0.2, other)]
        value = other
    return points + [(STOP, value)]


def base():
    clock = [(0.0, 0.0)]
    for edge in (50.0, 150.0, 250.0):
        clock += [(edge - 0.5, 0.0), (edge + 0.5, SUPPLY), (edge + 49.5, SUPPLY), (edge + 50.5, 0.0)]
    strobe = [(0.0, SUPPLY)]
    for edge in (50.0, 150.0, 250.0):
        strobe += [(edge + 1.5, SUPPLY), (edge + 1.7, 0.0), (edge + 4.4, 0.0), (edge + 4.6, SUPPLY)]
    return {
        "clk": clock + [(STOP, 0.0)], "vdd": level(SUPPLY), "vtop": level(SUPPLY),
        "brk_b_n": strobe + [(STOP, SUPPLY)],
        "en_top_a": step(SUPPLY, [100.0]), "g_top_a": step(SUPPLY, [150.5]),
        "en_top_b": step(0.0, [100.0]), "g_top_b": step(0.0, [155.5]),
        "en_top_on": level(SUPPLY), "g_top_on": level(SUPPLY),
        "en_top_off": level(0.0), "g_top_off": level(0.0),
        "en_bottom_a": step(SUPPLY, [100.0]), "g_bottom_a": step(SUPPLY, [151.8]),
        "gb_bottom_a": step(0.0, [151.8]),
        "en_bottom_b": step(0.0, [100.0]), "g_bottom_b": step(0.0, [155.5]),
        "gb_bottom_b": step(SUPPLY, [155.5]),
        "en_bottom_on": level(SUPPLY), "g_bottom_on": level(SUPPLY), "gb_bottom_on": level(0.0),
        "en_bottom_off": level(0.0), "g_bottom_off": level(0.0), "gb_bottom_off": level(SUPPLY),
    }


def write(folder, columns):
    """columns as ngspice's wrdata writes them, one time scale in seconds."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    names = ["time", *columns]
    data = [time * 1e-9] + [np.interp(time, *zip(*points)) for points in columns.values()]
    path = folder / "gates.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17}" for name in names) + "\n")
        for row in zip(*data):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def judge(folder, columns):
    return edge_order.judge(edge_order.read_waves(write(folder, columns)))


# ---------------------------------------------------------------- known answers
def test_known_gaps(tmp_path):
    results, errors = judge(tmp_path, base())
    assert errors == []
    assert results["order_errors"] == 0
    assert results["edges_judged"] == 2
    assert results["moves_judged"] == 4
    # top a opened at 150.68 ns, bottom a begins at 151.82 and has opened at 151.98
    assert results["break_gap_min_ns"] == pytest.approx(1.14, abs=1e-6)
    assert results["make_gap_min_ns"] == pytest.approx(3.54, abs=1e-6)
    assert results["glitch_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_small_glitch_is_measured_not_counted(tmp_path):
    columns = base()
    columns["g_top_on"] = [(0.0, SUPPLY), (152.0, SUPPLY), (152.1, SUPPLY - 0.05), (152.2, SUPPLY),
                           (STOP, SUPPLY)]
    results, errors = judge(tmp_path, columns)
    assert errors == []
    assert results["glitch_max_mv"] == pytest.approx(50.0, abs=1e-6)


def test_glitch_on_held_gate_is_counted(tmp_path):
    columns = base()
    columns["gb_bottom_on"] = [(0.0, 0.0), (153.0, 0.0), (153.1, 0.3), (153.2, 0.0), (STOP, 0.0)]
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] == 1
    assert "bottom on" in errors[0]


# ---------------------------------------------------------------- wrong orders
def test_top_opening_after_bottom_is_counted(tmp_path):
    columns = base()
    columns["g_top_a"] = step(SUPPLY, [152.0])
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] == 1
    assert results["break_gap_min_ns"] == pytest.approx(151.82 - 152.18, abs=1e-6)


def test_closing_before_break_is_counted(tmp_path):
    columns = base()
    columns["g_bottom_b"] = step(0.0, [151.0])
    columns["gb_bottom_b"] = step(SUPPLY, [151.0])
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] == 1
    assert results["make_gap_min_ns"] == pytest.approx(151.02 - 151.98, abs=1e-6)


def test_one_half_of_a_gate_closing_early_is_counted(tmp_path):
    columns = base()
    columns["gb_bottom_b"] = step(SUPPLY, [151.0])
    results, _ = judge(tmp_path, columns)
    assert results["order_errors"] == 1


def test_closing_without_break_strobe_is_counted(tmp_path):
    columns = base()
    columns["brk_b_n"] = [(0.0, SUPPLY), (51.5, SUPPLY), (51.7, 0.0), (54.4, 0.0), (54.6, SUPPLY),
                          (STOP, SUPPLY)]
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] == 2
    assert all("no bottom break strobe" in error for error in errors)


def test_move_before_the_edge_is_counted(tmp_path):
    columns = base()
    columns["g_top_b"] = step(0.0, [120.0])
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] >= 1
    assert any("before the edge" in error for error in errors)


def test_missed_move_is_counted(tmp_path):
    columns = base()
    columns["g_top_a"] = level(SUPPLY)
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] >= 1
    assert any("does not complete" in error for error in errors)


def test_gate_that_falls_back_is_counted(tmp_path):
    columns = base()
    columns["g_top_b"] = step(0.0, [155.5, 170.0])
    results, errors = judge(tmp_path, columns)
    assert results["order_errors"] >= 1
    assert any("leaves its new level" in error for error in errors)


# ---------------------------------------------------------------- worst of several
@pytest.mark.parametrize("first, second", [(150.5, 150.8), (150.8, 150.5)])
def test_latest_top_sets_break_gap_in_either_order(tmp_path, first, second):
    columns = base()
    columns["g_top_a"] = step(SUPPLY, [first])
    columns["en_top_c"] = step(SUPPLY, [100.0])
    columns["g_top_c"] = step(SUPPLY, [second])
    results, _ = judge(tmp_path, columns)
    assert results["break_gap_min_ns"] == pytest.approx(151.82 - 150.98, abs=1e-6)


@pytest.mark.parametrize("first, second", [(155.5, 155.2), (155.2, 155.5)])
def test_earliest_closing_sets_make_gap_in_either_order(tmp_path, first, second):
    columns = base()
    columns["g_top_b"] = step(0.0, [first])
    columns["g_bottom_b"] = step(0.0, [second])
    columns["gb_bottom_b"] = step(SUPPLY, [second])
    results, _ = judge(tmp_path, columns)
    assert results["make_gap_min_ns"] == pytest.approx(155.22 - 151.98, abs=1e-6)


# ---------------------------------------------------------------- bad input
def test_sequence_without_a_kind_fails(tmp_path):
    columns = base()
    columns["en_bottom_b"] = level(0.0)
    columns["g_bottom_b"] = level(0.0)
    columns["gb_bottom_b"] = level(SUPPLY)
    with pytest.raises(ValueError, match="bottom closes"):
        judge(tmp_path, columns)


def test_enable_between_levels_fails(tmp_path):
    columns = base()
    columns["en_top_on"] = level(0.9)
    with pytest.raises(ValueError, match="neither low nor high"):
        judge(tmp_path, columns)


def test_switch_without_enable_fails(tmp_path):
    columns = base()
    del columns["en_top_off"]
    with pytest.raises(ValueError, match="no enable"):
        judge(tmp_path, columns)


def test_missing_column_fails(tmp_path):
    columns = base()
    del columns["brk_b_n"]
    with pytest.raises(ValueError, match="brk_b_n"):
        judge(tmp_path, columns)


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="fields"):
        edge_order.read_waves(CASES / "garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time clk vdd vtop brk_b_n\n0 0 1.8 1.8 1.8\n1e-9 0 1.8 x 1.8\n", "unreadable"),
    ("time clk vdd vtop brk_b_n\n0 0 1.8 1.8 1.8\n1e-9 nan 1.8 1.8 1.8\n", "not finite"),
    ("time clk vdd vtop brk_b_n\n1e-9 0 1.8 1.8 1.8\n0 0 1.8 1.8 1.8\n", "does not rise"),
])
def test_garbled_text_fails(tmp_path, text, message):
    path = tmp_path / "gates.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        edge_order.read_waves(path)


def test_command_fails_without_waveforms(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "edge_order.py"), str(tmp_path / "gates.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "order_errors" not in run.stdout

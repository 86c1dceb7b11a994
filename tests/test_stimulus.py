# ============================================================================
# test_stimulus.py  Row timing and bad tables of the stimulus writer
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_decks  # noqa: E402
import stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stimulus"


def points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source))
    pairs = re.findall(r"([\d.]+)n (\S+?)(?=\s|\))", line)
    return [(float(time), value) for time, value in pairs]


def test_rows_and_levels():
    rows = stimulus.read_levels(CASES / "levels.csv")
    text = stimulus.stimulus(rows)
    assert ".csparam rows    = 2" in text
    assert ".csparam t_row   = 4.3000e-06" in text

    # start rises 95 ns before each row and falls 5 ns into it
    start = points(text, "Vstart")
    rises = [time for (time, value), (_, before) in zip(start[1:], start) if value == "{1*vdd}" and before == "{0*vdd}"]
    assert rises == [456.0, 4756.0]

    # the line sits 25 mV under the source, so the source is 25 mV above the level
    pixel = points(text, "Vpixel")
    assert float(pixel[0][1]) == pytest.approx(1.225)
    assert float(pixel[-1][1]) == pytest.approx(0.525)


def test_gain_bits():
    rows = stimulus.read_levels(CASES / "levels.csv")
    text = stimulus.stimulus(rows)
    assert points(text, "Vgain1")[-1][1] == "{1*vdd}"
    assert points(text, "Vgain0")[-1][1] == "{1*vdd}"
    assert points(text, "Vgain1")[0][1] == "{0*vdd}"


def test_garbled_table_fails():
    with pytest.raises(SystemExit):
        stimulus.read_levels(CASES / "garbled.csv")


def test_enables_move_at_the_falling_edge_before_their_strobes():
    clock = run_decks.regular_edges(50, 450)
    first, moves, strobes = run_decks.phase_moves([(0, {"a"}), (250, {"b"}), (350, {"b", "c"})], clock)
    assert first == {"a"}
    assert moves == {"a": [(200, 0)], "b": [(200, 1)], "c": [(300, 1)]}
    assert strobes == [*run_decks.SETUP_EDGES, 250, 350]


def test_enables_after_a_stretched_phase_move_at_its_falling_edge():
    clock = [50.0, 150.0, 750.0]
    _, moves, _ = run_decks.phase_moves([(0, {"a"}), (150, {"b"}), (750, {"a"})], clock)
    assert moves == {"a": [(100, 0), (200, 1)], "b": [(100, 1), (200, 0)]}


def test_strobes_follow_their_edges():
    source = run_decks.pulse_source("mk", "mk", [(755.5, 757.9, 0.2, 0.2)])
    assert "755.4000n 0 755.6000n {vdd} 757.8000n {vdd} 758.0000n 0" in source
    assert "Rmk mk_source mk 100" in source


def test_switch_table_from_the_stab_deck():
    table = run_decks.switch_table()
    assert {"rst", "tx_e", "tv_f", "e_y"} <= table["rst_g8"]
    assert "rst" not in table["sig_g8"] and "tx_e" in table["sig_g8"]
    assert {"tv_a", "a_y", "tx_b", "b_y"} <= table["sample"] and "tx_a" not in table["sample"]


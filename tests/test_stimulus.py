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


def test_cut_rows_end_with_reset():
    rows = stimulus.read_levels(CASES / "levels.csv")
    text = stimulus.stimulus(rows, cut_ns=2000.0)
    assert ".csparam t_row   = 2.2000e-06" in text
    falls = [time for time, value in points(text, "Vrst_n") if value == "{0*vdd}"]
    assert 2556.0 in falls


def test_garbled_table_fails():
    with pytest.raises(SystemExit):
        stimulus.read_levels(CASES / "garbled.csv")


def test_settle_clock_stretches_two_phases():
    def periods(text):
        rises = [float(time) for time in re.findall(r"([\d.]+)n \{vdd\} [\d.]+n \{vdd\}", text)]
        return [later - earlier for earlier, later in zip(rises, rises[1:])]
    plain = periods(run_decks.settle_clock(False))
    stretched = periods(run_decks.settle_clock(True))
    assert set(plain) == {100.0}
    assert stretched.count(run_decks.STRETCH_NS) == 2

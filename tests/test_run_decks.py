# ============================================================================
# test_run_decks.py  Deck edits of the whole-column benches
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_decks  # noqa: E402

SOURCES = (ROOT / "benches" / "include" / "column_sources.sp").read_text()


def level_of(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return float(line.rstrip(")").split()[-1])


# ---------------------------------------------------------------- moved thresholds
def test_thresholds_moved_apart():
    text = run_decks.moved_thresholds(SOURCES, (1.065, 0.655))
    assert level_of(text, "Vvthp") == pytest.approx(1.065)
    assert level_of(text, "Vvthn") == pytest.approx(0.655)
    assert level_of(text, "Vvcm") == pytest.approx(level_of(SOURCES, "Vvcm"))


def test_thresholds_keep_their_order():
    text = run_decks.moved_thresholds(SOURCES, (0.865, 0.855))
    assert level_of(text, "Vvthp") == pytest.approx(0.865)
    assert level_of(text, "Vvthn") == pytest.approx(0.855)


def test_missing_threshold_source_fails():
    text = "\n".join(line for line in SOURCES.splitlines() if not line.startswith("Vvthn"))
    with pytest.raises(SystemExit):
        run_decks.moved_thresholds(text, (1.065, 0.655))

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


# ---------------------------------------------------------------- corner reference current
DECK = "* body\nIref vdd iref {iref}\n.control\nop\n.endc\n.end\n"


def test_reference_kept_without_corner_value(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert run_decks.with_corner_params(DECK) == DECK


def test_corner_reference_set_before_end(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF", "9e-06")
    lines = run_decks.with_corner_params(DECK).splitlines()
    assert lines[-2:] == [".param iref=9e-06", ".end"]
    assert lines.count(".endc") == 1


def test_powered_reference_reads_the_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    line = next(line for line in run_decks.powered_sources() if line.startswith("Iref "))
    assert line.endswith("{iref})")


def test_included_defaults_are_nominal():
    for name in ("column_sources.sp", "frozen_sources.sp"):
        text = (ROOT / "benches" / "include" / name).read_text()
        assert ".param iref = 10u" in text.splitlines()


# ---------------------------------------------------------------- OTA offset
DUT = run_decks.inline((ROOT / "benches" / "include" / "column_dut.sp").read_text())


def test_offset_sits_at_the_ota_input():
    lines = run_decks.offset_at_ota(DUT).splitlines()
    assert f"Vota_offset vcmi_offset vcmi {run_decks.OTA_OFFSET_MV}m" in lines
    assert any(line.split()[:2] == ["xota", "vcmi_offset"] for line in lines)


def test_missing_ota_instance_fails():
    with pytest.raises(SystemExit):
        run_decks.offset_at_ota(DUT.replace("xota", "xamp"))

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


# ---------------------------------------------------------------- strobe sources
TIMING = {"brk_t_n": (0.43, 3.95, 0.11, 0.15), "brk_b_n": (2.26, 5.58, 0.13, 0.17),
          "mk": (6.93, 9.77, 0.24, 0.18), "strobe": (0.39, 0.35, 0.11, 0.09)}


def pwl_points(line):
    words = line[line.index("PWL(") + 4:line.index(")")].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(words[::2], words[1::2])]


def test_pulse_edges_centre_on_measured_times():
    line = run_decks.pulse_source("mk", "mk", [(250 + 6.93, 250 + 9.77, 0.24, 0.18)]).splitlines()[0]
    points = pwl_points(line)
    assert points[-4:] == [(pytest.approx(256.81), "0"), (pytest.approx(257.05), "{vdd}"),
                           (pytest.approx(259.68), "{vdd}"), (pytest.approx(259.86), "0")]


def test_active_low_pulse_idles_at_supply():
    line = run_decks.pulse_source("brk_t_n", "brk_t_n", [(250.43, 253.95, 0.11, 0.15)], low=True).splitlines()[0]
    points = pwl_points(line)
    assert points[1][1] == "{vdd}" and points[3][1] == "0"
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_frozen_deck_takes_the_given_strobes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    text = run_decks.frozen_deck("title\n{drives}\n.end\n", set(), {}, [250.0], TIMING, compare=450.0)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert "252.1950n" in lines["Vbrk_b_n"] and "255.4950n" in lines["Vbrk_b_n"]
    assert "400.3350n" in lines["Vstrobe"] and "450.3050n" in lines["Vstrobe"]


# ---------------------------------------------------------------- resolution
def test_sampled_figure_reads_its_resolution():
    rejection, resolution = run_decks.sampled_db(-10e-6, 0.01)
    assert rejection == pytest.approx(60.0)
    assert resolution == pytest.approx(0.0864, abs=1e-4)


def test_sampled_floor_is_a_bound():
    rejection, resolution = run_decks.sampled_db(0.0, 0.01)
    assert rejection == pytest.approx(100.0)
    assert resolution == pytest.approx(6.02, abs=0.01)


def test_unresolved_change_fails():
    with pytest.raises(SystemExit):
        run_decks.resolved_db(2e-6, 0.05, 2e-6)


def test_tolerance_set_once():
    text = run_decks.with_reltol(".options method=gear reltol=1e-4\n", 1e-6)
    assert text == ".options method=gear reltol=1e-06\n"
    with pytest.raises(SystemExit):
        run_decks.with_reltol(".options method=gear\n", 1e-6)

# ============================================================================
# test_flow_figures.py  Figures of the logic from ORFS reports
# ============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

# The case holds excerpts of the reports of one ORFS run of column_ctrl.
CASE = ROOT / "tests" / "cases" / "flow"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def figures(case):
    return flow_figures.figures(case / "reports", case / "logs")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- known answers
def test_figures_of_the_case(case):
    values = figures(case)
    assert values == pytest.approx({
        "setup_slack_slow_ns": 24.8378, "hold_slack_slow_ns": 0.6284,
        "setup_slack_fast_ns": 28.0667, "hold_slack_fast_ns": 0.1821,
        "enable_margin_slow_ns": 35.3703, "enable_margin_fast_ns": 37.1235,
        "drc_violations": 0, "antenna_violations": 0,
        "cell_area_um2": 4187.77, "die_area_um2": 8976.62, "power_slow_uw": 112.0,
    })


def test_corners_in_either_order(case):
    report = case / "reports" / "6_corners.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(lines[3:] + lines[:3]) + "\n")
    values = figures(case)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.6284)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1821)


def test_negative_slack_kept(case):
    edit(case / "reports" / "6_corners.rpt", "0.1821", "-0.0420")
    assert figures(case)["hold_slack_fast_ns"] == pytest.approx(-0.042)


def test_power_of_the_slow_corner_alone(case):
    # The fast table comes first here, and its total is larger.
    finish = case / "reports" / "6_finish.rpt"
    text = finish.read_text()
    slow, fast = text.split("Corner: fast")
    finish.write_text("Corner: fast" + fast + slow)
    assert figures(case)["power_slow_uw"] == pytest.approx(112.0)


def test_violations_counted(case):
    route = case / "logs" / "5_2_route.json"
    metrics = json.loads(route.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    metrics["detailedroute__antenna__violating__pins"] = 2
    route.write_text(json.dumps(metrics))
    values = figures(case)
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 3


# ---------------------------------------------------------------- missing and garbled reports
@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "reports/6_finish.rpt",
                                  "logs/5_2_route.json", "logs/6_report.json"])
def test_missing_report_fails(case, name):
    (case / name).unlink()
    with pytest.raises(SystemExit):
        figures(case)


def test_missing_corner_line_fails(case):
    edit(case / "reports" / "6_corners.rpt", "fast   enable_margin_ns      37.1235\n", "")
    with pytest.raises(SystemExit):
        figures(case)


@pytest.mark.parametrize("old, new", [("24.8378", "nan"), ("24.8378", "24.8.3"), ("0.6284", ""),
                                      ("slow   hold", "typ    hold")])
def test_garbled_corner_line_fails(case, old, new):
    edit(case / "reports" / "6_corners.rpt", old, new)
    with pytest.raises(SystemExit):
        figures(case)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(case, key):
    route = case / "logs" / "5_2_route.json"
    metrics = json.loads(route.read_text())
    del metrics[key]
    route.write_text(json.dumps(metrics))
    with pytest.raises(SystemExit):
        figures(case)


@pytest.mark.parametrize("value", ["0", None, 1.5, -1])
def test_garbled_violation_count_fails(case, value):
    route = case / "logs" / "5_2_route.json"
    metrics = json.loads(route.read_text())
    metrics["detailedroute__route__drc_errors"] = value
    route.write_text(json.dumps(metrics))
    with pytest.raises(SystemExit):
        figures(case)


def test_truncated_metrics_fail(case):
    final = case / "logs" / "6_report.json"
    final.write_text(final.read_text()[:40])
    with pytest.raises(SystemExit):
        figures(case)


def test_missing_slow_power_table_fails(case):
    edit(case / "reports" / "6_finish.rpt", "Corner: slow", "Corner: typical")
    with pytest.raises(SystemExit):
        figures(case)


def test_garbled_power_total_fails(case):
    edit(case / "reports" / "6_finish.rpt", "2.80e-06   1.12e-04", "2.80e-06   n/a")
    with pytest.raises(SystemExit):
        figures(case)


def test_slow_table_without_total_fails(case):
    edit(case / "reports" / "6_finish.rpt", "Total                  6.38e-05", "Sum                    6.38e-05")
    with pytest.raises(SystemExit):
        figures(case)

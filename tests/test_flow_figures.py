import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import figures  # noqa: E402

ROUTE = {key: 0 for key in figures.ROUTE_COUNTS}
FINISH = {key: 0 for key in figures.FINISH_COUNTS}


def corner_text(slow_setup=1994.04, slow_hold=0.17, fast_setup=1998.36, fast_hold=0.13):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n"
            "Startpoint: slice_reset[1]\n           0.17   slack (MET)\n")


def write_run(root, route=ROUTE, finish=FINISH, text=None, drc="0\n"):
    logs = root / "logs" / figures.DESIGN_PATH
    reports = root / "reports" / figures.DESIGN_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))
    (reports / "6_corner_slack.rpt").write_text(corner_text() if text is None else text)
    (reports / "6_drc_count.rpt").write_text(drc)


# KNOWN ANSWERS

def test_counts_add_up():
    route = dict(ROUTE, detailedroute__route__drc_errors=3)
    finish = dict(FINISH, finish__timing__drv__max_slew=2, finish__timing__drv__hold_violation_count=1)
    assert figures.violations(route, finish, 4) == 10
    assert figures.drc_count("8\n") == 8


def test_worst_of_setup_and_hold_either_way():
    assert figures.corner_slacks(corner_text(slow_setup=5.0, slow_hold=0.2)) == {"slow": 0.2, "fast": 0.13}
    assert figures.corner_slacks(corner_text(slow_setup=0.2, slow_hold=5.0)) == {"slow": 0.2, "fast": 0.13}


def test_corners_kept_apart():
    slacks = figures.corner_slacks(corner_text(slow_hold=-0.3, fast_hold=0.4))
    assert slacks == {"slow": -0.3, "fast": 0.4}
    slacks = figures.corner_slacks(corner_text(slow_hold=0.4, fast_hold=-0.3))
    assert slacks == {"slow": 0.4, "fast": -0.3}


def test_whole_run(tmp_path, capsys):
    write_run(tmp_path, finish=dict(FINISH, finish__timing__drv__max_cap=1), drc="2\n")
    assert figures.main(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "slack_slow_ns = 0.1700", "slack_fast_ns = 0.1300"]


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("text", [
    "",
    corner_text().replace("fast hold", "fast_hold"),
    corner_text().replace("0.17\n", "0.1.7\n", 1),
    corner_text().replace("1994.04", "nan"),
    corner_text() + "slow hold 0.5\n",
])
def test_bad_corner_report(text):
    with pytest.raises(figures.FlowReportError):
        figures.corner_slacks(text)


@pytest.mark.parametrize("finish", [
    {key: 0 for key in figures.FINISH_COUNTS[1:]},
    dict(FINISH, finish__timing__drv__max_fanout="0"),
    dict(FINISH, finish__timing__drv__max_fanout=-1),
    dict(FINISH, finish__timing__drv__max_fanout=None),
])
def test_bad_metrics(finish):
    with pytest.raises(figures.FlowReportError):
        figures.violations(ROUTE, finish, 0)


@pytest.mark.parametrize("drc", ["", "-1", "8 errors", "2.0"])
def test_bad_drc_count(drc):
    with pytest.raises(figures.FlowReportError):
        figures.drc_count(drc)


@pytest.mark.parametrize("report", ["6_corner_slack.rpt", "6_drc_count.rpt"])
def test_missing_report_fails(tmp_path, capsys, report):
    write_run(tmp_path)
    (tmp_path / "reports" / figures.DESIGN_PATH / report).unlink()
    assert figures.main(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_garbled_metrics_fail(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "logs" / figures.DESIGN_PATH / "6_report.json").write_text("{ not json")
    assert figures.main(tmp_path) == 1
    assert capsys.readouterr().out == ""

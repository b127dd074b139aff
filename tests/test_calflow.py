import re
import shutil
from pathlib import Path

import pytest

from flow import calflow

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# SLACK AT EACH CORNER
def test_worst_slack_of_each_corner():
    slacks = calflow.corner_slacks(text("calflow_slack.rpt"))
    # The slow corner's worst is a hold row listed last, the fast corner's a negative setup row listed first
    assert slacks["slow"] == pytest.approx(0.3338)
    assert slacks["fast"] == pytest.approx(-0.25)


@pytest.mark.parametrize("rows, worst", [
    ([("clk", "0.7000"), ("asynchronous", "-0.1200")], -0.12),
    ([("asynchronous", "-0.1200"), ("clk", "0.7000")], -0.12),
    ([("clk", "2.5000"), ("asynchronous", "1.2500")], 1.25),
])
def test_worst_group_in_either_order(rows, worst):
    lines = [(1, "Group Slack"), (2, "-" * 46)] + [(3 + index, f"{name}  {value}") for index, (name, value) in enumerate(rows)]
    assert calflow.worst_group_slack(lines, "case") == pytest.approx(worst)


@pytest.mark.parametrize("name, message", [
    ("calflow_slack_missing.rpt", "no section 'finish report_checks -scenes fast -path_delay min'"),
    ("calflow_slack_garbled.rpt", "not a group's slack"),
])
def test_slack_report_rejects(name, message):
    with pytest.raises(calflow.ReportError, match=message):
        calflow.corner_slacks(text(name))


def test_slack_section_without_rows_fails():
    report = re.sub(r"^\w+ +(0\.1088|0\.3253)\n", "", text("calflow_slack.rpt"), flags=re.M)
    assert "0.1088" not in report and "0.3253" not in report
    with pytest.raises(calflow.ReportError, match="holds no slack"):
        calflow.corner_slacks(report)


# ROUTING VIOLATIONS
def test_drc_report_count():
    assert calflow.drc_violations(text("calflow_drc.rpt")) == 2
    assert calflow.drc_violations("") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(calflow.ReportError, match="line 4"):
        calflow.drc_violations(text("calflow_drc_garbled.rpt"))


def test_route_log_takes_last_counts():
    assert calflow.route_log_counts(text("calflow_route.log")) == (2, 1)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(calflow.ReportError, match="antenna"):
        calflow.route_log_counts(text("calflow_route_no_antenna.log"))


# WHOLE RUN FOLDER
def run_folder(root, drc="calflow_drc.rpt"):
    reports = root / "reports" / calflow.RUN_PATH
    logs = root / "logs" / calflow.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "calflow_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "calflow_route.log", logs / "5_2_route.log")
    (reports / "drt_antennas.log").write_text("")
    return reports


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    figures = calflow.read_figures(tmp_path)
    assert figures == {"violations": 3, "slack_slow_ns": pytest.approx(0.3338), "slack_fast_ns": pytest.approx(-0.25)}


def test_missing_report_fails(tmp_path):
    (run_folder(tmp_path) / "6_corner_slack.rpt").unlink()
    with pytest.raises(calflow.ReportError, match="missing report"):
        calflow.read_figures(tmp_path)


def test_drc_report_and_log_must_agree(tmp_path):
    (run_folder(tmp_path) / "5_route_drc.rpt").write_text("")
    with pytest.raises(calflow.ReportError, match="lists 0 violations and the routing log 2"):
        calflow.read_figures(tmp_path)

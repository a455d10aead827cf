import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "flow_reports.py")
flow_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_reports)
ReportError = flow_reports.ReportError


def garbled(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def run_folder(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


# corner slack
def test_corner_slack_known_answer():
    slack = flow_reports.read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert slack == {"slow": {"setup": 2.4073, "hold": 0.2756},
                     "fast": {"setup": 2.6592, "hold": 0.1173}}


def test_worst_slack_picks_the_least_in_both_orders():
    first = flow_reports.read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert flow_reports.worst_slack(first, "setup") == ("slow", 2.4073)
    assert flow_reports.worst_slack(first, "hold") == ("fast", 0.1173)
    swapped = flow_reports.read_corner_slack(CASES / "flow_corner_slack_swapped.rpt")
    assert flow_reports.worst_slack(swapped, "setup") == ("fast", 1.9020)
    assert flow_reports.worst_slack(swapped, "hold") == ("slow", 0.0840)


def test_negative_slack_is_the_worst(tmp_path):
    path = garbled(tmp_path, "flow_corner_slack.rpt",
                   "fast hold 0.1173", "fast hold -0.0420")
    slack = flow_reports.read_corner_slack(path)
    assert flow_reports.worst_slack(slack, "hold") == ("fast", -0.0420)


@pytest.mark.parametrize("old, new", [
    ("fast hold 0.1173\n", ""),                          # a corner's check missing
    ("slow setup 2.4073", "slow setup 2.4.073"),         # not a number
    ("slow setup 2.4073", "slow setup nan"),
    ("slow setup 2.4073", "slow setup 1000000000000000019884624838656.0000"),  # no path timed
    ("slow hold 0.2756", "slow setup 0.2756"),           # given twice
    ("fast setup 2.6592", "typical setup 2.6592"),       # a corner the flow does not have
    ("slow hold 0.2756", "slow hold"),                   # truncated line
])
def test_corner_slack_garbled_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        flow_reports.read_corner_slack(garbled(tmp_path, "flow_corner_slack.rpt", old, new))


def test_corner_slack_missing_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_reports.read_corner_slack(tmp_path / "6_corner_slack.rpt")


# power
def test_power_known_answer_from_the_power_section_only():
    power = flow_reports.read_power(CASES / "flow_finish.rpt")
    assert power == {"slow": pytest.approx(4.62e-3), "fast": pytest.approx(7.09e-3)}


@pytest.mark.parametrize("old, new", [
    ("Corner: fast", "Corner: slow"),                    # one corner twice, the other missing
    ("Total                  5.54e-03   1.55e-03   3.23e-06   7.09e-03 100.0%",
     "Total                  5.54e-03   1.55e-03   3.23e-06"),
    ("7.09e-03 100.0%", "x.09e-03 100.0%"),
    ("finish report_power", "finish report_pow"),        # no power section
])
def test_power_garbled_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        flow_reports.read_power(garbled(tmp_path, "flow_finish.rpt", old, new))


def test_power_missing_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_reports.read_power(tmp_path / "6_finish.rpt")


# metrics
def test_metric_known_answer():
    assert flow_reports.read_metric(CASES / "flow_route.json", "detailedroute__route__drc_errors") == 3
    assert flow_reports.read_metric(CASES / "flow_report.json",
                                    "finish__design__instance__area__stdcell") == 96359.2


def test_metric_takes_the_last_count_in_both_orders(tmp_path):
    key = "detailedroute__route__drc_errors"
    assert flow_reports.read_metric(CASES / "flow_route_repaired.json", key) == 0
    text = (CASES / "flow_route_repaired.json").read_text()
    text = text.replace(f'"{key}": 5', "FIRST").replace(f'"{key}": 0', f'"{key}": 5')
    path = tmp_path / "swapped.json"
    path.write_text(text.replace("FIRST", f'"{key}": 0'))
    assert flow_reports.read_metric(path, key) == 5


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors__iter:3": 3,'),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 3'),   # not JSON
])
def test_metric_garbled_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        flow_reports.read_metric(garbled(tmp_path, "flow_route.json", old, new),
                                 "detailedroute__route__drc_errors")


# a whole run
def test_run_known_answer(tmp_path):
    figures = flow_reports.read_run(*run_folder(tmp_path))
    assert figures["setup_slack_ns"] == 2.4073 and figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == 0.1173 and figures["hold_corner"] == "fast"
    assert figures["route_violations"] == 3
    assert figures["area_um2"] == 96359.2
    assert figures["cells"] == 7084
    assert figures["power_mw"] == pytest.approx(7.09)


def test_run_fails_where_the_corner_report_and_the_flow_disagree(tmp_path):
    reports, logs = run_folder(tmp_path)
    report = logs / "6_report.json"
    report.write_text(report.read_text().replace('"finish__timing__hold__ws": 0.117267',
                                                 '"finish__timing__hold__ws": 0.2756'))
    with pytest.raises(ReportError):
        flow_reports.read_run(reports, logs)


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/6_finish.rpt",
                                     "logs/6_report.json", "logs/5_2_route.json"])
def test_run_fails_on_a_missing_report(tmp_path, missing):
    reports, logs = run_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ReportError):
        flow_reports.read_run(reports, logs)

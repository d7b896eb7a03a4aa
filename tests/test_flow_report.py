# ------------------------------------------------------------------
# test_flow_report.py
# Flow figures from the final report and route logs
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

REPORT = (CASES / "flow_final_report.log").read_text()


def edited(old, new):
    assert REPORT.count(old) == 1, f"{old!r} is not in the report once"
    return REPORT.replace(old, new)


def route_folders(tmp_path, drc=None, log=None):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    return reports, logs


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_real_report():
    report = flow.parse_report(REPORT)
    assert report["setup_slow"] == pytest.approx(395.9145)
    assert report["hold_fast"] == pytest.approx(0.1524)
    values = flow.figures(report, 0)
    assert values["setup_slack_ns"] == pytest.approx(395.9145)
    assert values["hold_slack_ns"] == pytest.approx(0.1524)
    assert values["violations"] == 0


@pytest.mark.parametrize("slow, fast", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_setup_either_corner(slow, fast):
    text = edited("report setup_slow 395.9145", f"report setup_slow {slow}")
    text = text.replace("report setup_fast 398.0886", f"report setup_fast {fast}")
    assert flow.figures(flow.parse_report(text), 0)["setup_slack_ns"] == 1.5


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.4), (0.4, -0.2)])
def test_worst_hold_either_corner(slow, fast):
    text = edited("report hold_slow 0.6346", f"report hold_slow {slow}")
    text = text.replace("report hold_fast 0.1524", f"report hold_fast {fast}")
    assert flow.figures(flow.parse_report(text), 0)["hold_slack_ns"] == -0.2


def test_violations_add_up():
    text = edited("report antenna_nets 0", "report antenna_nets 3")
    text = text.replace("report max_slew 0", "report max_slew 2")
    assert flow.figures(flow.parse_report(text), 5)["violations"] == 10


def test_route_drc_from_report_and_log(tmp_path):
    reports, logs = route_folders(tmp_path, (CASES / "flow_route_drc.rpt").read_text(),
                                  (CASES / "flow_route.log").read_text())
    assert flow.route_violations(reports, logs) == 2


def test_route_drc_from_log(tmp_path):
    log = (CASES / "flow_route.log").read_text()
    log = log.replace("Number of violations = 0.", "Number of violations = 4.")
    reports, logs = route_folders(tmp_path, "", log)
    assert flow.route_violations(reports, logs) == 4


def test_clean_route(tmp_path):
    reports, logs = route_folders(tmp_path, "", (CASES / "flow_route.log").read_text())
    assert flow.route_violations(reports, logs) == 0


# ------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------

GARBLED = {
    "not_a_number":   ("report setup_slow 395.9145", "report setup_slow abc"),
    "unknown_key":    ("report max_fanout 0", "report max_fan 0"),
    "missing_key":    ("report hold_fast 0.1524\n", ""),
    "unfinished":     ("report done\n", ""),
    "repeated":       ("report max_slew 0\n", "report max_slew 0\nreport max_slew 0\n"),
    "no_path":        ("report setup_fast 398.0886", "report setup_fast 1e+30"),
    "nan":            ("report hold_slow 0.6346", "report hold_slow nan"),
    "negative_count": ("report antenna_nets 0", "report antenna_nets -1"),
    "extra_field":    ("report max_capacitance 0", "report max_capacitance 0 1"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_report(name):
    with pytest.raises(flow.FlowError):
        flow.parse_report(edited(*GARBLED[name]))


def test_empty_report():
    with pytest.raises(flow.FlowError):
        flow.parse_report("")


def test_missing_drc_report(tmp_path):
    reports, logs = route_folders(tmp_path, None, (CASES / "flow_route.log").read_text())
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(reports, logs)


def test_route_log_without_count(tmp_path):
    reports, logs = route_folders(tmp_path, "", "[INFO DRT-0267] cpu time = 00:00:00\n")
    with pytest.raises(flow.FlowError, match="no final violation count"):
        flow.route_violations(reports, logs)


def test_missing_flow_exits_non_zero(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), str(tmp_path / "work")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "no ORFS Makefile" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_work_folder_in_source_tree_refused():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), str(ROOT / "flow")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "source tree" in result.stderr

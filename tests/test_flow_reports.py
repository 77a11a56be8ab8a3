# Report parsing of the logic flow

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLACK = CASES / "flow_corner_slack.rpt"
SLACK_FAST_FIRST = CASES / "flow_corner_slack_fast_first.rpt"
SLACK_GARBLED = CASES / "flow_corner_slack_garbled.rpt"
ROUTE_LOG = CASES / "flow_route.log"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

# Stand-in for the flow's makefile that copies given reports into place
FAKE_MAKEFILE = """\
LOG_DIR = $(WORK_HOME)/logs
REPORTS_DIR = $(WORK_HOME)/reports
print-%:
\t@echo '$*: $($*)'
finish:
\t@echo 'Running detail_route.tcl, stage 5_2_route'
\tmkdir -p $(LOG_DIR) $(REPORTS_DIR)
\tif [ -n "$(SLACK)" ]; then cp $(SLACK) $(REPORTS_DIR)/6_corner_slack.rpt; fi
\tif [ -n "$(ROUTE)" ]; then cp $(ROUTE) $(LOG_DIR)/5_2_route.log; fi
\texit $(STATUS)
"""


def run_script(folder, slack=None, route=None, status=0):
    flow_home = folder / "flow_home"
    flow_home.mkdir(exist_ok=True)
    (flow_home / "Makefile").write_text(FAKE_MAKEFILE)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(folder / "run"))
    arguments = [f"STATUS={status}", f"SLACK={slack or ''}", f"ROUTE={route or ''}"]
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), *arguments],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_known_slacks():
    print("known report, slow corner first and cold last")
    slacks = run_flow.parse_corner_slack(SLACK.read_text())
    assert slacks == {
        ("slow", "setup"): pytest.approx(0.8538),
        ("slow", "hold"): pytest.approx(0.3120),
        ("fast", "setup"): pytest.approx(1.7467),
        ("fast", "hold"): pytest.approx(0.2343),
        ("cold", "setup"): pytest.approx(0.4760),
        ("cold", "hold"): pytest.approx(0.3396),
    }


def test_corner_order_does_not_matter():
    print("known report, fast corner first and cold between")
    assert (run_flow.parse_corner_slack(SLACK_FAST_FIRST.read_text())
            == run_flow.parse_corner_slack(SLACK.read_text()))


@pytest.mark.parametrize("report", [SLACK, SLACK_FAST_FIRST], ids=["slow_first", "fast_first"])
def test_worst_corner_printed(tmp_path, report):
    print(f"figures from {report.name}")
    result = run_script(tmp_path, slack=report, route=ROUTE_LOG)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(0.4760)
    assert values["hold_slack_ns"] == pytest.approx(0.2343)
    assert values["route_violations"] == 3


def test_violated_slack_is_negative():
    print("violated setup at the fast corner")
    text = SLACK.read_text().replace("9.9544    8.2078    1.7467 (MET)",
                                     "8.0000    8.1234   -0.1234 (VIOLATED)")
    slacks = run_flow.parse_corner_slack(text)
    assert slacks["fast", "setup"] == pytest.approx(-0.1234)
    assert slacks["slow", "setup"] == pytest.approx(0.8538)


@pytest.mark.parametrize("old, new", [
    ("6.9462    0.8538 (MET)", "6.9462    0.8583 (MET)"),
    ("6.9462    0.8538 (MET)", "6.9462   -0.8538 (MET)"),
    ("0.3955    0.2343 (MET)", "0.3955   -0.2343 (MET)"),
    ("0.1612    0.3955    0.2343", "0.3955    0.1612    0.2343"),
], ids=["transposed_digits", "setup_sign", "hold_sign", "swapped_columns"])
def test_inconsistent_row_fails(old, new):
    print(f"row changed from {old!r} to {new!r}")
    text = SLACK.read_text()
    assert old in text
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_corner_slack(text.replace(old, new))


def test_garbled_slack_report_fails():
    print("garbled endpoint row")
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.parse_corner_slack(SLACK_GARBLED.read_text())


@pytest.mark.parametrize("cut", ["Corner: fast", "Corner: cold", "min_delay/hold group"],
                         ids=["fast_corner", "cold_corner", "hold_checks"])
def test_missing_section_fails(cut):
    print(f"report cut at {cut!r}")
    text = SLACK.read_text()
    with pytest.raises(run_flow.FlowError, match="no paths"):
        run_flow.parse_corner_slack(text[:text.index(cut)])


def test_no_paths_fails():
    print("corner without paths")
    text = "Corner: slow\nNo paths found.\nCorner: fast\nNo paths found.\n"
    with pytest.raises(run_flow.FlowError, match="no paths"):
        run_flow.parse_corner_slack(text)


def test_route_counts_after_last_iteration():
    print("route log with four iterations and an antenna repair")
    assert run_flow.parse_route_log(ROUTE_LOG.read_text()) == (2, 1)


@pytest.mark.parametrize("old, new, message", [
    ("Number of violations = 2.", "Number of violations = two.", "unreadable"),
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("Found 1 net violations.", "Found net violations.", "unreadable"),
], ids=["violation_count", "incomplete", "antenna_count"])
def test_garbled_route_log_fails(old, new, message):
    print(f"route log changed from {old!r} to {new!r}")
    text = ROUTE_LOG.read_text()
    assert old in text
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.parse_route_log(text.replace(old, new))


def test_route_log_without_antenna_check_fails():
    print("route log without an antenna check")
    text = "".join(line for line in ROUTE_LOG.read_text().splitlines(keepends=True)
                   if "ANT-" not in line)
    with pytest.raises(run_flow.FlowError, match="antenna"):
        run_flow.parse_route_log(text)


@pytest.mark.parametrize("slack, route, status", [
    (None, ROUTE_LOG, 0),
    (SLACK, None, 0),
    (SLACK_GARBLED, ROUTE_LOG, 0),
    (SLACK, ROUTE_LOG, 1),
], ids=["missing_slack_report", "missing_route_log", "garbled_report", "flow_failed"])
def test_script_fails_without_figures(tmp_path, slack, route, status):
    print(f"script with slack report {slack}, route log {route}, flow status {status}")
    result = run_script(tmp_path, slack=slack, route=route, status=status)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
    assert "route_violations" not in result.stdout


def test_script_fails_without_flow(tmp_path):
    print("FLOW_HOME pointing at an empty folder")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

STAGE = Path("ihp-sg13g2") / "melca_logic" / "base"

# As the corner_slack hook writes it after a routed run
KNOWN_REPORT = """\
corner setup_ns hold_ns
slow 78.90454379879917 0.37648851768457653
fast 79.43500659861073 0.1259683226716763
"""

KNOWN_ROUTE = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 24,
    "detailedroute__route__drc_errors__iter:1": 0,
    "detailedroute__route__drc_errors": 0,
})


def report(slow, fast):
    return f"corner setup_ns hold_ns\nslow {slow[0]} {slow[1]}\nfast {fast[0]} {fast[1]}\n"


# KNOWN REPORT

def test_known_report():
    slacks = flow.corner_slacks(KNOWN_REPORT)
    assert slacks["slow"] == pytest.approx((78.90454379879917, 0.37648851768457653))
    assert slacks["fast"] == pytest.approx((79.43500659861073, 0.1259683226716763))
    assert flow.worst_slacks(slacks) == pytest.approx((78.90454379879917, 0.1259683226716763))


def test_known_route_count():
    assert flow.route_violations(KNOWN_ROUTE) == 0
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 7})) == 7


# WORST OF TWO

@pytest.mark.parametrize("slow, fast, worst", [
    ((12.5, 0.30), (14.0, 0.11), (12.5, 0.11)),
    ((14.0, 0.11), (12.5, 0.30), (12.5, 0.11)),
    ((-0.4, 0.20), (3.0, -0.05), (-0.4, -0.05)),
    ((3.0, -0.05), (-0.4, 0.20), (-0.4, -0.05)),
])
def test_worst_of_both_corners(slow, fast, worst):
    slacks = flow.corner_slacks(report(slow, fast))
    assert flow.worst_slacks(slacks) == pytest.approx(worst)


def test_corner_order_does_not_matter():
    swapped = "corner setup_ns hold_ns\nfast 14.0 0.11\nslow 12.5 0.30\n"
    assert flow.worst_slacks(flow.corner_slacks(swapped)) == pytest.approx((12.5, 0.11))


# BROKEN REPORTS

@pytest.mark.parametrize("text", [
    "",
    "slow 78.9 0.37\nfast 79.4 0.12\n",
    "corner setup_ns hold_ns\nslow 78.9 0.37\n",
    "corner setup_ns hold_ns\nslow 78.9 0.37\nfast 79.4\n",
    "corner setup_ns hold_ns\nslow 78.9 0.37\nfast 79.4 n/a\n",
    "corner setup_ns hold_ns\nslow 78.9 0.37\nfast nan 0.12\n",
    "corner setup_ns hold_ns\nslow 1e+30 1e+30\nfast 1e+30 1e+30\n",
    "corner setup_ns hold_ns\nslow 78.9 0.37\nslow 79.4 0.12\n",
    "<html>Bad Gateway</html>\n",
])
def test_broken_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "{}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": \"none\"}",
    "{\"detailedroute__route__drc_errors\": 1.5}",
    "[1, 2]",
    "detailedroute__route__drc_errors 0",
])
def test_broken_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# WHOLE SCRIPT

def fake_flow(slack_text, route_text):
    def run(work, log):
        log.write_text("fake flow\n")
        if slack_text is not None:
            path = work / "reports" / STAGE / "6_corner_slack.rpt"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(slack_text)
        if route_text is not None:
            path = work / "logs" / STAGE / "5_2_route.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(route_text)
    return run


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    return tmp_path


def test_prints_three_figures(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", fake_flow(KNOWN_REPORT, KNOWN_ROUTE))
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 78.9045",
        "hold_slack_ns = 0.1260",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("slack_text, route_text", [
    (None, KNOWN_ROUTE),
    (KNOWN_REPORT, None),
    ("corner setup_ns hold_ns\n", KNOWN_ROUTE),
    (KNOWN_REPORT, "{}"),
])
def test_missing_figure_fails(run_folder, monkeypatch, capsys, slack_text, route_text):
    monkeypatch.setattr(flow, "run_flow", fake_flow(slack_text, route_text))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_stale_results_are_removed(run_folder, monkeypatch, capsys):
    fake_flow(KNOWN_REPORT, KNOWN_ROUTE)(run_folder, run_folder / "flow.log")
    monkeypatch.setattr(flow, "run_flow", fake_flow(None, None))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_failed_flow_fails(run_folder, monkeypatch, capsys):
    def stop(work, log):
        raise flow.FlowError("flow stopped with exit code 2")

    monkeypatch.setattr(flow, "run_flow", stop)
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_timeout_fails(run_folder, monkeypatch):
    monkeypatch.setattr(flow, "TIME_LIMIT_S", 1)
    script = run_folder / "slow_make.sh"
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(run_folder), prepend=":")
    (run_folder / "make").symlink_to(script)
    with pytest.raises(flow.FlowError, match="ran over"):
        flow.run_flow(run_folder, run_folder / "flow.log")


def test_make_error_fails(run_folder, monkeypatch):
    script = run_folder / "make"
    script.write_text("#!/bin/sh\necho 'Error: pdn.tcl, 6 PDN-0185'\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(run_folder), prepend=":")
    with pytest.raises(flow.FlowError, match="exit code 2"):
        flow.run_flow(run_folder, run_folder / "flow.log")

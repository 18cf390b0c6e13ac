import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def read(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    slack = flow_run.parse_slack(read("slack_slow_setup.rpt"))
    assert slack == {("slow", "setup"): -0.5088, ("slow", "hold"): 0.451,
                     ("fast", "setup"): 0.0262, ("fast", "hold"): 0.1848}


def test_worst_in_either_corner():
    assert flow_run.worst(flow_run.parse_slack(read("slack_slow_setup.rpt"))) == (-0.5088, "slow", "setup")
    assert flow_run.worst(flow_run.parse_slack(read("slack_fast_hold.rpt"))) == (-0.0125, "fast", "hold")


@pytest.mark.parametrize("name", ["slack_no_fast.rpt", "slack_garbled.rpt", "slack_empty.rpt", "slack_untimed.rpt"])
def test_slack_report_not_understood(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_slack(read(name))


def test_violations_of_the_last_iteration():
    assert flow_run.parse_violations(read("route_clean.log")) == 0
    assert flow_run.parse_violations(read("route_one_left.log")) == 1


@pytest.mark.parametrize("name", ["route_no_count.log", "route_stopped.log"])
def test_routing_log_not_understood(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_violations(read(name))


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow_run.FlowError):
        flow_run.run_flow(tmp_path / "work")

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def figures(slack, route="sequencer_flow_route.json"):
    run = subprocess.run(["bash", str(ROOT / "benches/flow/flow.sh"), "--figures", str(CASES / slack), str(CASES / route)],
                         capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(run.stderr)
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_setup_worst_at_slow_hold_worst_at_fast():
    values = figures("sequencer_flow_slack_fast_hold.rpt")
    assert values["setup_slack_ns"] == pytest.approx(1.9320, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.4432, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.0737, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2447, abs=1e-4)


def test_setup_worst_at_fast_hold_worst_at_slow():
    values = figures("sequencer_flow_slack_slow_hold.rpt")
    assert values["setup_slack_ns"] == pytest.approx(-0.12, abs=1e-4)
    assert values["setup_slack_slow_ns"] == pytest.approx(1.7, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.04, abs=1e-4)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.26, abs=1e-4)


def test_route_violations():
    assert figures("sequencer_flow_slack_fast_hold.rpt")["route_violations"] == 3


@pytest.mark.parametrize("slack, route", [
    ("sequencer_flow_slack_no_fast.rpt", "sequencer_flow_route.json"),
    ("sequencer_flow_slack_garbled.rpt", "sequencer_flow_route.json"),
    ("sequencer_flow_slack_empty.rpt", "sequencer_flow_route.json"),
    ("sequencer_flow_slack_fast_hold.rpt", "sequencer_flow_route_missing.json"),
    ("sequencer_flow_slack_fast_hold.rpt", "sequencer_flow_route_garbled.json"),
    ("sequencer_flow_slack_fast_hold.rpt", "sequencer_flow_route_absent.json"),
])
def test_bad_reports_fail(slack, route):
    with pytest.raises(RuntimeError):
        figures(slack, route)

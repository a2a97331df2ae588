import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_reports():
    assert run.read_route_violations(os.path.join(CASES, "flow_route.json")) == 0
    worst, slacks = run.read_corner_slack(os.path.join(CASES, "flow_corner_slack.rpt"))
    assert worst == pytest.approx(0.1918)
    assert slacks[("slow", "setup")] == pytest.approx(3.05)
    assert slacks[("fast", "hold")] == pytest.approx(0.1918)


def test_violations_counted(tmp_path):
    report = json.loads(open(os.path.join(CASES, "flow_route.json")).read())
    report["detailedroute__route__drc_errors"] = 3
    path = write(tmp_path, "route.json", json.dumps(report))
    assert run.read_route_violations(path) == 3


@pytest.mark.parametrize("first, second", [("-0.25", "1.5"), ("1.5", "-0.25")])
def test_worst_in_both_orders(tmp_path, first, second):
    text = "slow setup %s\nslow hold 0.8\nfast setup 2.0\nfast hold %s\n" % (first, second)
    worst, _ = run.read_corner_slack(write(tmp_path, "slack.rpt", text))
    assert worst == -0.25


@pytest.mark.parametrize("first, second", [("0.4", "0.3"), ("0.3", "0.4")])
def test_worst_across_corners(tmp_path, first, second):
    text = "fast hold %s\nfast setup 9\nslow hold %s\nslow setup 9\n" % (first, second)
    worst, _ = run.read_corner_slack(write(tmp_path, "slack.rpt", text))
    assert worst == 0.3


@pytest.mark.parametrize("text", [
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold 0.19 ns\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold INF\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold 1000000000000000019884624838656.0000\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold 0.19\nfast hold 0.5\n",
    "slow setup 3.05\nslow hold 0.44\nfast setup 4.2\nfast hold 0.19\ntyp setup 1.0\n",
    "",
])
def test_garbled_slack_fails(tmp_path, text):
    with pytest.raises(run.ReportError):
        run.read_corner_slack(write(tmp_path, "slack.rpt", text))


@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"detailedroute__route__wirelength": 9117}',
    '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
])
def test_garbled_route_fails(tmp_path, text):
    with pytest.raises(run.ReportError):
        run.read_route_violations(write(tmp_path, "route.json", text))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run.ReportError):
        run.read_route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(run.ReportError):
        run.read_corner_slack(tmp_path / "6_corner_slack.rpt")

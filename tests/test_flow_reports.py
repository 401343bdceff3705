"""Known-answer tests of the flow report readers"""

import json

import pytest

from measure import flow_reports

SLACK = """noise before
== section slack
worst slack max -12.50
worst slack min 31.25
Startpoint: a (rising edge-triggered flip-flop clocked by ckr)
== end slack
"""

POWER = """== section power
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.0000e-04 1.0000e-04 1.0000e-06 3.0100e-04  30.1%
Combinational          4.0000e-04 3.0000e-04 0.0000e+00 7.0000e-04  69.9%
----------------------------------------------------------------
Total                  6.0000e-04 4.0000e-04 1.0000e-06 1.0010e-03 100.0%
                          59.9%      40.0%       0.1%
== end power
"""


def test_slack_known_answer():
    assert flow_reports.worst_slack_ps(SLACK) == (-12.5, 31.25)


def test_slack_keeps_setup_and_hold_apart():
    swapped = SLACK.replace("max -12.50", "max 40.00").replace("min 31.25", "min -3.00")
    assert flow_reports.worst_slack_ps(swapped) == (40.0, -3.0)


def test_slack_missing_section_or_line_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps(SLACK.replace("== end slack", ""))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps(SLACK.replace("worst slack min 31.25\n", ""))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps("")


def test_slack_garbled_or_repeated_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps(SLACK.replace("-12.50", "INF"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps(SLACK.replace("-12.50", "x12"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ps(SLACK.replace("worst slack min 31.25", "worst slack max 1.0\nworst slack min 31.25"))


def test_power_known_answer():
    assert flow_reports.total_power_w(POWER) == pytest.approx(1.001e-3, rel=1e-9)


def test_power_parts_must_add_up():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.total_power_w(POWER.replace("1.0010e-03 100.0%", "2.0020e-03 100.0%"))


def test_power_missing_or_garbled_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.total_power_w(POWER.replace("Total ", "Sum "))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.total_power_w(POWER.replace("== section power", "== section slack"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.total_power_w(POWER.replace("1.0010e-03", "nan"))


def test_route_violations():
    assert flow_reports.route_violations(json.dumps({flow_reports.ROUTE_KEY: 3, "other": 1})) == 3
    assert flow_reports.route_violations(json.dumps({flow_reports.ROUTE_KEY: 0})) == 0
    for bad in ("{", json.dumps({"other": 0}), json.dumps({flow_reports.ROUTE_KEY: "ERR"}),
                json.dumps({flow_reports.ROUTE_KEY: -1}), json.dumps({flow_reports.ROUTE_KEY: 1.5})):
        with pytest.raises(flow_reports.ReportError):
            flow_reports.route_violations(bad)


def test_worst_picks_lowest_in_either_order():
    assert flow_reports.worst({"slow": -5.0, "fast": 20.0}) == ("slow", -5.0)
    assert flow_reports.worst({"fast": 20.0, "slow": -5.0}) == ("slow", -5.0)
    assert flow_reports.worst({"slow": 30.0, "fast": 2.0}) == ("fast", 2.0)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst({})

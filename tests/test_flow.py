import json

import pytest

from botspark import flow

SESSION = """\
Startpoint: meas_fs[0] (input port clocked by clk)
           2.69   slack (MET)

worst slack max 2.6938
worst slack min -0.0125
"""


def test_slacks_known_answer():
    assert flow.worst_slacks(SESSION) == (2.6938, -0.0125)


@pytest.mark.parametrize("text", [
    SESSION.replace("worst slack min -0.0125\n", ""),
    SESSION.replace("2.6938", "2,6938"),
    SESSION.replace("-0.0125", "INF"),
    SESSION + "worst slack max 1.0\n",
    "",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_worst_corner_in_both_orders():
    assert flow.worst({"slow": (2.69, 0.33), "fast": (5.64, 0.11)}) == (2.69, 0.11)
    assert flow.worst({"slow": (5.64, 0.11), "fast": (2.69, 0.33)}) == (2.69, 0.11)
    assert flow.worst({"slow": (-0.4, 0.2), "fast": (0.4, -0.2)}) == (-0.4, -0.2)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def route_metrics(drc=3, nets=2, **more):
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 114,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": nets,
        "detailedroute__antenna__violating__pins": 5,
    }
    metrics.update(more)
    return json.dumps(metrics)


def test_violations_known_answer():
    assert flow.route_violations(route_metrics()) == 5
    assert flow.route_violations(route_metrics(drc=0, nets=0)) == 0


@pytest.mark.parametrize("text", [
    route_metrics(drc="3"),
    route_metrics(nets=-1),
    route_metrics(drc=None),
    json.dumps({"detailedroute__route__drc_errors": 0}),
    "{\"detailedroute__route__drc_errors\": 0,",
    "",
])
def test_garbled_or_missing_violations_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)

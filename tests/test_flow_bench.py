"""Tests of the flow bench's reading of the flow's reports (python/rhbd/flow_bench.py): the
report lines of flow/report.tcl, the detailed router's count and markers, and the worst of the
two Liberty corners in both orders."""
import json

import pytest

from rhbd import flow_bench as fb

REPORT = """OpenROAD banner
report: setup_slack_ns_slow = 3.6664
report: hold_slack_ns_slow = 0.3984
Startpoint: Q[12] (input port clocked by clk)
report: setup_slack_ns_fast = 4.4712
report: hold_slack_ns_fast = -0.1665
report: antenna_violations = 2
report: instances = 1906
"""


def test_report_parses():
    r = fb.parse_report(REPORT)
    assert r["setup_slack_ns_slow"] == 3.6664
    assert r["hold_slack_ns_fast"] == -0.1665          # the sign is kept
    assert r["antenna_violations"] == 2


@pytest.mark.parametrize("bad", [
    REPORT.replace("report: hold_slack_ns_fast = -0.1665\n", ""),         # one corner missing
    REPORT.replace("report: antenna_violations = 2\n", ""),               # antenna count missing
    REPORT.replace("= 3.6664", "= 3.6664 ns"),                            # garbled
    REPORT.replace("= 4.4712", "= INF"),                                  # not a number
    REPORT + "report: setup_slack_ns_slow = 1.0\n",                       # twice
    "",
])
def test_report_missing_or_garbled_fails(bad):
    with pytest.raises(fb.FlowError):
        fb.parse_report(bad)


def _report(setup_slow, setup_fast, hold_slow, hold_fast, ant=0):
    return {"setup_slack_ns_slow": setup_slow, "setup_slack_ns_fast": setup_fast,
            "hold_slack_ns_slow": hold_slow, "hold_slack_ns_fast": hold_fast,
            "antenna_violations": ant}


def test_worst_corner_in_both_orders():
    a = fb.figures(_report(1.5, 4.0, 0.3, 0.2), 0)
    assert (a["setup_slack_ns"], a["hold_slack_ns"]) == (1.5, 0.2)
    b = fb.figures(_report(4.0, 1.5, 0.2, 0.3), 0)
    assert (b["setup_slack_ns"], b["hold_slack_ns"]) == (1.5, 0.2)
    c = fb.figures(_report(-0.4, 2.0, 0.1, -0.05), 0)
    assert (c["setup_slack_ns"], c["hold_slack_ns"]) == (-0.4, -0.05)


def test_route_violations_sum_router_and_antenna():
    f = fb.figures(_report(1, 1, 1, 1, ant=3), 2)
    assert (f["route_violations"], f["drc_violations"], f["antenna_violations"]) == (5, 2, 3)


def test_drc_markers():
    rpt = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
           "violation type: Metal2.a\n  srcs: net3\n"
           "violation type: Cut Spacing\n  srcs: net4\n")
    assert fb.drc_markers(rpt) == 3
    assert fb.drc_markers("") == 0


def test_drc_metric():
    assert fb.drc_metric(json.dumps({"detailedroute__route__drc_errors__iter:0": 56,
                                     "detailedroute__route__drc_errors": 7})) == 7
    for bad in ["", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 56}),
                json.dumps({"detailedroute__route__drc_errors": -1}),
                json.dumps({"detailedroute__route__drc_errors": "none"})]:
        with pytest.raises(fb.FlowError):
            fb.drc_metric(bad)


def test_read_figures_takes_the_greater_router_count(tmp_path):
    (tmp_path / "report.log").write_text(REPORT)
    logs = tmp_path / "logs" / fb.DESIGN
    reps = tmp_path / "reports" / fb.DESIGN
    logs.mkdir(parents=True)
    reps.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (reps / "5_route_drc.rpt").write_text("violation type: Short\n")
    f = fb.read_figures(tmp_path)
    assert (f["route_violations"], f["setup_slack_ns"], f["hold_slack_ns"]) == (3, 3.6664, -0.1665)
    (reps / "5_route_drc.rpt").unlink()
    with pytest.raises(OSError):
        fb.read_figures(tmp_path)

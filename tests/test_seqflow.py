import json
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

import seqflow  # noqa: E402

CORNER_REPORT = """\
Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
Warning: There are 5 unclocked register/latch pins.
                                     9.250   slack (MET)
unannotated driven nets 0
worst slack max 9.2498
worst slack min 0.3909
"""


# CORNER REPORT

def test_corner_report_gives_its_figures():
    figures = seqflow.read_corner_report(CORNER_REPORT)
    assert figures == {"setup": 9.2498, "hold": 0.3909, "unannotated": 0}


def test_negative_slack_is_read_as_it_stands():
    text = CORNER_REPORT.replace("worst slack min 0.3909", "worst slack min -0.0125")
    assert seqflow.read_corner_report(text)["hold"] == -0.0125


@pytest.mark.parametrize("broken", [
    "",
    CORNER_REPORT.replace("worst slack min 0.3909\n", ""),
    CORNER_REPORT.replace("unannotated driven nets 0\n", ""),
    CORNER_REPORT.replace("0.3909", "0.39O9"),
    CORNER_REPORT.replace("9.2498", "INF"),
    CORNER_REPORT + "worst slack max 1.0\n",
])
def test_incomplete_or_garbled_corner_report_fails(broken):
    with pytest.raises(seqflow.ReportError):
        seqflow.read_corner_report(broken)


# ROUTER METRICS

def test_route_metrics_give_the_violation_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 30,
                                   "detailedroute__route__drc_errors": 0}))
    assert seqflow.read_route_violations(metrics) == 0
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 7}))
    assert seqflow.read_route_violations(metrics) == 7


@pytest.mark.parametrize("content", [
    None,
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 0.0}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([0]),
])
def test_missing_or_garbled_route_metrics_fail(tmp_path, content):
    metrics = tmp_path / "5_2_route.json"
    if content is not None:
        metrics.write_text(content)
    with pytest.raises(seqflow.ReportError):
        seqflow.read_route_violations(metrics)

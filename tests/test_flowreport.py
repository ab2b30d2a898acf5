import shutil
from pathlib import Path

import pytest

from measure import flowreport
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_violations_are_the_last_iteration():
    assert flowreport.route_violations(text("5_2_route.json"), text("5_2_route.log")) == 3


def test_corner_slack_is_the_worst_group():
    assert flowreport.worst_slacks(text("sta_setup_worse.log")) == pytest.approx((1.204, 0.312))
    assert flowreport.worst_slacks(text("sta_hold_worse.log")) == pytest.approx((2.334, -0.021))


@pytest.mark.parametrize("slow, fast", [("sta_setup_worse.log", "sta_hold_worse.log"),
                                        ("sta_hold_worse.log", "sta_setup_worse.log")])
def test_figures_take_the_worse_corner_in_either_order(slow, fast):
    figures = flowreport.figures(CASES, CASES / slow, CASES / fast)
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(1.204)
    assert figures["hold_slack_ns"] == pytest.approx(-0.021)
    assert figures["setup_slack_slow_ns"] == pytest.approx(flowreport.worst_slacks(text(slow))[0])
    assert figures["hold_slack_fast_ns"] == pytest.approx(flowreport.worst_slacks(text(fast))[1])


@pytest.mark.parametrize("json_text", [
    "", "{", "[]", '{"detailedroute__route__drc_errors__iter:3": 3}',
    '{"detailedroute__route__drc_errors": "3"}', '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0}'])
def test_missing_garbled_or_disagreeing_metrics_fail(json_text):
    with pytest.raises(MeasureError):
        flowreport.route_violations(json_text, text("5_2_route.log"))


@pytest.mark.parametrize("log_text", [
    "", "[INFO DRT-0198] Complete detail routing.\n", "[INFO DRT-0199]   Number of violations = many.\n",
    text("5_2_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"])
def test_missing_garbled_or_disagreeing_route_log_fails(log_text):
    with pytest.raises(MeasureError):
        flowreport.route_violations(text("5_2_route.json"), log_text)


@pytest.mark.parametrize("report", [
    "", text("sta_no_paths.log"), text("sta_setup_worse.log").split("hold:")[0],
    text("sta_setup_worse.log").replace("1.204", "1.2o4"),
    text("sta_setup_worse.log").replace("CK100", "CK800"),
    text("sta_setup_worse.log") + text("sta_hold_worse.log")])
def test_missing_or_garbled_timing_report_fails(report):
    with pytest.raises(MeasureError):
        flowreport.worst_slacks(report)


def test_missing_report_file_fails(tmp_path):
    shutil.copy(CASES / "5_2_route.json", tmp_path)
    with pytest.raises(MeasureError):
        flowreport.figures(tmp_path, CASES / "sta_setup_worse.log", CASES / "sta_hold_worse.log")
    with pytest.raises(MeasureError):
        flowreport.figures(CASES, CASES / "sta_setup_worse.log", tmp_path / "sta_fast.log")

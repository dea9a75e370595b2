"""Tests of the flow bench's readings."""

import pytest

from ribclock import flow_report
from ribclock.flow_report import FlowReportError

GOOD = "tests/cases/flow_good"
BAD = "tests/cases/flow_violations"


def sta_text(corner):
    with open(f"{GOOD}/sta_{corner}.log") as stream:
        return stream.read()


def corners():
    return {corner: flow_report.parse_sta(sta_text(corner)) for corner in ("slow", "fast")}


def test_sta_log_of_known_answer():
    slow = flow_report.parse_sta(sta_text("slow"))
    assert slow["setup"] == pytest.approx(11.18)
    assert slow["hold"] == pytest.approx(0.2973)
    assert slow["arrivals"][("drv", "rise")] == pytest.approx(1.2385)
    assert slow["arrivals"][("ref_phase", "rise")] == pytest.approx(1.1985)
    assert slow["arrivals"][("drv", "fall")] == pytest.approx(1.1925)
    assert slow["arrivals"][("ref_phase", "fall")] == pytest.approx(1.1947)


def test_figures_of_known_answer():
    values = flow_report.figures(corners(), 0, 0, (0, 2))
    assert values["violations"] == 0
    assert values["drc_density_items"] == 2
    assert values["setup_slack_ns"] == pytest.approx(11.18)
    assert values["hold_slack_ns"] == pytest.approx(0.1251)
    assert values["skew_drv_ref_slow_rise_ps"] == pytest.approx(40.0)
    assert values["skew_drv_ref_slow_fall_ps"] == pytest.approx(-2.2)
    assert values["skew_drv_ref_fast_rise_ps"] == pytest.approx(-1.1)
    assert values["skew_drv_ref_fast_fall_ps"] == pytest.approx(-1.0)
    assert values["skew_max_ps"] == pytest.approx(40.0)


def test_worst_slack_in_both_orders():
    parsed = corners()
    parsed["slow"]["setup"], parsed["fast"]["setup"] = 3.0, 2.0
    parsed["slow"]["hold"], parsed["fast"]["hold"] = -0.05, 0.2
    values = flow_report.figures(parsed, 0, 0, (0, 0))
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (2.0, -0.05)
    parsed["slow"]["setup"], parsed["fast"]["setup"] = 2.0, 3.0
    parsed["slow"]["hold"], parsed["fast"]["hold"] = 0.2, -0.05
    values = flow_report.figures(parsed, 0, 0, (0, 0))
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (2.0, -0.05)


def test_largest_skew_in_both_orders():
    parsed = corners()
    parsed["fast"]["arrivals"][("ref_phase", "fall")] = 0.5362 + 0.150
    values = flow_report.figures(parsed, 0, 0, (0, 0))
    assert values["skew_drv_ref_fast_fall_ps"] == pytest.approx(-150.0)
    assert values["skew_max_ps"] == pytest.approx(150.0)
    parsed = corners()
    parsed["slow"]["arrivals"][("drv", "fall")] = 1.1947 + 0.120
    values = flow_report.figures(parsed, 0, 0, (0, 0))
    assert values["skew_max_ps"] == pytest.approx(120.0)


def test_violations_add_up():
    assert flow_report.route_violations(f"{BAD}/5_route_drc.rpt", f"{BAD}/5_2_route.log") == 2
    assert flow_report.antenna_violations(f"{BAD}/drt_antennas.log", f"{BAD}/5_2_route.log") == 1
    assert flow_report.drc_items(f"{BAD}/6_drc.lyrdb") == (3, 2)
    values = flow_report.figures(corners(), 2, 1, (3, 2))
    assert values["violations"] == 6


def test_clean_reports_count_nothing():
    assert flow_report.route_violations(f"{GOOD}/5_route_drc.rpt", f"{GOOD}/5_2_route.log") == 0
    assert flow_report.antenna_violations(f"{GOOD}/drt_antennas.log", f"{GOOD}/5_2_route.log") == 0
    assert flow_report.drc_items(f"{GOOD}/6_drc.lyrdb") == (0, 2)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(str(tmp_path / "5_route_drc.rpt"), f"{GOOD}/5_2_route.log")
    with pytest.raises(FlowReportError):
        flow_report.antenna_violations(str(tmp_path / "drt_antennas.log"), f"{GOOD}/5_2_route.log")
    with pytest.raises(FlowReportError):
        flow_report.drc_items(str(tmp_path / "6_drc.lyrdb"))


def test_reports_that_disagree_or_are_garbled_fail(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(f"{BAD}/5_route_drc.rpt", f"{GOOD}/5_2_route.log")
    with pytest.raises(FlowReportError):
        flow_report.antenna_violations(f"{BAD}/drt_antennas.log", f"{GOOD}/5_2_route.log")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(FlowReportError):
        flow_report.route_violations(f"{GOOD}/5_route_drc.rpt", str(log))
    with pytest.raises(FlowReportError):
        flow_report.antenna_violations(f"{GOOD}/drt_antennas.log", str(log))
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text("<report-database><items><item><category>'M2.b'</category>")
    with pytest.raises(FlowReportError):
        flow_report.drc_items(str(lyrdb))


@pytest.mark.parametrize(
    "old, new",
    [
        ("worst slack max 11.1800", "worst slack max INF"),
        ("worst slack min 0.2973\n", ""),
        ("== hold\n", ""),
        ("== check\n", "== check\nWarning: There is 1 input port missing set_input_delay.\n  en\n"),
        (" clkload1/Y", " _204_/X"),
        ("Found 0 partially", "Found 1 partially"),
        ("             1.2385   data arrival time", "             1.2x85   data arrival time"),
        ("   0.0424    1.2385 ^ drv (out)", "   0.0424    1.2385 v drv (out)"),
        ("Endpoint: drv (output port", "Endpoint: drv$_DFF_PN0_/D (rising edge-triggered flip-flop"),
        ("== end\n", ""),
    ],
)
def test_garbled_timer_logs_fail(old, new):
    text = sta_text("slow")
    assert old in text
    with pytest.raises(FlowReportError):
        flow_report.parse_sta(text.replace(old, new, 1))


def test_a_missing_corner_fails():
    parsed = corners()
    del parsed["fast"]
    with pytest.raises(FlowReportError):
        flow_report.figures(parsed, 0, 0, (0, 0))

# ==============================================================================
# test_flow.py   known answers for the flow script's reports
# ==============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402
from run import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert run.route_violations(text("route_clean.log"), text("route_clean.rpt")) == 0


def test_last_iteration_counts():
    assert run.route_violations(text("route_three.log"), text("route_three.rpt")) == 3


def test_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError, match="counts 3 violations and its DRC report lists 0"):
        run.route_violations(text("route_three.log"), text("route_clean.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="does not reach the end"):
        run.route_violations(text("route_cut.log"), text("route_clean.rpt"))


def test_log_without_count_fails():
    with pytest.raises(FlowError, match="no count"):
        run.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_negative_setup_slack():
    assert run.worst_slacks(text("sta_negative.rpt")) == {"setup": -0.2130, "hold": 0.1040}


def test_positive_setup_slack():
    assert run.worst_slacks(text("sta_positive.rpt")) == {"setup": 1.5000, "hold": 0.0312}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_both_orders(order):
    readings = {"slow": run.worst_slacks(text("sta_negative.rpt")),
                "fast": run.worst_slacks(text("sta_positive.rpt"))}
    worst = run.worst_of({name: readings[name] for name in order})
    assert worst["setup"] == (-0.2130, "slow")
    assert worst["hold"] == (0.0312, "fast")


@pytest.mark.parametrize("name, says", [
    ("sta_garbled.rpt", "unreadable setup slack"),
    ("sta_no_hold.rpt", "expected one 'worst slack min' line, found 0"),
    ("sta_untimed.rpt", "nothing was timed"),
    ("route_three.log", "expected one 'worst slack max' line, found 0"),
])
def test_bad_timing_reports_fail(name, says):
    with pytest.raises(FlowError, match=says):
        run.worst_slacks(text(name))


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        run.worst_of({})


# ------------------------------------------------------------------------------
# Files and metrics
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no report"):
        run.read_report(tmp_path / "5_route_drc.rpt")


def test_final_metrics():
    assert run.design_size(text("metrics_final.json")) == (4013, 49733.5)


def test_garbled_metrics_fail():
    with pytest.raises(FlowError, match="unreadable final metrics"):
        run.design_size(text("metrics_garbled.json"))


@pytest.mark.parametrize("metrics", [
    '{"finish__design__instance__count__stdcell": 12}',
    '{"finish__design__instance__count__stdcell": 12, "finish__design__instance__area__stdcell": 9.5}',
    '["finish__design__instance__count__stdcell", 12]',
])
def test_incomplete_metrics_fail(metrics):
    with pytest.raises(FlowError, match="unreadable final metrics"):
        run.design_size(metrics)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_listed_crossings_pass():
    assert run.crossings(text("crossings_listed.rpt")) == 6


@pytest.mark.parametrize("name, says", [
    ("crossings_unlisted.rpt", r"reaches clk_div at u_seq\.state\[1\]"),
    ("crossings_second_stage.rpt", r"at u_stopped\.out"),
    ("crossings_held_to_meta.rpt", r"at u_controls\.u_request\.meta"),
    ("crossings_one_way.rpt", "no held path from pclk to clk_div"),
    ("crossings_garbled.rpt", "unreadable crossing line"),
    ("sta_positive.rpt", "no crossing path from pclk to clk_div"),
])
def test_bad_crossings_fail(name, says):
    with pytest.raises(FlowError, match=says):
        run.crossings(text(name))


def test_flow_and_timing_share_libraries():
    config = (ROOT / "flow" / "config.mk").read_text()
    for corner, library in run.CORNERS.items():
        assert f"{corner.upper()}_LIB_FILES = $(KIT_LIB)/{library}" in config

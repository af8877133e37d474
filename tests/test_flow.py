"""Tests of the report readers of flow/flow.py on the small reports in tests/cases/flow/."""

import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "flow"))

import flow  # noqa: E402

CASES = HERE / "cases" / "flow"


def test_route_drc_counts_each_marker():
    assert flow.route_drc_count(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_route_drc_clean():
    assert flow.route_drc_count(CASES / "route_drc_empty.rpt", CASES / "route_clean.log") == 0


def test_route_drc_disagreeing_with_the_router_fails():
    # Either way round: markers the router did not count, or a count with no markers
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(CASES / "route_drc_two.rpt", CASES / "route_clean.log")
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(CASES / "route_drc_empty.rpt", CASES / "route_two.log")


def test_route_drc_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(CASES / "no_such.rpt", CASES / "route_clean.log")


def test_klayout_drc_counts_items():
    assert flow.klayout_drc_count(CASES / "drc_three.lyrdb") == 3
    assert flow.klayout_drc_count(CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_rules.lyrdb", "no_such.lyrdb"])
def test_klayout_drc_unreadable_fails(name):
    with pytest.raises(flow.FlowError):
        flow.klayout_drc_count(CASES / name)


@pytest.mark.parametrize("name", ["check_setup_act18.rpt", "check_setup_clean.rpt"])
def test_constraints_accept_act18_alone(name):
    flow.check_constraints(CASES / name)


@pytest.mark.parametrize("name", ["check_setup_pol.rpt", "check_setup_endpoint.rpt"])
def test_constraints_with_a_path_left_out_fail(name):
    with pytest.raises(flow.FlowError):
        flow.check_constraints(CASES / name)


def test_activity_from_the_vcd():
    flow.check_activity(CASES / "activity_full.rpt", CASES / "routed_ok.log")


@pytest.mark.parametrize("report, log", [
    ("activity_none.rpt", "routed_ok.log"),
    ("activity_partial.rpt", "routed_ok.log"),
    ("activity_full.rpt", "routed_period.log"),
])
def test_activity_not_from_the_vcd_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.check_activity(CASES / report, CASES / log)

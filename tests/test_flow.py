"""Known answers for the flow script's report readers"""

import pytest

from baltrin import flow
from baltrin.flow import FlowError
from conftest import CASES

FLOW_CASES = CASES / "flow"


def case(name):
    print(f"reading {name}")
    return (FLOW_CASES / name).read_text()


def test_routing_violations_are_the_last_count_of_a_finished_route():
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_violations.log")) == 3


def test_an_unfinished_route_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("route_unfinished.log"))
    with pytest.raises(FlowError):
        flow.route_violations("")


def test_the_routing_report_lists_each_violation_with_its_box():
    assert flow.route_report_violations(case("route_drc.rpt")) == 3
    assert flow.route_report_violations("") == 0
    with pytest.raises(FlowError):
        flow.route_report_violations(case("route_drc_cut.rpt"))


def test_antenna_violations_are_the_nets_of_the_last_check():
    assert flow.antenna_violations(case("route_clean.log")) == 0
    assert flow.antenna_violations(case("route_violations.log")) == 2
    with pytest.raises(FlowError):
        flow.antenna_violations(case("route_unfinished.log"))


def report_database(rules):
    """A KLayout report database with one item for each rule named, in the deck's layout."""
    print(f"report database with {len(rules)} items")
    categories = "".join(f"  <category><name>{rule}</name></category>\n" for rule in sorted(set(rules)))
    items = "".join(f"  <item><category>'{rule}'</category><cell>search</cell><multiplicity>1</multiplicity>"
                    "<values><value>polygon: (30,30;30,30.2;30.2,30.2;30.2,30)</value></values></item>\n"
                    for rule in rules)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <description>design rules: nokit'
            '</description>\n <top-cell>search</top-cell>\n <categories>\n' + categories + ' </categories>\n'
            ' <cells><cell><name>search</name></cell></cells>\n <items>\n' + items + ' </items>\n</report-database>\n')


def test_drc_counts_every_item_of_the_database():
    assert flow.drc_violations(report_database(["M1.b", "M1.b", "V1.a"])) == 3
    assert flow.drc_violations(report_database([])) == 0
    assert flow.drc_log_violations(case("drc.log")) == 3


def test_a_cut_or_foreign_drc_report_fails():
    whole = report_database(["M1.b", "M1.b", "V1.a"])
    with pytest.raises(FlowError):
        flow.drc_violations(whole[:whole.index("<item>", whole.index("<item>") + 1) + 40])
    with pytest.raises(FlowError):
        flow.drc_violations("<report-database><description/></report-database>")
    with pytest.raises(FlowError):
        flow.drc_log_violations(case("route_clean.log"))


def test_the_worse_of_setup_and_hold_is_kept_in_either_order():
    assert flow.worst_slack(case("timing_setup_worse.log")) == pytest.approx(-0.1234, abs=1e-6)
    assert flow.worst_slack(case("timing_hold_worse.log")) == pytest.approx(-0.0421, abs=1e-6)


def test_a_missing_or_unconstrained_slack_fails():
    for name in ("timing_no_hold.log", "timing_unconstrained.log", "power.log"):
        with pytest.raises(FlowError):
            flow.worst_slack(case(name))
    with pytest.raises(FlowError):
        flow.worst_slack(case("timing_setup_worse.log") * 2)


def test_standby_power_is_the_total_in_microwatts():
    text = case("power.log")
    assert flow.total_power_uw(text) == pytest.approx(120.055, rel=1e-4)
    assert flow.activity_annotation(text) == 1200


def test_a_total_that_is_not_its_sum_or_a_dump_that_misses_pins_fails():
    with pytest.raises(FlowError):
        flow.total_power_uw(case("power_garbled.log"))
    with pytest.raises(FlowError):
        flow.activity_annotation(case("power_unannotated.log"))
    with pytest.raises(FlowError):
        flow.total_power_uw(case("timing_hold_worse.log"))


def test_cell_usage_leaves_out_fill_and_stops_at_the_table_end():
    assert flow.cell_usage(case("final_report.log")) == (350, 41, 1)
    with pytest.raises(FlowError):
        flow.cell_usage(case("final_report_no_usage.log"))

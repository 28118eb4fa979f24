import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# slack at each corner

def test_slacks_are_read_by_corner_and_check():
    slacks = flow.corner_slacks(case("slack_slow_first.rpt"))
    assert slacks == {("slow", "setup"): 0.8123, ("slow", "hold"): 0.1520,
                      ("fast", "setup"): 3.0411, ("fast", "hold"): 0.0931}


def test_slacks_follow_the_corner_not_the_order():
    slacks = flow.corner_slacks(case("slack_fast_first.rpt"))
    assert slacks[("slow", "setup")] == -0.8123
    assert slacks[("fast", "setup")] == 3.0411
    assert slacks[("fast", "hold")] == -0.0931
    assert slacks[("slow", "hold")] == 0.1520


@pytest.mark.parametrize("name", ["slack_no_fast_hold.rpt", "slack_garbled.rpt", "slack_twice.rpt"])
def test_incomplete_or_garbled_slack_report_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks("")


# detailed routing

def test_last_pass_of_the_router_counts():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_violations_left_are_counted_and_match_the_report():
    assert flow.route_violations(case("route_three_left.log"), case("route_three_left.rpt")) == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(case("route_clean.log"), case("route_three_left.rpt"))


@pytest.mark.parametrize("name", ["route_no_count.log", "route_garbled.log"])
def test_route_log_without_a_whole_count_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(case(name), "")


# synchronisers in the netlist

def test_both_stages_of_every_synchroniser_are_found():
    found = flow.synchroniser_flops(case("synchronisers.v"))
    assert sorted(found) == sorted(flow.SYNCHRONISERS)
    assert all(len(flops) == 2 for flops in found.values())
    assert ("sg13g2_dfrbpq_1", "dp_sync.stage$_DFF_PN0_") in found["dp_sync"]


def test_missing_first_stage_fails():
    text = case("synchronisers.v")
    cut = text.index("  sg13g2_dfrbpq_1 \\dn_sync.stage$_DFF_PN0_")
    with pytest.raises(flow.FlowReportError, match="dn_sync has 1 flops"):
        flow.synchroniser_flops(text[:cut] + text[text.index(");", cut) + 2:])


def test_buffer_between_the_stages_fails():
    with pytest.raises(flow.FlowReportError, match="dp_sync does not drive"):
        flow.synchroniser_flops(case("synchronisers_buffered.v"))


def test_flops_are_found_in_the_routed_netlist_format():
    text = case("synchronisers_buffered.v").replace(".D(net794)", ".D(\\dp_sync.stage )")
    found = flow.synchroniser_flops(text)
    assert ("sg13g2_dfrbpq_1", "reset_sync.stage$_DFF_PN0_") in found["reset_sync"]

# Tests of the flow bench's report readers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slacks_are_read_per_corner():
    slow = flow.corner_slacks(case("timing_slow.log"))
    fast = flow.corner_slacks(case("timing_fast.log"))
    print(f"slow {slow}, fast {fast}")
    assert slow == pytest.approx((-0.25, 0.087))
    assert fast == pytest.approx((2.145, 0.041))


def test_the_worst_slack_is_taken_over_corners_and_checks():
    slow, fast = (-0.25, 0.087), (2.145, 0.041)

    # Setup at the slow corner is worst, whichever corner comes first
    assert flow.worst_of({"slow": slow, "fast": fast}) == pytest.approx(-0.25)
    assert flow.worst_of({"fast": fast, "slow": slow}) == pytest.approx(-0.25)

    # Hold at the fast corner is worst once setup passes, in either order
    passing = (0.312, 0.087)
    assert flow.worst_of({"slow": passing, "fast": fast}) == pytest.approx(0.041)
    assert flow.worst_of({"fast": fast, "slow": passing}) == pytest.approx(0.041)
    assert flow.worst_of({"fast": (0.041, 2.145)}) == pytest.approx(0.041)


def test_unconstrained_or_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="finite"):
        flow.corner_slacks(case("timing_unconstrained.log"))
    with pytest.raises(flow.FlowError, match="hold"):
        flow.corner_slacks(case("timing_no_hold.log"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("timing_slow.log") + case("timing_fast.log"))
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_total_power_is_read_in_watts():
    power = flow.total_power(case("power.log"))
    print(f"total power {power * 1e3:.4f} mW")
    assert power == pytest.approx(1.642527e-02, rel=1e-6)


def test_a_truncated_or_inconsistent_power_report_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power(case("power_truncated.log"))
    with pytest.raises(flow.FlowError, match="add up"):
        flow.total_power(case("power.log").replace("1.642527e-02 100.0%", "3.285054e-02 100.0%"))
    with pytest.raises(flow.FlowError):
        flow.total_power("")


def test_route_violations_are_counted_and_checked_against_the_log():
    count = flow.route_violations(case("route_drc.rpt"), case("route.log"))
    print(f"{count} route violations")
    assert count == 3
    assert flow.route_violations("", case("route.log").replace("= 3.", "= 0.")) == 0


def test_a_route_report_that_disagrees_with_its_log_fails():
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(case("route_drc.rpt").split("violation type: Cut")[0], case("route.log"))
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations("", case("route.log"))
    with pytest.raises(flow.FlowError, match="no number"):
        flow.route_violations(case("route_drc.rpt"), "")


def test_antenna_violations_use_the_last_check():
    count = flow.antenna_violations(case("antenna.rpt"), case("route.log"))
    print(f"{count} antenna nets")
    assert count == 2
    clean = case("route.log").replace("Found 2 net", "Found 0 net")
    assert flow.antenna_violations("", clean) == 0


def test_an_antenna_report_that_disagrees_with_its_log_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.antenna_violations("", case("route.log"))
    with pytest.raises(flow.FlowError, match="no antenna count"):
        flow.antenna_violations(case("antenna.rpt"), "")


def test_drc_items_are_counted():
    count = flow.drc_violations(case("drc.lyrdb"))
    print(f"{count} DRC items")
    assert count == 2
    empty = case("drc.lyrdb").split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
    assert flow.drc_violations(empty) == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="XML"):
        flow.drc_violations(case("drc_truncated.lyrdb"))
    with pytest.raises(flow.FlowError, match="no report database"):
        flow.drc_violations("<report-database><description/></report-database>")
    with pytest.raises(flow.FlowError):
        flow.drc_violations("DRC not supported on this platform\n")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt")

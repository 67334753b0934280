import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
import frontend  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_sta_slow.txt").read_text()
FAST = (CASES / "flow_sta_fast.txt").read_text()


def route_log(*counts, complete=True):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


# CORNER REPORTS

def test_reads_the_slow_report():
    assert flow.corner_slacks(SLOW, "slow") == pytest.approx((26.7035, 0.3463))


def test_reads_the_fast_report():
    assert flow.corner_slacks(FAST, "fast") == pytest.approx((27.8362, 0.1144))


def test_reads_a_negative_slack():
    text = SLOW.replace("worst slack max 26.7035", "worst slack max -0.2500")
    assert flow.corner_slacks(text, "slow") == pytest.approx((-0.25, 0.3463))


def test_fails_on_the_other_corners_report():
    with pytest.raises(frontend.BenchError):
        flow.corner_slacks(FAST, "slow")


@pytest.mark.parametrize("line", ["worst slack max 26.7035", "worst slack min 0.3463"])
def test_fails_without_a_slack_line(line):
    with pytest.raises(frontend.BenchError):
        flow.corner_slacks(SLOW.replace(line, ""), "slow")


@pytest.mark.parametrize("garbled", ["worst slack max 26.7O35", "worst slack max INF", "worst slack max nan"])
def test_fails_on_a_garbled_slack(garbled):
    with pytest.raises(frontend.BenchError):
        flow.corner_slacks(SLOW.replace("worst slack max 26.7035", garbled), "slow")


def test_fails_on_a_repeated_slack_line():
    with pytest.raises(frontend.BenchError):
        flow.corner_slacks(SLOW + "worst slack min -1.0\n", "slow")


# WORST OVER CORNERS

def test_worst_of_the_real_reports_mixes_corners():
    slacks = {"slow": flow.corner_slacks(SLOW, "slow"), "fast": flow.corner_slacks(FAST, "fast")}
    assert flow.worst_over_corners(slacks) == pytest.approx((26.7035, 0.1144))


@pytest.mark.parametrize("slacks, worst", [
    ({"slow": (1.5, 0.30), "fast": (4.0, 0.20)}, (1.5, 0.20)),
    ({"slow": (4.0, 0.20), "fast": (1.5, 0.30)}, (1.5, 0.20)),
    ({"slow": (-0.4, 0.30), "fast": (2.0, -0.10)}, (-0.4, -0.10)),
])
def test_worst_over_corners_in_both_orders(slacks, worst):
    assert flow.worst_over_corners(slacks) == pytest.approx(worst)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_fails_without_a_corner(corner):
    slacks = {"slow": (1.0, 0.2), "fast": (2.0, 0.1)}
    del slacks[corner]
    with pytest.raises(frontend.BenchError):
        flow.worst_over_corners(slacks)


# ROUTE VIOLATIONS

def test_counts_the_violations_in_the_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(report, route_log(117, 10, 1)) == 1


def test_clean_route_has_an_empty_report():
    assert flow.route_violations("", route_log(48, 5, 0)) == 0


def test_fails_when_report_and_log_disagree():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(frontend.BenchError):
        flow.route_violations(report, route_log(3, 0))


def test_fails_on_an_unfinished_route():
    with pytest.raises(frontend.BenchError):
        flow.route_violations("", route_log(0, complete=False))


def test_fails_without_a_violation_count():
    with pytest.raises(frontend.BenchError):
        flow.route_violations("", route_log())

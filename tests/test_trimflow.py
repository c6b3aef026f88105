from pathlib import Path

import pytest

from nowcap.trimflow import BenchError, parse_sta, route_violations

CASES = Path(__file__).parent / "cases" / "trim"


def read(name):
    return (CASES / name).read_text()


# Known answers


def test_route_counts_are_the_last_ones():
    # the log ends on 2 DRC and 1 antenna net after the antenna repair; the report lists 3
    assert route_violations(read("route.log"), read("route_drc.rpt")) == (3, 1)


def test_route_drc_takes_the_larger_count_in_both_orders():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO ANT-0002] Found 0 net violations.\n"

    assert route_violations(log, read("route_drc.rpt")) == (4, 0)
    assert route_violations(log.replace("= 4", "= 1"), read("route_drc.rpt")) == (3, 0)
    assert route_violations(log.replace("= 4", "= 0"), "") == (0, 0)


def test_sta_worst_slacks_and_limits():
    setup, hold, limits = parse_sta(read("sta.log"))

    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(-0.3)
    assert limits == 7


def test_sta_worst_in_either_order():
    lines = read("sta.log").splitlines()
    ports = [line for line in lines if line.startswith("port")]
    others = [line for line in lines if not line.startswith("port")]

    assert parse_sta("\n".join(ports[::-1] + others))[:2] == pytest.approx((1.25, -0.3))


# Missing or garbled input


def test_missing_route_counts_fail():
    with pytest.raises(BenchError, match="no DRC count"):
        route_violations("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(BenchError, match="no antenna count"):
        route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_missing_port_fails():
    text = read("sta.log").replace("port sel[7] ", "port ")
    with pytest.raises(BenchError, match="found 31"):
        parse_sta(text)


def test_unconstrained_port_fails():
    text = read("sta.log").replace("port sel[3] setup 4.8300", "port sel[3] setup 1e+30")
    with pytest.raises(BenchError, match="sel\\[3\\] is unconstrained"):
        parse_sta(text)


def test_garbled_slack_fails():
    text = read("sta.log").replace("port sel[3] setup 4.8300", "port sel[3] setup INF?")
    with pytest.raises(BenchError, match="unreadable slack"):
        parse_sta(text)


def test_missing_limits_fail():
    text = read("sta.log").replace("limits slew 1 capacitance 2 fanout 4", "")
    with pytest.raises(BenchError, match="no slew"):
        parse_sta(text)

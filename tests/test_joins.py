"""Tests of the Metal1 joins across the gap between the qrxo and the mixer in lo_mixer"""

import pytest

from murqo.lo_mixer_layout import free_spans


def test_free_spans_between_routes():
    assert free_spans(0.0, 20.0, [(5.0, 6.0), (12.0, 13.0)], 2.0) == [(0.0, 3.0), (8.0, 10.0), (15.0, 20.0)]


def test_free_spans_do_not_depend_on_the_order_of_the_routes():
    taken = [(12.0, 13.0), (5.0, 6.0)]
    assert free_spans(0.0, 20.0, taken, 2.0) == free_spans(0.0, 20.0, list(reversed(taken)), 2.0)


def test_routes_whose_clearances_meet_leave_nothing_between():
    # 4 um apart with 2 um of clearance on each side leaves no stretch, and one grid step more leaves one step
    assert free_spans(0.0, 20.0, [(5.0, 6.0), (10.0, 11.0)], 2.0) == [(0.0, 3.0), (13.0, 20.0)]
    assert free_spans(0.0, 20.0, [(5.0, 6.0), (10.005, 11.0)], 2.0) == [(0.0, 3.0), (8.0, 8.005), (13.0, 20.0)]


def test_routes_that_overlap_or_lie_inside_each_other():
    assert free_spans(0.0, 20.0, [(5.0, 9.0), (6.0, 7.0), (8.0, 10.0)], 1.0) == [(0.0, 4.0), (11.0, 20.0)]


def test_routes_at_the_edges_and_none():
    assert free_spans(0.0, 20.0, [(-1.0, 1.0), (19.0, 21.0)], 1.0) == [(2.0, 18.0)]
    assert free_spans(0.0, 20.0, [], 1.0) == [(0.0, 20.0)]
    assert free_spans(0.0, 20.0, [(0.0, 20.0)], 1.0) == []


@pytest.mark.parametrize("taken", [[(1.0, 0.0)], [(5.0, 6.0, 7.0)]])
def test_a_garbled_route_fails(taken):
    with pytest.raises(ValueError):
        free_spans(0.0, 20.0, taken, 1.0)

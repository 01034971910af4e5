"""Track allocation for the switch bank's vertical wires."""

import pytest

from wader.placement import Tracks
from wader.tracks import TrackError, Vertical, allocate, allocate_pairs, pitch_order_fits

GRID = Tracks(0.33, 0.3)


def wire(net, low, high, y0, y1):
    return Vertical(net, low, high, y0, y1)


def test_wires_that_overlap_in_height_take_separate_tracks():
    wires = [wire("a", 0.0, 2.0, 0.0, 10.0), wire("b", 0.0, 2.0, 5.0, 15.0)]
    allocate(wires, GRID, -100.0, 100.0)
    assert wires[0].track != wires[1].track
    assert all(0.0 <= item.x <= 2.0 for item in wires)


def test_wires_apart_in_height_may_share_a_track():
    wires = [wire("a", 0.6, 0.7, 0.0, 10.0), wire("b", 0.6, 0.7, 11.5, 15.0)]
    allocate(wires, GRID, -100.0, 100.0)
    assert wires[0].track == wires[1].track == 1


@pytest.mark.parametrize("gap, shared", [(1.0, True), (0.99, False)])
def test_clearance_between_ends_on_one_track(gap, shared):
    wires = [wire("a", 0.6, 0.7, 0.0, 10.0), wire("b", 0.6, 1.3, 10.0 + gap, 15.0)]
    allocate(wires, GRID, -100.0, 100.0)
    assert (wires[0].track == wires[1].track) == shared


def test_a_full_window_raises():
    wires = [wire(name, 0.0, 0.7, 0.0, 10.0) for name in "abc"]
    with pytest.raises(TrackError, match="taken"):
        allocate(wires, GRID, -100.0, 100.0, attempts=3)


def test_a_window_without_a_track_raises():
    with pytest.raises(TrackError, match="no track fits"):
        allocate([wire("a", 0.65, 0.7, 0.0, 1.0)], GRID, -100.0, 100.0)


@pytest.mark.parametrize("blocked, expected", [(6, 0), (0, 6)])
def test_pairs_take_tracks_three_apart_either_way(blocked, expected):
    first, second = wire("sel", 1.8, 1.95, None, 5.0), wire("selb", 0.0, 4.0, None, 5.0)
    allocate_pairs([(first, second)], GRID, -100.0, 100.0, [(blocked, 0.0, 1.0)])
    assert first.track == 3 and second.track == expected


def test_a_pair_with_no_room_is_left_for_allocate():
    first, second = wire("sel", 0.6, 0.7, None, 5.0), wire("selb", 0.6, 1.3, None, 5.0)
    allocate_pairs([(first, second)], GRID, -100.0, 100.0, [])
    assert first.x is None and second.x is None


# the second pin stands at 0.83 um and must keep 0.2 um and two pitches of its window to its right
@pytest.mark.parametrize("high, fits", [(2.30, True), (2.28, False)])
def test_pins_in_order_just_fit_or_not(high, fits):
    assert pitch_order_fits([(0.0, 5.0), (0.0, high)]) == fits


def test_pins_out_of_order_do_not_fit():
    assert pitch_order_fits([(0.0, 3.0), (4.0, 8.0)])
    assert not pitch_order_fits([(4.0, 8.0), (0.0, 3.0)])

import pytest

from wader import placement as places


def row(placement, index=0):
    return [unit.group for unit in placement.units if unit.row == index]


def test_two_pairs_in_one_row_make_abba():
    built = places.build(1, 4, {"a": 2, "b": 2}, centroid=True, dummy_cols=1)
    assert row(built) == ["dummy", "a", "b", "b", "a", "dummy"]


def test_every_group_takes_mirror_pairs():
    built = places.build(2, 6, {"a": 4, "b": 4, "c": 4}, centroid=True)
    slots = {(unit.row, unit.col): unit.group for unit in built.units}
    for (r, c), group in slots.items():
        assert slots[(1 - r, 5 - c)] == group


def test_odd_grid_gives_the_centre_to_the_odd_group():
    built = places.build(1, 5, {"a": 2, "b": 3}, centroid=True)
    assert row(built)[2] == "b"


def test_odd_groups_are_refused_in_an_even_grid():
    with pytest.raises(places.PlacementError, match="--centroid"):
        places.build(1, 6, {"a": 3, "b": 3}, centroid=True)


def test_clustered_keeps_groups_together():
    assert row(places.build(1, 4, {"a": 2, "b": 2}, centroid=False)) == ["a", "a", "b", "b"]


@pytest.mark.parametrize("text", ["msb:18,lsb", "msb:18,msb:18", "dummy:18,lsb:18", "msb:0,lsb:36", "m-b:18,lsb:18", "msb:18,lsb:17"])
def test_bad_groups_are_refused(text):
    with pytest.raises(places.PlacementError, match="--groups"):
        places.parse_groups(text, 36)


def test_placement_round_trips_through_json():
    built = places.build(1, 4, {"a": 2, "b": 2}, centroid=True, dummy_cols=1)
    again = places.Placement.from_json(built.to_json())
    assert [(unit.name, unit.group, unit.row, unit.col) for unit in again.units] == \
        [(unit.name, unit.group, unit.row, unit.col) for unit in built.units]


# track grid

def test_tracks_from_the_via_landing_rules():
    from wader.placement import Tracks
    from wader.tech import TRACK_SPACE, TRACK_WIDTH

    tracks = Tracks(TRACK_WIDTH["met2"], TRACK_SPACE["met2"], origin=1.0)
    assert TRACK_WIDTH["met2"] == pytest.approx(0.32)
    assert tracks.pitch == pytest.approx(0.46)
    assert tracks[2] == pytest.approx(1.92)
    assert tracks[-1] == pytest.approx(0.54)

    # a wire 0.16 either side of its centre keeps 0.14 from the edge
    assert tracks.above(1.0) == 1 and tracks[1] - 0.16 >= 1.0 + 0.14
    assert tracks.above(0.70) == 0 and tracks.above(0.705) == 1
    assert tracks.below(1.0) == -1 and tracks[-1] + 0.16 <= 1.0 - 0.14
    assert tracks.below(1.3) == 0 and tracks.below(1.295) == -1
    assert tracks.reaching(1.46) == 1 and tracks.reaching(1.461) == 2

"""The channel router: hand-counted cases, drawn nets that neither touch nor open, and refused input."""

import json
import os
import random
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from wader import router, tech
from wader.layout import Drawing
from wader.router import Channel, Pin, RouteError
from wader.tech import DBU, RULES as R

CASES = sorted((Path(__file__).parent / "cases" / "router").glob("*.json"))
METALS = ("met1", "met2", "met3")
LINKS = {"via": ("met1", "met2"), "via2": ("met2", "met3")}
SPACE = {"met1": R["m1.2"], "met2": R["m2.2"], "met3": R["m3.2"], "via": R["via.2"], "via2": R["via2.2"]}


def load(path):
    data = json.loads(path.read_text())
    channel = Channel(data["columns"], data["bottom"], data["top"], [Pin(*pin) for pin in data["pins"]],
                      widths=data.get("widths", {}), currents=data.get("currents", {}),
                      trunk=data.get("trunk", "met2"), tracks=data.get("tracks"))
    return channel, data


def dbu(value):
    return int(round(value / DBU))


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(box.to_itype(DBU))
    return result.merged()


def drawn(channel):
    routing = router.route(channel)
    drawing = Drawing()
    cell = drawing.cell("channel")
    shapes = router.draw(drawing, cell, routing)
    nets = {net: {layer: region(boxes) for layer, boxes in layers.items()} for net, layers in shapes.items()}
    return drawing, cell, routing, nets


def assert_apart(nets):
    layers = {layer for layers in nets.values() for layer in layers}
    for layer in layers:
        for net, own in nets.items():
            mine = own.get(layer, kdb.Region())
            others = kdb.Region()
            for other, theirs in nets.items():
                if other != net:
                    others += theirs.get(layer, kdb.Region())
            assert (mine.sized(1) & others).is_empty(), f"net {net} touches another net on {layer}"
            assert mine.separation_check(others, dbu(SPACE[layer])).is_empty(), f"net {net} on {layer} too close"


def groups(layers):
    """Metal pieces of one net and, for each, the index of the connected group it falls in."""
    pieces = [(layer, polygon) for layer in METALS for polygon in layers.get(layer, kdb.Region()).each()]
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for cut, (lower, upper) in LINKS.items():
        for polygon in layers.get(cut, kdb.Region()).each():
            hit = kdb.Region(polygon)
            held = [i for i, (layer, piece) in enumerate(pieces)
                    if layer in (lower, upper) and (hit - kdb.Region(piece)).is_empty()]
            assert sorted(pieces[i][0] for i in held) == [lower, upper], f"{cut} cut not held by {lower} and {upper}"
            parent[find(held[0])] = find(held[1])
    return pieces, [find(i) for i in range(len(pieces))]


def assert_connected(channel, nets):
    for net, layers in nets.items():
        pieces, group = groups(layers)
        assert len(set(group)) == 1, f"net {net} falls into {len(set(group))} pieces"
        for layer, shapes in layers.items():
            box = shapes.bbox()
            assert dbu(channel.bottom) <= box.bottom and box.top <= dbu(channel.top), f"net {net} leaves the channel"
        for pin in (pin for pin in channel.pins if pin.net == net):
            x = dbu(channel.columns[pin.column])
            if pin.side == "end":
                edges = [piece.bbox().left if pin.column == 0 else piece.bbox().right
                         for layer, piece in pieces if layer == channel.trunk]
                assert x in edges, f"net {net}: no trunk ends at its end column {pin.column}"
            else:
                y = dbu(channel.top if pin.side == "top" else channel.bottom)
                assert any(layer == "met1" and piece.inside(kdb.Point(x, y)) for layer, piece in pieces), \
                    f"net {net}: no met1 at its {pin.side} pin in column {pin.column}"


def assert_clean(channel):
    drawing, cell, routing, nets = drawn(channel)
    assert_apart(nets)
    assert_connected(channel, nets)
    for layer in set(layer for layers in nets.values() for layer in layers):
        everything = kdb.Region(cell.begin_shapes_rec(drawing.layer(layer))).merged()
        union = kdb.Region()
        for layers in nets.values():
            union += layers.get(layer, kdb.Region())
        assert (everything ^ union.merged()).is_empty()
    return routing


def random_channel(seed, nets=40, units=100):
    """Nets of two to four pins within twelve columns of each other, on a 1 um pitch.

    Columns 0 and units + 1 are the ends. The first three nets also leave on the
    left and the next three on the right.
    """
    rng = random.Random(seed)
    last = units + 1
    free = {(column, side) for column in range(1, last) for side in ("top", "bottom")}
    pins = []
    for number in range(nets):
        count = rng.choice((2, 2, 3, 4))
        window = []
        while len(window) < count:
            start = rng.randrange(1, last - 12)
            window = sorted(slot for slot in free if start <= slot[0] < start + 12)
        chosen = rng.sample(window, count)
        free -= set(chosen)
        pins += [Pin(f"n{number}", column, side) for column, side in chosen]
        if number < 6:
            pins.append(Pin(f"n{number}", 0 if number < 3 else last, "end"))
    return Channel([1.0 * column for column in range(last + 1)], 0.0, 30.0, pins)


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case_takes_the_tracks_counted_by_hand(path):
    channel, data = load(path)
    if "expected_error" in data:
        with pytest.raises(RouteError, match=rf"^net {re.escape(data['expected_error'])}:"):
            router.route(channel)
    else:
        assert router.route(channel).used == data["expected_tracks"]


@pytest.mark.parametrize("path", [path for path in CASES if "expected_error" not in json.loads(path.read_text())],
                         ids=lambda path: path.stem)
def test_case_is_drawn_without_shorts_or_opens(path):
    assert_clean(load(path)[0])


def test_dogleg_case_gives_the_assignment_in_the_notes():
    channel, _ = load(CASES[0].with_name("dogleg.json"))
    found = sorted((s.net, s.track, s.left, s.right) for s in router.route(channel).segments)
    assert found == [("a", 1, 5, 9), ("a", 3, 1, 5), ("b", 2, 1, 9),
                     ("c", 0, 5, 7), ("d", 2, 11, 13), ("e", 3, 13, 17)]


def test_wide_link_takes_three_tracks_of_room():
    channel, _ = load(CASES[0].with_name("ends_met3.json"))
    routing = router.route(channel)
    link = next(s for s in routing.segments if s.net == "link")
    others = {s.track for s in routing.segments if s.net != "link"}
    assert link.track == 0 and others == {3, 4}
    assert routing.span(link)[1] - routing.span(link)[0] == pytest.approx(1.0)


def test_random_channel_is_drawn_without_shorts_or_opens():
    channel = random_channel(21)
    routing = assert_clean(channel)
    columns = {}
    for pin in channel.pins:
        columns.setdefault(pin.net, set()).add(pin.column)
    spread = {net for net, used in columns.items() if len(used) > 1}
    pieces = [segment.net for segment in routing.segments]
    assert set(pieces) == spread and len(spread) >= 39
    assert len(pieces) > len(spread), "seed 21 should need doglegs"


def test_track_limit_is_held():
    channel, _ = load(CASES[0].with_name("chain.json"))
    with pytest.raises(RouteError, match="^net d: the routing needs 4 tracks and the channel holds 3"):
        router.route(replace(channel, tracks=3))
    assert router.route(replace(channel, tracks=4)).used == 4


@pytest.mark.parametrize("current, trunk, sizes", [
    (10e-6, "met2", (0.32, 0.32)),
    (2e-3, "met2", (0.96, 0.96)),        # nine via1 cuts carry 2 mA, their square sets both widths
    (10e-6, "met3", (0.37, 0.33)),
    (5e-3, "met3", (1.79, 1.6)),         # met1 at 2.8 mA/um sets the branch, 25 via1 cuts the trunk
])
def test_current_sets_the_widths(current, trunk, sizes):
    pins = [Pin("a", 0, "top"), Pin("a", 2, "bottom"), Pin("b", 1, "bottom"), Pin("b", 3, "top")]
    channel = Channel([1.0, 4.0, 7.0, 10.0], 0.0, 6.0, pins, currents={"a": current}, trunk=trunk)
    routing = assert_clean(channel)
    assert routing.sizes["a"] == pytest.approx(sizes)


def test_current_limits_match_the_kit():
    root = os.environ.get("PDK_ROOT")
    lef = Path(root or "/nonexistent") / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if not lef.is_file():
        pytest.skip("sky130A tech LEF not installed")
    found = dict(re.findall(r"LAYER (\w+)\b(?:(?!END).)*?DCCURRENTDENSITY AVERAGE ([\d.]+)", lef.read_text(), re.S))
    for layer, limit in {**tech.CURRENT_DENSITY, **tech.CUT_CURRENT}.items():
        assert float(found[layer]) * 1e-3 == pytest.approx(limit)


BASE = [Pin("a", 0, "top"), Pin("a", 2, "bottom"), Pin("b", 1, "top"), Pin("b", 3, "top")]


@pytest.mark.parametrize("change, message", [
    ({"pins": []}, "^pins: the channel has no nets"),
    ({"pins": BASE + [Pin("c", 9, "top"), Pin("c", 0, "bottom")]},
     "^net c: column 9 is outside the channel's columns 0 to 4"),
    ({"pins": BASE + [Pin("c", 1, "top"), Pin("c", 3, "bottom")]}, "^net c: column 1 already has a top pin of net b"),
    ({"pins": BASE + [Pin("c", 1, "bottom")]}, "^net c: a single bottom pin and no end"),
    ({"pins": BASE + [Pin("c", 4, "end")]}, "^net c: an end pin alone"),
    ({"pins": BASE + [Pin("c", 1, "end"), Pin("c", 2, "top")]}, "^net c: an end pin must be on the first or last"),
    ({"pins": BASE + [Pin("c", 0, "end"), Pin("c", 4, "top")]}, "^net a: column 0 is an end column"),
    ({"pins": BASE + [Pin("c", 1, "left")]}, "^net c: side 'left'"),
    ({"columns": [0.0, 2.0, 2.0, 6.0, 8.0]}, "^columns: 2 at index 2 does not exceed 2"),
    ({"columns": [0.0, 4.0, 2.0, 6.0, 8.0]}, "^columns: 2 at index 2"),
    ({"columns": [0.0, 2.0, 4.002, 6.0, 8.0]}, r"^columns\[2\]: 4.002 um is off the 0.005 um grid"),
    ({"columns": [0.0, 0.4, 4.0, 6.0, 8.0]}, "^net b: its branch in column 1 comes within 0.080 um of net a"),
    ({"currents": {"a": -1e-3}}, "^currents: net a at -0.001 is not positive"),
    ({"currents": {"a": 0.0}}, "^currents: net a at 0 is not positive"),
    ({"currents": {"z": 1e-3}}, "^currents: net z has no pins"),
    ({"currents": {"a": 1e-3}, "widths": {"a": 1.0}}, "^net a: give a width or a current"),
    ({"widths": {"a": 0.2}}, "^widths: net a at 0.2 um is under the 0.32 um track width of met2"),
    ({"widths": {"a": 3.5}}, "^net a: 3.5 um is wide metal"),
    ({"trunk": "met4"}, "^trunk: unknown layer 'met4', allowed: met2, met3"),
    ({"tracks": 0}, "^tracks: 0 is not a positive count"),
    ({"tracks": 9}, "^tracks: 9 do not fit between bottom and top, which hold 6"),
    ({"top": -1.0}, "^top: -1 um is not above bottom 0 um"),
])
def test_bad_input_is_refused(change, message):
    channel = Channel([0.0, 2.0, 4.0, 6.0, 8.0], 0.0, 3.0, BASE)
    with pytest.raises(RouteError, match=message):
        router.route(replace(channel, **change))


def test_end_column_may_take_several_nets():
    pins = [Pin("a", 0, "end"), Pin("a", 1, "top"), Pin("b", 0, "end"), Pin("b", 2, "bottom"), Pin("c", 1, "bottom"),
            Pin("c", 2, "top")]
    routing = assert_clean(Channel([0.0, 2.0, 4.0], 0.0, 3.0, pins))
    assert routing.used == 3


def test_branch_space_is_kept_across_an_empty_column():
    pins = [Pin("a", 0, "top"), Pin("a", 3, "top"), Pin("b", 2, "bottom"), Pin("b", 3, "bottom")]
    with pytest.raises(RouteError, match="^net b: its branch in column 2 comes within 0.080 um of net a in column 0"):
        router.route(Channel([0.0, 0.1, 0.4, 3.0], 0.0, 3.0, pins))

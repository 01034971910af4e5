"""Channel router for the gaps between unit rows: met1 branches from the edges, trunks on met2 or met3.

Trunks are packed onto tracks by the left-edge rule under a vertical constraint
graph, filled from the top track down. A net whose constraints close a cycle is
split at its own pin columns into pieces that may take different tracks (a
dogleg), joined by the met1 branch of the pin in that column.
"""

import math
from collections import defaultdict
from dataclasses import dataclass, field

from .layout import contact_row, on_grid
from .placement import Tracks
from .tech import CURRENT_DENSITY, CUT_CURRENT, GRID, RULES as R, TRACK_SPACE, TRACK_WIDTH, WIDE_METAL as WIDE

SIDES = ("top", "bottom", "end")
TRUNKS = ("met2", "met3")


# Cut size, spacing, border from the junction's left and right sides, border from the trunk's edges.
# Left and right meet the adjacent-sides rules (via.5a, m2.5, via2.5), so the trunk's
# edges only need the all-round enclosure.
CUTS = {
    "via": (R["via.1a"], R["via.2"], R["via.5a"], R["m2.4"]),
    "via2": (R["via2.1a"], R["via2.2"], R["via2.5"], R["m3.4"]),
}

# Under a met3 trunk the branch end doubles as the met2 pad, which holds via2 with via2.5 left and right
BRANCH = {"met2": TRACK_WIDTH["met1"], "met3": R["via2.1a"] + 2 * R["via2.5"]}


class RouteError(ValueError):
    pass


@dataclass
class Pin:
    net: str
    column: int
    side: str


@dataclass
class Channel:
    columns: list
    bottom: float
    top: float
    pins: list
    widths: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    trunk: str = "met2"
    tracks: int = None


@dataclass
class Segment:
    net: str
    track: int
    left: float
    right: float


@dataclass
class Routing:
    channel: Channel
    segments: list
    ys: list            # centre of every track used, from the bottom
    used: int
    sizes: dict         # net: (branch width, trunk width)

    def span(self, segment):
        """Lower and upper edge of a segment's trunk."""
        low = on_grid(self.ys[segment.track] - TRACK_WIDTH[self.channel.trunk] / 2)
        return low, on_grid(low + self.sizes[segment.net][1])


def _junction(layer, current):
    """Side of a square of cuts that carries the current; a single cut fits any track."""
    size, space, side, _ = CUTS[layer]
    count = math.ceil(math.sqrt(current / CUT_CURRENT[layer]) - 1e-9)
    return count * size + (count - 1) * space + 2 * side if count > 1 else 0.0


def _up(value, step):
    return round(math.ceil(value / step - 1e-6) * step, 4)


def track_grid(channel):
    """The trunk layer's tracks and how many fit, each wire a space inside the channel."""
    width, space = TRACK_WIDTH[channel.trunk], TRACK_SPACE[channel.trunk]
    tracks = Tracks(width, space, on_grid(channel.bottom + space + width / 2))
    return tracks, max(0, tracks.below(channel.top) + 1)


def _pins(channel):
    """Checked pins as net: {column: sides}."""
    if channel.trunk not in TRUNKS:
        raise RouteError(f"trunk: unknown layer '{channel.trunk}', allowed: {', '.join(TRUNKS)}")
    columns = channel.columns
    for index in range(1, len(columns)):
        if columns[index] <= columns[index - 1]:
            raise RouteError(f"columns: {columns[index]:g} at index {index} does not exceed "
                             f"{columns[index - 1]:g}; columns must increase")
    named = [("bottom", channel.bottom), ("top", channel.top)]
    for name, value in named + [(f"columns[{i}]", x) for i, x in enumerate(columns)]:
        if abs(on_grid(value, GRID) - value) > 1e-9:
            raise RouteError(f"{name}: {value:g} um is off the {GRID:g} um grid")
    if channel.top <= channel.bottom:
        raise RouteError(f"top: {channel.top:g} um is not above bottom {channel.bottom:g} um")
    if not channel.pins:
        raise RouteError("pins: the channel has no nets")

    last = len(columns) - 1
    nets, taken = {}, {}
    for pin in channel.pins:
        if pin.side not in SIDES:
            raise RouteError(f"net {pin.net}: side '{pin.side}' is not one of {', '.join(SIDES)}")
        if not isinstance(pin.column, int) or not 0 <= pin.column <= last:
            raise RouteError(f"net {pin.net}: column {pin.column} is outside the channel's columns 0 to {last}")
        if pin.side == "end" and pin.column not in (0, last):
            raise RouteError(f"net {pin.net}: an end pin must be on the first or last column, not {pin.column}")
        key = (pin.column, pin.side, pin.net if pin.side == "end" else "")
        if key in taken:
            raise RouteError(f"net {pin.net}: column {pin.column} already has a {pin.side} pin of net {taken[key]}")
        taken[key] = pin.net
        nets.setdefault(pin.net, {}).setdefault(pin.column, set()).add(pin.side)

    ends = {column for column, side, _ in taken if side == "end"}
    for (column, side, _), net in taken.items():
        if side != "end" and column in ends:
            raise RouteError(f"net {net}: column {column} is an end column and takes end pins only")
    for net, pins in nets.items():
        sides = [side for column in pins.values() for side in column]
        if sides == ["end"]:
            raise RouteError(f"net {net}: an end pin alone, nothing to connect")
        if len(sides) < 2:
            raise RouteError(f"net {net}: a single {sides[0]} pin and no end, nothing to connect")
    return nets


def _sizes(channel, nets):
    """Branch and trunk width of every net, from its width or its current."""
    widths, currents = channel.widths or {}, channel.currents or {}
    for table, values in (("widths", widths), ("currents", currents)):
        for net, value in values.items():
            if net not in nets:
                raise RouteError(f"{table}: net {net} has no pins in the channel")
            if not value > 0:
                raise RouteError(f"{table}: net {net} at {value:g} is not positive")
    both = sorted(set(widths) & set(currents))
    if both:
        raise RouteError(f"net {both[0]}: give a width or a current, not both")

    trunk = channel.trunk
    layers = ["via"] + (["via2"] if trunk == "met3" else [])
    sizes = {}
    for net in nets:
        branch, wire = BRANCH[trunk], TRACK_WIDTH[trunk]
        if net in widths:
            if widths[net] < wire - 1e-9:
                raise RouteError(f"widths: net {net} at {widths[net]:g} um is under the "
                                 f"{wire:g} um track width of {trunk}")
            branch, wire = max(branch, widths[net]), widths[net]
        elif net in currents:
            current = currents[net]
            side = max(_junction(layer, current) for layer in layers)
            branch = max(branch, current / CURRENT_DENSITY["met1"], side)
            wire = max(wire, current / CURRENT_DENSITY[trunk], side)

        # branches are centred on their column, so their width stays on twice the grid
        branch, wire = _up(branch, 2 * GRID), _up(wire, GRID)
        if max(branch, wire) >= WIDE:
            raise RouteError(f"net {net}: {max(branch, wire):g} um is wide metal, which this router does not space")
        sizes[net] = (branch, wire)
    return sizes


def _check_pitch(channel, nets, sizes):
    """Branches in neighbouring pin columns must keep the met1 space, which is also the met2 space."""
    widest = {}
    for net, pins in nets.items():
        for column, sides in pins.items():
            if sides - {"end"} and sizes[net][0] > widest.get(column, (0.0, ""))[0]:
                widest[column] = (sizes[net][0], net)
    columns = sorted(widest)
    for left, right in zip(columns, columns[1:]):
        (width_a, net_a), (width_b, net_b) = widest[left], widest[right]
        gap = channel.columns[right] - channel.columns[left] - (width_a + width_b) / 2
        if gap < R["m1.2"] - 1e-9:
            raise RouteError(f"net {net_b}: its branch in column {right} comes within {gap:.3f} um "
                             f"of net {net_a} in column {left}, under the {R['m1.2']:g} um space")


def _on_cycles(graph):
    """Nodes that reach themselves."""
    found = set()
    for start in list(graph):
        seen, stack = set(), list(graph[start])
        while stack and start not in seen:
            node = stack.pop()
            if node not in seen:
                seen.add(node)
                stack.extend(graph[node])
        if start in seen:
            found.add(start)
    return found


def route(channel):
    """Tracks for every net of the channel, or a RouteError that names the net."""
    nets = _pins(channel)
    sizes = _sizes(channel, nets)
    _check_pitch(channel, nets, sizes)
    tracks, room = track_grid(channel)
    if channel.tracks is not None:
        if not isinstance(channel.tracks, int) or channel.tracks < 1:
            raise RouteError(f"tracks: {channel.tracks} is not a positive count")
        if channel.tracks > room:
            raise RouteError(f"tracks: {channel.tracks} do not fit between bottom and top, which hold {room}")
        room = channel.tracks

    # top over bottom in every column
    columns = defaultdict(dict)
    for net, pins in nets.items():
        for column, sides in pins.items():
            for side in sides - {"end"}:
                columns[column][side] = net
    crossings = [(pair["top"], pair["bottom"], column) for column, pair in sorted(columns.items())
                 if len(pair) == 2 and pair["top"] != pair["bottom"]]
    graph = defaultdict(set, {net: set() for net in nets})
    for upper, lower, _ in crossings:
        graph[upper].add(lower)

    # doglegs for every net on a cycle
    split = _on_cycles(graph)
    pieces = []
    for net in sorted(nets):
        stops = sorted(nets[net])
        if net in split:
            pieces += [(net, left, right) for left, right in zip(stops, stops[1:])]
        elif len(stops) > 1:
            pieces.append((net, stops[0], stops[-1]))

    def touching(net, column):
        return [i for i, (name, left, right) in enumerate(pieces) if name == net and left <= column <= right]

    graph = defaultdict(set, {index: set() for index in range(len(pieces))})
    for upper, lower, column in crossings:
        for high in touching(upper, column):
            graph[high].update(touching(lower, column))
    stuck = _on_cycles(graph)
    if stuck:
        names = sorted({pieces[index][0] for index in stuck})
        raise RouteError(f"net {names[0]}: vertical constraints close a cycle through nets "
                         f"{', '.join(names)}, which no dogleg at their own pin columns breaks")

    rows = _left_edge(channel, nets, sizes, tracks, pieces, graph)
    used = max((rows[i][1] for i in range(len(pieces))), default=-1) + 1
    if used > room:
        deepest = max(range(len(pieces)), key=lambda i: (rows[i][1], pieces[i][0]))
        raise RouteError(f"net {pieces[deepest][0]}: the routing needs {used} tracks and the channel holds {room}")

    x = channel.columns
    segments = [Segment(net, used - 1 - rows[i][1], x[left], x[right]) for i, (net, left, right) in enumerate(pieces)]
    return Routing(channel, segments, [tracks[k] for k in range(used)], used, sizes)


def _left_edge(channel, nets, sizes, tracks, pieces, below):
    """Rows counted from the top as {piece: (first, last)}.

    A piece is taken on a row once every piece above it in the graph ends on a
    row higher up, and when its span, grown by the branch it lands, keeps the
    trunk space from everything already on the rows it needs.
    """
    x, space, width = channel.columns, TRACK_SPACE[channel.trunk], TRACK_WIDTH[channel.trunk]
    above = defaultdict(set)
    for high, lows in below.items():
        for low in lows:
            above[low].add(high)

    extent, height = [], []
    for net, left, right in pieces:
        grow = lambda column: sizes[net][0] / 2 if nets[net][column] - {"end"} else 0.0
        extent.append((x[left] - grow(left), x[right] + grow(right)))
        height.append(1 + math.ceil((sizes[net][1] - width) / tracks.pitch - 1e-6))

    def clear(i, j):
        (net_i, left_i, right_i), (net_j, left_j, right_j) = pieces[i], pieces[j]
        if net_i == net_j and (left_i == right_j or right_i == left_j):
            return True
        return extent[i][0] >= extent[j][1] + space - 1e-9 or extent[j][0] >= extent[i][1] + space - 1e-9

    order = sorted(range(len(pieces)), key=lambda i: (extent[i], pieces[i][0]))
    rows, taken, row = {}, defaultdict(list), 0
    while len(rows) < len(pieces):
        for i in order:
            if i in rows or any(rows.get(j, (row, row))[1] >= row for j in above[i]):
                continue
            span = range(row, row + height[i])
            if all(clear(i, j) for r in span for j in taken[r]):
                rows[i] = (row, span[-1])
                for r in span:
                    taken[r].append(i)
        row += 1
    return rows


def draw(drawing, cell, routing):
    """Draw the routing into cell and return its shapes as {net: {layer: [DBox]}}.

    Every branch starts exactly at the channel edge. The caller must bring met1
    to the edge at each top and bottom pin, centred on the column and no wider
    than the branch (routing.sizes[net][0]), and keep any other met1 a met1
    space clear of the channel. At an end pin the caller continues the trunk
    outward from the end column on the trunk layer, over routing.span(segment).
    Trunks and their met2 pads stay a trunk space inside the channel, so the
    caller's met2 and met3 may run up to the edge.
    """
    channel = routing.channel
    index = {x: column for column, x in enumerate(channel.columns)}
    nets = defaultdict(lambda: defaultdict(set))
    for pin in channel.pins:
        nets[pin.net][pin.column].add(pin.side)
    shapes = defaultdict(lambda: defaultdict(list))

    def put(net, layer, x0, y0, x1, y1):
        shapes[net][layer].append(drawing.box(cell, layer, on_grid(x0), on_grid(y0), on_grid(x1), on_grid(y1)))

    # trunks and junctions
    layers = ["via"] if channel.trunk == "met2" else ["via", "via2"]
    reach = defaultdict(list)
    for segment in routing.segments:
        net = segment.net
        branch = routing.sizes[net][0]
        low, high = routing.span(segment)
        first, last = index[segment.left], index[segment.right]
        landed = [column for column in range(first, last + 1) if nets[net][column] - {"end"}]
        left = segment.left - (branch / 2 if first in landed else 0.0)
        right = segment.right + (branch / 2 if last in landed else 0.0)
        put(net, channel.trunk, left, low, right, high)
        for column in landed:
            x = channel.columns[column]
            reach[(net, column)].append((low, high))
            if channel.trunk == "met3":
                put(net, "met2", x - branch / 2, low, x + branch / 2, high)
            for layer in layers:
                size, space, side, edge = CUTS[layer]
                for cut_x in contact_row(x - branch / 2, x + branch / 2, size, space, side):
                    for cut_y in contact_row(low, high, size, space, edge):
                        put(net, layer, cut_x - size / 2, cut_y - size / 2, cut_x + size / 2, cut_y + size / 2)

    # branches from the edges
    for net, pins in nets.items():
        half = routing.sizes[net][0] / 2
        for column, sides in pins.items():
            x = channel.columns[column]
            spans = reach[(net, column)]
            if "top" in sides:
                stop = min((low for low, _ in spans), default=channel.bottom)
                put(net, "met1", x - half, stop, x + half, channel.top)
            if "bottom" in sides:
                stop = max((high for _, high in spans), default=channel.top)
                put(net, "met1", x - half, channel.bottom, x + half, stop)
    return {net: dict(layers) for net, layers in shapes.items()}

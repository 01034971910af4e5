"""Vertical wires on one metal's track grid: each takes a free track inside its window."""

from dataclasses import dataclass, field

CLEARANCE = 1.0          # end to end on one track


class TrackError(ValueError):
    pass


@dataclass
class Vertical:
    net: str
    x_low: float             # window for the wire's centre
    x_high: float
    y_low: float             # None: set by the caller before drawing
    y_high: float
    stops: list = field(default_factory=list)      # heights that take a via
    down: bool = False       # runs down to the drivers
    spans: dict = field(default_factory=dict)      # height of the metal at each stop, for rows of vias
    pull: float = None       # the x the wire would rather sit near; the middle of its window by default
    band: tuple = None       # the met4 band, from y to y, that an iout or vcm stub lands on
    x: float = None
    track: int = None


def allocate(verticals, tracks, low, high, taken=None, leftmost=False, attempts=60):
    """Give every vertical a track in its window; returns what is taken, so later calls can share the grid.

    The first attempt places the longest wires first (first-fit decreasing), the second the
    tightest windows first, and further attempts shuffle the order with fixed seeds. low and
    high stand in for open ends. taken holds (track, y_low, y_high) already used.
    """
    import random

    def length(wire):
        return (high if wire.y_high is None else wire.y_high) - (low if wire.y_low is None else wire.y_low)

    orders = [sorted(verticals, key=lambda wire: (-round(length(wire), 3), wire.x_high - wire.x_low, wire.x_low)),
              sorted(verticals, key=lambda wire: (wire.x_high - wire.x_low, wire.x_low))]
    error = None
    for attempt in range(max(1, attempts)):
        if attempt < len(orders):
            order = orders[attempt]
        else:
            order = list(orders[0])
            random.Random(attempt).shuffle(order)
        try:
            return _place(order, tracks, low, high, list(taken or []), leftmost)
        except TrackError as failure:
            error = error or failure
            for wire in verticals:
                wire.x = wire.track = None
    raise error


def _place(order, tracks, low, high, taken, leftmost):
    for wire in order:
        bottom = low if wire.y_low is None else wire.y_low
        top = high if wire.y_high is None else wire.y_high
        first = tracks.reaching(wire.x_low)
        last = int((wire.x_high - tracks.origin) // tracks.pitch + 1e-9)
        if last < first:
            raise TrackError(f"{wire.net}: no track fits between x = {wire.x_low:g} and {wire.x_high:g} um")
        middle = (wire.x_low + wire.x_high) / 2 if wire.pull is None else wire.pull
        candidates = range(first, last + 1)
        if not leftmost:
            # a track that already holds a wire elsewhere goes first, so whole tracks stay free for long wires
            used = {track for track, _, _ in taken}
            candidates = sorted(candidates, key=lambda index: (index not in used, abs(tracks[index] - middle)))
        for index in candidates:
            if all(track != index or top + CLEARANCE <= y0 or bottom - CLEARANCE >= y1
                   for track, y0, y1 in taken):
                wire.track, wire.x = index, tracks[index]
                taken.append((index, bottom, top))
                break
        else:
            raise TrackError(f"{wire.net}: every track between x = {wire.x_low:g} and {wire.x_high:g} um is taken")
    return taken


def pitch_order_fits(windows, pitch=0.63, margin=0.2, spare=2):
    """Whether one point in each window, taken in order, can step right by a pitch each time.

    Each point keeps `spare` pitches of its window free to its right for other wires.
    """
    last = None
    for low, high in windows:
        x = low + margin if last is None else max(low + margin, last + pitch)
        if x > high - margin - spare * pitch:
            return False
        last = x
    return True


def allocate_pairs(pairs, tracks, low, high, taken, offset=3):
    """Give each pair of wires two tracks `offset` apart (either way round) where both are free.

    A pair with no such place is left unplaced, for allocate to take as two wires. Returns what is taken.
    """
    taken = list(taken)

    def free(index, wire):
        bottom = low if wire.y_low is None else wire.y_low
        top = high if wire.y_high is None else wire.y_high
        return all(track != index or top + CLEARANCE <= y0 or bottom - CLEARANCE >= y1 for track, y0, y1 in taken)

    def span(wire):
        return tracks.reaching(wire.x_low), int((wire.x_high - tracks.origin) // tracks.pitch + 1e-9)

    for first_wire, second_wire in sorted(pairs, key=lambda pair: pair[0].x_high - pair[0].x_low):
        low_a, high_a = span(first_wire)
        low_b, high_b = span(second_wire)
        pull = first_wire.pull if first_wire.pull is not None else (first_wire.x_low + first_wire.x_high) / 2
        for index in sorted(range(low_a, high_a + 1), key=lambda k: abs(tracks[k] - pull)):
            other = next((index + step for step in (offset, -offset)
                          if low_b <= index + step <= high_b and free(index, first_wire)
                          and free(index + step, second_wire)), None)
            if other is None:
                continue
            for wire, track in ((first_wire, index), (second_wire, other)):
                wire.track, wire.x = track, tracks[track]
                taken.append((track, low if wire.y_low is None else wire.y_low,
                              high if wire.y_high is None else wire.y_high))
            break
    return taken

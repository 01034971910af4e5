"""Layout of the trim bias: nmos unit rows in common centroid, the pmos turnaround and the servo amplifier."""

from dataclasses import dataclass

import klayout.db as kdb

from . import mos
from . import mirror as mirrors
from . import placement as places
from . import trimbias as bias
from .devices import tap_ring
from .layout import Drawing, on_grid, write_views
from .placement import DUMMY
from .tech import MOS, RULES as R
from .trim import CLEAR, HALF, LINE, LINE_PITCH, RING, TRACKS, track_via2, via_stack, vline

WELL = R["difftap.8"]                # n-well past the ntap ring, and ring clearance to pdiff
UNIT_GAP = R["difftap.3"]
# Contact to gate in the amplifier, so a column's met1 keeps its space from the comb's met1
AMP_GAP = 0.3
WELL_GAP = 1.0                       # ptap ring to the n-wells above it
SIDE_GAP = 1.0                       # rows and rings to the first and last vertical line
PIN = 0.6

# Vertical met3 lines between the rows and the amplifier. The rows reach them from the left and the
# amplifier from the right. Wherever both reach the same height, the amplifier's net stands right
# of the row's, so their met2 stubs never overlap.
LINES = ("ibias", "turn", "ref", "ubias", "mirror")

REFERENCE_SLOTS = bias.REFERENCE_UNITS // 2 + 2
INPUT_ROW = ["XMin0", "XMin1", "XMsink0", "XMin2", "XMin3"]
TURNAROUND_ROW = ["XMturn0", "XMturn1", "XMturn2", "XMturn3", "XMsource0",
                  "XMturn4", "XMturn5", "XMturn6", "XMturn7"]
GROUPS = {"XMref": "reference", "XMin": "input", "XMsink": "copy"}


@dataclass
class UnitRow:
    """Where a drawn row's wiring lands."""
    y0: float
    gate_y: float
    strip: kdb.DBox
    tracks: dict
    columns: list
    right: float
    units: dict                      # instance name: x


def unit_cell(drawing, name, device):
    return mirrors.unit_cell(drawing, name, mirrors.Mirror(device.kind, device.w, device.l, (1, 1), "AB"))


def with_dummies(names, prefix, first):
    return [f"{prefix}{first}"] + names + [f"{prefix}{first + 1}"]


def is_dummy(name):
    return name.startswith("XMD")


def group_of(name):
    return DUMMY if is_dummy(name) else GROUPS[name.rstrip("0123456789")]


def unit_row(drawing, top, unit, names, drains, x0, base, supply, gate, named=True):
    """Units side by side over their tracks, the supply lowest, with the gate strip above them.

    Drains on the gate net rise to the strip. Dummy gates are tied to their outer column.
    """
    cell, row, bar = unit
    pitch = on_grid(row.diff.width() + UNIT_GAP)
    source_x, drain_x = (x for _, x in row.columns)
    nets = [supply] + list(dict.fromkeys(net for net in drains if net not in (gate, supply)))
    tracks = {net: TRACKS[base + index] for index, net in enumerate(nets)}
    y0 = on_grid(TRACKS[base + len(nets) - 1] + HALF + R["m2.2"] + R["poly.8"])
    gate_y = on_grid(y0 + bar.center().y)

    columns, units = [], {}
    for index, (name, drain) in enumerate(zip(names, drains)):
        x = on_grid(x0 + index * pitch)
        drawing.place(top, cell, x, y0, name if named else None)
        units[name] = x
        columns += [(supply, on_grid(x + source_x)), (drain, on_grid(x + drain_x))]
    right = on_grid(x0 + (len(names) - 1) * pitch + row.diff.width())
    grow = R["nsd.5a"]
    drawing.box(top, MOS[row.device]["implant"], x0 - grow, y0 - grow, right + grow, y0 + row.width + grow)

    # columns down to their tracks, diodes up to the strip
    low, high = mos.column_extent(y0, y0 + row.width)
    active = [units[name] for name in names if not is_dummy(name)]
    left_end, right_end = min(active) + bar.left, max(active) + bar.right
    for net, x in columns:
        if net == gate:
            drawing.box(top, "met1", x - mos.COLUMN / 2, high - 0.01, x + mos.COLUMN / 2, gate_y)
            right_end = max(right_end, x + mos.COLUMN / 2)
            continue
        drawing.box(top, "met1", x - mos.COLUMN / 2, tracks[net], x + mos.COLUMN / 2, low + 0.01)
        mos.via1(drawing, top, x, tracks[net])
    strip = drawing.box(top, "met1", left_end, y0 + bar.bottom, right_end, y0 + bar.top)

    for index, name in enumerate(names):
        if is_dummy(name):
            x = units[name]
            outer = x + (source_x if index < len(names) / 2 else drain_x)
            drawing.box(top, "met1", min(outer - mos.COLUMN / 2, x + bar.left), y0 + bar.bottom,
                        max(outer + mos.COLUMN / 2, x + bar.right), y0 + bar.top)
            drawing.box(top, "met1", outer - mos.COLUMN / 2, high - 0.01, outer + mos.COLUMN / 2, y0 + bar.top)
    return UnitRow(y0, gate_y, strip, tracks, columns, right, units)


class Lines:
    """Vertical met3 lines and the met2 stubs that reach them."""

    def __init__(self, x0):
        self.x = {net: on_grid(x0 + LINE / 2 + index * LINE_PITCH) for index, net in enumerate(LINES)}
        self.right = on_grid(self.x[LINES[-1]] + LINE / 2)
        self.ys = {net: [] for net in LINES}

    def stub(self, drawing, top, net, x, y):
        """Met2 at y from x to the net's line, with a via2 onto it."""
        line = self.x[net]
        drawing.box(top, "met2", min(x, line), y - HALF, max(x, line), y + HALF)
        track_via2(drawing, top, line, y)
        self.ys[net].append(y)

    def draw(self, drawing, top, reach=None):
        for net, ys in self.ys.items():
            low, high = min(ys), max(ys + ([reach[net]] if reach and net in reach else []))
            vline(drawing, top, self.x[net], low - LINE / 2, high)


def track_exits(drawing, top, row, lines, ring_x, nets):
    """Each track of the row joins its line, and the supply track the ring side at ring_x."""
    for net, y in row.tracks.items():
        xs = [x for name, x in row.columns if name == net]
        if net in nets:
            lines.stub(drawing, top, net, min(xs) - HALF, y)
        else:
            drawing.box(top, "met2", ring_x - 0.2, y - HALF, max(xs) + HALF, y + HALF)
            mos.via1(drawing, top, ring_x, y, met1=False)


def strip_exit(drawing, top, row, lines, net):
    x = on_grid(row.strip.right - HALF)
    mos.via1(drawing, top, x, row.gate_y)
    lines.stub(drawing, top, net, x, row.gate_y)


def drop(drawing, top, row, x, y):
    """A contact column of a small device down to its track."""
    low, _ = mos.column_extent(row.diff.bottom, row.diff.top)
    drawing.box(top, "met1", x - mos.COLUMN / 2, y, x + mos.COLUMN / 2, low + 0.01)
    mos.via1(drawing, top, x, y)


def amp_row(device, nets, x0, y0, prefix):
    return mos.plan_row(device.kind, device.w, device.l, nets, 1, x0, y0, prefix, dummies=False, gap=AMP_GAP)


def draw_amp_row(drawing, top, row):
    mos.draw_row(drawing, top, row)
    mos.marker(drawing, top, row)


def draw(name, out_dir):
    drawing = Drawing()
    top = drawing.cell(name)
    nmos = unit_cell(drawing, f"{name}_unit", bias.UNIT)
    pmos = unit_cell(drawing, f"{name}_turn", bias.TURNAROUND)
    pitch = on_grid(nmos[1].diff.width() + UNIT_GAP)
    rows = nmos_rows(drawing, top, nmos, pitch)

    # turnaround and tail on the left, then the lines, then the amplifier
    turn_x0 = on_grid(0.5 * pitch)
    tail_x0 = on_grid(turn_x0 + 10 * pitch + pmos[1].diff.width() + SIDE_GAP)
    tail = amp_row(bias.TAIL, ["vdd_trim", "tail"], tail_x0, 0.0, "t")
    turn_right = on_grid(tail.diff.right + CLEAR + WELL)
    lines = Lines(turn_right + RING + WELL + SIDE_GAP)

    ground = nmos_ring(drawing, top, rows, lines)
    first = TRACKS.reaching(ground.outer.top + WELL_GAP + 2 * WELL + RING + CLEAR + HALF)
    turn, turn_ring, tail = turnaround(drawing, top, pmos, tail, turn_x0, turn_right, first, lines)
    tail_ring, setting = input_pair(drawing, top, tail, first, lines)

    # pins: ibias and vcm at the top, ubias and vss to the right, vdd_trim on the left
    cell_top = on_grid(max(turn_ring.outer.top, tail_ring.outer.top) + 0.3 + PIN)
    x, y = on_grid(setting.center().x), on_grid(setting.center().y)
    via_stack(drawing, top, x, y)
    vline(drawing, top, x, y - LINE / 2, cell_top)
    drawing.pin(top, "met3", "vcm", kdb.DBox(x - LINE / 2, cell_top - PIN, x + LINE / 2, cell_top))
    lines.draw(drawing, top, {"ibias": cell_top})
    x = lines.x["ibias"]
    drawing.pin(top, "met3", "ibias", kdb.DBox(x - LINE / 2, cell_top - PIN, x + LINE / 2, cell_top))
    y = rows[0].gate_y
    edge = on_grid(max(ground.outer.right, tail_ring.outer.right) + 0.3)
    drawing.box(top, "met3", lines.x["ubias"], y - LINE / 2, edge, y + LINE / 2)
    drawing.pin(top, "met3", "ubias", kdb.DBox(edge - PIN, y - LINE / 2, edge, y + LINE / 2))
    for side, net in ((ground.met1_sides[3], "vss"), (turn_ring.met1_sides[2], "vdd_trim")):
        middle = on_grid(side.center().y)
        drawing.pin(top, "met1", net, kdb.DBox(side.left, middle - 0.5, side.right, middle + 0.5))

    write_views(drawing, out_dir, name, bias.netlist(name), placement(rows, pitch).to_json() + "\n")
    return top


def nmos_rows(drawing, top, unit, pitch):
    """Reference, input and copy, reference from the bottom, the input row centred."""
    references = [f"XMref{index}" for index in range(bias.REFERENCE_UNITS)]
    half = bias.REFERENCE_UNITS // 2
    plans = [(with_dummies(references[half:], "XMDn", 0), "ubias", 0.0),
             (with_dummies(INPUT_ROW, "XMDn", 2), "ibias", on_grid(2.5 * pitch)),
             (with_dummies(references[:half], "XMDn", 4), "ubias", 0.0)]
    rows, base = [], 0
    for names, gate, x0 in plans:
        drains = ["vss" if is_dummy(unit) else "turn" if unit.startswith("XMsink") else
                  "ibias" if unit.startswith("XMin") else "ref" for unit in names]
        row = unit_row(drawing, top, unit, names, drains, x0, base, "vss", gate)
        rows.append(row)
        base = TRACKS.above(row.strip.top + 0.01)
    grow = R["lvtn.4b"]
    right = max(row.right for row in rows)
    drawing.box(top, "lvtn", -grow, rows[0].y0 - grow, right + grow, rows[-1].strip.top)
    return rows


def nmos_ring(drawing, top, rows, lines):
    """The amplifier's loads beside the top row, on its tracks, and one ptap ring round all the nmos."""
    upper = rows[-1]
    loads = amp_row(bias.LOAD, ["mirror", "vss", "ubias"], on_grid(lines.right + SIDE_GAP), upper.y0, "l")
    draw_amp_row(drawing, top, loads)
    comb, _ = mos.gate_comb(drawing, top, loads, loads.gates, above=True, outward=1)
    columns = dict(loads.columns)
    x = columns["mirror"]
    _, high = mos.column_extent(loads.diff.bottom, loads.diff.top)
    drawing.box(top, "met1", x - mos.COLUMN / 2, high - 0.01, x + mos.COLUMN / 2, comb.top)
    drawing.box(top, "met1", x - mos.COLUMN / 2, comb.bottom, comb.left + 0.01, comb.top)
    tracks = {"vss": upper.tracks["vss"], "ubias": upper.tracks["ref"]}
    for net, y in tracks.items():
        drop(drawing, top, loads, columns[net], y)

    inner = kdb.DBox(-CLEAR, rows[0].tracks["vss"] - HALF - CLEAR, loads.diff.right + CLEAR,
                     max(upper.strip.top, comb.top) + CLEAR)
    ring = tap_ring(drawing, top, inner, "ptap", RING)
    left_x = on_grid(ring.met1_sides[2].center().x)
    right_x = on_grid(ring.met1_sides[3].center().x)
    for row, track, gate in zip(rows, ("ref", "turn", "ref"), ("ubias", "ibias", "ubias")):
        track_exits(drawing, top, row, lines, left_x, (track,))
        strip_exit(drawing, top, row, lines, gate)

    y = tracks["vss"]
    drawing.box(top, "met2", columns["vss"] - HALF, y - HALF, right_x + 0.2, y + HALF)
    mos.via1(drawing, top, right_x, y, met1=False)
    lines.stub(drawing, top, "ubias", columns["ubias"] + HALF, tracks["ubias"])
    x, y = on_grid(comb.center().x), on_grid(comb.center().y)
    mos.via1(drawing, top, x, y)
    lines.stub(drawing, top, "mirror", x, y)
    return ring


def turnaround(drawing, top, unit, tail, x0, ring_right, first, lines):
    """The pmos turnaround over tracks vdd_trim and ref, with the tail top-aligned at its right end.

    The tail's gate shares the turnaround's strip height, so the turn stub crosses its comb.
    """
    _, row, _ = unit
    names = with_dummies(TURNAROUND_ROW, "XMDp", 0)
    drains = ["vdd_trim" if is_dummy(name) else "ref" if name.startswith("XMsource") else "turn"
              for name in names]
    turn = unit_row(drawing, top, unit, names, drains, x0, first, "vdd_trim", "turn", named=False)
    tail = mos.shifted(tail, 0)
    tail.diff = kdb.DBox(tail.diff.left, turn.y0 + row.width - tail.width, tail.diff.right, turn.y0 + row.width)
    draw_amp_row(drawing, top, tail)
    comb, _ = mos.gate_comb(drawing, top, tail, tail.gates, above=True, outward=1)
    ring = tap_ring(drawing, top, kdb.DBox(x0 - CLEAR - WELL, TRACKS[first] - HALF - CLEAR - WELL,
                                           ring_right, turn.strip.top + CLEAR + WELL), "ntap", RING)

    x = on_grid(turn.strip.right - HALF)
    mos.via1(drawing, top, x, turn.gate_y)
    mos.via1(drawing, top, on_grid(comb.center().x), turn.gate_y)
    lines.stub(drawing, top, "turn", x, turn.gate_y)
    vdd_x = on_grid(ring.met1_sides[2].center().x)
    source_x = dict(tail.columns)["vdd_trim"]
    y = turn.tracks["vdd_trim"]
    drawing.box(top, "met2", vdd_x - 0.2, y - HALF, source_x + HALF, y + HALF)
    mos.via1(drawing, top, vdd_x, y, met1=False)
    drop(drawing, top, tail, source_x, y)
    track_exits(drawing, top, turn, lines, vdd_x, ("ref",))
    return turn, ring, tail


def input_pair(drawing, top, tail, first, lines):
    """The pair in its own n-well, its tracks between the turnaround's tracks and strip.

    The tail track runs from the tail device over the lines to the pair and ties the well ring on
    its way. Returns the ring and the vcm gate's comb.
    """
    tracks = {"ubias": TRACKS[first + 4], "tail": TRACKS[first + 5], "mirror": TRACKS[first + 6]}
    x0 = on_grid(lines.right + SIDE_GAP + WELL + RING + CLEAR + WELL)
    y0 = on_grid(tracks["mirror"] + HALF + R["m2.2"] + R["poly.8"])
    pair = amp_row(bias.PAIR, ["mirror", "tail", "ubias"], x0, y0, "p")
    draw_amp_row(drawing, top, pair)
    sense, _ = mos.gate_comb(drawing, top, pair, [pair.gates[0]], above=True, outward=-1)
    setting, _ = mos.gate_comb(drawing, top, pair, [pair.gates[1]], above=True, outward=1)
    ring = tap_ring(drawing, top, kdb.DBox(x0 - CLEAR - WELL, tracks["ubias"] - HALF - CLEAR - WELL,
                                           pair.diff.right + CLEAR + WELL, sense.top + CLEAR + WELL), "ntap", RING)

    columns = dict(pair.columns)
    for net, y in tracks.items():
        drop(drawing, top, pair, columns[net], y)
    lines.stub(drawing, top, "mirror", columns["mirror"] + HALF, tracks["mirror"])
    lines.stub(drawing, top, "ubias", columns["ubias"] + HALF, tracks["ubias"])
    y = tracks["tail"]
    drain_x = dict(tail.columns)["tail"]
    drop(drawing, top, tail, drain_x, y)
    drawing.box(top, "met2", drain_x - HALF, y - HALF, columns["tail"] + HALF, y + HALF)
    mos.via1(drawing, top, on_grid(ring.met1_sides[2].center().x), y, met1=False)
    x, y = on_grid(sense.center().x), on_grid(sense.center().y)
    mos.via1(drawing, top, x, y)
    lines.stub(drawing, top, "ref", x, y)
    return ring, setting


def placement(rows, pitch):
    """The nmos units on a grid of half pitches, since the input row is centred on the reference rows."""
    units = []
    for index, row in enumerate(rows):
        for unit, x in row.units.items():
            units.append(places.Unit(unit, group_of(unit), index, round(2 * x / pitch)))
    counts = {}
    for unit in units:
        if not unit.dummy:
            counts[unit.group] = counts.get(unit.group, 0) + 1
    layout = places.Placement(len(rows), 2 * REFERENCE_SLOTS, 0, 0, counts, units)
    layout.pitch_x = on_grid(pitch / 2)
    layout.pitch_y = on_grid(rows[1].y0 - rows[0].y0)
    layout.origin_y = rows[0].y0
    return layout

"""Current mirrors of repeated unit transistors in one common-centroid row, inside a tap ring."""

import re
from dataclasses import dataclass

import klayout.db as kdb

from . import mos
from . import placement as places
from .devices import tap_ring
from .layout import Drawing, on_grid, write_views
from .placement import Tracks
from .tech import MOS, RULES as R, TRACK_SPACE, TRACK_WIDTH, mos_subckt

MIN_WIDTH = R["difftap.2"]
UNIT_GAP = R["difftap.3"]            # diffusion of one unit to the next
RING = 0.41
CLEAR = 0.6                          # devices and wiring to the ring's inner edge
PIN_LENGTH = 0.5

# Select-switch copy in series with the reference: minimum lvt nfets, as the trim DAC selects
STACK_DEVICE = "nfet_01v8_lvt"
STACK_WIDTH = 0.42
STACK_LENGTH = 0.15
STACK_GAP = 1.0                      # mirror row to the select-switch copy

TRACKS = Tracks(TRACK_WIDTH["met2"], TRACK_SPACE["met2"])
GROUPS = ("ref", "out")


class MirrorError(ValueError):
    pass


@dataclass
class Mirror:
    device: str
    width: float
    length: float
    ratio: tuple                     # reference units : output units in each letter
    pattern: str
    dummies: int = 1
    split: bool = False              # a drain pin for every output unit
    stack: int = 0                   # series switches between the diode node and the reference

    @property
    def kind(self):
        return MOS[self.device]["type"]

    @property
    def supply(self):
        return "vss" if self.kind == "n" else "vdd"


def parse_ratio(text):
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", text or "")
    if not match:
        raise MirrorError(f"--ratio: '{text}' is not two whole numbers as A:B")
    ratio = int(match.group(1)), int(match.group(2))
    if min(ratio) < 1:
        raise MirrorError(f"--ratio: '{text}' needs at least one unit on each side")
    return ratio


def check(mirror):
    if mirror.device not in MOS:
        raise MirrorError(f"--dev: unknown device '{mirror.device}', allowed: {', '.join(MOS)}")
    least = MOS[mirror.device]["min_l"]
    if mirror.length < least - 1e-9:
        raise MirrorError(f"--l: {mirror.length:g} um is below the {least:g} um minimum of {mirror.device}")
    if mirror.width < MIN_WIDTH - 1e-9:
        raise MirrorError(f"--w: {mirror.width:g} um is below the {MIN_WIDTH:g} um transistor width")
    for name, value in (("--w", mirror.width), ("--l", mirror.length)):
        if abs(on_grid(value) - value) > 1e-9:
            raise MirrorError(f"{name}: {value:g} um is off the 0.005 um grid")
    if mirror.dummies < 0:
        raise MirrorError(f"--dummies: {mirror.dummies} is negative")
    if mirror.stack < 0:
        raise MirrorError(f"--ref-stack: {mirror.stack} is negative")
    if mirror.stack and mirror.kind != "n":
        raise MirrorError("--ref-stack: the select-switch copy is built for nfet mirrors only")
    letters = set(mirror.pattern or "")
    if not mirror.pattern or not letters <= {"A", "B"} or letters != {"A", "B"}:
        raise MirrorError(f"--pattern: '{mirror.pattern}' must use both letters of the ratio, "
                          "A for the reference and B for the output, and no others")


def sequence(mirror):
    """Group of every active unit from the left: each letter stands for its side of the ratio.

    A pattern that does not read the same backwards is followed by its mirror
    image, so both groups share the row's centre.
    """
    counts = {"A": mirror.ratio[0], "B": mirror.ratio[1]}
    letters = mirror.pattern if mirror.pattern == mirror.pattern[::-1] else mirror.pattern + mirror.pattern[::-1]
    return [GROUPS[letter == "B"] for letter in letters for _ in range(counts[letter])]


def build_placement(mirror):
    groups = sequence(mirror)
    counts = {group: groups.count(group) for group in GROUPS}
    placement = places.Placement(1, len(groups), 0, mirror.dummies, counts)
    column, taken = 0, {group: 0 for group in GROUPS}
    for index in range(mirror.dummies):
        placement.units.append(places.Unit(f"dummy{index}", places.DUMMY, 0, column))
        column += 1
    for group in groups:
        placement.units.append(places.Unit(f"{group}{taken[group]}", group, 0, column))
        taken[group] += 1
        column += 1
    for index in range(mirror.dummies):
        placement.units.append(places.Unit(f"dummy{mirror.dummies + index}", places.DUMMY, 0, column))
        column += 1
    return placement


def drain_net(mirror, unit):
    if unit.dummy:
        return mirror.supply
    if unit.group == "ref":
        return "refd" if mirror.stack else "ref"
    return unit.name if mirror.split else "out"


def ports(mirror, placement):
    outputs = [unit.name for unit in placement.active() if unit.group == "out"] if mirror.split else ["out"]
    return ["ref"] + outputs + (["on"] if mirror.stack else []) + [mirror.supply]


# netlist

def netlist(name, mirror, placement):
    model, supply = mos_subckt(mirror.device), mirror.supply
    size = f"l={mirror.length:g} w={mirror.width:g}"
    lines = [f"* {name}: current mirror written by wader.mirror",
             f".subckt {name} " + " ".join(ports(mirror, placement))]
    for unit in placement.units:
        gate = supply if unit.dummy else "ref"
        lines.append(f"XM{unit.name} {drain_net(mirror, unit)} {gate} {supply} {supply} {model} {size}")
    nodes = ["ref"] + [f"stack{index}" for index in range(1, mirror.stack)] + ["refd"]
    for index in range(mirror.stack):
        lines.append(f"XS{index} {nodes[index]} on {nodes[index + 1]} vss {mos_subckt(STACK_DEVICE)} "
                     f"l={STACK_LENGTH:g} w={STACK_WIDTH:g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# layout

def unit_cell(drawing, name, mirror):
    """One transistor: source column, gate, drain column, and the gate's contact above."""
    cell = drawing.cell(name)
    row = mos.plan_row(mirror.device, mirror.width, mirror.length, ["s", "d"], 1, 0.0, 0.0, "m", dummies=False)
    mos.draw_row(drawing, cell, row)
    bar, _ = mos.gate_comb(drawing, cell, row, row.gates, above=True, outward=1)
    mos.marker(drawing, cell, row)
    return cell, row, bar


def generate(name, out_dir, mirror):
    check(mirror)
    placement = build_placement(mirror)
    drawing = Drawing()
    top = drawing.cell(name)
    draw(drawing, top, mirror, placement)

    write_views(drawing, out_dir, name, netlist(name, mirror, placement), placement.to_json() + "\n")
    return placement


def draw(drawing, top, mirror, placement):
    """The mirror's units, wiring and ring drawn into top (also as a sub-cell of a larger cell); the ring."""
    cell, row, bar = unit_cell(drawing, f"{top.name}_unit", mirror)
    placement.pitch_x = on_grid(row.diff.width() + UNIT_GAP)
    source_x, drain_x = (x for _, x in row.columns)
    gate_y = on_grid(bar.center().y)
    columns = []                     # (net, x) of every source and drain
    for unit in placement.units:
        x = on_grid(unit.col * placement.pitch_x)
        drawing.place(top, cell, x, 0.0, unit.name)
        columns += [(mirror.supply, on_grid(x + source_x)), (drain_net(mirror, unit), on_grid(x + drain_x))]
    right = on_grid((placement.grid_cols - 1) * placement.pitch_x + row.diff.width())

    # one implant over the row, because unit implants a diffusion space apart leave slivers
    grow = R["nsd.5a"]
    drawing.box(top, MOS[mirror.device]["implant"], -grow, row.diff.bottom - grow, right + grow, row.diff.top + grow)

    stack = _stack(drawing, top, mirror, right + STACK_GAP, gate_y) if mirror.stack else None

    # drain and source tracks under the row, the reference's nearest
    nets = list(dict.fromkeys(net for net, _ in columns if net != "ref"))
    nets.sort(key=lambda net: (net != "refd", net == mirror.supply))
    first = TRACKS.below(row.diff.bottom - R["poly.8"])
    track_y = {net: TRACKS[first - index] for index, net in enumerate(nets)}
    column_bottom, column_top = mos.column_extent(row.diff.bottom, row.diff.top)
    for net, x in columns:
        if net == "ref":
            continue
        y = track_y[net]
        drawing.box(top, "met1", x - mos.COLUMN / 2, y, x + mos.COLUMN / 2, column_bottom + 0.01)
        mos.via1(drawing, top, x, y)

    # gate strip over the active units, with the reference drains rising to it
    units = {unit.name: on_grid(unit.col * placement.pitch_x) for unit in placement.units}
    active = [units[unit.name] for unit in placement.active()]
    strip_left = min(active) + bar.left
    strip_right = max(active) + bar.right
    if not mirror.stack:
        for unit in placement.active():
            if unit.group == "ref":
                x = units[unit.name] + drain_x
                strip_right = max(strip_right, x + mos.COLUMN / 2)
                drawing.box(top, "met1", x - mos.COLUMN / 2, column_top - 0.01, x + mos.COLUMN / 2, gate_y)
    drawing.box(top, "met1", strip_left, bar.bottom, strip_right, bar.top)
    if stack:
        # over the right dummies to the stack on met2
        end = on_grid(strip_right - TRACKS.width / 2)
        mos.via1(drawing, top, end, gate_y)
        drawing.box(top, "met2", end, gate_y - TRACKS.width / 2, stack["ref"] + TRACKS.width / 2,
                    gate_y + TRACKS.width / 2)

    # dummy gates onto their outer column
    for unit in placement.units:
        if unit.dummy:
            x = units[unit.name]
            outer = x + (source_x if unit.col < placement.grid_cols / 2 else drain_x)
            drawing.box(top, "met1", min(outer - mos.COLUMN / 2, x + bar.left), bar.bottom,
                        max(outer + mos.COLUMN / 2, x + bar.right), bar.top)
            drawing.box(top, "met1", outer - mos.COLUMN / 2, column_top - 0.01, outer + mos.COLUMN / 2, bar.top)

    # ring and exits
    low = min(track_y.values()) - TRACKS.width / 2
    high = bar.top
    far = stack["right"] if stack else right
    inner = kdb.DBox(-CLEAR, low - CLEAR, far + CLEAR, high + CLEAR)
    if mirror.kind == "p":
        inner = inner.enlarged(R["difftap.8"], R["difftap.8"])
    ring = tap_ring(drawing, top, inner, "ptap" if mirror.kind == "n" else "ntap", RING)
    side = ring.met1_sides[2]
    centre = on_grid(side.center().x)
    for net, y in track_y.items():
        xs = [x for name, x in columns if name == net]
        half = TRACKS.width / 2
        if net == mirror.supply:
            drawing.box(top, "met2", centre - 0.2, y - half, max(xs) + half, y + half)
            mos.via1(drawing, top, centre, y, met1=False)
        elif net == "refd":
            drawing.box(top, "met2", min(xs) - half, y - half, stack["refd"] + half, y + half)
            drawing.box(top, "met2", stack["refd"] - half, y, stack["refd"] + half, stack["middle"])
        else:
            stop = ring.outer.right + 0.3 + PIN_LENGTH
            drawing.box(top, "met2", min(xs) - half, y - half, stop, y + half)
            drawing.pin(top, "met2", net, kdb.DBox(stop - PIN_LENGTH, y - half, stop, y + half))
    drawing.pin(top, "met1", mirror.supply, kdb.DBox(side.left, side.center().y - 0.5, side.right, side.center().y + 0.5))

    # the diode node leaves to the left on met2
    start = on_grid(strip_left + TRACKS.width / 2)
    mos.via1(drawing, top, start, gate_y)
    stop = ring.outer.left - 0.3 - PIN_LENGTH
    drawing.box(top, "met2", stop, gate_y - TRACKS.width / 2, start, gate_y + TRACKS.width / 2)
    drawing.pin(top, "met2", "ref", kdb.DBox(stop, gate_y - TRACKS.width / 2, stop + PIN_LENGTH, gate_y + TRACKS.width / 2))

    if stack:
        y = stack["on_y"]
        stop = ring.outer.right + 0.3 + PIN_LENGTH
        drawing.box(top, "met2", stack["on_x"], y - TRACKS.width / 2, stop, y + TRACKS.width / 2)
        drawing.pin(top, "met2", "on", kdb.DBox(stop - PIN_LENGTH, y - TRACKS.width / 2, stop, y + TRACKS.width / 2))
    return ring


def _stack(drawing, top, mirror, x0, gate_y):
    """Series select switches from the diode node down to the reference drains.

    Their gates share a comb above the row. The first column rises on met2 to
    the gate strip's height and the last one drops to the reference drains' track.
    """
    row = mos.plan_row(STACK_DEVICE, STACK_WIDTH, STACK_LENGTH, ["ref", "refd"], mirror.stack, x0, 0.0, "s",
                       dummies=False)
    mos.draw_row(drawing, top, row)
    mos.marker(drawing, top, row)
    comb, _ = mos.gate_comb(drawing, top, row, row.gates, above=True, outward=1)
    (_, ref_x), (_, refd_x) = row.columns
    middle = on_grid(row.diff.center().y)

    # first column up to the gate strip, last column down to its track, both on met2
    width = TRACKS.width
    mos.via1(drawing, top, ref_x, middle)
    drawing.box(top, "met2", ref_x - width / 2, middle, ref_x + width / 2, gate_y + width / 2)
    mos.via1(drawing, top, refd_x, middle)

    # the comb runs on past the last column to leave the first column's met2 room
    on_x = on_grid(refd_x + 0.45)
    drawing.box(top, "met1", comb.right - 0.01, comb.bottom, on_x + width / 2, comb.top)
    mos.via1(drawing, top, on_x, on_grid(comb.center().y))
    return {"ref": ref_x, "refd": refd_x, "right": max(row.diff.right, on_x + width / 2), "on_x": on_x, "on_y": on_grid(comb.center().y),
            "middle": middle}

"""Standard-vt static CMOS gates as a pmos row under an nmos row, and the met2 channels that wire them."""

from dataclasses import dataclass

import klayout.db as kdb

from . import mos
from .layout import on_grid
from .router import Channel, Pin, route
from .tech import RULES as R, TRACK_SPACE, TRACK_WIDTH

# Contact to gate: a head's met1 keeps the met1 space from a column running past it
GATE_GAP = 0.3
STRIP_GAP = R["difftap.3"]
FEED_PITCH = 0.6
BRANCH = TRACK_WIDTH["met1"]          # met1 brought to a channel edge, as wide as the router's branches


@dataclass
class Cell:
    name: str
    kind: str                 # inv, nand, nor, or pair (two inverters sharing their supply contact)
    inputs: list
    out: object               # the output net; a pair has one for each input
    p: mos.Row = None
    n: mos.Row = None

    def output(self, column):
        """Net of an output column (y, or ya and yb in a pair), None for any other column."""
        if self.kind == "pair":
            return self.out[0 if column == "ya" else 1] if column in ("ya", "yb") else None
        return self.out if column == "y" else None


def contacts(kind, count):
    """Contact nets of the pmos and nmos strips; the gate of input i stands between contacts i and i + 1."""
    alternate = lambda first, second: [first if index % 2 == 0 else second for index in range(count + 1)]
    inner = [f"m{index}" for index in range(1, count)]
    if kind == "inv":
        return ["vdd", "y"], ["vss", "y"]
    if kind == "pair":
        if count != 2:
            raise ValueError(f"a pair of inverters takes two inputs, not {count}")
        return ["ya", "vdd", "yb"], ["ya", "vss", "yb"]
    if kind == "nand":
        return alternate("y", "vdd"), ["y"] + inner + ["vss"]
    if kind == "nor":
        # an odd count starts on vss, so both heads of every input can turn away from the outputs
        return ["vdd"] + inner + ["y"], alternate("y", "vss") if count % 2 == 0 else alternate("vss", "y")
    raise ValueError(f"unknown gate '{kind}', allowed: inv, nand, nor, pair")


def lifted(row, y):
    moved = mos.shifted(row, 0)
    moved.diff = kdb.DBox(row.diff.left, y, row.diff.right, y + row.width)
    return moved


def plan(cells, feeds, x0, devices):
    """Columns for the feeds from above, then the gates side by side; rows sit at y = 0 until lifted.

    Returns the feeds' x and the right end of the block.
    """
    x = x0
    feed_x = {}
    for name in feeds:
        x += FEED_PITCH
        feed_x[name] = x
    x += FEED_PITCH
    for cell in cells:
        p_nets, n_nets = contacts(cell.kind, len(cell.inputs))
        rows = []
        for kind, nets in (("p", p_nets), ("n", n_nets)):
            device, width, length = devices[kind]
            rows.append(mos.plan_row(device, width, length, nets, 1, x, 0.0, f"{cell.name}{kind}",
                                     dummies=False, gap=GATE_GAP))
        cell.p, cell.n = rows
        x = cell.p.diff.right + STRIP_GAP
    return feed_x, x - STRIP_GAP


def outward(cell, index):
    """Side on which both heads of input i grow: away from every output column next to the gate."""
    allowed = {-1, 1}
    for row in (cell.p, cell.n):
        left, right = row.columns[index][0], row.columns[index + 1][0]
        if cell.output(left):
            allowed.discard(-1)
        if cell.output(right):
            allowed.discard(1)
    if not allowed:
        raise ValueError(f"gate {cell.name}: input {index} has outputs on both sides")
    return min(allowed)


def head_x(gate, side):
    return on_grid(gate.left + mos.BAR / 2) if side > 0 else on_grid(gate.right - mos.BAR / 2)


def pins(cells):
    """Pins of the middle as (net, x, side), with side top, bottom or both, and each gate's nmos output column."""
    middle, outputs = [], {}
    for cell in cells:
        for index, name in enumerate(cell.inputs):
            middle.append((name, head_x(cell.p.gates[index], outward(cell, index)), "both"))
        for row, side in ((cell.p, "bottom"), (cell.n, "top")):
            middle += [(cell.output(name), x, side) for name, x in row.columns if cell.output(name)]
        for name, x in cell.n.columns:
            if cell.output(name):
                outputs.setdefault(cell.output(name), x)
    return middle, outputs


def draw(drawing, top, cells, p_y, n_y, middle_bottom, middle_top):
    """Both rows, with each input's two heads facing each other across the middle, wired to its edges."""
    half = BRANCH / 2
    for cell in cells:
        cell.p, cell.n = lifted(cell.p, p_y), lifted(cell.n, n_y)
        for row in (cell.p, cell.n):
            mos.draw_row(drawing, top, row)
            # an inner node's column alone is under the met1 area
            low, high = mos.column_extent(row.diff.bottom, row.diff.top)
            for name, x in row.columns:
                if name.startswith("m"):
                    drawing.box(top, "met1", x - mos.COLUMN / 2, low - 0.03, x + mos.COLUMN / 2, high + 0.03)
        for index in range(len(cell.inputs)):
            side = outward(cell, index)
            x = head_x(cell.p.gates[index], side)
            bar, _ = mos.gate_comb(drawing, top, cell.p, [cell.p.gates[index]], above=True, outward=side)
            drawing.box(top, "met1", x - half, bar.center().y, x + half, middle_bottom)
            bar, _ = mos.gate_comb(drawing, top, cell.n, [cell.n.gates[index]], above=False, outward=side)
            drawing.box(top, "met1", x - half, middle_top, x + half, bar.center().y)
        for name, x in cell.p.columns:
            if cell.output(name):
                drawing.box(top, "met1", x - half, cell.p.diff.center().y, x + half, middle_bottom)
        for name, x in cell.n.columns:
            if cell.output(name):
                drawing.box(top, "met1", x - half, middle_top, x + half, cell.n.diff.center().y)


def implants(drawing, top, cells):
    """One implant over each row, since strips a diffusion space apart leave slivers between theirs."""
    grow = R["nsd.5a"]
    for kind, layer in (("p", "psdm"), ("n", "nsdm")):
        rows = [getattr(cell, kind) for cell in cells]
        drawing.box(top, layer, rows[0].diff.left - grow, rows[0].diff.bottom - grow, rows[-1].diff.right + grow,
                    rows[0].diff.top + grow)


def supplies(drawing, top, cells, vdd_y, rail):
    """Pmos vdd columns down to the ring's side at vdd_y, nmos vss columns up to the rail; returns its left end."""
    half = BRANCH / 2
    for cell in cells:
        for name, x in cell.p.columns:
            if name == "vdd":
                drawing.box(top, "met1", x - half, vdd_y, x + half, cell.p.diff.center().y)
        for name, x in cell.n.columns:
            if name == "vss":
                drawing.box(top, "met1", x - half, cell.n.diff.center().y, x + half, rail)
                mos.via1(drawing, top, x, rail)
    return min(x for cell in cells for name, x in cell.n.columns if name == "vss") - half


def channel(pins, bottom, top):
    """Router channel of pins as (net, x, side), where side both stands for a top and a bottom pin."""
    columns = sorted({x for _, x, _ in pins})
    index = {x: column for column, x in enumerate(columns)}
    listed = []
    for net, x, side in pins:
        for one in (("top", "bottom") if side == "both" else (side,)):
            listed.append(Pin(net, index[x], one))
    return Channel(columns=columns, bottom=on_grid(bottom), top=on_grid(top), pins=listed)


def channel_height(pins):
    """Height of a met2 channel that holds the routing of the pins."""
    used = route(channel(pins, -100.0, 0.0)).used
    return on_grid(used * (TRACK_WIDTH["met2"] + TRACK_SPACE["met2"]) + TRACK_SPACE["met2"])

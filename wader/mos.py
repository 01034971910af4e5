"""MOSFET rows in klayout.db: shared-diffusion fingers, series stacks, end dummies, gate combs and vias."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .layout import contact_row, on_grid
from .tech import MOS, RULES as R

LICON = R["licon.1"]
MCON = R["ct.1"]
VIA1 = R["via.1a"]
VIA2 = R["via2.1a"]
CONTACT_GAP = R["licon.11"]
END_DIFF = R["licon.5c"]
# Series gates sit at the diffusion extension rather than the poly spacing, which
# keeps Magic's diffusion overhang rule (poly.7) clean between stacked gates.
SERIES_GAP = R["poly.7"]
COLUMN = 0.26                 # met1 over a contact column, wide enough for a via1
# Combs and heads clear the plain endcaps of their neighbours by the poly spacing,
# so a bar can be widened for its contact beside a single narrow gate.
BAR_GAP = R["poly.8"] + R["poly.2"] + 0.01
BAR = LICON + 2 * R["licon.8a"]


@dataclass
class Gate:
    name: str
    left: float
    right: float
    string: int               # index of the string, -1 for a dummy
    net_low: str = ""         # diffusion net on the left
    net_high: str = ""        # diffusion net on the right
    role: str = ""            # what the gate does, for strips planned by plan_strip


@dataclass
class Row:
    device: str
    width: float
    length: float
    diff: kdb.DBox
    columns: list = field(default_factory=list)     # (net, x centre)
    gates: list = field(default_factory=list)
    dummies: list = field(default_factory=list)

    def column_met1(self, x):
        return kdb.DBox(x - COLUMN / 2, self.diff.bottom, x + COLUMN / 2, self.diff.top)


def plan_row(device, width, length, contacts, stack, x0, y0, prefix, dummies=True, gap=CONTACT_GAP):
    """Positions of the fingers between contact columns on one diffusion strip.

    Between contact i and i + 1 stand `stack` gates in series, with uncontacted
    diffusion between them. A dummy gate at each end is shorted to the end column.
    """
    x = x0 + END_DIFF
    row = Row(device, width, length, kdb.DBox(x0, y0, x0, y0 + width))
    sequence = []
    if dummies:
        sequence += [("contact", contacts[0]), ("dummy", contacts[0])]
    for index, net in enumerate(contacts):
        sequence.append(("contact", net))
        if index + 1 < len(contacts):
            for stage in range(stack):
                low = net if stage == 0 else f"{prefix}{index}_{stage}"
                high = contacts[index + 1] if stage == stack - 1 else f"{prefix}{index}_{stage + 1}"
                sequence.append(("gate", (index, stage, low, high)))
    if dummies:
        sequence += [("dummy", contacts[-1]), ("contact", contacts[-1])]

    previous = None
    for kind, data in sequence:
        if kind == "contact":
            if previous is not None:
                x += gap
            row.columns.append((data, on_grid(x + LICON / 2)))
            x += LICON
        else:
            x += SERIES_GAP if previous == "gate" and kind == "gate" else gap
            left, right = on_grid(x), on_grid(x + length)
            if kind == "dummy":
                row.dummies.append(Gate(f"{prefix}d{len(row.dummies)}", left, right, -1, data, data))
            else:
                index, stage, low, high = data
                row.gates.append(Gate(f"{prefix}{index}_{stage}", left, right, index, low, high))
            x += length
        previous = kind
    x += END_DIFF
    row.diff = kdb.DBox(x0, y0, on_grid(x), on_grid(y0 + width))
    return row


def plan_strip(device, width, length, contacts, roles, x0, y0, prefix):
    """One diffusion strip of contact columns with a run of series gates between neighbours.

    roles[i] lists the gates between contacts i and i + 1, left to right; the
    nodes between series gates are named PREFIX<i>_<stage>.
    """
    if len(roles) != len(contacts) - 1:
        raise ValueError("plan_strip: one run of gates between every two contacts")
    x = x0 + END_DIFF
    row = Row(device, width, length, kdb.DBox(x0, y0, x0, y0 + width))
    for index, net in enumerate(contacts):
        if index:
            x += CONTACT_GAP
        row.columns.append((net, on_grid(x + LICON / 2)))
        x += LICON
        if index == len(contacts) - 1:
            break
        run = roles[index]
        for stage, role in enumerate(run):
            x += CONTACT_GAP if stage == 0 else SERIES_GAP
            low = net if stage == 0 else f"{prefix}{index}_{stage}"
            high = contacts[index + 1] if stage == len(run) - 1 else f"{prefix}{index}_{stage + 1}"
            row.gates.append(Gate(f"{prefix}{index}_{stage}", on_grid(x), on_grid(x + length), index, low, high, role))
            x += length
    row.diff = kdb.DBox(x0, y0, on_grid(x + END_DIFF), on_grid(y0 + width))
    return row


def shifted(row, dx):
    """The same row moved along x."""
    moved = Row(row.device, row.width, row.length, row.diff.moved(dx, 0))
    moved.columns = [(net, on_grid(x + dx)) for net, x in row.columns]
    for source, target in ((row.gates, moved.gates), (row.dummies, moved.dummies)):
        for gate in source:
            target.append(Gate(gate.name, on_grid(gate.left + dx), on_grid(gate.right + dx),
                               gate.string, gate.net_low, gate.net_high, gate.role))
    return moved


def draw_row(drawing, cell, row):
    info = MOS[row.device]
    box = lambda layer, b: drawing.box(cell, layer, b.left, b.bottom, b.right, b.top)
    box("diff", row.diff)
    box(info["implant"], row.diff.enlarged(R["nsd.5a"], R["nsd.5a"]))
    for _, centre in row.columns:
        _contact_column(drawing, cell, centre, row.diff.bottom, row.diff.top)
    for gate in row.gates + row.dummies:
        drawing.box(cell, "poly", gate.left, row.diff.bottom - R["poly.8"], gate.right, row.diff.top + R["poly.8"])


def _contact_column(drawing, cell, centre, bottom, top):
    half = LICON / 2
    licons = contact_row(bottom, top, LICON, R["licon.2"], border=END_DIFF)
    for y in licons:
        drawing.box(cell, "licon", centre - half, y - half, centre + half, y + half)
    li_low, li_high = licons[0] - half - R["li.5"], licons[-1] + half + R["li.5"]
    drawing.box(cell, "li", centre - half, li_low, centre + half, li_high)
    mcons = contact_row(li_low, li_high, MCON, R["ct.2"])
    for y in mcons:
        drawing.box(cell, "mcon", centre - half, y - half, centre + half, y + half)
    drawing.box(cell, "met1", centre - COLUMN / 2, mcons[0] - half - R["m1.5"],
                centre + COLUMN / 2, mcons[-1] + half + R["m1.5"])


def column_extent(bottom, top):
    """Met1 of a contact column, as _contact_column draws it."""
    half = LICON / 2
    licons = contact_row(bottom, top, LICON, R["licon.2"], border=END_DIFF)
    li_low, li_high = licons[0] - half - R["li.5"], licons[-1] + half + R["li.5"]
    mcons = contact_row(li_low, li_high, MCON, R["ct.2"])
    return mcons[0] - half - R["m1.5"], mcons[-1] + half + R["m1.5"]


def poly_contacts(drawing, cell, left, right, y_low, outward=1):
    """Licon, li, mcon and met1 along a poly bar whose lower edge is y_low.

    Returns the met1 bar and the npc box.
    """
    half = LICON / 2
    centre_y = y_low + R["licon.8a"] + half
    licons = contact_row(left, right, LICON, R["licon.2"], border=R["licon.8"])
    for x in licons:
        drawing.box(cell, "licon", x - half, centre_y - half, x + half, centre_y + half)
    npc = R["licon.15"]
    npc_box = drawing.box(cell, "npc", licons[0] - half - npc, centre_y - half - npc,
                          licons[-1] + half + npc, centre_y + half + npc)
    li_left, li_right = licons[0] - half - R["li.5"], licons[-1] + half + R["li.5"]
    drawing.box(cell, "li", li_left, centre_y - half, li_right, centre_y + half)
    mcons = contact_row(li_left, li_right, MCON, R["ct.2"])
    for x in mcons:
        drawing.box(cell, "mcon", x - half, centre_y - half, x + half, centre_y + half)
    edge = half + R["m1.5"]
    met1_left, met1_right = mcons[0] - half - R["m1.4"], mcons[-1] + half + R["m1.4"]
    short = R["m1.6"] / (2 * edge) - (met1_right - met1_left)
    if short > 0:
        if outward < 0:
            met1_left = on_grid(met1_left - short - 0.005)
        else:
            met1_right = on_grid(met1_right + short + 0.005)
    bar = drawing.box(cell, "met1", met1_left, centre_y - edge, met1_right, centre_y + edge)
    return bar, npc_box


def gate_comb(drawing, cell, row, gates, above, outward):
    """Poly bar joining the gates given, on one side of the row, with its contacts.

    A bar too short for a contact grows in the direction `outward` (-1 or 1).
    """
    left = min(gate.left for gate in gates)
    right = max(gate.right for gate in gates)
    if right - left < BAR:
        if outward < 0:
            left = on_grid(right - BAR)
        else:
            right = on_grid(left + BAR)
    if above:
        low = row.diff.top + BAR_GAP
        for gate in gates:
            drawing.box(cell, "poly", gate.left, row.diff.top, gate.right, low)
    else:
        low = row.diff.bottom - BAR_GAP - BAR
        for gate in gates:
            drawing.box(cell, "poly", gate.left, low + BAR, gate.right, row.diff.bottom)
    drawing.box(cell, "poly", left, low, right, low + BAR)
    return poly_contacts(drawing, cell, left, right, low, outward)


def dummy_heads(drawing, cell, row, above):
    """Tie each dummy gate to its own end column through a poly head and li."""
    half = LICON / 2
    for gate, (net, column_x) in zip(row.dummies, (row.columns[0], row.columns[-1])):
        outward = -1 if column_x < gate.left else 1
        width = max(gate.right - gate.left, LICON + 2 * R["licon.8"])
        if outward < 0:
            head_left, head_right = gate.right - width, gate.right
        else:
            head_left, head_right = gate.left, gate.left + width
        if above:
            low = row.diff.top + BAR_GAP
            drawing.box(cell, "poly", gate.left, row.diff.top, gate.right, low)
        else:
            low = row.diff.bottom - BAR_GAP - BAR
            drawing.box(cell, "poly", gate.left, low + BAR, gate.right, row.diff.bottom)
        drawing.box(cell, "poly", head_left, low, head_right, low + BAR)
        centre_x = on_grid((head_left + head_right) / 2)
        centre_y = low + R["licon.8a"] + half
        drawing.box(cell, "licon", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        npc = R["licon.15"]
        drawing.box(cell, "npc", centre_x - half - npc, centre_y - half - npc,
                    centre_x + half + npc, centre_y + half + npc)
        # li from the head along to the end column, which is extended to meet it
        span_left = min(centre_x, column_x) - half
        span_right = max(centre_x, column_x) + half
        grow = R["li.5"]
        drawing.box(cell, "li", span_left, centre_y - half - grow, span_right, centre_y + half + grow)
        middle = row.diff.center().y
        drawing.box(cell, "li", column_x - half, min(middle, centre_y), column_x + half, max(middle, centre_y))


def marker(drawing, cell, row):
    """Threshold marker over the row's gates."""
    layer = MOS[row.device]["marker"]
    if layer:
        grow = R["lvtn.4b"]
        drawing.box(cell, layer, row.diff.left - grow, row.diff.bottom - BAR_GAP - BAR - grow,
                    row.diff.right + grow, row.diff.top + BAR_GAP + BAR + grow)


def via1(drawing, cell, x, y, met1=True, met2=True):
    half = VIA1 / 2
    drawing.box(cell, "via", x - half, y - half, x + half, y + half)
    if met1:
        drawing.box(cell, "met1", x - half - R["via.5a"], y - half - R["via.5a"],
                    x + half + R["via.5a"], y + half + R["via.5a"])
    if met2:
        drawing.box(cell, "met2", x - half - R["m2.5"], y - half - R["m2.5"],
                    x + half + R["m2.5"], y + half + R["m2.5"])


def via2(drawing, cell, x, y, met2=True, met3=True):
    half = VIA2 / 2
    drawing.box(cell, "via2", x - half, y - half, x + half, y + half)
    if met2:
        drawing.box(cell, "met2", x - half - R["via2.5"], y - half - R["via2.5"],
                    x + half + R["via2.5"], y + half + R["via2.5"])
    if met3:
        drawing.box(cell, "met3", x - half - R["m3.4"], y - half - R["m3.4"],
                    x + half + R["m3.4"], y + half + R["m3.4"])

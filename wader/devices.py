"""Devices drawn with klayout.db: the res_high_po unit and the tap guard ring."""

from dataclasses import dataclass

import klayout.db as kdb

from .layout import contact_row, on_grid
from .tech import RES_HEAD_CONTACTS, RES_HIGH_PO, RULES as R

HEAD = R["licon.1c"] + R["licon.8a"]
SLOT_SPACE = 0.52


@dataclass
class ResUnit:
    cell: object
    width: float
    length: float
    top_pad: kdb.DBox
    bottom_pad: kdb.DBox
    outline: kdb.DBox

    @property
    def pitch_height(self):
        return self.outline.height()


def check_width(width):
    if not any(abs(width - allowed) < 1e-6 for allowed in RES_HIGH_PO["widths"]):
        allowed = ", ".join(f"{value:g}" for value in RES_HIGH_PO["widths"])
        raise ValueError(f"--width: res_high_po has no width {width:g} um, allowed: {allowed}")


def res_high_po(drawing, name, width, length):
    """One unit with slotted heads, body from y = 0 to y = length.

    The poly_res marker covers exactly the body, so Magic extracts l as drawn.
    """
    check_width(width)
    if length < 0.5:
        raise ValueError(f"--length: {length:g} um is shorter than 0.5 um")
    length = on_grid(length)
    cell = drawing.cell(name)
    box = lambda layer, *xy: drawing.box(cell, layer, *xy)

    box("poly", 0, -HEAD, width, length + HEAD)
    box("poly_res", 0, 0, width, length)
    box("npc", -R["rpm.5"], -HEAD - R["npc.5"], width + R["rpm.5"], length + HEAD + R["npc.5"])

    slot = R["licon.1b"]
    centres = contact_row(0, width, slot, SLOT_SPACE, border=0.05)
    centres = centres[: RES_HEAD_CONTACTS[round(width, 2)]]
    pads = []
    for low, high in ((length, length + R["licon.1c"]), (-R["licon.1c"], 0.0)):
        for x in centres:
            box("licon", x - slot / 2, low, x + slot / 2, high)
        li_left = min(centres[0] - slot / 2 - R["li.5"], 0.0)
        li_right = max(centres[-1] + slot / 2 + R["li.5"], width)
        li_low = low if low >= length else low - R["licon.8a"]
        li_high = high + R["licon.8a"] if low >= length else high
        box("li", li_left, li_low, li_right, li_high)

        # mcon fills the whole li head: a head of two slot columns only is 6.0 ohm
        # in Magic's rc extraction, a filled one 0.87 ohm (1.41 um unit)
        mcon_xs = contact_row(li_left, li_right, R["ct.1"], R["ct.2"])
        mcon_ys = contact_row(li_low, li_high, R["ct.1"], R["ct.2"], border=0.05)
        half = R["ct.1"] / 2
        for x in mcon_xs:
            for y in mcon_ys:
                box("mcon", x - half, y - half, x + half, y + half)
        edge = half + R["m1.5"]
        pads.append(drawing.box(cell, "met1", mcon_xs[0] - edge, mcon_ys[0] - edge,
                                mcon_xs[-1] + edge, mcon_ys[-1] + edge))

    outline = kdb.DBox(-R["rpm.3"], -HEAD - R["rpm.3"], width + R["rpm.3"], length + HEAD + R["rpm.3"])
    return ResUnit(cell, width, length, pads[0], pads[1], outline)


def precision_implants(drawing, cell, box):
    """rpm and psdm over a block of res_high_po units."""
    drawing.box(cell, "rpm", box.left, box.bottom, box.right, box.top)
    grow = R["rpm.3"]
    drawing.box(cell, "psdm", box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)


@dataclass
class Ring:
    inner: kdb.DBox
    outer: kdb.DBox
    met1_sides: list


def tap_ring(drawing, cell, inner, kind="ptap", width=0.41, metal_sides=(0, 1, 2, 3), well=True):
    """Closed, contacted tap ring whose inner edge is the box given.

    Sides are bottom, top, left and right; those left out of metal_sides get li only,
    so met1 can cross them. An ntap ring fills its n-well unless well is False.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"--guard: unknown ring '{kind}', allowed: ptap, ntap")
    inner = kdb.DBox(on_grid(inner.left), on_grid(inner.bottom), on_grid(inner.right), on_grid(inner.top))
    outer = inner.enlarged(width, width)
    sides = [
        kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.DBox(outer.left, inner.top, outer.right, outer.top),
        kdb.DBox(outer.left, inner.bottom, inner.left, inner.top),
        kdb.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = R["psd.5b"]
    for side in sides:
        drawing.box(cell, "tap", side.left, side.bottom, side.right, side.top)
        drawing.box(cell, implant, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)
        drawing.box(cell, "li", side.left, side.bottom, side.right, side.top)
    for index in metal_sides:
        side = sides[index]
        drawing.box(cell, "met1", side.left, side.bottom, side.right, side.top)
    if kind == "ntap" and well:
        box = outer.enlarged(0.18, 0.18)
        drawing.box(cell, "nwell", box.left, box.bottom, box.right, box.top)

    half = R["licon.1"] / 2
    for index, side in enumerate(sides):
        horizontal = index < 2
        low, high = (side.left, side.right) if horizontal else (side.bottom + 0.1, side.top - 0.1)
        middle = side.center().y if horizontal else side.center().x
        for step in contact_row(low, high, R["licon.1"], R["licon.2"] + 0.01, border=0.12):
            x, y = (step, middle) if horizontal else (middle, step)
            drawing.box(cell, "licon", x - half, y - half, x + half, y + half)
        if index not in metal_sides:
            continue
        for step in contact_row(low, high, R["ct.1"], R["ct.2"] + 0.01, border=0.12):
            x, y = (step, middle) if horizontal else (middle, step)
            drawing.box(cell, "mcon", x - half, y - half, x + half, y + half)
    return Ring(inner, outer, sides)

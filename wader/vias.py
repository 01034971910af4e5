"""Via stacks and met3 track wires on the switch bank's track grid."""

from . import mos
from .layout import on_grid
from .placement import Tracks
from .tech import RULES as R

TRACKS = Tracks(R["via2.1a"] + 2 * R["m3.4"], R["m3.2"])
# met2 under a via2 stacked on a via1: the adjacent-side enclosures of both, across and along
PAD2 = (R["via2.1a"] + 2 * R["via2.5"], R["via.1a"] + 2 * R["m2.5"])


def stack(drawing, cell, x, y, top="met3", bottom="met1"):
    """Vias from met1 (or met2) up to met3 (or met4) at one point, with their pads."""
    layers = ["met1", "met2", "met3", "met4"]
    low, high = layers.index(bottom), layers.index(top)
    half = {"via": R["via.1a"] / 2, "via2": R["via2.1a"] / 2, "via3": R["via3.1"] / 2}
    for level in range(low, high):
        via = ("via", "via2", "via3")[level]
        size = half[via]
        drawing.box(cell, via, x - size, y - size, x + size, y + size)
    if low == 0:
        pad = R["via.1a"] / 2 + R["via.5a"]
        drawing.box(cell, "met1", x - pad, y - pad, x + pad, y + pad)
    if low <= 1 < high:
        across, along = PAD2[0] / 2, PAD2[1] / 2
        drawing.box(cell, "met2", x - across, y - along, x + across, y + along)
    if high == 3:
        pad = R["via3.1"] / 2 + R["m4.3"]
        drawing.box(cell, "met4", x - pad, y - pad, x + pad, y + pad)


def via_column(drawing, cell, x, low, high, via):
    """As many vias as fit along a track between low and high, the metal below being that tall."""
    size = R["via2.1a"] if via == "via2" else R["via3.1"]
    border = R["via2.4"] if via == "via2" else R["m4.3"]
    centres = mos.contact_row(low, high, size, R["via2.2"], border=border) or [on_grid((low + high) / 2)]
    for y in centres:
        drawing.box(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vline(drawing, cell, x, low, high):
    half = TRACKS.width / 2
    drawing.box(cell, "met3", x - half, low, x + half, high)


# drivers

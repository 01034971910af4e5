"""Shared by the guard-ring tests: deleting tap shapes from a finished GDS."""

import klayout.db as kdb

from wader.tech import LAYERS


def erase_taps(gds, over):
    """Erase every tap shape of the top cell that touches the layer named, and count them."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    area = kdb.Region(top.shapes(layout.layer(*LAYERS[over])))
    taps = top.shapes(layout.layer(*LAYERS["tap"]))
    doomed = [shape for shape in taps.each() if not (kdb.Region(shape.polygon) & area).is_empty()]
    for shape in doomed:
        taps.erase(shape)
    layout.write(str(gds))
    return len(doomed)


def erase_ring(gds, kind, in_dnwell):
    """Erase the outermost tap ring of one implant, over a deep n-well or clear of every one.

    Only the tap shapes on the ring's outer edge go, so tap strips butted against its inner
    edge stay. The top cell is flattened first to reach rings drawn in subcells. Returns how
    many shapes were erased.
    """
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    implant = kdb.Region(top.shapes(layout.layer(*LAYERS["psdm" if kind == "ptap" else "nsdm"])))
    dnwell = kdb.Region(top.shapes(layout.layer(*LAYERS["dnwell"])))
    taps = top.shapes(layout.layer(*LAYERS["tap"]))

    def chosen(shape):
        area = kdb.Region(shape.polygon)
        mostly_under = (area & implant).area() * 2 > area.area()
        return mostly_under and (area & dnwell).is_empty() != in_dnwell

    picked = [shape for shape in taps.each() if chosen(shape)]
    merged = kdb.Region([shape.polygon for shape in picked]).merged()
    rings = [polygon for polygon in merged.each() if polygon.holes()]
    if not rings:
        where = "over" if in_dnwell else "clear of"
        raise ValueError(f"no closed {kind} ring {where} dnwell in {gds}")
    outer = max(rings, key=lambda ring: ring.bbox().area())
    edge = kdb.Region(kdb.Polygon(list(outer.each_point_hull()))).edges()
    doomed = [shape for shape in picked if not edge.interacting(kdb.Region(shape.polygon)).is_empty()]
    for shape in doomed:
        taps.erase(shape)
    layout.write(str(gds))
    return len(doomed)

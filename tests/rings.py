"""Shared by the guard-ring tests: deleting the taps that lie over one layer."""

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

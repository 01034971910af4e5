# Deliberate test bug: deletes the tap guard ring from the top cell, with the
# implant, contacts and metal drawn on it, so the array has no guard ring.
"""Usage: ring_deleted.py BUILD_DIR (rewrites BUILD_DIR/NAME.gds in place)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb

from wader.tech import LAYERS

RING_LAYERS = ("psdm", "licon", "li", "mcon", "met1", "met1_pin")


def main(build_dir):
    gds_files = sorted(Path(build_dir).glob("*.gds"))
    if len(gds_files) != 1:
        sys.exit(f"ring_deleted: expected one GDS in {build_dir}, found {len(gds_files)}")
    gds = gds_files[0]

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tap = top.shapes(layout.layer(*LAYERS["tap"]))
    ring = kdb.Region(tap).merged()
    if ring.is_empty():
        sys.exit(f"ring_deleted: no tap in top cell {top.name} of {gds}")
    tap.clear()

    # Shapes that only abut the tap (the dummy straps) are kept, so the test is
    # for overlap, not for touching.
    deleted = 0
    for name in RING_LAYERS:
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        doomed = [shape for shape in shapes.each() if not (footprint(shape) & ring).is_empty()]
        for shape in doomed:
            shapes.erase(shape)
        deleted += len(doomed)
    layout.write(str(gds))
    print(f"ring_deleted: removed the tap ring and {deleted} shapes on it from {gds}")


def footprint(shape):
    if shape.is_text():
        return kdb.Region(shape.bbox().enlarged(1, 1))
    return kdb.Region(shape.polygon)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])

# Deliberate test bug: swaps the msb unit nearest the array centre with the
# edge dummy, so the msb group loses its common centroid.
"""Usage: msb_unit_at_edge.py BUILD_DIR (rewrites BUILD_DIR/NAME.gds in place)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb

from wader.layout import UNIT_PROPERTY
from wader.placement import DUMMY, Placement


def main(build_dir):
    gds_files = sorted(Path(build_dir).glob("*.gds"))
    if len(gds_files) != 1:
        sys.exit(f"msb_unit_at_edge: expected one GDS in {build_dir}, found {len(gds_files)}")
    gds = gds_files[0]
    groups = {unit.name: unit.group for unit in Placement.from_json(gds.with_suffix(".json").read_text()).units}

    layout = kdb.Layout()
    layout.read(str(gds))
    instances = {}
    for instance in layout.top_cell().each_inst():
        name = instance.property(UNIT_PROPERTY)
        if name is not None and str(name) in groups:
            instances[str(name)] = instance
    spots = {name: instance.dcplx_trans.disp for name, instance in instances.items()}
    msb = [name for name in spots if groups[name] == "msb"]
    dummies = [name for name in spots if groups[name] == DUMMY]
    if not msb or not dummies:
        sys.exit(f"msb_unit_at_edge: no msb unit or no dummy in {gds} carries a unit name (GDS property {UNIT_PROPERTY})")

    # pick the pair
    xs = [spot.x for spot in spots.values()]
    ys = [spot.y for spot in spots.values()]
    centre = kdb.DVector((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    unit = min(msb, key=lambda name: ((spots[name] - centre).length(), name))
    edge = min(dummies, key=lambda name: (-(spots[name] - centre).length(), (spots[name] - spots[unit]).length(), name))

    unit_trans, edge_trans = instances[unit].dcplx_trans, instances[edge].dcplx_trans
    instances[unit].dcplx_trans = edge_trans
    instances[edge].dcplx_trans = unit_trans
    layout.write(str(gds))
    print(f"msb_unit_at_edge: swapped {unit} with {edge} in {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])

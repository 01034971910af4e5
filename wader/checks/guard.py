"""Guard-ring rule: every precision resistor and MOS gate sits in a closed, contacted tap ring.

RC extraction cannot see a ring, so a missing or open one has to be caught here.
"""

import klayout.db as kdb

from ..tech import LAYERS
from . import CheckError, Result, read_top

IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}


def check(gds_path):
    result = Result(False)
    try:
        layout, top = read_top(gds_path)
    except CheckError as error:
        result.lines.append(f"guard_ring: FAIL {error}")
        return result

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    layers = {name: region(name) for name in ("tap", "psdm", "nsdm", "nwell", "licon")}
    rings = [polygon for polygon in layers["tap"].each() if polygon.holes()]

    # devices and the ring each one needs
    devices = [(body, "poly_res body", "ptap") for body in region("poly_res").each()]
    for gate in (region("poly") & region("diff")).each():
        in_well = not (kdb.Region(gate) & layers["nwell"]).is_empty()
        devices.append((gate, "PMOS gate", "ntap") if in_well else (gate, "NMOS gate", "ptap"))
    if not devices:
        result.lines.append(f"guard_ring: FAIL no poly_res body or MOS gate in top cell {top.name}")
        return result

    faults = {}
    for shape, what, kind in devices:
        reason = ring_fault(shape, kind, rings, layers)
        if reason:
            faults.setdefault((what, reason), []).append(shape.bbox().center().to_dtype(layout.dbu))
    for (what, reason), centres in faults.items():
        more = f" (and {len(centres) - 1} more)" if len(centres) > 1 else ""
        result.lines.append(f"guard_ring: {what} at ({centres[0].x:.3f}, {centres[0].y:.3f}) {reason}{more}")

    count = sum(len(centres) for centres in faults.values())
    if count:
        result.lines.append(f"guard_ring: FAIL {count} of {len(devices)} devices lack a closed, contacted tap ring")
    else:
        result.ok = True
        kinds = {}
        for _, what, _ in devices:
            kinds[what] = kinds.get(what, 0) + 1
        counted = ", ".join(f"{what} {count}" for what, count in kinds.items())
        result.lines.append(f"guard_ring: PASS {len(devices)} devices inside closed, contacted tap rings ({counted})")
    return result


def ring_fault(shape, kind, rings, layers):
    """Why no ring around the shape will do, or None when one does."""
    around = [ring for ring in rings if encloses(ring, shape)]
    if not around:
        return f"is not inside a closed {kind} ring"
    reasons = []
    for ring in around:
        area = kdb.Region(ring)
        implant = IMPLANT[kind]
        if not (area - layers[implant]).is_empty():
            reasons.append(f"has its tap ring not fully under {implant}")
        elif kind == "ptap" and not (area & layers["nwell"]).is_empty():
            reasons.append("has its ptap ring overlapping nwell")
        elif kind == "ntap" and not (area - layers["nwell"]).is_empty():
            reasons.append("has its ntap ring not fully inside nwell")
        elif (area & layers["licon"]).is_empty():
            reasons.append("has its tap ring without licon")
        else:
            return None
    return reasons[0]


def encloses(ring, shape):
    device = kdb.Region(shape)
    for hole in range(ring.holes()):
        opening = kdb.Region(kdb.Polygon(list(ring.each_point_hole(hole))))
        if not device.inside(opening).is_empty():
            return True
    return False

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

    layers = {name: region(name) for name in ("tap", "psdm", "nsdm", "nwell", "dnwell", "licon")}
    # Rings are found per implant, so a ptap ring butted against an ntap ring is still two.
    rings = {"tap": closed(layers["tap"])}
    for kind, implant in IMPLANT.items():
        rings[kind] = closed(layers["tap"] & layers[implant])
    wells = [kdb.Region(well) for well in layers["dnwell"].each()]

    # devices, the ring each one needs and the deep n-well it sits in
    def home(shape):
        return next((well for well in wells if touches(well, shape)), None)

    devices = [(body, "poly_res body", "ptap", home(body)) for body in region("poly_res").each()]
    gates = list((region("poly") & region("diff")).each())
    for gate in gates:
        well = home(gate)
        pmos = touches(layers["nwell"], gate)
        what = ("PMOS gate" if pmos else "NMOS gate") + (" in deep n-well" if well is not None else "")
        devices.append((gate, what, "ntap" if pmos else "ptap", well))
    if not devices:
        result.lines.append(f"guard_ring: FAIL no poly_res body or MOS gate in top cell {top.name}")
        return result

    faults = {}
    verdicts = {}
    for shape, what, kind, home in devices:
        reason = ring_fault(shape, kind, home, rings, layers, verdicts)
        if reason:
            faults.setdefault((what, reason), []).append(centre(shape, layout))
    well_faults = 0
    for well in wells:
        inside = [gate for gate in gates if touches(well, gate)]
        reason = well_fault(well, inside, rings, layers)
        if reason:
            faults.setdefault(("deep n-well", reason), []).append(centre(well, layout))
            well_faults += 1
    for (what, reason), centres in faults.items():
        more = f" (and {len(centres) - 1} more)" if len(centres) > 1 else ""
        result.lines.append(f"guard_ring: {what} at ({centres[0].x:.3f}, {centres[0].y:.3f}) {reason}{more}")

    count = sum(len(centres) for centres in faults.values()) - well_faults
    missing = []
    if count:
        missing.append(f"{count} of {len(devices)} devices lack a closed, contacted tap ring")
    if well_faults:
        missing.append(f"{well_faults} of {len(wells)} deep n-wells lack a closed, contacted ntap ring")
    if missing:
        result.lines.append("guard_ring: FAIL " + " and ".join(missing))
    else:
        result.ok = True
        kinds = {}
        for _, what, _, _ in devices:
            kinds[what] = kinds.get(what, 0) + 1
        counted = ", ".join(f"{what} {count}" for what, count in kinds.items())
        result.lines.append(f"guard_ring: PASS {len(devices)} devices inside closed, contacted tap rings ({counted})")
    return result


def ring_fault(shape, kind, home, rings, layers, verdicts=None):
    """Why no ring around the shape will do, or None when one does."""
    around = sorted((ring for ring in rings[kind] if encloses(ring, shape)), key=lambda ring: ring.bbox().area())
    if not around:
        # A closed ring of the wrong or a missing implant says more than no ring at all. In a
        # deep n-well the p-well ring around every nwell island is normal, so it is skipped there.
        if home is None and any(encloses(ring, shape) for ring in rings["tap"]):
            return f"has its tap ring not fully under {IMPLANT[kind]}"
        return f"is not inside a closed {kind} ring"
    reasons = []
    for ring in around:
        key = (id(ring), kind, id(home))
        if verdicts is None or key not in verdicts:
            reason = ring_verdict(ring, kind, home, layers)
            if verdicts is not None:
                verdicts[key] = reason
        reason = verdicts[key] if verdicts is not None else reason
        if reason is None:
            return None
        reasons.append(reason)
    return reasons[0]


def ring_verdict(ring, kind, home, layers):
    """What is wrong with one closed ring for a device of this kind, or None; the same for every device in it."""
    area = kdb.Region(ring)
    if kind == "ptap" and touches(layers["nwell"], ring):
        return "has its ptap ring overlapping nwell"
    if kind == "ntap" and not (area - layers["nwell"]).is_empty():
        return "has its ntap ring not fully inside nwell"
    if (area & layers["licon"]).is_empty():
        return "has its tap ring without licon"
    if kind == "ptap" and home is not None and not (area - home).is_empty():
        return "has no closed ptap ring inside its deep n-well"
    if kind == "ptap" and home is None and touches(layers["dnwell"], ring):
        return "has its ptap ring over a deep n-well"
    return None


def well_fault(well, gates, rings, layers):
    """Why no ntap ring on the deep n-well will do, or None when one does."""
    around = sorted((ring for ring in rings["ntap"] if touches(well, ring)),
                    key=lambda ring: -ring.bbox().area())
    if not around:
        return "has no closed ntap ring on it"
    reasons = []
    for ring in around:
        area = kdb.Region(ring)
        if not (area - well).is_empty():
            reasons.append("has its ntap ring not fully inside the deep n-well")
        elif not (area - layers["nwell"]).is_empty():
            reasons.append("has its ntap ring not fully inside nwell")
        elif (area & layers["licon"]).is_empty():
            reasons.append("has its ntap ring without licon")
        elif not all(encloses(ring, gate) for gate in gates):
            reasons.append(f"has no ntap ring on it around all {len(gates)} of its gates")
        else:
            return None
    return reasons[0]


def closed(taps):
    return [polygon for polygon in taps.merged().each() if polygon.holes()]


def touches(area, polygon):
    return not (kdb.Region(polygon) & area).is_empty()


def centre(shape, layout):
    return shape.bbox().center().to_dtype(layout.dbu)


def encloses(ring, shape):
    device = kdb.Region(shape)
    for hole in range(ring.holes()):
        opening = kdb.Region(kdb.Polygon(list(ring.each_point_hole(hole))))
        if not device.inside(opening).is_empty():
            return True
    return False

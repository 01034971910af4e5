"""Common-centroid rule: every matched group shares the centroid of the active array."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..layout import UNIT_PROPERTY
from ..placement import Placement
from ..tech import LAYERS
from . import CheckError, Result, read_top


@dataclass
class CentroidResult(Result):
    centroids: dict = field(default_factory=dict)
    overall: tuple = None
    offsets: dict = field(default_factory=dict)
    worst: str = None


def read_placement(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no placement at {path}")
    try:
        placement = Placement.from_json(path.read_text())
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise CheckError(f"cannot read placement {path}: {error}") from None
    names = [unit.name for unit in placement.units]
    if len(set(names)) != len(names):
        raise CheckError(f"placement {path} names a unit twice")
    if not placement.active():
        raise CheckError(f"placement {path} has no active units")
    return placement


def body_box(layout, cell):
    """The unit's poly_res body, or else its MOS gate (poly over diffusion)."""
    box = cell.dbbox_per_layer(layout.layer(*LAYERS["poly_res"]))
    if not box.empty():
        return box
    shapes = lambda name: kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    gate = shapes("poly") & shapes("diff")
    return gate.bbox().to_dtype(layout.dbu)


def body_centres(layout, top):
    """Centre of every unit's body in the top cell, keyed by the unit property."""
    centres = {}
    bare = []
    for instance in top.each_inst():
        name = instance.property(UNIT_PROPERTY)
        if name is None:
            continue
        box = body_box(layout, instance.cell)
        if box.empty():
            bare.append(str(name))
            continue
        for trans in instance.dcell_inst.each_cplx_trans():
            centres.setdefault(str(name), []).append(trans * box.center())
    return centres, bare


def check(gds_path, placement_path, tolerance_um=0.05):
    result = CentroidResult(False)
    if not tolerance_um >= 0:
        result.lines.append(f"centroid: FAIL tolerance {tolerance_um} um is not a distance")
        return result
    try:
        placement = read_placement(placement_path)
        layout, top = read_top(gds_path)
    except CheckError as error:
        result.lines.append(f"centroid: FAIL {error}")
        return result

    centres, bare = body_centres(layout, top)
    if not centres and not bare:
        result.lines.append(f"centroid: FAIL no instance in top cell {top.name} carries a unit name (GDS property {UNIT_PROPERTY})")
        return result

    # GDS against placement
    groups = {unit.name: unit.group for unit in placement.units}
    problems = [f"unit {name} has no poly_res body or MOS gate" for name in bare]
    problems += [f"unit {name} is in the GDS but not in the placement" for name in centres if name not in groups]
    problems += [f"unit {name} appears {len(points)} times" for name, points in centres.items() if len(points) > 1]
    problems += [f"unit {name} is in the placement but not in the GDS"
                 for name in groups if name not in centres and name not in bare]
    if problems:
        result.lines += [f"centroid: {problem}" for problem in problems]
        result.lines.append(f"centroid: FAIL {Path(gds_path).name} does not match its placement")
        return result

    # group centroids
    members = {}
    for unit in placement.active():
        members.setdefault(unit.group, []).append(centres[unit.name][0])
    everything = [point for points in members.values() for point in points]
    result.overall = mean(everything)
    for group, points in members.items():
        result.centroids[group] = mean(points)
        result.offsets[group] = math.dist(result.centroids[group], result.overall)
    # Round before ranking: equal groups tie on offset, and the first group in
    # placement order is named rather than whichever wins by a rounding error.
    result.worst = max(result.offsets, key=lambda group: round(result.offsets[group], 6))

    over = [group for group, offset in result.offsets.items() if offset > tolerance_um]
    x, y = result.overall
    for group in over:
        gx, gy = result.centroids[group]
        result.lines.append(f"centroid: group {group} centroid ({gx:.3f}, {gy:.3f}) is {result.offsets[group]:.3f} um "
                            f"from the array centroid ({x:.3f}, {y:.3f})")
    offset = result.offsets[result.worst]
    if over:
        result.lines.append(f"centroid: FAIL group {result.worst} centroid is {offset:.3f} um off the array centroid, "
                            f"tolerance {tolerance_um:.3f} um")
    else:
        result.ok = True
        result.lines.append(f"centroid: PASS {len(everything)} units in {len(members)} groups, largest offset "
                            f"{offset:.3f} um (group {result.worst}), tolerance {tolerance_um:.3f} um")
    return result


def mean(points):
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))

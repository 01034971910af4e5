"""Unit-resistor array: common-centroid res_high_po units, dummies and a guard ring."""

from pathlib import Path

import klayout.db as kdb

from . import placement as places
from .devices import HEAD, precision_implants, res_high_po, tap_ring
from .layout import Drawing, on_grid
from .tech import RULES as R, res_length, res_subckt

DEFAULT_WIDTH = 1.41
DEFAULT_OHMS = 20e3
UNIT_SPACE = 0.59          # pitch of 2 um at the default width
ROW_GAP = 1.0
RING_CLEARANCE = 1.0       # rpm edge to the ring's inner edge
STUB_WIDTH = 0.3
VIA = R["via.1a"]
PIN_LENGTH = 0.5


def default_groups(units):
    if units < 2 or units % 2:
        raise places.PlacementError(f"--units: {units} is not an even count of at least 2")
    return {"msb": units // 2, "lsb": units // 2}


def unit_nets(unit):
    return f"{unit.name}_a", f"{unit.name}_b"


def generate(name, out_dir, units, width=DEFAULT_WIDTH, length=None, rows=1, groups=None,
             centroid=True, dummies=1, dummy_rows=0, guard="ptap"):
    if units < 1:
        raise places.PlacementError(f"--units: {units} is not a positive count")
    if rows not in (1, 2):
        raise places.PlacementError(f"--rows: {rows} rows, allowed: 1, 2")
    if guard not in ("ptap", "none"):
        raise places.PlacementError(f"--guard: '{guard}', allowed for res_high_po: ptap, none")
    if dummies < 0 or dummy_rows < 0:
        raise places.PlacementError("--dummies: a dummy count cannot be negative")
    groups = groups or default_groups(units)
    if units % rows:
        raise places.PlacementError(f"--rows: {units} units do not fill {rows} rows")
    if length is None:
        length = res_length(width, DEFAULT_OHMS)
    placement = places.build(rows, units // rows, groups, centroid, dummy_rows, dummies)

    drawing = Drawing()
    top = drawing.cell(name)
    tag = f"{width:.2f}".replace(".", "p")
    device = res_high_po(drawing, f"{name}_rhp_{tag}", width, length)
    unit_height = length + 2 * HEAD
    placement.pitch_x = on_grid(width + UNIT_SPACE)
    placement.pitch_y = on_grid(unit_height + ROW_GAP)

    for unit in placement.units:
        x, y = placement.position(unit)
        drawing.place(top, device.cell, x, y + HEAD, unit.name)

    span_x = (placement.grid_cols - 1) * placement.pitch_x + width
    span_y = (placement.grid_rows - 1) * placement.pitch_y + unit_height
    poly_box = kdb.DBox(0, 0, span_x, span_y)
    implants = poly_box.enlarged(R["rpm.3"], R["rpm.3"])
    precision_implants(drawing, top, implants)

    if guard == "ptap":
        ring = tap_ring(drawing, top, implants.enlarged(RING_CLEARANCE, RING_CLEARANCE), "ptap")
        reach_bottom, reach_top = ring.outer.bottom, ring.outer.top
        ring_bottom, ring_top = ring.inner.bottom, ring.inner.top
        vss = ring.met1_sides[2]
        drawing.pin(top, "met1", "vss", kdb.DBox(vss.left, vss.center().y - 0.5, vss.right, vss.center().y + 0.5))
    else:
        reach_bottom = reach_top = None
        ring_bottom, ring_top = implants.bottom - 0.5, implants.top + 0.5

    _wire(drawing, top, placement, device, ring_bottom, ring_top, reach_bottom, reach_top)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    drawing.write(out_dir / f"{name}.gds")
    (out_dir / f"{name}.spice").write_text(netlist(name, placement, width, length))
    (out_dir / f"{name}.json").write_text(placement.to_json() + "\n")
    return placement


def _wire(drawing, top, placement, device, ring_bottom, ring_top, reach_bottom, reach_top):
    """Straight met2 stubs from every active head to a pin past the ring.

    Dummies are strapped in met1 to the ring, so they sit at vss.
    """
    pad_top, pad_bottom = device.top_pad, device.bottom_pad
    centre = (pad_top.left + pad_top.right) / 2
    pin_top = (reach_top if reach_top is not None else ring_top) + 0.3
    pin_bottom = (reach_bottom if reach_bottom is not None else ring_bottom) - 0.3
    middle = placement.dummy_rows + placement.rows / 2
    enclosure = R["m2.5"] + VIA / 2

    for unit in placement.units:
        x, y = placement.position(unit)
        y += HEAD
        top_y = y + pad_top.center().y
        bottom_y = y + pad_bottom.center().y
        upper = unit.row + 0.5 >= middle
        if unit.dummy:
            edge_col = unit.col < placement.dummy_cols or unit.col >= placement.dummy_cols + placement.cols
            low = ring_bottom if (edge_col or not upper) else y + pad_bottom.bottom
            high = ring_top if (edge_col or upper) else y + pad_top.top
            drawing.box(top, "met1", x + centre - STUB_WIDTH / 2, low, x + centre + STUB_WIDTH / 2, high)
            continue

        net_a, net_b = unit_nets(unit)
        if placement.rows == 1:
            stubs = [(net_a, x + centre, top_y, True), (net_b, x + centre, bottom_y, False)]
        elif upper:
            stubs = [(net_a, x + centre - 0.25, top_y, True), (net_b, x + centre + 0.25, bottom_y, True)]
        else:
            stubs = [(net_b, x + centre - 0.25, bottom_y, False), (net_a, x + centre + 0.25, top_y, False)]
        for net, track, via_y, up in stubs:
            half = VIA / 2
            drawing.box(top, "via", track - half, via_y - half, track + half, via_y + half)
            end = pin_top + PIN_LENGTH if up else pin_bottom - PIN_LENGTH
            start = via_y - enclosure if up else via_y + enclosure
            drawing.box(top, "met2", track - STUB_WIDTH / 2, start, track + STUB_WIDTH / 2, end)
            pin_low, pin_high = (pin_top, end) if up else (end, pin_bottom)
            drawing.pin(top, "met2", net, kdb.DBox(track - STUB_WIDTH / 2, pin_low, track + STUB_WIDTH / 2, pin_high))


def netlist(name, placement, width, length):
    ports = [net for unit in placement.active() for net in unit_nets(unit)] + ["vss"]
    model = res_subckt(width)
    lines = [f"* {name}: res_high_po array written by wader.resarray", f".subckt {name} " + " ".join(ports)]
    for unit in placement.units:
        net_a, net_b = ("vss", "vss") if unit.dummy else unit_nets(unit)
        lines.append(f"XR{unit.name} {net_a} {net_b} vss {model} l={length:g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)

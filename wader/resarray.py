"""Unit-resistor array: common-centroid res_high_po units, dummies and a guard ring."""

import klayout.db as kdb

from . import placement as places
from . import router
from .devices import HEAD, precision_implants, res_high_po, tap_ring
from .hand import res_length
from .layout import Drawing, on_grid, write_views
from .mos import via1
from .tech import RULES as R, TRACK_SPACE, TRACK_WIDTH, res_subckt

DEFAULT_WIDTH = 1.41
DEFAULT_OHMS = 20e3
UNIT_SPACE = 0.59          # pitch of 2 um at the default width
RING_CLEARANCE = 1.0       # rpm edge to the ring's inner edge
STUB = 0.3                 # head pad to channel edge, more than the met1 space
END = 1.0                  # outer unit column to the channel's end column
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
    if rows < 1:
        raise places.PlacementError(f"--rows: {rows} is not a positive count")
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
    placement.pitch_x = on_grid(width + UNIT_SPACE)
    heads = {unit.name: unit_nets(unit) for unit in placement.active()}
    middle = placement.grid_cols / 2
    exits = {net: "left" if unit.col < middle else "right"
             for unit in placement.active() for net in unit_nets(unit)}
    draw_array(drawing, top, placement, device, heads, exits, guard)

    write_views(drawing, out_dir, name, netlist(name, placement, width, length), placement.to_json() + "\n")
    return placement


def draw_array(drawing, top, placement, device, heads, exits, guard="ptap", widths=None, trunk="met2"):
    """Place the units, route every head in the channels around the rows, and ring the array.

    heads gives each active unit its (top, bottom) nets. exits sends a net out
    of the array at the "left" or "right" end of its channel, or "through" the
    outer edge of an outer channel at its own column. widths gives nets a wire
    width above the track width, and trunk the channels' trunk layer.
    """
    channels = _channels(placement, device, heads, exits)
    make = lambda pins, columns, bottom, top: _channel(pins, columns, bottom, top, widths, trunk)
    tallest = max(router.route(make(pins, columns, 0.0, 1000.0)).used for pins, columns in channels)
    pitch = TRACK_WIDTH[trunk] + TRACK_SPACE[trunk]
    height = on_grid(tallest * pitch + TRACK_SPACE[trunk])
    pads = device.top_pad.top - device.bottom_pad.bottom
    placement.pitch_y = on_grid(pads + 2 * STUB + height)
    placement.origin_y = on_grid(height + STUB - device.bottom_pad.bottom - HEAD)

    for unit in placement.units:
        x, y = placement.position(unit)
        drawing.place(top, device.cell, x, y + HEAD, unit.name)

    unit_height = device.length + 2 * HEAD
    span_x = (placement.grid_cols - 1) * placement.pitch_x + device.width
    span_y = (placement.grid_rows - 1) * placement.pitch_y + unit_height
    poly_box = kdb.DBox(0, placement.origin_y, span_x, placement.origin_y + span_y)
    implants = poly_box.enlarged(R["rpm.3"], R["rpm.3"])
    precision_implants(drawing, top, implants)

    routed = []
    for index, (pins, columns) in enumerate(channels):
        bottom = on_grid(placement.origin_y + HEAD + device.bottom_pad.bottom - STUB - height
                         + index * placement.pitch_y)
        routing = router.route(make(pins, columns, bottom, on_grid(bottom + height)))
        router.draw(drawing, top, routing)
        routed.append(routing)
    _stubs(drawing, top, placement, device, heads, routed)

    inner = implants.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    inner += kdb.DBox(channels[0][1][0] - 0.3, routed[0].channel.bottom - 0.3,
                      channels[0][1][-1] + 0.3, routed[-1].channel.top + 0.3)
    through = {side for side in (0, 1) if any(pin.side == ("bottom", "top")[side] and exits.get(pin.net) == "through"
                                             for pin in channels[(0, -1)[side]][0])}
    metal = tuple(side for side in range(4) if side not in through)
    ring = tap_ring(drawing, top, inner, "ptap", metal_sides=metal) if guard == "ptap" else None
    if ring:
        vss = ring.met1_sides[2]
        drawing.pin(top, "met1", "vss", kdb.DBox(vss.left, vss.center().y - 0.5, vss.right, vss.center().y + 0.5))
    _ends(drawing, top, routed, ring, inner)
    _through(drawing, top, routed, exits, ring, inner)
    return ring


def _channels(placement, device, heads, exits):
    """Pins of every channel, from the one under grid row 0 to the one over the last.

    Column 0 and the last column are the channel's ends. The dummy heads of a
    channel join vss, which leaves on the left and lands on the ring.
    """
    pad = (device.top_pad.left + device.top_pad.right) / 2
    xs = [on_grid(col * placement.pitch_x + pad) for col in range(placement.grid_cols)]
    columns = [on_grid(xs[0] - END)] + xs + [on_grid(xs[-1] + END)]
    last = len(columns) - 1
    channels = [[] for _ in range(placement.grid_rows + 1)]
    outer = {0: "bottom", placement.grid_rows: "top"}
    for unit in placement.units:
        column = unit.col + 1
        nets = heads.get(unit.name, ("vss", "vss"))
        for net, index, side in ((nets[0], unit.row + 1, "bottom"), (nets[1], unit.row, "top")):
            channels[index].append(router.Pin(net, column, side))
            if net == "vss" or net not in exits:
                continue
            if exits[net] == "through":
                if index not in outer:
                    raise places.PlacementError(f"net {net}: only a head on an outer channel can leave through it")
                channels[index].append(router.Pin(net, column, outer[index]))
            else:
                end = router.Pin(net, 0 if exits[net] == "left" else last, "end")
                if end not in channels[index]:
                    channels[index].append(end)
    for pins in channels:
        if any(pin.net == "vss" for pin in pins):
            pins.append(router.Pin("vss", 0, "end"))
    return [(pins, columns) for pins in channels]


def _channel(pins, columns, bottom, top, widths=None, trunk="met2"):
    present = {pin.net for pin in pins}
    widths = {net: width for net, width in (widths or {}).items() if net in present}
    return router.Channel(columns=columns, bottom=bottom, top=top, pins=pins, widths=widths, trunk=trunk)


def _stubs(drawing, top, placement, device, heads, routed):
    """Met1 of branch width from every head pad to its channel's edge."""
    pad = (device.top_pad.left + device.top_pad.right) / 2
    for unit in placement.units:
        x, y = placement.position(unit)
        x, y = on_grid(x + pad), y + HEAD
        nets = heads.get(unit.name, ("vss", "vss"))
        above, below = routed[unit.row + 1].sizes[nets[0]][0] / 2, routed[unit.row].sizes[nets[1]][0] / 2
        drawing.box(top, "met1", x - above, y + device.top_pad.top - 0.1, x + above, y + device.top_pad.top + STUB)
        drawing.box(top, "met1", x - below, y + device.bottom_pad.bottom - STUB, x + below, y + device.bottom_pad.bottom + 0.1)


def _ends(drawing, top, routed, ring, inner):
    """Trunks that leave a channel run on out: vss onto the ring, the heads to pins past it."""
    outer = ring.outer if ring else inner
    for routing in routed:
        columns = routing.channel.columns
        for segment in routing.segments:
            low, high = routing.span(segment)
            for end, x, sign in ((segment.left, columns[0], -1), (segment.right, columns[-1], 1)):
                if end != x:
                    continue
                if segment.net == "vss" and ring:
                    side = ring.met1_sides[2]
                    centre = on_grid(side.center().x)
                    drawing.box(top, "met2", centre - 0.2, low, x, high)
                    via1(drawing, top, centre, on_grid((low + high) / 2), met1=False)
                    continue
                edge = outer.left if sign < 0 else outer.right
                start, stop = edge + sign * 0.3, edge + sign * (0.3 + PIN_LENGTH)
                drawing.box(top, "met2", min(x, stop), low, max(x, stop), high)
                drawing.pin(top, "met2", segment.net, kdb.DBox(min(start, stop), low, max(start, stop), high))


def _through(drawing, top, routed, exits, ring, inner):
    """Heads that leave through an outer edge run on in met1 across the ring to a pin."""
    outer = ring.outer if ring else inner
    for routing, sign in ((routed[0], -1), (routed[-1], 1)):
        channel = routing.channel
        edge = channel.bottom if sign < 0 else channel.top
        side = "bottom" if sign < 0 else "top"
        for pin in channel.pins:
            if pin.side != side or exits.get(pin.net) != "through":
                continue
            half = routing.sizes[pin.net][0] / 2
            x = channel.columns[pin.column]
            start = (outer.bottom if sign < 0 else outer.top) + sign * 0.3
            stop = start + sign * PIN_LENGTH
            drawing.box(top, "met1", x - half, min(edge, stop), x + half, max(edge, stop))
            drawing.pin(top, "met1", pin.net, kdb.DBox(x - half, min(start, stop), x + half, max(start, stop)))


def netlist(name, placement, width, length):
    ports = [net for unit in placement.active() for net in unit_nets(unit)] + ["vss"]
    model = res_subckt(width)
    lines = [f"* {name}: res_high_po array written by wader.resarray", f".subckt {name} " + " ".join(ports)]
    for unit in placement.units:
        net_a, net_b = ("vss", "vss") if unit.dummy else unit_nets(unit)
        lines.append(f"XR{unit.name} {net_a} {net_b} vss {model} l={length:g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)

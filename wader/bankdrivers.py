"""The switch bank's drivers: a pair of inverters a leg in one row under the deep n-well, joined to the tracks by a channel."""

import klayout.db as kdb

from . import logic, mos
from .devices import tap_ring
from .layout import on_grid
from .router import draw as draw_routing, route
from .tech import RULES as R
from .vias import TRACKS, stack, vline

DRIVERS = {"n": ("nfet_01v8", 0.65, 0.15), "p": ("pfet_01v8", 1.0, 0.15)}
PAIR_TRACKS = 3                         # a pair's two outputs, 1.84 um apart, sit near tracks this far apart
PAIR_PITCH = 4                          # tracks between neighbouring pairs' left outputs
PAIR_WIDTH = 1.84                       # a pair's left output to its right one
RING = 0.41


def driver_cells(legs, down):
    """A pair of inverters a leg, code to selb and selb to sel, its outputs in the order of their tracks."""
    cells = []
    for leg in legs:
        nets = leg.nets
        if down[nets["selb"]].x <= down[nets["sel"]].x:
            cells.append(logic.Cell(leg.name, "pair", [nets["code"], nets["selb"]], [nets["selb"], nets["sel"]]))
        else:
            cells.append(logic.Cell(leg.name, "pair", [nets["selb"], nets["code"]], [nets["sel"], nets["selb"]]))
    return cells


def code_head(cell):
    """x of the pmos head of the input that a pair takes from its code pin."""
    index = next(index for index, net in enumerate(cell.inputs) if not net.startswith("sel"))
    return logic.head_x(cell.p.gates[index], logic.outward(cell, index))


def left_output(cell):
    return next(x for net, x in cell.n.columns if net == "ya")


def place_row(cells, targets, left, right, blocked):
    """Pairs in one row, each left output on the track nearest its target, PAIR_PITCH tracks apart at least,
    every output between left and right, and no code head within a track of an x in blocked."""
    offsets = []
    for cell in cells:
        logic.plan([cell], [], 0.0, DRIVERS)
        offsets.append((left_output(cell), code_head(cell) - left_output(cell)))
    first = TRACKS.reaching(left)
    last = int((right - PAIR_WIDTH - TRACKS.origin) // TRACKS.pitch)
    wanted = [TRACKS.reaching(x - 1e-6) for x in targets]

    def sweep(floor):
        placed = []
        for index, (target, (_, code)) in enumerate(zip(wanted, offsets)):
            track = max(target, floor if not placed else placed[-1] + PAIR_PITCH)
            while any(abs(TRACKS[track] + code - x) < TRACKS.pitch for x in blocked):
                track += 1
            placed.append(track)
        return placed

    placed = sweep(first)
    for _ in range(len(cells)):
        if placed[-1] <= last:
            break
        # room is short on the right: start further left, as far as the row's left end allows
        excess = placed[-1] - last
        moved = [max(first, track - excess) for track in placed]
        wanted[:] = moved
        placed = sweep(first)
    if placed[-1] > last:
        raise ValueError(f"drivers: {len(cells)} pairs of inverters do not fit under the bank")
    for cell, (slot, _), track in zip(cells, offsets, placed):
        logic.plan([cell], [], on_grid(TRACKS[track] - slot), DRIVERS)


def draw_drivers(drawing, cell, bank, blocks, verticals, supplies, frame, grid):
    """Driver groups under each block, the channel to the tracks, and the vss and vdd rails; returns the bottom."""
    half = logic.BRANCH / 2
    down = {wire.net: wire for wire in verticals if wire.down}
    # one row of pairs under the whole bank, in the order of their tracks, so no two nets cross in the
    # channel; the outputs stay inside the ptap ring, beside whose lower ends the channel runs
    legs = [leg for block in blocks for tier in block for leg in tier.legs]
    cells = sorted(driver_cells(legs, down), key=lambda cell: down[cell.out[0]].x)
    vdd = [wire.x for wire in supplies if wire.net == "vdd"]
    inside = frame.ptap_inner
    place_row(cells, [down[cell.out[0]].x for cell in cells], inside.left + 0.6, inside.right - 0.6, vdd)
    groups = [cells]

    # channel pins
    upper = []
    outputs = {}
    for cells in groups:
        _, found = logic.pins(cells)
        outputs.update(found)
    # a pair's outputs are 1.84 um apart, so each rises to the track nearest it and jogs across
    pins = {net: TRACKS[round((x - TRACKS.origin) / TRACKS.pitch)] for net, x in outputs.items()}
    for wire in verticals:
        if wire.down:
            upper.append((wire.net, wire.x, "top"))
            upper.append((wire.net, pins[wire.net], "bottom"))

    # heights from the deep n-well down
    channel_top = on_grid(frame.interior.bottom - 0.9)
    channel_bottom = on_grid(channel_top - logic.channel_height(upper))
    rail = on_grid(channel_bottom - 0.3)
    n_y = on_grid(rail - 0.75 - DRIVERS["n"][1])
    middle_top = on_grid(n_y - mos.BAR_GAP - mos.BAR)
    middles = []
    for cells in groups:
        middle, _ = logic.pins(cells)
        middles.append(middle)
    middle_height = max(max(logic.channel_height(middle), 1.2) for middle in middles)
    middle_bottom = on_grid(middle_top - middle_height)
    p_y = on_grid(middle_bottom - mos.BAR_GAP - mos.BAR - DRIVERS["p"][1])

    # the drivers' n-wells keep nwell.7 from the deep n-well
    well_top = middle_bottom + 0.3 + RING + 0.18
    shift = min(0.0, on_grid(frame.dnwell.bottom - R["nwell.7"] - 0.05 - well_top))
    rail, n_y, middle_top, middle_bottom, p_y = (on_grid(value + shift) for value in
                                                 (rail, n_y, middle_top, middle_bottom, p_y))

    rings = []
    for cells, middle in zip(groups, middles):
        logic.draw(drawing, cell, cells, p_y, n_y, middle_bottom, middle_top)
        logic.implants(drawing, cell, cells)
        p_left = min(c.p.diff.left for c in cells)
        p_right = max(c.p.diff.right for c in cells)
        ring = tap_ring(drawing, cell, kdb.DBox(p_left - 0.4, p_y - 0.4, p_right + 0.4, middle_bottom + 0.3),
                        "ntap", RING, metal_sides=(0,))
        rings.append(ring)
        draw_routing(drawing, cell, route(logic.channel(middle, middle_bottom, middle_top)))
        logic.supplies(drawing, cell, cells, ring.outer.bottom + 0.1, rail)
        jog = on_grid(channel_bottom - 0.35)
        for c in cells:
            for net in c.out:
                x, pin = outputs[net], pins[net]
                drawing.box(cell, "met1", x - half, c.n.diff.center().y, x + half, jog + half)
                drawing.box(cell, "met1", min(x, pin) - half, jog - half, max(x, pin) + half, jog + half)
                drawing.box(cell, "met1", pin - half, jog - half, pin + half, channel_bottom)
    draw_routing(drawing, cell, route(logic.channel(upper, channel_bottom, channel_top)))

    # down tracks end in the channel's top edge
    stop_y = on_grid(channel_top + 0.35)
    for wire in verticals:
        if wire.down:
            stack(drawing, cell, wire.x, stop_y)
            drawing.box(cell, "met1", wire.x - half, channel_top, wire.x + half, stop_y)
            vline(drawing, cell, wire.x, stop_y - 0.2, wire.y_high + 0.2)
            for y in wire.stops:
                stack(drawing, cell, wire.x, y, bottom="met2")

    # supply rails: vdd on the rings' lower sides, vss on met2 over the nmos rows
    vdd_y = rings[0].met1_sides[0]
    xs = [wire.x for wire in supplies]
    left = min([r.outer.left for r in rings] + xs) - 0.3
    right = max([r.outer.right for r in rings] + xs) + 0.3
    drawing.box(cell, "met1", left, vdd_y.bottom, right, vdd_y.top)
    track = TRACKS.width / 2
    drawing.box(cell, "met2", left, rail - track, right, rail + track)
    strip = kdb.DBox(left + 0.5, rail - RING / 2, right - 0.5, rail + RING / 2)
    drawing.box(cell, "tap", strip.left, strip.bottom, strip.right, strip.top)
    drawing.box(cell, "li", strip.left, strip.bottom, strip.right, strip.top)
    grow = R["psd.5b"]
    drawing.box(cell, "psdm", strip.left - grow, strip.bottom - grow, strip.right + grow, strip.top + grow)
    for x in mos.contact_row(strip.left, strip.right, mos.LICON, R["licon.2"] + 0.01, border=0.12):
        drawing.box(cell, "licon", x - mos.LICON / 2, rail - mos.LICON / 2, x + mos.LICON / 2, rail + mos.LICON / 2)
    for wire in supplies:
        y = on_grid(vdd_y.center().y) if wire.net == "vdd" else rail
        bottom = "met1" if wire.net == "vdd" else "met2"
        stack(drawing, cell, wire.x, y, bottom=bottom)
        vline(drawing, cell, wire.x, y - 0.2, wire.y_high)
        for stop in wire.stops:
            stack(drawing, cell, wire.x, stop)

    # code inputs from the lower edge to each first inverter's pmos head
    bottom = on_grid(min(r.outer.bottom for r in rings) - 0.4)
    codes = []
    for cells in groups:
        for c in cells:
            x = code_head(c)
            y = on_grid(c.p.diff.top + mos.BAR_GAP + mos.BAR / 2)
            stack(drawing, cell, x, y)
            codes.append((next(net for net in c.inputs if not net.startswith("sel")), x, y))
    return {"bottom": bottom, "codes": codes, "rail": rail, "vdd": vdd_y, "left": left, "right": right}

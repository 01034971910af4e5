"""The lvt switch pair of one ladder leg: two mirrored transmission gates and their drivers."""

import json
from dataclasses import dataclass

import klayout.db as kdb

from . import mos
from .devices import tap_ring
from .layout import Drawing, on_grid, write_views
from .placement import Tracks
from .tech import MOS, RULES as R, TRACK_SPACE, TRACK_WIDTH, mos_subckt

PORTS = ("leg", "iout", "vcm", "code", "vdd", "vss")
SWITCH = {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt"}
DRIVER = {"p": ("pfet_01v8", 1.0), "n": ("nfet_01v8", 0.65)}
DRIVER_LENGTH = 0.15
DRIVER_GAP = 0.3                # contact to gate in the drivers, room for gate heads
LENGTH = {"p": 0.35, "n": 0.15}

# on-state gate nets: sel is the buffered code, selb its inverse
GATES = {("p", "iout"): "selb", ("n", "iout"): "sel", ("p", "vcm"): "sel", ("n", "vcm"): "selb"}
BODY = {"p": "vcm", "n": "vss"}

# Horizontal met2 on one track grid from the cell's origin: code, sel, selb, the jumper
GATE_TRACKS = Tracks(TRACK_WIDTH["met2"], TRACK_SPACE["met2"])
# Row buses carry the leg current; at 0.5 um a bus across the widest row stays under 6 ohm
BUS = 0.5
BUS_PITCH = BUS + R["m2.2"]
BUS_SET = 6.0                   # finger height served by one pair of buses
# Vertical met3 straps of leg, iout and vcm, on a grid centred on the leg column
STRAPS = Tracks(0.6, TRACK_SPACE["met3"])
STRAP = STRAPS.width
RING = 0.41
WELL_CLEAR = 0.4                # diffusion to the inner edge of the n-well's ntap ring
OUTER_CLEAR = 0.5
LICONHALF = mos.LICON / 2
POLY_CONTACT_CLEAR = 0.25       # poly licon to diffusion, above licon.9 with the implant


class SwitchError(ValueError):
    pass


@dataclass
class Leg:
    fingers: int
    stack: int
    width_p: float
    width_n: float
    length_p: float = LENGTH["p"]
    length_n: float = LENGTH["n"]


def check(leg):
    if leg.fingers < 1:
        raise SwitchError(f"--fingers: {leg.fingers} is not a positive count")
    if leg.stack < 1:
        raise SwitchError(f"--stack: {leg.stack} is not a positive count")
    if leg.length_p < MOS["pfet_01v8_lvt"]["min_l"] - 1e-9:
        raise SwitchError(f"--length-p: pfet_01v8_lvt needs L of at least 0.35 um, not {leg.length_p:g}")
    if leg.length_n < MOS["nfet_01v8_lvt"]["min_l"] - 1e-9:
        raise SwitchError(f"--length-n: nfet_01v8_lvt needs L of at least 0.15 um, not {leg.length_n:g}")
    least = 2 * BUS_PITCH
    for option, width in (("--width", leg.width_p), ("--width-n", leg.width_n)):
        if width < least - 1e-9:
            raise SwitchError(f"{option}: finger widths under {least:g} um leave no room for the row buses")
        if abs(on_grid(width) - width) > 1e-9:
            raise SwitchError(f"{option}: {width:g} um is off the 0.005 um grid")


def side_contacts(fingers, outer):
    """Contact nets of one side, from its outer end to the shared leg column."""
    return ["leg" if (fingers - index) % 2 == 0 else outer for index in range(fingers + 1)]


def row_contacts(fingers):
    return side_contacts(fingers, "iout") + side_contacts(fingers, "vcm")[::-1][1:]


def plan(leg):
    """Both rows of the pair, aligned on the shared leg column at x = 0."""
    rows = {}
    for kind in ("p", "n"):
        width = leg.width_p if kind == "p" else leg.width_n
        length = leg.length_p if kind == "p" else leg.length_n
        row = mos.plan_row(SWITCH[kind], width, length, row_contacts(leg.fingers), leg.stack, 0, 0, kind)
        centre = row.columns[leg.fingers + 1][1]
        rows[kind] = mos.shifted(row, -centre)
    return rows


def side(leg, gate):
    return "iout" if gate.string < leg.fingers else "vcm"


# netlist

def device_lines(leg, rows):
    lines = []
    for kind, row in rows.items():
        model = mos_subckt(row.device)
        size = f"l={row.length:g} w={row.width:g}"
        for gate in row.gates:
            net = GATES[(kind, side(leg, gate))]
            lines.append(f"XM{gate.name} {gate.net_low} {net} {gate.net_high} {BODY[kind]} {model} {size}")
        for gate in row.dummies:
            lines.append(f"XM{gate.name} {gate.net_low} {gate.net_low} {gate.net_low} {BODY[kind]} {model} {size}")
    for kind, (device, width) in DRIVER.items():
        model = mos_subckt(device)
        supply = "vdd" if kind == "p" else "vss"
        size = f"l={DRIVER_LENGTH:g} w={width:g}"
        lines.append(f"XD{kind}0 selb code {supply} {supply} {model} {size}")
        lines.append(f"XD{kind}1 sel selb {supply} {supply} {model} {size}")
    return lines


def netlist(name, leg, rows):
    lines = [f"* {name}: lvt switch pair written by wader.switch", f".subckt {name} " + " ".join(PORTS)]
    lines += device_lines(leg, rows)
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def placement_json(name, leg, rows):
    units = []
    for kind, row in rows.items():
        for gate in row.gates:
            units.append({"name": gate.name, "group": side(leg, gate), "row": kind,
                          "x": round((gate.left + gate.right) / 2, 4)})
        for gate in row.dummies:
            units.append({"name": gate.name, "group": "dummy", "row": kind,
                          "x": round((gate.left + gate.right) / 2, 4)})
    data = {"cell": name, "fingers": leg.fingers, "stack": leg.stack, "width_p": leg.width_p,
            "width_n": leg.width_n, "length_p": leg.length_p, "length_n": leg.length_n, "units": units}
    return json.dumps(data, indent=1) + "\n"


# layout

def generate(name, out_dir, leg):
    check(leg)
    rows = plan(leg)
    drawing = Drawing()
    top = drawing.cell(name)
    _draw(drawing, top, leg, rows)

    write_views(drawing, out_dir, name, netlist(name, leg, rows), placement_json(name, leg, rows))
    return rows


def _draw(drawing, top, leg, rows):
    nrow, prow = rows["n"], rows["p"]

    # vertical stack: nmos row, its combs, the drivers with the gate tracks, ntap ring, pmos combs, pmos row
    bar = mos.BAR_GAP + mos.BAR
    nrow = _lifted(nrow, bar)
    stack = _driver_stack(nrow.diff.top + bar + R["lvtn.4b"])
    track_sel, track_selb = stack["sel"], stack["selb"]
    # the jumper track sits above selb, and the driver nmos keeps its nsdm clear of the ring's
    jumper = GATE_TRACKS[stack["sel_index"] + 2]
    ring_bottom = on_grid(max(jumper + TRACK_WIDTH["met1"] / 2 + R["m1.2"],
                              stack["n_top"] + 2 * R["nsd.5a"] + R["psd.2"] + 0.05))
    p_bottom = on_grid(ring_bottom + RING + 0.3 + bar)
    prow = _lifted(prow, p_bottom)

    for row in (nrow, prow):
        mos.draw_row(drawing, top, row)
        mos.marker(drawing, top, row)
    mos.dummy_heads(drawing, top, nrow, above=False)
    mos.dummy_heads(drawing, top, prow, above=True)

    combs = {}
    for kind, row, above in (("n", nrow, True), ("p", prow, False)):
        npcs = []
        for name, outward in (("iout", -1), ("vcm", 1)):
            gates = [gate for gate in row.gates if side(leg, gate) == name]
            combs[(kind, name)], npc = mos.gate_comb(drawing, top, row, gates, above, outward)
            npcs.append(npc)
        # npc closer than its spacing must be merged
        if npcs[1].left - npcs[0].right < R["npc.2"]:
            drawing.box(top, "npc", npcs[0].right, npcs[0].bottom, npcs[1].left, npcs[0].top)

    # n-well of the switch pmos, tied to vcm by its ntap ring
    inner = kdb.DBox(prow.diff.left - WELL_CLEAR, ring_bottom + RING,
                     prow.diff.right + WELL_CLEAR, prow.diff.top + bar + 0.35)
    well_ring = tap_ring(drawing, top, inner, "ntap", RING)

    straps = _buses_and_straps(drawing, top, leg, nrow, prow)
    _well_tie(drawing, top, straps["vcm"], well_ring, prow)
    right_end, stubs = _gate_routes(drawing, top, combs, track_sel, track_selb, jumper)
    driver_left = _drivers(drawing, top, stack, min(stubs) - 0.8)

    # tracks from the drivers to the last comb
    half = TRACK_WIDTH["met2"] / 2
    for track, start in ((track_sel, driver_left["sel"]), (track_selb, driver_left["selb"])):
        drawing.box(top, "met2", start - half, track - half, right_end, track + half)

    # outer ptap ring on vss
    inside = kdb.DBox()
    for layer in ("diff", "poly", "nwell", "met1", "met2", "met3", "li", "npc"):
        region = top.dbbox_per_layer(drawing.layer(layer))
        if not region.empty():
            inside += region
    inside = inside.enlarged(OUTER_CLEAR, OUTER_CLEAR)
    ring = tap_ring(drawing, top, inside, "ptap", RING)
    vss_x, vss_y = driver_left["vss"]
    ring_x = on_grid(ring.met1_sides[2].center().x)
    drawing.box(top, "met2", ring_x - half, vss_y - half, vss_x, vss_y + half)
    mos.via1(drawing, top, ring_x, vss_y, met1=False)
    vss = ring.met1_sides[0]
    drawing.pin(top, "met1", "vss", kdb.DBox(vss.center().x - 0.5, vss.bottom, vss.center().x + 0.5, vss.top))
    code_y = driver_left["code_y"]
    drawing.pin(top, "met2", "code", kdb.DBox(ring.inner.left + 0.2, code_y - half,
                                             ring.inner.left + 0.8, code_y + half))
    drawing.box(top, "met2", ring.inner.left + 0.2, code_y - half, driver_left["code_x"], code_y + half)


def _lifted(row, dy):
    moved = mos.shifted(row, 0)
    moved.diff = row.diff.moved(0, dy)
    return moved


def _bus_centres(row):
    low, high = mos.column_extent(row.diff.bottom, row.diff.top)
    sets = max(1, int(row.width // BUS_SET))
    return [on_grid(low + (high - low) * (index + 0.5) / sets) for index in range(sets)]


def _buses_and_straps(drawing, top, leg, nrow, prow):
    """Met2 buses over each row, joined between the rows by met3 straps."""
    straps = {"leg": STRAPS[0]}
    for name, sign in (("iout", -1), ("vcm", 1)):
        ends = [x for net, x in prow.columns + nrow.columns if net == name]
        middle = abs(sum(ends) / len(ends))
        straps[name] = STRAPS[sign * max(2, STRAPS.reaching(middle))]

    spans = {name: [] for name in straps}
    for row in (nrow, prow):
        for centre in _bus_centres(row):
            for net, y in (("leg", centre + BUS_PITCH / 2), ("side", centre - BUS_PITCH / 2)):
                nets = ("leg",) if net == "leg" else ("iout", "vcm")
                for name in nets:
                    xs = [x for column, x in row.columns if column == name] + [straps[name]]
                    drawing.box(top, "met2", min(xs) - 0.3, y - BUS / 2, max(xs) + 0.3, y + BUS / 2)
                    for column, x in row.columns:
                        if column == name:
                            mos.via1(drawing, top, x, y, met1=False, met2=False)
                    mos.via2(drawing, top, straps[name], y, met2=False)
                    spans[name].append(y)
    for name, x in straps.items():
        low, high = min(spans[name]) - 0.4, max(spans[name]) + 0.4
        drawing.box(top, "met3", x - STRAP / 2, low, x + STRAP / 2, high)
        middle = on_grid((low + high) / 2)
        drawing.pin(top, "met3", name, kdb.DBox(x - STRAP / 2, middle - 0.3, x + STRAP / 2, middle + 0.3))
    return straps


def _well_tie(drawing, top, x, ring, prow):
    """The vcm strap runs on up to the ring's top side and lands on it."""
    side = ring.met1_sides[1]
    y = on_grid(side.center().y)
    mos.via1(drawing, top, x, y, met1=False)
    mos.via2(drawing, top, x, y)
    drawing.box(top, "met3", x - STRAP / 2, prow.diff.center().y, x + STRAP / 2, y + 0.2)


def _gate_routes(drawing, top, combs, track_sel, track_selb, jumper):
    """Comb bars to the sel and selb tracks; returns the right end of the tracks and the stubs."""
    half = TRACK_WIDTH["met2"] / 2
    ends = []

    # pmos iout comb (selb): met2 straight down over the ring into the selb track
    bar = combs[("p", "iout")]
    x = on_grid(bar.center().x)
    mos.via1(drawing, top, x, bar.center().y)
    drawing.box(top, "met2", x - half, track_selb, x + half, bar.center().y)
    ends.append(x)

    # pmos vcm comb (sel): met2 over the ring, then a met1 jumper under the selb track
    bar = combs[("p", "vcm")]
    x = on_grid(bar.center().x)
    mos.via1(drawing, top, x, bar.center().y)
    drawing.box(top, "met2", x - half, jumper, x + half, bar.center().y)
    mos.via1(drawing, top, x, jumper)
    drawing.box(top, "met1", x - half, track_sel, x + half, jumper)
    mos.via1(drawing, top, x, track_sel)
    ends.append(x)

    # nmos combs: met1 up into their tracks; the selb stub keeps a met1 pitch from the jumper
    pitch = TRACK_WIDTH["met1"] + TRACK_SPACE["met1"]
    for name, track in (("iout", track_sel), ("vcm", track_selb)):
        bar = combs[("n", name)]
        x = on_grid(bar.center().x)
        if name == "vcm" and abs(x - ends[1]) < pitch:
            x = on_grid(max(x, ends[1] + pitch))
            drawing.box(top, "met1", bar.left, bar.bottom, x + half, bar.top)
        drawing.box(top, "met1", x - half, bar.center().y, x + half, track)
        mos.via1(drawing, top, x, track)
        ends.append(x)
    return max(ends) + 0.3, ends


def _driver_stack(floor):
    """Heights of the driver block, from its n-well's lower edge at floor + 0.4 up to its nmos row.

    The block is flipped against the switch rows: its pmos sits low, next to the
    switch nmos, and its nmos high, so its n-well stays clear of the switch well.
    Its met2 and the gate heads on its wires stand on the cell's gate tracks.
    """
    tracks = GATE_TRACKS
    well = on_grid(floor + 0.4)
    ring = on_grid(well + R["difftap.10"])
    p_bottom = on_grid(ring + RING + 0.4)
    p_top = on_grid(p_bottom + DRIVER["p"][1])
    heads = tracks.reaching(p_top + POLY_CONTACT_CLEAR + LICONHALF)
    ring_top = on_grid(tracks[heads] + LICONHALF + R["licon.8a"] + 0.15)
    sel = tracks.above(ring_top + RING)
    code = tracks[sel + 3]
    n_bottom = on_grid(code + LICONHALF + POLY_CONTACT_CLEAR)
    return {"well": well, "ring": ring, "p_bottom": p_bottom, "p_heads": tracks[heads], "ring_top": ring_top,
            "sel_index": sel, "sel": tracks[sel], "selb": tracks[sel + 1], "link": tracks[sel + 2],
            "code": code, "n_bottom": n_bottom, "n_top": on_grid(n_bottom + DRIVER["n"][1])}


def _drivers(drawing, top, stack, right):
    """Two standard-vt inverters, code to selb and selb to sel, ending left of x = right.

    The pmos sits in its own n-well inside a closed ntap ring, so each gate has a
    poly head inside the ring and one outside, joined in met1 over the ring's top
    side, which carries no met1.
    """
    contacts = {"p": ["selb", "vdd", "sel"], "n": ["selb", "vss", "sel"]}
    n_device, n_width = DRIVER["n"]
    p_device, p_width = DRIVER["p"]
    nrow_d = mos.plan_row(n_device, n_width, DRIVER_LENGTH, contacts["n"], 1, 0, stack["n_bottom"], "dn",
                          dummies=False, gap=DRIVER_GAP)
    prow_d = mos.plan_row(p_device, p_width, DRIVER_LENGTH, contacts["p"], 1, 0, stack["p_bottom"], "dp",
                          dummies=False, gap=DRIVER_GAP)
    inner = kdb.DBox(prow_d.diff.left - WELL_CLEAR, stack["ring"] + RING,
                     prow_d.diff.right + WELL_CLEAR, stack["ring_top"])
    dx = on_grid(right - inner.right - RING - R["difftap.10"])
    nrow_d, prow_d = mos.shifted(nrow_d, dx), mos.shifted(prow_d, dx)
    mos.draw_row(drawing, top, nrow_d)
    mos.draw_row(drawing, top, prow_d)
    ring = tap_ring(drawing, top, inner.moved(dx, 0), "ntap", RING, metal_sides=(0,))

    # gate heads inside the ring and under the nmos, joined in met1
    columns = {net: x for net, x in nrow_d.columns}
    heads = {}
    for index, (p_gate, n_gate) in enumerate(zip(prow_d.gates, nrow_d.gates)):
        n_head = stack["code"] if index == 0 else stack["link"]
        drawing.box(top, "poly", p_gate.left, prow_d.diff.top, p_gate.right, stack["p_heads"])
        drawing.box(top, "poly", n_gate.left, n_head, n_gate.right, nrow_d.diff.bottom)
        _gate_head(drawing, top, p_gate, stack["p_heads"])
        _gate_head(drawing, top, n_gate, n_head)
        x = on_grid((p_gate.left + p_gate.right) / 2)
        drawing.box(top, "met1", x - 0.16, stack["p_heads"] - 0.16, x + 0.16, n_head + 0.16)
        heads[index] = x

    # code enters on the first gate, selb feeds the second from the selb column
    mos.via1(drawing, top, heads[0], stack["p_heads"], met1=False)
    half = LICONHALF
    link = stack["link"]
    drawing.box(top, "li", columns["selb"] - half, link - half, heads[1], link + half)
    drawing.box(top, "mcon", columns["selb"] - half, link - half, columns["selb"] + half, link + half)

    # selb and sel columns run between the rows, over the ring's bare top side
    p_low, _ = mos.column_extent(prow_d.diff.bottom, prow_d.diff.top)
    _, n_high = mos.column_extent(nrow_d.diff.bottom, nrow_d.diff.top)
    for net in ("selb", "sel"):
        x = columns[net]
        drawing.box(top, "met1", x - mos.COLUMN / 2, p_low, x + mos.COLUMN / 2, n_high)
    mos.via1(drawing, top, columns["selb"], stack["selb"], met1=False)
    mos.via1(drawing, top, columns["sel"], stack["sel"], met1=False)

    # vdd on the ring's bottom side
    supply = {net: x for net, x in prow_d.columns}["vdd"]
    bottom = ring.met1_sides[0]
    drawing.box(top, "met1", supply - mos.COLUMN / 2, bottom.top - 0.1, supply + mos.COLUMN / 2, prow_d.diff.top - 0.1)
    drawing.pin(top, "met1", "vdd", kdb.DBox(bottom.left + 0.2, bottom.bottom, bottom.right - 0.2, bottom.top))

    # vss leaves on met2 over the selb column
    ground = {net: x for net, x in nrow_d.columns}["vss"]
    ground_y = on_grid(nrow_d.diff.center().y)
    mos.via1(drawing, top, ground, ground_y)
    return {"vss": (ground, ground_y), "code_x": heads[0], "code_y": stack["p_heads"],
            "selb": columns["selb"], "sel": columns["sel"]}


def _gate_head(drawing, top, gate, y, met1=True):
    """Poly head with one contact on a gate stripe, centred at y."""
    half = LICONHALF
    x = on_grid((gate.left + gate.right) / 2)
    width = max(gate.right - gate.left, mos.LICON + 2 * R["licon.8"])
    drawing.box(top, "poly", x - width / 2, y - half - R["licon.8a"], x + width / 2, y + half + R["licon.8a"])
    drawing.box(top, "licon", x - half, y - half, x + half, y + half)
    npc = R["licon.15"]
    drawing.box(top, "npc", x - half - npc, y - half - npc, x + half + npc, y + half + npc)
    drawing.box(top, "li", x - half - R["li.5"], y - half, x + half + R["li.5"], y + half)
    if met1:
        drawing.box(top, "mcon", x - half, y - half, x + half, y + half)

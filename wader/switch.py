"""The lvt switch pair of one ladder leg: two mirrored transmission gates and their drivers."""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import mos
from .devices import tap_ring
from .layout import Drawing, on_grid
from .tech import MOS, RULES as R, mos_subckt

PORTS = ("leg", "iout", "vcm", "code", "vdd", "vss")
SWITCH = {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt"}
DRIVER = {"p": ("pfet_01v8", 1.0), "n": ("nfet_01v8", 0.65)}
DRIVER_LENGTH = 0.15
DRIVER_GAP = 0.3                # contact to gate in the drivers, room for gate heads
LENGTH = {"p": 0.35, "n": 0.15}

# on-state gate nets: sel is the buffered code, selb its inverse
GATES = {("p", "iout"): "selb", ("n", "iout"): "sel", ("p", "vcm"): "sel", ("n", "vcm"): "selb"}
BODY = {"p": "vcm", "n": "vss"}

# met2 buses over a row and the tracks between the rows, on a grid from the via rules
BUS = 0.5
BUS_PITCH = 0.8
BUS_SET = 6.0                   # finger height served by one pair of buses
TRACK = 0.3
TRACK_PITCH = 0.7
STRAP = 0.6                     # met3 straps of leg, iout and vcm
STRAP_SPACE = 1.2
RING = 0.41
WELL_CLEAR = 0.4                # diffusion to the inner edge of the n-well's ntap ring
OUTER_CLEAR = 0.5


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
    for option, width in (("--width", leg.width_p), ("--width", leg.width_n)):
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

    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise SwitchError(f"-o: {out_dir} exists and is not a folder")
    out_dir.mkdir(parents=True, exist_ok=True)
    drawing.write(out_dir / f"{name}.gds")
    (out_dir / f"{name}.spice").write_text(netlist(name, leg, rows))
    (out_dir / f"{name}.json").write_text(placement_json(name, leg, rows))
    return rows


def _draw(drawing, top, leg, rows):
    nrow, prow = rows["n"], rows["p"]
    lift = lambda row, dy: _lifted(row, dy)

    # vertical stack: nmos row, its combs, gate tracks, ntap ring, pmos combs, pmos row
    bar = mos.BAR_GAP + mos.BAR
    nrow = lift(nrow, bar)
    n_comb_top = nrow.diff.top + bar
    track_sel = on_grid(n_comb_top + 0.6 + TRACK / 2)
    track_selb = on_grid(track_sel + TRACK_PITCH)
    ring_bottom = on_grid(track_selb + TRACK / 2 + 0.7)
    p_bottom = on_grid(ring_bottom + RING + 0.3 + bar)
    prow = lift(prow, p_bottom)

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
    right_end = _gate_routes(drawing, top, combs, straps, well_ring, track_sel, track_selb)
    driver_left = _drivers(drawing, top, well_ring, nrow, track_sel, track_selb)

    # tracks from the drivers to the last comb
    for track, start in ((track_sel, driver_left["sel"]), (track_selb, driver_left["selb"])):
        drawing.box(top, "met2", start - TRACK / 2, track - TRACK / 2, right_end, track + TRACK / 2)

    # outer ptap ring on vss
    inside = kdb.DBox()
    for layer in ("diff", "poly", "nwell", "met1", "met2", "met3", "li", "npc"):
        region = top.dbbox_per_layer(drawing.layer(layer))
        if not region.empty():
            inside += region
    inside = inside.enlarged(OUTER_CLEAR, OUTER_CLEAR)
    ring = tap_ring(drawing, top, inside, "ptap", RING)
    drawing.box(top, "met1", driver_left["vss"] - mos.COLUMN / 2, ring.inner.bottom,
                driver_left["vss"] + mos.COLUMN / 2, driver_left["vss_top"])
    vss = ring.met1_sides[0]
    drawing.pin(top, "met1", "vss", kdb.DBox(vss.center().x - 0.5, vss.bottom, vss.center().x + 0.5, vss.top))
    code_y = driver_left["code_y"]
    drawing.pin(top, "met2", "code", kdb.DBox(ring.inner.left + 0.2, code_y - 0.16,
                                             ring.inner.left + 0.8, code_y + 0.16))
    drawing.box(top, "met2", ring.inner.left + 0.2, code_y - 0.16, driver_left["code_x"], code_y + 0.16)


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
    straps = {"leg": 0.0}
    for name, sign in (("iout", -1), ("vcm", 1)):
        ends = [x for net, x in prow.columns + nrow.columns if net == name]
        middle = sum(ends) / len(ends)
        straps[name] = on_grid(sign * max(abs(middle), STRAP + STRAP_SPACE))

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


def _gate_routes(drawing, top, combs, straps, ring, track_sel, track_selb):
    """Comb bars to the sel and selb tracks; returns the right end of the tracks."""
    ring_low = ring.outer.bottom
    ends = []

    # pmos iout comb (selb): met2 straight down over the ring into the selb track
    bar = combs[("p", "iout")]
    x = on_grid(bar.center().x)
    mos.via1(drawing, top, x, bar.center().y)
    drawing.box(top, "met2", x - TRACK / 2, track_selb, x + TRACK / 2, bar.center().y)
    ends.append(x)

    # pmos vcm comb (sel): met2 over the ring, then a met1 jumper under the selb track
    bar = combs[("p", "vcm")]
    x = on_grid(bar.center().x)
    jump_y = on_grid(ring_low - 0.14 - 0.16)
    mos.via1(drawing, top, x, bar.center().y)
    drawing.box(top, "met2", x - TRACK / 2, jump_y, x + TRACK / 2, bar.center().y)
    mos.via1(drawing, top, x, jump_y)
    drawing.box(top, "met1", x - 0.16, track_sel, x + 0.16, jump_y)
    mos.via1(drawing, top, x, track_sel)
    ends.append(x)

    # nmos combs: met1 up into their tracks; the selb stub keeps clear of the jumper
    for name, track in (("iout", track_sel), ("vcm", track_selb)):
        bar = combs[("n", name)]
        x = on_grid(bar.center().x)
        if name == "vcm" and abs(x - ends[1]) < 0.6:
            x = on_grid(max(x, ends[1] + 0.6))
            drawing.box(top, "met1", bar.left, bar.bottom, x + 0.16, bar.top)
        drawing.box(top, "met1", x - 0.16, bar.center().y, x + 0.16, track)
        mos.via1(drawing, top, x, track)
        ends.append(x)
    return max(ends) + 0.3


def _drivers(drawing, top, well_ring, nrow, track_sel, track_selb):
    """Two standard-vt inverters, code to selb and selb to sel, left of the switch well."""
    contacts = {"p": ["selb", "vdd", "sel"], "n": ["selb", "vss", "sel"]}
    code_y = on_grid(track_sel - TRACK / 2 - 0.14 - 0.16)
    link_y = on_grid(track_selb + 0.5)
    n_top = on_grid(code_y - LICONHALF - R["licon.14"])
    p_bottom = on_grid(link_y + LICONHALF + 0.25)

    n_device, n_width = DRIVER["n"]
    p_device, p_width = DRIVER["p"]
    nrow_d = mos.plan_row(n_device, n_width, DRIVER_LENGTH, contacts["n"], 1, 0, n_top - n_width, "dn",
                          dummies=False, gap=DRIVER_GAP)
    prow_d = mos.plan_row(p_device, p_width, DRIVER_LENGTH, contacts["p"], 1, 0, p_bottom, "dp",
                          dummies=False, gap=DRIVER_GAP)
    well_left = well_ring.outer.left - R["difftap.10"]
    right = nrow_d.diff.right + 0.6
    dx = on_grid(well_left - R["nwell.2a"] - 0.5 - right)
    dx = min(dx, on_grid(nrow.diff.left - 2.0 - right))
    nrow_d, prow_d = mos.shifted(nrow_d, dx), mos.shifted(prow_d, dx)
    mos.draw_row(drawing, top, nrow_d)
    mos.draw_row(drawing, top, prow_d)

    # gate stripes through both rows
    for gate in nrow_d.gates:
        drawing.box(top, "poly", gate.left, nrow_d.diff.bottom - R["poly.8"], gate.right, prow_d.diff.top + R["poly.8"])

    # selb and sel columns run between the rows
    columns = {net: x for net, x in nrow_d.columns}
    n_low, _ = mos.column_extent(nrow_d.diff.bottom, nrow_d.diff.top)
    _, p_high = mos.column_extent(prow_d.diff.bottom, prow_d.diff.top)
    for net in ("selb", "sel"):
        x = columns[net]
        drawing.box(top, "met1", x - mos.COLUMN / 2, n_low, x + mos.COLUMN / 2, p_high)
    mos.via1(drawing, top, columns["selb"], track_selb, met1=False)
    mos.via1(drawing, top, columns["sel"], track_sel, met1=False)

    # code on the first gate, selb fed back to the second
    first, second = nrow_d.gates
    code_x = on_grid((first.left + first.right) / 2)
    _gate_head(drawing, top, first, code_y)
    mos.via1(drawing, top, code_x, code_y)
    link_x = on_grid((second.left + second.right) / 2)
    _gate_head(drawing, top, second, link_y, met1=False)
    half = mos.LICON / 2
    drawing.box(top, "li", columns["selb"] - half, link_y - half, link_x + half, link_y + half)
    drawing.box(top, "mcon", columns["selb"] - half, link_y - half, columns["selb"] + half, link_y + half)

    # vdd tap strip in the driver well
    strip = kdb.DBox(prow_d.diff.left, prow_d.diff.top + 0.4, prow_d.diff.right, prow_d.diff.top + 0.4 + RING)
    _tap_strip(drawing, top, strip)
    well = kdb.DBox(prow_d.diff.left - R["difftap.10"], prow_d.diff.bottom - R["difftap.8"],
                    prow_d.diff.right + R["difftap.10"], strip.top + R["difftap.10"])
    drawing.box(top, "nwell", well.left, well.bottom, well.right, well.top)
    supply = {net: x for net, x in prow_d.columns}["vdd"]
    drawing.box(top, "met1", supply - mos.COLUMN / 2, prow_d.diff.top - 0.1, supply + mos.COLUMN / 2, strip.top)
    drawing.pin(top, "met1", "vdd", kdb.DBox(strip.left, strip.bottom, strip.right, strip.top))

    ground = {net: x for net, x in nrow_d.columns}["vss"]
    return {"selb": columns["selb"], "sel": columns["sel"], "vss": ground,
            "vss_top": nrow_d.diff.top - 0.1, "code_x": code_x, "code_y": code_y}


LICONHALF = mos.LICON / 2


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


def _tap_strip(drawing, top, strip):
    drawing.box(top, "tap", strip.left, strip.bottom, strip.right, strip.top)
    grow = R["psd.5b"]
    drawing.box(top, "nsdm", strip.left - grow, strip.bottom - grow, strip.right + grow, strip.top + grow)
    drawing.box(top, "li", strip.left, strip.bottom, strip.right, strip.top)
    drawing.box(top, "met1", strip.left, strip.bottom, strip.right, strip.top)
    half = mos.LICON / 2
    y = strip.center().y
    from .layout import contact_row
    for x in contact_row(strip.left, strip.right, mos.LICON, R["licon.2"] + 0.01, border=0.12):
        drawing.box(top, "licon", x - half, y - half, x + half, y + half)
    for x in contact_row(strip.left, strip.right, mos.MCON, R["ct.2"] + 0.01, border=0.12):
        drawing.box(top, "mcon", x - half, y - half, x + half, y + half)

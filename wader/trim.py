"""The signed trim DAC: 31 double units and one single unit in thermometer order, their decoders and the sign steering.

The magnitude c5..c0 turns on c0 single unit and (c5..c1) double units. Double unit k sits in row
k // 8 and column k % 8, and is on when its row is full or when its row is the active one and its
column is below the active column. The sign bit c6 sends the summed units straight to the output
(sinking) or through the 1:1 pfet mirror into it (sourcing).
"""

import klayout.db as kdb

from . import logic, mos
from . import mirror as mirrors
from . import placement as places
from .devices import tap_ring
from .layout import UNIT_PROPERTY, Drawing, contact_row, on_grid, write_views
from .placement import Tracks
from .router import draw as draw_routing, route
from .tech import RULES as R, TRACK_WIDTH, TRACK_SPACE, mos_subckt

BITS = 7
MAGNITUDE = 63
ROWS, COLUMNS = 4, 8
DOUBLES = 31

# devices as (kind, w, l) in um
UNIT = ("nfet_01v8_lvt", 0.505, 12.0)          # the 5.6 % trim unit
SELECT = ("nfet_01v8_lvt", 0.42, 0.5)
SIGN = ("nfet_01v8_lvt", 1.0, 0.5)
MIRROR = ("pfet_01v8_lvt", 2.0, 12.0)          # trim_mirror's unit, two a side
LOGIC = {"n": ("nfet_01v8", 0.42, 0.15), "p": ("pfet_01v8", 0.42, 0.15)}

PORTS = [f"c{bit}" for bit in range(BITS)] + ["ubias", "out", "vdd_trim", "vss"]


class TrimError(ValueError):
    pass


def device(name, drain, gate, source, body, kind):
    model, width, length = kind
    return f"X{name} {drain} {gate} {source} {body} {mos_subckt(model)} l={length:g} w={width:g}"


# decoders, standard-vt static CMOS on vdd_trim

def inverter(name, a, out):
    return [device(f"{name}p", out, a, "vdd_trim", "vdd_trim", LOGIC["p"]),
            device(f"{name}n", out, a, "vss", "vss", LOGIC["n"])]


def nand(name, inputs, out):
    lines = [device(f"{name}p{index}", out, a, "vdd_trim", "vdd_trim", LOGIC["p"]) for index, a in enumerate(inputs)]
    nodes = [out] + [f"{name}_{index}" for index in range(1, len(inputs))] + ["vss"]
    lines += [device(f"{name}n{index}", nodes[index], a, nodes[index + 1], "vss", LOGIC["n"])
              for index, a in enumerate(inputs)]
    return lines


def nor(name, inputs, out):
    nodes = ["vdd_trim"] + [f"{name}_{index}" for index in range(1, len(inputs))] + [out]
    lines = [device(f"{name}p{index}", nodes[index + 1], a, nodes[index], "vdd_trim", LOGIC["p"])
             for index, a in enumerate(inputs)]
    lines += [device(f"{name}n{index}", out, a, "vss", "vss", LOGIC["n"]) for index, a in enumerate(inputs)]
    return lines


# (name, gate, inputs, output) from the left of the decoder block
DECODER = [
    ("DIS", "inv", ["c6"], "nc6"),
    ("DI5", "inv", ["c5"], "nc5"),
    ("DI4", "inv", ["c4"], "nc4"),
    ("DRA0", "nor", ["c5", "c4"], "ra0"),
    ("DRA1", "nor", ["c5", "nc4"], "ra1"),
    ("DRA2", "nor", ["nc5", "c4"], "ra2"),
    ("DRF0", "nand", ["nc5", "nc4"], "rf0"),
    ("DRF2", "nor", ["nc5", "nc4"], "rf2"),
    ("DI3", "inv", ["c3"], "nc3"),
    ("DI2", "inv", ["c2"], "nc2"),
    ("DI1", "inv", ["c1"], "nc1"),
    ("DCT2", "nand", ["c2", "c1"], "ct2"),
    ("DCT4", "nor", ["c2", "c1"], "ct4"),
    ("DCL2", "nand", ["nc3", "ct2"], "cl2"),
    ("DCL4", "nor", ["nc3", "ct4"], "cl4"),
    ("DCL0", "nand", ["nc3", "nc2", "nc1"], "cl0"),
    ("DCL1", "nand", ["nc3", "nc2"], "cl1"),
    ("DCL5", "nor", ["nc3", "nc2"], "cl5"),
    ("DCL6", "nor", ["nc3", "nc2", "nc1"], "cl6"),
]


def decoders():
    """Row signals full (rf) and active (ra), column signals below-active (cl), and the sign's inverse.

    The row r is c5 c4 and the column c is c3 c2 c1, with cl[q] asserted when c > q.
    """
    lines = []
    for name, kind, inputs, out in DECODER:
        if kind == "inv":
            lines += inverter(name, inputs[0], out)
        else:
            lines += (nand if kind == "nand" else nor)(name, inputs, out)
    return lines


# row and column signals of every position; rf1 is c5, rf3 never asserts, ra3 is rf2, cl3 is c3
ROW_FULL = {0: "rf0", 1: "c5", 2: "rf2"}
ROW_ACTIVE = {0: "ra0", 1: "ra1", 2: "ra2", 3: "rf2"}
COLUMN_BELOW = {0: "cl0", 1: "cl1", 2: "cl2", 3: "c3", 4: "cl4", 5: "cl5", 6: "cl6"}


def units(unit=UNIT):
    """Unit devices and their selects: double unit k is two unit devices on drain dk."""
    lines = []
    for k in range(DOUBLES):
        row, column = divmod(k, COLUMNS)
        drain = f"d{k}"
        for half in "ab":
            lines.append(device(f"U{k}{half}", drain, "ubias", "vss", "vss", unit))
        if row in ROW_FULL:
            lines.append(device(f"SF{k}", drain, ROW_FULL[row], "sum", "vss", SELECT))
        if column in COLUMN_BELOW:
            lines.append(device(f"SA{k}", drain, ROW_ACTIVE[row], f"x{k}", "vss", SELECT))
            lines.append(device(f"SC{k}", f"x{k}", COLUMN_BELOW[column], "sum", "vss", SELECT))

    # the lowest magnitude bit is one unit of its own
    lines.append(device("U31", "d31", "ubias", "vss", "vss", unit))
    lines.append(device("S31", "d31", "c0", "sum", "vss", SELECT))
    return lines


def steering():
    """Sinking straight to the output, or sourcing through the pfet mirror of two units a side."""
    lines = [device("GN", "sum", "nc6", "out", "vss", SIGN),
             device("GP", "sum", "c6", "pdiode", "vss", SIGN)]
    for index in range(2):
        lines.append(device(f"MA{index}", "pdiode", "pdiode", "vdd_trim", "vdd_trim", MIRROR))
        lines.append(device(f"MB{index}", "out", "pdiode", "vdd_trim", "vdd_trim", MIRROR))
    # the end dummies of the mirror row
    for index in range(2):
        lines.append(device(f"MD{index}", "vdd_trim", "vdd_trim", "vdd_trim", "vdd_trim", MIRROR))
    return lines


def netlist(name="trim_dac", unit=UNIT):
    if unit[0] != UNIT[0]:
        raise TrimError(f"--unit: the trim unit is {UNIT[0]}, not {unit[0]}")
    lines = [f"* {name}: signed trim DAC written by wader.trim", f".subckt {name} " + " ".join(PORTS)]
    lines += units(unit) + steering() + decoders()
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# layout

# Each decoder row is split into two bands of four double units, which keeps the array near square
BANDS = 2 * ROWS
BAND_COLUMNS = COLUMNS // 2
SLOTS = 2 * BAND_COLUMNS
BAND_TRACKS = BAND_COLUMNS + 1       # a drain track for every column, and vss or sum
STRIPS = COLUMNS // 2                # strip slots of a select block, half of them for each band of a row
ABOVE_BAND = 1.52                    # diffusion to the next band's lowest track, clear of the heads' vias
UNIT_GAP = R["difftap.3"]
STRIP_GAP = R["difftap.3"]
# Contact to gate in the series selects, so the column heads keep a met1 space from the sum column
SELECT_GAP = 0.2
BLOCK_GAP = 0.6
TRACKS = Tracks(TRACK_WIDTH["met2"], TRACK_SPACE["met2"])
HALF = TRACKS.width / 2
LINE = TRACK_WIDTH["met3"]
LINE_PITCH = LINE + TRACK_SPACE["met3"]
RING = 0.41
CLEAR = 0.6
UNIT_MIRROR = mirrors.Mirror(UNIT[0], UNIT[1], UNIT[2], (1, 1), "AB")

FEEDS = ["c1", "c2", "c4", "c3", "c5", "c6"]     # code bits into the decoder; the last three run on up
EXPORTED = set(ROW_FULL.values()) | set(ROW_ACTIVE.values()) | set(COLUMN_BELOW.values()) | {"nc6"}
CHANNEL_TOP = -0.8                   # under the lowest band's tracks and their vias
STEERING_GAP = 0.45                  # contact to gate, so a head clears the column rising past it
SOURCING = mirrors.Mirror(MIRROR[0], MIRROR[1], MIRROR[2], (1, 1), "ABBA", 1)
# Decoder to the mirror's pdiode stub, which keeps the n-well space between the two wells
MIRROR_GAP = 1.8
RAIL_CLEAR = 0.75                    # decoder nmos to the vss rail, with a tap strip under the rail


def via_stack(drawing, cell, x, y):
    mos.via1(drawing, cell, x, y)
    mos.via2(drawing, cell, x, y)


def track_via2(drawing, cell, x, y):
    """Via2 on a horizontal met2 track, with the wider enclosure along the track."""
    half = mos.VIA2 / 2
    drawing.box(cell, "via2", x - half, y - half, x + half, y + half)
    side = half + R["via2.5"]
    drawing.box(cell, "met2", x - side, y - HALF, x + side, y + HALF)
    edge = half + R["m3.4"]
    drawing.box(cell, "met3", x - edge, y - edge, x + edge, y + edge)


def vline(drawing, cell, x, low, high):
    drawing.box(cell, "met3", x - LINE / 2, low, x + LINE / 2, high)


def tap_strip(drawing, cell, left, right, y):
    strip = kdb.DBox(left, y - RING / 2, right, y + RING / 2)
    drawing.box(cell, "tap", strip.left, strip.bottom, strip.right, strip.top)
    drawing.box(cell, "li", strip.left, strip.bottom, strip.right, strip.top)
    grow = R["psd.5b"]
    drawing.box(cell, "psdm", strip.left - grow, strip.bottom - grow, strip.right, strip.top + grow)
    size = mos.LICON
    for x in contact_row(strip.left, strip.right, size, R["licon.2"] + 0.01, border=0.12):
        drawing.box(cell, "licon", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# the unit array in bands, each with its selects at the right

def band_columns(band):
    """Decoder row and columns of a band."""
    half = band % 2
    return band // 2, range(half * BAND_COLUMNS, (half + 1) * BAND_COLUMNS)


def unit_slots(band):
    """(slot, device, drain, flipped) of a band's units; a double unit's halves face each other."""
    row, columns = band_columns(band)
    slots = []
    for slot, column in enumerate(columns):
        k = row * COLUMNS + column
        if k < DOUBLES:
            slots += [(2 * slot, f"U{k}a", f"d{k}", False), (2 * slot + 1, f"U{k}b", f"d{k}", True)]
        else:
            slots.append((2 * slot, f"U{k}", f"d{k}", False))
    return slots


class Floor:
    """x of the units, the select blocks and the vertical met3 lines, the same in every band."""

    def __init__(self, unit_row, unit_bar):
        self.unit = unit_row
        self.bar = unit_bar
        self.pitch = on_grid(unit_row.diff.width() + UNIT_GAP)
        self.units_right = on_grid((SLOTS - 1) * self.pitch + unit_row.diff.width())
        self.ring_left = -CLEAR - 0.2
        self.ubias = on_grid(unit_bar.left + HALF)
        self.select = on_grid(self.units_right + 2 * BLOCK_GAP + LINE)
        self.sum = on_grid(self.select - BLOCK_GAP - LINE / 2)
        strip = mos.plan_row(SELECT[0], SELECT[1], SELECT[2], ["a", "sum", "b"], 1, 0, 0, "f", dummies=False)
        self.full_pitch = on_grid(strip.diff.width() + STRIP_GAP)
        self.series = on_grid(self.select + STRIPS * self.full_pitch + BLOCK_GAP)
        strip = mos.plan_row(SELECT[0], SELECT[1], SELECT[2], ["a", "sum", "b"], 2, 0, 0, "s", dummies=False,
                             gap=SELECT_GAP)
        self.series_pitch = on_grid(strip.diff.width() + STRIP_GAP)
        self.series_right = on_grid(self.series + (STRIPS - 1) * self.series_pitch + strip.columns[1][1]
                                    + mos.LICON / 2 + mos.END_DIFF)
        self.bases = []              # lowest track of every band
        self.rows = []               # diffusion bottom of every band

    def full_line(self, band):
        """x of a band's row-full line, over the single unit's switch or along the band's own comb.

        The two bands of a row have their row-full strips side by side, so each has a line.
        """
        row, _ = band_columns(band)
        head = on_grid(self.select + mos.END_DIFF + mos.LICON + mos.CONTACT_GAP + mos.BAR / 2)
        if band % 2 == 0:
            return on_grid(head + row * LINE_PITCH)
        head = on_grid(head + STRIPS // 2 * self.full_pitch)
        return head if row not in ROW_FULL else on_grid(head + (row + 1) * LINE_PITCH)

    def active_line(self, band):
        row, _ = band_columns(band)
        return on_grid(self.series_right + 0.8 + row * LINE_PITCH)


def draw_band(drawing, top, floor, unit_cell, band, base):
    """One band of units with its selects, over its drain tracks; returns the band's line points."""
    y0 = on_grid(TRACKS[base + BAND_TRACKS - 1] + HALF + R["m2.2"] + R["poly.8"])
    unit_row, bar = floor.unit, floor.bar
    width, height = unit_row.diff.width(), unit_row.diff.height()
    (_, source_x), (_, drain_x) = unit_row.columns
    columns, bars = [], []
    for slot, device, drain, flipped in unit_slots(band):
        x = on_grid(slot * floor.pitch)
        if flipped:
            trans = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(x + width, y0))
            edge = lambda value: on_grid(x + width - value)
        else:
            trans = kdb.DTrans(kdb.DVector(x, y0))
            edge = lambda value: on_grid(x + value)
        instance = top.insert(kdb.DCellInstArray(unit_cell.cell_index(), trans))
        instance.set_property(UNIT_PROPERTY, device)
        columns += [("vss", edge(source_x), y0 + height), (drain, edge(drain_x), y0 + height)]
        bars += [edge(bar.left), edge(bar.right)]
    gate_y = on_grid(y0 + bar.center().y)
    drawing.box(top, "met1", min(bars), y0 + bar.bottom, max(bars), y0 + bar.top)

    # one implant and one threshold marker over the band
    grow = R["nsd.5a"]
    drawing.box(top, "nsdm", -grow, y0 - grow, floor.series_right + grow, y0 + height + grow)
    reach = mos.BAR_GAP + mos.BAR + R["lvtn.4b"]
    drawing.box(top, "lvtn", -R["lvtn.4b"], y0 - reach, floor.series_right + R["lvtn.4b"], y0 + height + reach)

    lines = {"ubias": [(floor.ubias, gate_y)]}
    via_stack(drawing, top, floor.ubias, gate_y)
    columns += _selects(drawing, top, floor, band, y0, lines)

    # drain tracks, vss under the units and sum under the selects
    nets = list(dict.fromkeys(net for net, _, _ in columns if net not in ("vss", "sum")))
    track = {net: TRACKS[base + index] for index, net in enumerate(nets)}
    track["vss"] = track["sum"] = TRACKS[base + BAND_TRACKS - 1]
    for net, x, column_top in columns:
        low, _ = mos.column_extent(0, column_top - y0)
        drawing.box(top, "met1", x - mos.COLUMN / 2, track[net], x + mos.COLUMN / 2, y0 + low + 0.01)
        mos.via1(drawing, top, x, track[net])
    ends = {"vss": [floor.ring_left - RING / 2], "sum": [floor.sum]}
    for net, x, _ in columns:
        ends.setdefault(net, []).append(x)
    for net, xs in ends.items():
        y = track[net]
        drawing.box(top, "met2", min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)
    mos.via1(drawing, top, floor.ring_left - RING / 2, track["vss"], met1=False)
    track_via2(drawing, top, floor.sum, track["sum"])
    lines["sum"] = [(floor.sum, track["sum"])]
    return lines, y0


def _selects(drawing, top, floor, band, y0, lines):
    """Row-full and series select strips, their combs and column heads; returns their contact columns.

    The strip of columns 2i and 2i + 1 stands in slot i of its block, so a column's
    head is at the same x in every band and its line runs straight down.
    """
    row, band_cols = band_columns(band)
    first = row * COLUMNS
    pairs = list(band_cols)[::2]
    columns = []
    height = y0 + SELECT[1]

    # row full, or the single unit's own switch in the last row
    strips, signal = [], None
    if row in ROW_FULL:
        signal = ROW_FULL[row]
        for column in pairs:
            nets = [f"d{first + column}", "sum", f"d{first + column + 1}"]
            strips.append(mos.plan_row(SELECT[0], SELECT[1], SELECT[2], nets, 1,
                                       floor.select + column // 2 * floor.full_pitch, y0, f"f{band}_{column}_",
                                       dummies=False))
    elif band % 2:
        signal = "c0"
        strips.append(mos.plan_row(SELECT[0], SELECT[1], SELECT[2], ["d31", "sum"], 1,
                                   floor.select + STRIPS // 2 * floor.full_pitch, y0, "f31_", dummies=False))
    for strip in strips:
        mos.draw_row(drawing, top, strip)
        columns += [(net, x, height) for net, x in strip.columns]
    if strips:
        gates = [gate for strip in strips for gate in strip.gates]
        comb, _ = mos.gate_comb(drawing, top, strips[0], gates, above=True, outward=1)
        x = floor.full_line(band)
        via_stack(drawing, top, x, comb.center().y)
        lines.setdefault(signal, []).append((x, comb.center().y))

    # row active then column, in series
    active = []
    for low in pairs:
        nets = [f"d{first + low}", "sum"] + ([f"d{first + low + 1}"] if low + 1 in COLUMN_BELOW else [])
        strip = mos.plan_row(SELECT[0], SELECT[1], SELECT[2], nets, 2, floor.series + low // 2 * floor.series_pitch,
                             y0, f"s{band}_{low}_", dummies=False, gap=SELECT_GAP)
        mos.draw_row(drawing, top, strip)
        columns += [(net, x, height) for net, x in strip.columns]
        for gate in strip.gates:
            stage = int(gate.name.rsplit("_", 1)[1])
            if stage == (0 if gate.string == 0 else 1):
                active.append(gate)
                continue
            outward = -1 if gate.string == 0 else 1
            head, _ = mos.gate_comb(drawing, top, strip, [gate], above=True, outward=outward)
            x = logic.head_x(gate, outward)
            y = on_grid(head.center().y)
            via_stack(drawing, top, x, y)
            lines.setdefault(COLUMN_BELOW[low + gate.string], []).append((x, y))

    # the row-active comb runs under the strips to its contact past the block
    low = y0 - mos.BAR_GAP - mos.BAR
    contact = floor.active_line(band)
    for gate in active:
        drawing.box(top, "poly", gate.left, low + mos.BAR, gate.right, y0)
    drawing.box(top, "poly", min(gate.left for gate in active), low, contact + mos.BAR / 2, low + mos.BAR)
    mos.poly_contacts(drawing, top, contact - mos.BAR / 2, contact + mos.BAR / 2, low)
    y = on_grid(low + mos.BAR / 2)
    via_stack(drawing, top, contact, y)
    lines.setdefault(ROW_ACTIVE[row], []).append((contact, y))
    return columns


def draw_array(drawing, top):
    """The bands from the bottom; returns the floor and the points every line must reach."""
    unit_cell, unit_row, bar = mirrors.unit_cell(drawing, f"{top.name}_unit", UNIT_MIRROR)
    floor = Floor(unit_row, bar)
    base, lines = 0, {}
    for band in range(BANDS):
        points, y0 = draw_band(drawing, top, floor, unit_cell, band, base)
        floor.bases.append(base)
        floor.rows.append(y0)
        for net, found in points.items():
            lines.setdefault(net, []).extend(found)
        base = TRACKS.reaching(y0 + ABOVE_BAND)
    return floor, lines


def unit_placement(floor):
    """Every unit in one group.

    The halves a and b of the double units cannot share the array's centroid, because
    the single unit sits off the centre of a grid of 64 slots.
    """
    units = [places.Unit(device, "unit", band, slot) for band in range(BANDS)
             for slot, device, _, _ in unit_slots(band)]
    placement = places.Placement(BANDS, SLOTS, 0, 0, {"unit": len(units)}, units)
    placement.pitch_x = floor.pitch
    placement.pitch_y = on_grid(floor.rows[1] - floor.rows[0])
    return placement


# decoders, sign steering and the sourcing mirror under the array

def pin_centre(drawing, cell, layer, text):
    for shape in cell.shapes(drawing.layer(layer)).each():
        if shape.is_text() and shape.text_string == text:
            return shape.dbbox().center()
    raise TrimError(f"the mirror has no {text} pin")


def draw_bottom(drawing, top, floor, lines):
    """Decoders, the mirror and the steering from the left, under a channel that wires them to the array's lines.

    Returns the decoder's vss rail as (left end, y).
    """
    half = logic.BRANCH / 2
    cells = [logic.Cell(*gate) for gate in DECODER]
    feeds, right = logic.plan(cells, FEEDS, floor.ring_left + CLEAR, LOGIC)
    middle, outputs = logic.pins(cells)
    middle += [(name, feeds[name], "top") for name in FEEDS]

    # the mirror right of the decoder's n-well, with the steering strip next to its output
    sourcing = drawing.cell(f"{top.name}_mirror")
    ring = mirrors.draw(drawing, sourcing, SOURCING, mirrors.build_placement(SOURCING))
    ref = pin_centre(drawing, sourcing, "met2_pin", "ref")
    out = pin_centre(drawing, sourcing, "met2_pin", "out")
    stub = mirrors.PIN_LENGTH / 2
    dx = on_grid(right + MIRROR_GAP - (ref.x - stub))
    ref_x = on_grid(ref.x - stub + HALF + dx)
    # the steering stays right of the array's lines that come down into the channel
    lines_right = max(x for net, points in lines.items() for x, _ in points if net not in ("ubias", "c0"))
    steering = mos.plan_row(SIGN[0], SIGN[1], SIGN[2], ["out", "sum", "pdiode"], 1,
                            on_grid(max(out.x + stub + dx + 0.4, lines_right + 1.0)), 0.0, "g", dummies=False,
                            gap=STEERING_GAP)
    heads = {"nc6": (steering.gates[0], -1), "c6": (steering.gates[1], 1)}
    columns = dict(steering.columns)

    upper = [(net, x, "top") for net, points in lines.items() if net not in ("ubias", "c0")
             for x in sorted({x for x, _ in points})]
    upper += [(net, x, "bottom") for net, x in outputs.items() if net in EXPORTED]
    upper += [(name, feeds[name], "bottom") for name in FEEDS[3:]]
    upper += [("sum", columns["sum"], "bottom"), ("pdiode", columns["pdiode"], "bottom"), ("pdiode", ref_x, "bottom")]
    upper += [(net, logic.head_x(gate, side), "bottom") for net, (gate, side) in heads.items()]

    # heights from the top down
    upper_bottom = on_grid(CHANNEL_TOP - logic.channel_height(upper))
    rail = on_grid(upper_bottom - 0.3)
    n_y = on_grid(rail - RAIL_CLEAR - LOGIC["n"][1])
    middle_top = on_grid(n_y - mos.BAR_GAP - mos.BAR)
    middle_bottom = on_grid(middle_top - max(logic.channel_height(middle), 1.2))
    p_y = on_grid(middle_bottom - mos.BAR_GAP - mos.BAR - LOGIC["p"][1])

    # decoder gates, their n-well and ntap ring, and the middle channel crossing the ring's top side
    logic.draw(drawing, top, cells, p_y, n_y, middle_bottom, middle_top)
    logic.implants(drawing, top, cells)
    p_left = min(cell.p.diff.left for cell in cells)
    p_right = max(cell.p.diff.right for cell in cells)
    well = tap_ring(drawing, top, kdb.DBox(p_left - 0.4, p_y - 0.4, p_right + 0.4, middle_bottom + 0.3), "ntap",
                    RING, metal_sides=(0,))
    draw_routing(drawing, top, route(logic.channel(middle, middle_bottom, middle_top)))
    rail_left = logic.supplies(drawing, top, cells, well.outer.bottom + 0.1, rail)
    for cell in cells:
        x = outputs[cell.out]
        if cell.out in EXPORTED:
            drawing.box(top, "met1", x - half, cell.n.diff.center().y, x + half, upper_bottom)
    for name, x in feeds.items():
        if name in FEEDS[3:]:
            drawing.box(top, "met1", x - half, middle_top, x + half, upper_bottom)
        drawing.pin(top, "met1", name, kdb.DBox(x - half, middle_top, x + half, n_y))

    # mirror, and the vdd_trim bar between the two n-wells
    dy = on_grid(well.outer.bottom - ring.outer.bottom)
    drawing.place(top, sourcing, dx, dy)
    drawing.box(top, "met1", ref_x - half, ref.y + dy, ref_x + half, upper_bottom)
    mos.via1(drawing, top, ref_x, on_grid(ref.y + dy))
    bar = kdb.DBox(well.outer.right - 0.2, well.outer.bottom, ring.outer.left + dx + 0.2, well.outer.bottom + RING)
    drawing.pin(top, "met1", "vdd_trim", bar)

    # steering, its output column down to the mirror's output
    out_y = on_grid(out.y + dy)
    steering = logic.lifted(steering, on_grid(out_y + 0.6))
    mos.draw_row(drawing, top, steering)
    mos.marker(drawing, top, steering)
    for gate, side in heads.values():
        head, _ = mos.gate_comb(drawing, top, steering, [gate], above=True, outward=side)
        x = logic.head_x(gate, side)
        drawing.box(top, "met1", x - half, head.center().y, x + half, upper_bottom)
    middle_y = steering.diff.center().y
    for name, x in steering.columns:
        if name == "out":
            drawing.box(top, "met1", x - half, out_y, x + half, middle_y)
            mos.via1(drawing, top, x, out_y)
            drawing.pin(top, "met2", "out", kdb.DBox(out.x + dx, out_y - HALF, x, out_y + HALF))
        else:
            drawing.box(top, "met1", x - half, middle_y, x + half, upper_bottom)

    # the array's lines drop to met1 at the upper channel's edge
    y = on_grid(CHANNEL_TOP + 0.2)
    for net, x, side in upper:
        if side == "top":
            via_stack(drawing, top, x, y)
            drawing.box(top, "met1", x - half, CHANNEL_TOP, x + half, y)
            vline(drawing, top, x, y - LINE / 2, max(high for at, high in lines[net] if at == x))
    draw_routing(drawing, top, route(logic.channel(upper, upper_bottom, CHANNEL_TOP)))
    return rail_left, rail


def generate(name, out_dir):
    drawing = Drawing()
    top = drawing.cell(name)
    floor, lines = draw_array(drawing, top)
    rail_left, rail = draw_bottom(drawing, top, floor, lines)

    # bias and the lowest code bit are pins on their own lines
    gates = [y for _, y in lines["ubias"]]
    vline(drawing, top, floor.ubias, min(gates) - LINE / 2, max(gates) + LINE / 2)
    drawing.pin(top, "met3", "ubias", kdb.DBox(floor.ubias - LINE / 2, min(gates), floor.ubias + LINE / 2, max(gates)))
    (x, y), = lines["c0"]
    low = on_grid(CHANNEL_TOP + 0.6)
    vline(drawing, top, x, low, y)
    drawing.pin(top, "met3", "c0", kdb.DBox(x - LINE / 2, low, x + LINE / 2, low + 0.6))

    # one ptap ring on vss round everything, with the decoder's rail on its right side
    inner = top.dbbox().enlarged(CLEAR, CLEAR)
    inner.left = floor.ring_left
    ring = tap_ring(drawing, top, inner, "ptap", RING)
    ground = on_grid(ring.met1_sides[3].center().x)
    drawing.box(top, "met2", rail_left, rail - HALF, ground, rail + HALF)
    mos.via1(drawing, top, ground, rail, met1=False)
    side = ring.met1_sides[2]
    drawing.pin(top, "met1", "vss", kdb.DBox(side.left, side.center().y - 0.5, side.right, side.center().y + 0.5))

    # Units in the middle bands, and the decoder nmos walled off by its n-well, are more than
    # 15 um from the ring (LU.2), so tap strips run from them into the ring.
    for band in (2, BANDS - 2):
        tap_strip(drawing, top, ring.inner.left, ring.inner.right, TRACKS[floor.bases[band] + 1])
    tap_strip(drawing, top, rail_left - 0.3, ring.inner.right, rail)

    write_views(drawing, out_dir, name, netlist(name), unit_placement(floor).to_json() + "\n")
    return top


def generate_test(name, out_dir):
    """One trim DAC and its trim bias side by side, joined on ubias, vdd_trim and vss.

    Both cells are built on their own and read back as sub-cells, so each keeps the layout it
    was signed off with. The centroid rule sees only the top cell's instances, so the placement
    lists the two cells as one group and the matched units are checked in each cell's own build.
    """
    import tempfile
    from pathlib import Path

    from . import trimbias

    ports = [f"c{bit}" for bit in range(BITS)] + ["ibias", "vcm", "out", "vdd_trim", "vss"]
    gap = 2.0                        # bias to DAC, crossed by the ubias and vss wires
    drop = 1.5                       # vdd_trim runs under the DAC on met3

    drawing = Drawing()
    with tempfile.TemporaryDirectory() as scratch:
        generate("trim_dac", Path(scratch) / "dac")
        trimbias.generate("trim_bias", Path(scratch) / "bias")
        drawing.layout.read(str(Path(scratch) / "dac" / "trim_dac.gds"))
        drawing.layout.read(str(Path(scratch) / "bias" / "trim_bias.gds"))
    dac, bias = drawing.layout.cell("trim_dac"), drawing.layout.cell("trim_bias")

    def pins(cell, dx=0.0, dy=0.0):
        found = {}
        for metal in ("met1", "met2", "met3"):
            shapes = list(cell.shapes(drawing.layer(f"{metal}_pin")).each())
            boxes = [shape.dbbox() for shape in shapes if not shape.is_text()]
            for shape in shapes:
                if shape.is_text():
                    point = kdb.DPoint(shape.dtext.x, shape.dtext.y)
                    box = next(box for box in boxes if box.contains(point))
                    found[shape.text_string] = (metal, box.moved(dx, dy))
        return found

    # bias left of the DAC, tops aligned
    top = drawing.cell(name)
    dx = on_grid(dac.dbbox().left - gap - bias.dbbox().right)
    dy = on_grid(dac.dbbox().top - bias.dbbox().top)
    drawing.place(top, dac, 0.0, 0.0, "trim_dac")
    drawing.place(top, bias, dx, dy, "trim_bias")
    dac_pins, bias_pins = pins(dac), pins(bias, dx, dy)

    # ubias straight across on met3, vss on met1 between the two ptap rings
    _, line = dac_pins["ubias"]
    _, pin = bias_pins["ubias"]
    if not line.bottom < pin.center().y < line.top:
        raise TrimError("the bias's ubias pin is beside the DAC's ubias line")
    drawing.box(top, "met3", pin.left, pin.bottom, line.right, pin.top)
    _, ring = dac_pins["vss"]
    _, pin = bias_pins["vss"]
    drawing.box(top, "met1", pin.left, pin.bottom, ring.right, pin.top)

    # vdd_trim from the DAC's bar down, under both cells and up to the turnaround's ring
    _, bar = dac_pins["vdd_trim"]
    _, pin = bias_pins["vdd_trim"]
    start = kdb.DPoint(on_grid(bar.center().x), on_grid(bar.center().y))
    end = kdb.DPoint(on_grid(pin.center().x), on_grid(pin.center().y))
    low = on_grid(min(dac.dbbox().bottom, bias.dbbox().bottom + dy) - drop)
    for point in (start, end):
        via_stack(drawing, top, point.x, point.y)
        vline(drawing, top, point.x, low - LINE / 2, point.y)
    drawing.box(top, "met3", end.x - LINE / 2, low - LINE / 2, start.x + LINE / 2, low + LINE / 2)

    for net in ports:
        metal, box = bias_pins[net] if net in ("ibias", "vcm") else dac_pins[net]
        drawing.pin(top, metal, net, box)

    units = [places.Unit("trim_bias", "cell", 0, 0), places.Unit("trim_dac", "cell", 0, 1)]
    placement = places.Placement(1, 2, 0, 0, {"cell": 2}, units)
    spice = [f"* {name}: trim DAC and its trim bias, written by wader.trim",
             netlist("trim_dac"), trimbias.netlist("trim_bias"),
             f".subckt {name} " + " ".join(ports),
             "Xdac " + " ".join(PORTS) + " trim_dac",
             "Xbias " + " ".join(trimbias.PORTS) + " trim_bias",
             f".ends {name}", ""]
    write_views(drawing, out_dir, name, "\n".join(spice), placement.to_json() + "\n")
    return top

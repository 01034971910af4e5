"""The resistor array of both ladders: 2 x 37 res_high_po units interleaved about one centre."""

from . import placement as places
from .devices import res_high_po
from .hand import res_length
from .layout import Drawing, on_grid, write_views
from .resarray import DEFAULT_OHMS, DEFAULT_WIDTH, UNIT_SPACE, draw_array
from .tech import res_subckt

LADDERS = ("a", "b")
BITS = 12
SLOTS = 2 * (2 * BITS + 2 + BITS - 1)          # 37 units a ladder
ORDER = [name for bit in range(BITS - 2, -1, -1) for name in (f"r{bit + 1}", f"b{bit}")] + ["t"]


def node(ladder, bit):
    return f"ref{ladder}" if bit == BITS - 1 else f"n{ladder}{bit}"


def node_on_top(bit):
    """Nodes alternate between the channels, so each series unit spans the row."""
    return bit % 2 == 1


def units(ladder, element):
    """The units of one element as (name, top net, bottom net)."""
    if element.startswith("r"):
        bit = int(element[1:])
        upper, lower = node(ladder, bit), node(ladder, bit - 1)
        top, bottom = (upper, lower) if node_on_top(bit) else (lower, upper)
        return [(f"{ladder}_{element}", top, bottom)]

    # a 2R leg: node, first unit, mid, second unit, the leg's pin on the node's side
    bit = 0 if element == "t" else int(element[1:])
    here, mid, pin = node(ladder, bit), f"m{ladder}{element[1:] or 't'}", f"l{ladder}{element[1:] or 't'}"
    if node_on_top(bit):
        return [(f"{ladder}_{element}_1", here, mid), (f"{ladder}_{element}_2", pin, mid)]
    return [(f"{ladder}_{element}_1", mid, here), (f"{ladder}_{element}_2", mid, pin)]


def ports():
    nets = []
    for ladder in LADDERS:
        nets += [f"ref{ladder}"] + [f"l{ladder}{bit}" for bit in range(BITS)] + [f"l{ladder}t"]
    return nets + ["vss"]


def sides(weights):
    """Signs (+1 puts ladder a on the left) that bring the weighted sum nearest zero."""
    reach = {0: []}
    for weight in weights:
        step = {}
        for total, signs in reach.items():
            for sign in (1, -1):
                step.setdefault(total + sign * weight, signs + [sign])
        reach = step
    best = min(reach, key=lambda total: (abs(total), total))
    return reach[best]


def slots():
    """Slot of every unit name, slots 0 to 73 from the left, the centre between 36 and 37.

    Both MSB legs take the two central mirror pairs. Every other element of
    ladder a takes the next pairs on one side and its twin in ladder b the same
    pairs on the other side, and the sides are chosen so that each ladder's
    centroid stays within half a slot over 37 units of the centre.
    """
    half = SLOTS // 2
    left = lambda pair: half - 1 - pair
    right = lambda pair: half + pair
    where = {"a_b11_1": left(0), "a_b11_2": right(0), "b_b11_1": left(1), "b_b11_2": right(1)}

    spans, pair = [], 2
    for element in ORDER:
        count = len(units("a", element))
        spans.append((element, list(range(pair, pair + count))))
        pair += count
    # twice the offset from the centre, in slots, for whole numbers
    weights = [sum(2 * taken + 1 for taken in pairs) for _, pairs in spans]
    for (element, pairs), sign in zip(spans, sides(weights)):
        for ladder, place in (("a", left if sign > 0 else right), ("b", right if sign > 0 else left)):
            for (name, _, _), taken in zip(units(ladder, element), pairs):
                where[name] = place(taken)
    return where


def build_placement():
    where = slots()
    placement = places.Placement(1, SLOTS, 0, 1, {ladder: SLOTS // 2 for ladder in LADDERS})
    by_slot = {slot: name for name, slot in where.items()}
    counter = 0
    for col in range(placement.grid_cols):
        slot = col - 1
        if slot in by_slot:
            name = by_slot[slot]
            placement.units.append(places.Unit(name, name[0], 0, col))
        else:
            placement.units.append(places.Unit(f"dummy{counter}", places.DUMMY, 0, col))
            counter += 1
    return placement


def heads():
    return {name: (top, bottom) for ladder in LADDERS for element in ["b11"] + ORDER
            for name, top, bottom in units(ladder, element)}


LINK = 1.0        # um, every ladder net's branch and trunk


def generate(name, out_dir, width=DEFAULT_WIDTH, length=None, link=LINK, trunk="met2"):
    if length is None:
        length = res_length(width, DEFAULT_OHMS)
    placement = build_placement()
    nets = heads()
    exits = {net: "through" for net in ports() if net.startswith("l")}
    exits.update({"refa": "through", "refb": "through"})

    drawing = Drawing()
    top = drawing.cell(name)
    tag = f"{width:.2f}".replace(".", "p")
    device = res_high_po(drawing, f"{name}_rhp_{tag}", width, length)
    placement.pitch_x = on_grid(width + UNIT_SPACE)
    widths = {net: link for pair in nets.values() for net in pair}
    draw_array(drawing, top, placement, device, nets, exits, widths=widths, trunk=trunk)

    write_views(drawing, out_dir, name, netlist(name, placement, nets, width, length), placement.to_json() + "\n")
    return placement


def netlist(name, placement, nets, width, length):
    model = res_subckt(width)
    lines = [f"* {name}: both ladders' res_high_po units, written by wader.ladder_array",
             f".subckt {name} " + " ".join(ports())]
    for unit in placement.units:
        top, bottom = ("vss", "vss") if unit.dummy else nets[unit.name]
        lines.append(f"XR{unit.name} {top} {bottom} vss {model} l={length:g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)

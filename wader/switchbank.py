"""Switch banks: the legs of both ladders in one deep n-well, in the order the ladder array presents its leg ends."""

import json
from dataclasses import dataclass, field

from . import ladder_array, switch
from .layout import Drawing, write_views

TRIMMED = ("b8", "b9", "b10", "b11")
LEG_PORTS = ("iout", "vcm", "vdd", "vss")


class BankError(ValueError):
    pass


@dataclass
class BankLeg:
    name: str                 # the ladder array's leg pin, la0 .. lbt, or "leg" in a single-leg cell
    table: str                # the leg table's key, b0 .. b11 or term
    leg: switch.Leg
    code: str                 # the code pin that steers it
    current: float = 0.0      # ladder current in A, from the leg table; 0 where no table gives one
    rows: switch.LegRows = None

    @property
    def nets(self):
        own = {"leg": self.name, "code": self.code, "sel": f"sel_{self.name}", "selb": f"selb_{self.name}"}
        own.update({net: net for net in LEG_PORTS})
        return own


@dataclass
class Bank:
    name: str
    blocks: list              # blocks left to right, each a list of tiers from the bottom, each a list of BankLeg
    ports: list
    legs: list = field(default_factory=list)      # every BankLeg in pin order
    order: list = field(default_factory=list)     # leg pins from left to right


def table_key(pin):
    end = pin[2:]
    return "term" if end == "t" else f"b{end}"


def code_pin(pin):
    ladder, end = pin[1], pin[2:]
    return f"t{ladder}" if end == "t" else f"d{ladder}{end}"


def leg_order():
    """Leg pins of both ladders from left to right along the array."""
    where = ladder_array.slots()
    ends = []
    for unit, (top, bottom) in ladder_array.heads().items():
        for net in (top, bottom):
            if net.startswith("l"):
                ends.append((where[unit], net))
    return [net for _, net in sorted(ends)]


def from_table(table):
    """switch.Leg of every table entry."""
    return {key: switch.Leg(size["fingers"], size["stack"], size["width_n"], size["width_p"])
            for key, size in table.items()}


def side_tiers(legs, centre):
    """Tiers of short fingers that stand about as high as the tall centre tier."""
    from .banklayout import tier_height

    short = legs[0].leg
    tall = centre[0].leg
    ratio = tier_height(tall.width_n, tall.width_p, False) / tier_height(short.width_n, short.width_p, True)
    return max(1, min(len(legs), round(ratio)))


def deal(legs, tiers, pitch=0.63, spare=3):
    """Legs onto tiers, each tier in the array's order, with the shortest longest tier whose leg pins
    can still step right along the upper edge in the array's order.

    A depth-first search over the legs in order; a leg's pin must lie in its own span and keep
    `spare` tracks of it free for the leg's other wires.
    """
    from .banklayout import TAP, TAP_SPACE, pin_tracks

    lengths = [switch.plan(leg.leg).right for leg in legs]
    counts = [pin_tracks(leg) for leg in legs]
    best = {"width": float("inf"), "rows": None}

    def search(index, cursors, rows, last):
        if max(cursors) + TAP >= best["width"]:
            return
        if index == len(legs):
            best["width"], best["rows"] = max(cursors) + TAP, [list(row) for row in rows]
            return
        tried_empty = False
        for tier in sorted(range(tiers), key=lambda t: cursors[t]):
            if not rows[tier]:
                if tried_empty:
                    continue
                tried_empty = True
            left = cursors[tier] + TAP + TAP_SPACE
            right = left + lengths[index]
            pin = left + 0.2 if last is None else max(left + 0.2, last + pitch)
            pin += (counts[index] - 1) * pitch
            if pin > right - 0.2 - spare * pitch:
                continue
            saved = cursors[tier]
            cursors[tier] = right + TAP_SPACE
            rows[tier].append(legs[index])
            search(index + 1, cursors, rows, pin)
            rows[tier].pop()
            cursors[tier] = saved

    search(0, [0.0] * tiers, [[] for _ in range(tiers)], None)
    if best["rows"] is None:
        raise BankError(f"no way to deal {len(legs)} legs onto {tiers} tiers with their pins in order")

    # Which tier stands where does not change the pins' order, so the tiers with the most pin
    # tracks go to the top, where those tracks are shortest.
    rows = [row for row in best["rows"] if row]
    return sorted(rows, key=lambda row: sum(counts[legs.index(leg)] for leg in row))


def plan_bank(name="sw_bank", table=None, tiers=None):
    """Untrimmed legs in side blocks of tiers dealt out in order; the trimmed legs in one tall centre tier."""
    if table is None:
        from .legs import LEGS as table
    sizes = from_table(table)
    order = leg_order()
    legs = [BankLeg(pin, table_key(pin), sizes[table_key(pin)], code_pin(pin),
                    table[table_key(pin)]["current_ua"] * 1e-6) for pin in order]
    centre = [leg for leg in legs if leg.table in TRIMMED]
    first = legs.index(centre[0])
    if legs[first:first + len(centre)] != centre:
        raise BankError("the trimmed legs do not stand together in the array's order")
    sides = (legs[:first], legs[first + len(centre):])
    tiers = tiers or side_tiers(sides[0], centre)
    blocks = []
    for side in (sides[0], None, sides[1]):
        if side is None:
            blocks.append([centre])
            continue
        blocks.append(deal(side, tiers))
    ports = [pin for pin in ladder_array.ports() if pin.startswith("l")]
    ports += ["iout", "vcm"] + [code_pin(pin) for pin in ports] + ["vdd", "vss"]
    by_pin = {leg.name: leg for leg in legs}
    return Bank(name, blocks, ports, [by_pin[pin] for pin in ports if pin in by_pin], order)


def plan_single(name, leg):
    single = BankLeg("leg", "leg", leg, "code")
    return Bank(name, [[[single]]], ["leg", "iout", "vcm", "code", "vdd", "vss"], [single], ["leg"])


# netlist and placement

def netlist(bank):
    lines = [f"* {bank.name}: lvt switch legs written by wader.switchbank", f".subckt {bank.name} " + " ".join(bank.ports)]
    for leg in bank.legs:
        if leg.rows is None:
            leg.rows = switch.plan(leg.leg)
        tag = leg.name
        lines += switch.device_lines(leg.rows, leg.nets, tag)
        lines += switch.driver_lines(leg.nets, tag)
    lines += [f".ends {bank.name}", ""]
    return "\n".join(lines)


def placement_json(bank):
    legs = []
    for column, block in enumerate(bank.blocks):
        for tier, members in enumerate(block):
            for leg in members:
                legs.append({"name": leg.name, "table": leg.table, "block": column, "tier": tier,
                             "fingers": leg.leg.fingers, "stack": leg.leg.stack, "width_n": leg.leg.width_n,
                             "width_p": leg.leg.width_p, "left": leg.rows.left if leg.rows else None,
                             "right": leg.rows.right if leg.rows else None})
    return json.dumps({"cell": bank.name, "ports": bank.ports, "legs": legs}, indent=1) + "\n"


def generate(bank, out_dir):
    """GDS, SPICE and placement of a planned bank."""
    from . import banklayout

    drawing = Drawing()
    top = drawing.cell(bank.name)
    banklayout.draw(drawing, top, bank)
    write_views(drawing, out_dir, bank.name, netlist(bank), placement_json(bank))
    return bank


def generate_bank(name, out_dir, table=None):
    return generate(plan_bank(name, table), out_dir)


def generate_single(name, out_dir, leg):
    switch.check(leg)
    return generate(plan_single(name, leg), out_dir)

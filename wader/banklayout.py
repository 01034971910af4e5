"""Switch bank drawing: tiers of leg strips in one deep n-well, met3 tracks to the drivers and the pins."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import mos
from .bankdrivers import PAIR_TRACKS, draw_drivers
from .devices import tap_ring
from .layout import on_grid
from .tech import RULES as R
from .tracks import Vertical, allocate, allocate_pairs
from .vias import TRACKS, stack, via_column, vline

HALF_VIA1 = R["via.1a"] / 2
BAND = mos.BAR_GAP + mos.BAR            # diffusion edge to the far edge of a gate comb
WELL_GAP = 1.7                          # ndiff top to pdiff bottom: both combs and their npc apart
RAIL = 0.32                             # as tall as a via1's met1 pad, which sits flush on it
RAIL_SPACE = R["m1.2"]
TAP = R["licon.1"] + 2 * R["licon.7"]
TAP_SPACE = R["difftap.3"]
WELL_OVER = R["difftap.10"]              # n-well islands past their outer tap columns
BLOCK_GAP = 1.65                        # n-well islands of neighbouring blocks, nwell.2a apart
SET_PITCH = 6.0                         # strip height served by one set of four buses
BUS_MIN = 0.3
BUS_MAX = 1.5
BUS_NETS = ("iout", "vcm", "leg", "m")
RING = 0.41
PTAP_CLEAR = 0.45                       # tiers to the vcm ptap ring, psdm.2 from the tap columns
PTAP_TO_WELL = 0.42                     # with PTAP_CLEAR and the ring, nwell.2a from the pmos islands
NWELL_BAND = 1.5                        # n-well ring over the deep n-well edge
NWELL_OUT = R["nwell.5a"]
BAND4 = 4.0                             # iout and vcm bands on met4 over each tier
BAND4_TALL = 12.0                       # the trimmed legs' tier carries their large currents along itself
# Bands and spines are wider than 3 um in places, so every met4 space is the wide-metal one (m4.5ab)
M4_SPACE = 0.4
SPINE = BLOCK_GAP - 2 * M4_SPACE       # met4 spines in the gaps between blocks
PIN = 0.6
GATE_BUS = 0.3
MIN_SPAN = 5 * TRACKS.pitch + 0.45      # tap column to leg end, for sel, selb, leg, iout and vcm
UP_SPACING = 5.0                        # leg width for each up track of leg, iout and vcm
UP_CURRENT = 0.3e-6                     # and leg current, for the untrimmed legs


@dataclass
class Tier:
    legs: list
    width_n: float
    width_p: float
    chains: bool
    left: float = 0.0
    right: float = 0.0
    n_y: float = 0.0
    taps: list = field(default_factory=list)     # left edges of the tap columns
    reach: float = 0.0                           # the block's right end, where the last leg's buses may run

    @property
    def p_y(self):
        return on_grid(self.n_y + self.width_n + WELL_GAP)

    @property
    def below(self):
        return BAND + (RAIL_SPACE + RAIL + RAIL_SPACE / 2 if self.chains else 0.2)

    @property
    def above(self):
        return self.below

    @property
    def bottom(self):
        return on_grid(self.n_y - self.below)

    @property
    def top(self):
        return on_grid(self.p_y + self.width_p + self.above)

    def bands(self):
        """iout along the tier's lower edge and vcm along its upper edge, on met4."""
        width = on_grid(min(BAND4 if self.chains else BAND4_TALL, (self.top - self.bottom - 0.4 - M4_SPACE) / 2))
        return {"iout": (on_grid(self.bottom + 0.2), on_grid(self.bottom + 0.2 + width)),
                "vcm": (on_grid(self.top - 0.2 - width), on_grid(self.top - 0.2))}

    def vdd_rail(self):
        y = self.n_y - BAND - RAIL_SPACE
        return kdb.DBox(self.left, on_grid(y - RAIL), self.right, on_grid(y))

    def vss_rail(self):
        y = self.p_y + self.width_p + BAND + RAIL_SPACE
        return kdb.DBox(self.left, on_grid(y), self.right, on_grid(y + RAIL))


def tier_height(width_n, width_p, chains):
    tier = Tier([], width_n, width_p, chains)
    return tier.top - tier.bottom


def lifted(row, dx, dy):
    moved = mos.shifted(row, dx)
    moved.diff = moved.diff.moved(0, dy)
    return moved


# plan

def place_tier(tier, left):
    """Tap column, leg, tap column, ... from x = left."""
    from . import switch

    x = left
    tier.left = left
    tier.taps = []
    for leg in tier.legs:
        tier.taps.append(x)
        x = on_grid(x + TAP + TAP_SPACE)
        leg.rows = switch.plan(leg.leg, x)
        # a narrow leg gets room for the five tracks it lands, its buses running on over the gap
        x = on_grid(max(leg.rows.right, tier.taps[-1] + MIN_SPAN) + TAP_SPACE)
    tier.taps.append(x)
    tier.right = on_grid(x + TAP)


def plan_blocks(bank, x0, y0):
    """Tiers of every block, bottom-aligned at y0, blocks left to right from x0."""
    blocks = []
    x = x0
    for block in bank.blocks:
        tiers = []
        for members in block:
            sizes = {(leg.leg.width_n, leg.leg.width_p) for leg in members}
            if len(sizes) != 1:
                raise ValueError(f"tier {[leg.name for leg in members]}: legs of one tier share one finger")
            (width_n, width_p), = sizes
            tiers.append(Tier(members, width_n, width_p, any(leg.leg.stack > 1 for leg in members)))
        y = y0
        for tier in tiers:
            tier.n_y = on_grid(y + tier.below)
            place_tier(tier, x)
            y = tier.top
        right = max(tier.right for tier in tiers)
        for tier in tiers:
            tier.reach = right
        x = on_grid(right + BLOCK_GAP)
        blocks.append(tiers)
    return blocks


# strips

def tap_column(drawing, cell, left, bottom, top, kind):
    """Contacted tap as tall as a strip, with met1 over its contacts."""
    implant = "psdm" if kind == "p" else "nsdm"
    right = on_grid(left + TAP)
    drawing.box(cell, "tap", left, bottom, right, top)
    grow = R["psd.5b"]
    drawing.box(cell, implant, left - grow, bottom - grow, right + grow, top + grow)
    mos._contact_column(drawing, cell, on_grid((left + right) / 2), bottom, top)
    return on_grid((left + right) / 2)


def bus_sets(bottom, top):
    """Centres and width of the met2 buses over a strip, in sets of iout, vcm, leg and m."""
    low, high = mos.column_extent(bottom, top)
    sets = max(1, int((high - low) // SET_PITCH))
    pitch = (high - low) / sets
    width = min(BUS_MAX, (pitch - len(BUS_NETS) * R["m2.2"]) / len(BUS_NETS))
    width = on_grid(width - 0.0025) if width > BUS_MIN else width
    if width < BUS_MIN - 1e-9:
        raise ValueError(f"a {top - bottom:g} um strip holds no four buses of {BUS_MIN:g} um")
    centres = {net: [] for net in BUS_NETS}
    for index in range(sets):
        start = low + index * pitch + R["m2.2"] / 2 + width / 2
        for slot, net in enumerate(BUS_NETS):
            centres[net].append(on_grid(start + slot * (width + R["m2.2"])))
    return centres, width


def comb(drawing, cell, row, gates, above):
    """Poly bar along the whole island, tied to the gates given; returns its met1 bar."""
    left = min(gate.left for gate in row.gates)
    right = max(gate.right for gate in row.gates)
    if above:
        low = row.diff.top + mos.BAR_GAP
        for gate in gates:
            drawing.box(cell, "poly", gate.left, row.diff.top, gate.right, low)
    else:
        low = row.diff.bottom - mos.BAR_GAP - mos.BAR
        for gate in gates:
            drawing.box(cell, "poly", gate.left, low + mos.BAR, gate.right, row.diff.bottom)
    drawing.box(cell, "poly", left, low, right, low + mos.BAR)
    bar, _ = mos.poly_contacts(drawing, cell, left, right, low)
    return bar


def gate_bus(drawing, cell, bar, left, right):
    """Met2 along the whole leg over a steering comb, so a track anywhere above the leg lands on it."""
    y = on_grid(bar.center().y)
    box = drawing.box(cell, "met2", left, y - GATE_BUS / 2, right, y + GATE_BUS / 2)
    for x in mos.contact_row(bar.left, bar.right, R["via.1a"], 1.0, border=0.1):
        drawing.box(cell, "via", x - HALF_VIA1, y - HALF_VIA1, x + HALF_VIA1, y + HALF_VIA1)
    return box


def leg_span(tier, leg):
    """x span of a leg's buses: from the tap column on its left, and the last leg to the tier's end."""
    index = tier.legs.index(leg)
    right = max(tier.right, tier.reach) if index == len(tier.legs) - 1 else tier.taps[index + 1] - TAP_SPACE
    return tier.taps[index], on_grid(right)


def draw_leg(drawing, cell, tier, leg, nets):
    """Both strips of a leg; returns the comb bars by net and the leg's bus centres."""
    bars = {}
    buses = {}
    for kind, y in (("n", tier.n_y), ("p", tier.p_y)):
        rows = {island: lifted(row, 0, y) for (k, island), row in leg.rows.rows.items() if k == kind}
        for row in rows.values():
            mos.draw_row(drawing, cell, row)
        implant = "nsdm" if kind == "n" else "psdm"
        first, last = min(r.diff.left for r in rows.values()), max(r.diff.right for r in rows.values())
        row = next(iter(rows.values()))
        grow = R["nsd.5a"]
        drawing.box(cell, implant, first - grow, row.diff.bottom - grow, last + grow, row.diff.top + grow)

        # combs: steering gates on both sides, chains toward their rail
        steer = rows["steer"]
        iout_gates = [gate for gate in steer.gates if gate.role == "iout"]
        vcm_gates = [gate for gate in steer.gates if gate.role == "vcm"]
        upper, lower = (iout_gates, vcm_gates) if kind == "n" else (vcm_gates, iout_gates)
        for side, gates in (("upper", upper), ("lower", lower)):
            bar = comb(drawing, cell, steer, gates, above=(side == "upper"))
            bars[(kind, side)] = gate_bus(drawing, cell, bar, *leg_span(tier, leg))
        if "chain" in rows:
            chain = rows["chain"]
            bar = comb(drawing, cell, chain, chain.gates, above=(kind == "p"))
            rail = tier.vss_rail() if kind == "p" else tier.vdd_rail()
            low, high = (bar.top, rail.bottom) if kind == "p" else (rail.top, bar.bottom)
            drawing.box(cell, "met1", bar.left, low - 0.05, bar.right, high + 0.05)

        # buses over the strip
        centres, width = bus_sets(row.diff.bottom, row.diff.top)
        columns = [(net, x) for island in rows.values() for net, x in island.columns]
        span = leg_span(tier, leg)
        for net in ("leg", "m"):
            if not any(column == net for column, _ in columns):
                continue
            for y in centres[net]:
                drawing.box(cell, "met2", span[0], y - width / 2, span[1], y + width / 2)
        for net, x in columns:
            for y in centres[net]:
                drawing.box(cell, "via", x - HALF_VIA1, y - HALF_VIA1, x + HALF_VIA1, y + HALF_VIA1)
        buses[kind] = (centres, width)
    return bars, buses


def pin_tracks(leg):
    """Tracks of an untrimmed leg's own current up to its pin, one for every UP_CURRENT, since that
    wire adds to the leg's drop."""
    return 1 + int(leg.current / UP_CURRENT)


def bus_stops(buses, net):
    return [y for kind in ("n", "p") for y in buses[kind][0][net]]


def bus_heights(buses, net):
    return {y: buses[kind][1] for kind in ("n", "p") for y in buses[kind][0][net]}


def draw_tier(drawing, cell, tier):
    """Strips, tap columns, wells, markers and each leg's iout and vcm buses; returns the tracks they need."""
    verticals = []
    for leg in tier.legs:
        bars, buses = draw_leg(drawing, cell, tier, leg, leg.nets)
        leg.bars, leg.buses = bars, buses

    # tap columns, and each leg's own iout and vcm buses; the vcm bus takes the tap column on its left
    # too. Buses shared along a tier made the legs' drops depend on their neighbours' currents.
    spans = {leg.name: {net: leg_span(tier, leg) for net in ("iout", "vcm")} for leg in tier.legs}
    for kind, y, width in (("n", tier.n_y, tier.width_n), ("p", tier.p_y, tier.width_p)):
        centres, bus = bus_sets(y, y + width)
        taps = [tap_column(drawing, cell, left, y, y + width, "p" if kind == "n" else "n") for left in tier.taps]
        for leg in tier.legs:
            for net, (left, right) in spans[leg.name].items():
                for bus_y in centres[net]:
                    drawing.box(cell, "met2", left, bus_y - bus / 2, right, bus_y + bus / 2)
        for x in taps:
            for bus_y in centres["vcm"]:
                drawing.box(cell, "via", x - HALF_VIA1, bus_y - HALF_VIA1, x + HALF_VIA1, bus_y + HALF_VIA1)

    # n-well island of the pmos strip, one lvt marker over the tier
    well_bottom = on_grid(tier.n_y + tier.width_n + WELL_GAP / 2)
    well_top = on_grid(tier.p_y + tier.width_p + BAND + 0.07)
    drawing.box(cell, "nwell", tier.left - WELL_OVER, well_bottom, tier.right + WELL_OVER, well_top)
    grow = R["lvtn.4b"]
    drawing.box(cell, "lvtn", tier.left - grow, tier.n_y - BAND - grow, tier.right + grow,
                tier.p_y + tier.width_p + BAND + grow)
    if tier.chains:
        for rail in (tier.vdd_rail(), tier.vss_rail()):
            drawing.box(cell, "met1", rail.left, rail.bottom, rail.right, rail.top)

    # tracks each leg needs
    for leg in tier.legs:
        for net, side in (("sel", "upper"), ("selb", "lower")):
            buses = [leg.bars[(kind, side)] for kind in ("n", "p")]
            stops = [on_grid(bus.center().y) for bus in buses]
            left, right = leg_span(tier, leg)
            verticals.append(Vertical(leg.nets[net], left + 0.2, right - 0.2, None, max(stops),
                                      stops=stops, down=True))
        # a trimmed leg's current climbs on one track for every few um of leg; the short stubs
        # of an untrimmed leg take one track each
        width = leg.rows.right - leg.rows.left
        if tier.chains:
            count = pin_tracks(leg)
        else:
            count = max(1, int(width // UP_SPACING))
        for net in ("leg", "iout", "vcm"):
            stops = bus_stops(leg.buses, net)
            heights = bus_heights(leg.buses, net)
            bottom = min(y - heights[y] / 2 for y in stops) - 0.1
            top = None
            tracks = count if net == "leg" or not tier.chains else 1
            if net in ("iout", "vcm"):
                band = tier.bands()[net]
                bottom = min(bottom, band[0])
                top = max([band[1]] + [y + heights[y] / 2 + 0.1 for y in stops])
            low, high = leg_span(tier, leg)
            for index in range(tracks):
                # the pins keep the whole span, which their ordering needs, and so do the short legs' stubs
                part = (high - low) / tracks
                first, last = (low, high) if tier.chains or net == "leg" else (low + part * index,
                                                                                 low + part * (index + 1))
                verticals.append(Vertical(leg.nets[net], on_grid(first + 0.2), on_grid(last - 0.2), bottom, top,
                                          stops=stops, spans=heights, band=tier.bands().get(net)))
    return verticals


# the whole bank

@dataclass
class Frame:
    """Deep n-well and its rings around the interior box of the tiers."""
    interior: kdb.DBox

    @property
    def ptap_inner(self):
        return self.interior.enlarged(PTAP_CLEAR, PTAP_CLEAR)

    @property
    def well_inner(self):
        return self.ptap_inner.enlarged(RING + PTAP_TO_WELL, RING + PTAP_TO_WELL)

    @property
    def dnwell(self):
        inside = NWELL_BAND - NWELL_OUT
        return self.well_inner.enlarged(inside, inside)

    @property
    def well_outer(self):
        return self.dnwell.enlarged(NWELL_OUT, NWELL_OUT)


def draw_frame(drawing, cell, frame):
    """Deep n-well, its n-well ring with an ntap ring, and the vcm ptap ring inside."""
    deep = frame.dnwell
    drawing.box(cell, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    outer, inner = frame.well_outer, frame.well_inner
    for box in (kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                kdb.DBox(outer.left, inner.top, outer.right, outer.top),
                kdb.DBox(outer.left, inner.bottom, inner.left, inner.top),
                kdb.DBox(inner.right, inner.bottom, outer.right, inner.top)):
        drawing.box(cell, "nwell", box.left, box.bottom, box.right, box.top)
    middle = (NWELL_BAND - RING) / 2
    # the lower sides carry li only, so the drivers' channel may run over them
    ntap = tap_ring(drawing, cell, inner.enlarged(middle, middle), "ntap", RING, metal_sides=(1, 2, 3), well=False)
    ptap = tap_ring(drawing, cell, frame.ptap_inner, "ptap", RING, metal_sides=(1, 2, 3))

    # both rings are vcm: bridge them in met1 on the left and right sides
    y = on_grid(frame.interior.center().y)
    for near, far in ((ptap.met1_sides[2], ntap.met1_sides[2]), (ptap.met1_sides[3], ntap.met1_sides[3])):
        left, right = min(near.left, far.left), max(near.right, far.right)
        drawing.box(cell, "met1", left, y - 1.0, right, y + 1.0)
    return ptap, ntap


def allocate_pins(verticals, order, grid, low, high, taken):
    """Leg tracks first, each right of the one before, so the pins along the upper edge keep the array's order.

    The order narrows every window from both sides, and each pin then takes the track nearest the middle
    of what is left, which spreads the pins over their legs instead of crowding the blocks' left ends.
    """
    rank = {name: index for index, name in enumerate(order)}
    legs = sorted((wire for wire in verticals if wire.net in rank), key=lambda wire: (rank[wire.net], wire.x_low))
    lows = [wire.x_low for wire in legs]
    highs = [wire.x_high for wire in legs]
    for index in range(1, len(legs)):
        lows[index] = max(lows[index], lows[index - 1] + grid.pitch)
    for index in range(len(legs) - 2, -1, -1):
        highs[index] = min(highs[index], highs[index + 1] - grid.pitch)
    last = None
    for index, wire in enumerate(legs):
        wire.x_low = lows[index] if last is None else max(lows[index], on_grid(last + grid.pitch - 0.01))
        wire.x_high = max(wire.x_low, highs[index])
        taken = allocate([wire], grid, low, high, taken, attempts=1)
        last = wire.x
    return taken


def draw_spines(drawing, cell, blocks, interior):
    """Each tier's iout and vcm bands run to met4 spines at the block edges, iout and vcm edges taking turns.

    The iout spines meet in a bar under the tiers and the vcm spines in one over them, so no two
    nets cross on met4. Returns both bars.
    """
    space = M4_SPACE
    edges = [(on_grid(interior.left - space - SPINE), on_grid(interior.left - space))]
    for before, after in zip(blocks, blocks[1:]):
        edges.append((on_grid(before[0].reach + space), on_grid(after[0].left - space)))
    edges.append((on_grid(interior.right + space), on_grid(interior.right + space + SPINE)))
    nets = ["vcm" if index % 2 == 0 else "iout" for index in range(len(edges))]
    bars = {"iout": (on_grid(interior.bottom - space - 1.5), on_grid(interior.bottom - space)),
            "vcm": (on_grid(interior.top + space), on_grid(interior.top + space + 1.5))}

    reach = {index: [] for index in range(len(edges))}
    for index, tiers in enumerate(blocks):
        for tier in tiers:
            for net, (y0, y1) in tier.bands().items():
                left = edges[index][0] if nets[index] == net else tier.left
                right = edges[index + 1][1] if nets[index + 1] == net else max(tier.right, tier.reach)
                drawing.box(cell, "met4", left, y0, right, y1)
                for edge in (index, index + 1):
                    if nets[edge] == net:
                        reach[edge].append((y0, y1))
    for index, (x0, x1) in enumerate(edges):
        net = nets[index]
        low, high = bars[net]
        spans = reach[index] + [(low, high)]
        drawing.box(cell, "met4", x0, min(y for y, _ in spans), x1, max(y for _, y in spans))
    for net, (y0, y1) in bars.items():
        xs = [x for (x0, x1), name in zip(edges, nets) if name == net for x in (x0, x1)]
        drawing.box(cell, "met4", min(xs), y0, max(xs), y1)
    return {net: (min(x for (x0, x1), name in zip(edges, nets) if name == net for x in (x0, x1)),
                  max(x for (x0, x1), name in zip(edges, nets) if name == net for x in (x0, x1)), y0, y1)
            for net, (y0, y1) in bars.items()}


def draw(drawing, cell, bank):
    blocks = plan_blocks(bank, 0.0, 0.0)
    tiers = [tier for block in blocks for tier in block]
    interior = kdb.DBox(min(t.left for t in tiers) - WELL_OVER, min(t.bottom for t in tiers),
                        max(t.right for t in tiers) + WELL_OVER, max(t.top for t in tiers))
    frame = Frame(interior)
    ptap, _ = draw_frame(drawing, cell, frame)
    verticals = []
    for tier in tiers:
        verticals += draw_tier(drawing, cell, tier)
    bars = draw_spines(drawing, cell, blocks, interior)

    # vcm buses of the leftmost tiers land on the ptap ring
    ring_x = on_grid(ptap.met1_sides[2].center().x)
    for tier in blocks[0]:
        for kind, y, width in (("n", tier.n_y, tier.width_n), ("p", tier.p_y, tier.width_p)):
            centres, bus = bus_sets(y, y + width)
            for bus_y in centres["vcm"]:
                drawing.box(cell, "met2", ring_x - 0.2, bus_y - bus / 2, tier.left, bus_y + bus / 2)
                stack(drawing, cell, ring_x, bus_y, top="met2")

    # supply verticals for the chain rails, one pair at the left end of each block with chains
    supplies = []
    for block in blocks:
        chained = [tier for tier in block if tier.chains]
        if not chained:
            continue
        left = max(tier.left for tier in chained)
        for net, rails in (("vdd", [t.vdd_rail() for t in chained]), ("vss", [t.vss_rail() for t in chained])):
            stops = [on_grid(rail.center().y) for rail in rails]
            supplies.append(Vertical(net, left + 0.2, left + TAP + 2.0, None, max(stops) + 0.3, stops=stops,
                                     down=True))

    # The drivers of a side block are wider than the block, so its down tracks lean towards the
    # middle of the bank, where the drivers can spread out beneath them.
    middle = interior.center().x
    for wire in verticals:
        if wire.down:
            wire.pull = middle

    # tracks: the supplies first, then the tightest windows
    grid = TRACKS
    low, high = frame.well_outer.bottom - 40.0, frame.well_outer.top + 40.0
    taken = allocate(supplies, grid, low, high)
    taken = allocate_pins(verticals, bank.order, grid, low, high, taken)
    # each leg's sel and selb three tracks apart, as the outputs of its pair of inverters stand
    down = {wire.net: wire for wire in verticals if wire.down}
    pairs = [(down[leg.nets["sel"]], down[leg.nets["selb"]]) for leg in bank.legs]
    taken = allocate_pairs(pairs, grid, low, high, taken, offset=PAIR_TRACKS)
    allocate([wire for wire in verticals if wire.x is None], grid, low, high, taken)

    bottom = draw_drivers(drawing, cell, bank, blocks, verticals, supplies, frame, grid)
    draw_top(drawing, cell, bank, verticals, frame, bottom, bars)


def draw_top(drawing, cell, bank, verticals, frame, below, bars):
    """The up tracks and the iout and vcm stubs, the outer vss ring and every pin."""
    left = min(frame.well_outer.left, below["left"])
    right = max(frame.well_outer.right, below["right"])

    # outer vss ring around everything drawn so far
    inside = kdb.DBox(left - 0.2, below["bottom"], right + 0.2, max(frame.well_outer.top, bars["vcm"][3]) + 0.2)
    ring = tap_ring(drawing, cell, inside, "ptap", RING)
    top_edge = on_grid(ring.outer.top)
    for net, (x0, x1, y0, y1) in bars.items():
        middle = on_grid((x0 + x1) / 2)
        drawing.pin(cell, "met4", net, kdb.DBox(middle - 1.0, y0, middle + 1.0, y1))

    stubs = ("iout", "vcm")
    for wire in verticals:
        if wire.down:
            continue
        if wire.net in stubs:
            end = wire.y_high
            via_column(drawing, cell, wire.x, wire.band[0], wire.band[1], "via3")
        else:
            end = top_edge
        vline(drawing, cell, wire.x, wire.y_low, end)
        for stop in wire.stops:
            height = wire.spans.get(stop, R["via2.1a"] + 2 * R["via2.4"])
            via_column(drawing, cell, wire.x, stop - height / 2, stop + height / 2, "via2")
        if wire.net not in stubs:
            half = TRACKS.width / 2
            drawing.pin(cell, "met3", wire.net, kdb.DBox(wire.x - half, end - PIN, wire.x + half, end))

    # vss on the ring's vss rail, vdd on the drivers' bar, codes on the lower edge
    rail_y = below["rail"]
    side = ring.met1_sides[2]
    x = on_grid(side.center().x)
    track = TRACKS.width / 2
    drawing.box(cell, "met2", x - 0.2, rail_y - track, below["left"], rail_y + track)
    stack(drawing, cell, x, rail_y, top="met2")
    bottom = ring.met1_sides[0]
    drawing.pin(cell, "met1", "vss", kdb.DBox(bottom.left + 1.0, bottom.bottom, bottom.left + 3.0, bottom.top))
    vdd = below["vdd"]
    drawing.pin(cell, "met1", "vdd", kdb.DBox(below["left"] + 0.1, vdd.bottom, below["left"] + 1.5, vdd.top))
    half = TRACKS.width / 2
    for net, x, y in below["codes"]:
        vline(drawing, cell, x, ring.outer.bottom, y + 0.2)
        drawing.pin(cell, "met3", net, kdb.DBox(x - half, ring.outer.bottom, x + half, ring.outer.bottom + PIN))

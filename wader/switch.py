"""The lvt switch leg: NMOS-led transmission-gate fingers, shared always-on chains and a steering pair."""

from dataclasses import dataclass

from . import mos
from .tech import MOS, RULES as R, mos_subckt

SWITCH = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
LENGTH = 0.35
DRIVER = {"p": ("pfet_01v8", 1.0), "n": ("nfet_01v8", 0.65)}
DRIVER_LENGTH = 0.15

# Gate net of every finger role; the chain fingers are always on
GATES = {("n", "chain"): "vdd", ("p", "chain"): "vss", ("n", "iout"): "sel", ("p", "iout"): "selb",
         ("n", "vcm"): "selb", ("p", "vcm"): "sel"}
BODY = "vcm"
ISLAND_GAP = R["difftap.3"]


class SwitchError(ValueError):
    pass


@dataclass
class Leg:
    fingers: int              # P, parallel paths
    stack: int                # S, fingers in series on each path
    width_n: float
    width_p: float
    length_n: float = LENGTH
    length_p: float = LENGTH


def check(leg):
    if leg.fingers < 1:
        raise SwitchError(f"--fingers: {leg.fingers} is not a positive count")
    if leg.stack < 1:
        raise SwitchError(f"--stack: {leg.stack} is not a positive count")
    for option, device, length in (("--length-p", "pfet_01v8_lvt", leg.length_p),
                                   ("--length-n", "nfet_01v8_lvt", leg.length_n)):
        least = max(MOS[device]["min_l"], LENGTH)
        if length < least - 1e-9:
            raise SwitchError(f"{option}: {device} switches are drawn at L of at least {least:g} um, not {length:g}")
    if abs(leg.length_p - leg.length_n) > 1e-9:
        raise SwitchError("--length-n: both devices of a finger share one length, so the rows line up")
    for option, width in (("--width-n", leg.width_n), ("--width", leg.width_p)):
        if width < R["difftap.2"] - 1e-9:
            raise SwitchError(f"{option}: {width:g} um is under the kit's {R['difftap.2']:g} um")
        if abs(round(width / 0.005) * 0.005 - width) > 1e-9:
            raise SwitchError(f"{option}: {width:g} um is off the 0.005 um grid")


def islands(leg):
    """Contacts and gate roles of the chain island (None when S = 1) and the steering island.

    The P chains run between alternate m and leg contacts. The steering island is
    mirror-symmetric about its middle contact: its left half holds the P fingers
    to iout, its right half the P fingers to vcm, so iout and vcm contacts stand
    in the same places on either side (P = 2 reads m, iout, m, vcm, m). With S = 1
    the steering node is the leg itself.
    """
    node = "m" if leg.stack > 1 else "leg"
    chain = None
    if leg.stack > 1:
        contacts = ["m" if index % 2 == 0 else "leg" for index in range(leg.fingers + 1)]
        chain = (contacts, [["chain"] * (leg.stack - 1) for _ in range(leg.fingers)])
    # the iout half ends on the middle node, and the vcm half is its mirror image
    half = [node if (leg.fingers - index) % 2 == 0 else "iout" for index in range(leg.fingers + 1)]
    contacts = half + ["vcm" if net == "iout" else net for net in half[::-1][1:]]
    roles = [[contacts[index] if contacts[index] != node else contacts[index + 1]]
             for index in range(len(contacts) - 1)]
    return {"chain": chain, "steer": (contacts, roles)}


@dataclass
class LegRows:
    """Both strips of one leg, chain island left of the steering island, from x = left."""
    leg: Leg
    rows: dict                # (kind, island): mos.Row, with y = 0 at the strip's bottom
    left: float
    right: float

    def island(self, name):
        """x span of an island, the same in both strips."""
        row = self.rows.get(("n", name))
        return (row.diff.left, row.diff.right) if row else None


def plan(leg, left=0.0):
    check(leg)
    parts = islands(leg)
    rows = {}
    x = left
    for name in ("chain", "steer"):
        if parts[name] is None:
            continue
        contacts, roles = parts[name]
        for kind in ("n", "p"):
            width = leg.width_n if kind == "n" else leg.width_p
            length = leg.length_n if kind == "n" else leg.length_p
            prefix = f"{kind}{name[0]}"
            rows[(kind, name)] = mos.plan_strip(SWITCH[kind], width, length, contacts, roles, x, 0.0, prefix)
        x = rows[("n", name)].diff.right + ISLAND_GAP
    return LegRows(leg, rows, left, rows[("n", "steer")].diff.right)


# netlist

def local_net(net, kind):
    """Diffusion net of a strip; the steering node is each strip's own, chain nodes carry the strip's prefix."""
    return f"m{kind}" if net == "m" else net


def device_lines(leg_rows, nets, tag):
    """Switch instances of one leg; nets maps the leg's own nets (leg, sel, selb, m...) to the cell's."""
    lines = []
    for (kind, _), row in leg_rows.rows.items():
        model = mos_subckt(row.device)
        size = f"l={row.length:g} w={row.width:g}"
        for gate in row.gates:
            ends = [nets.get(local_net(net, kind), f"{tag}_{local_net(net, kind)}")
                    for net in (gate.net_low, gate.net_high)]
            control = nets[GATES[(kind, gate.role)]]
            lines.append(f"XM{tag}{gate.name} {ends[0]} {control} {ends[1]} {nets[BODY]} {model} {size}")
    return lines


def driver_lines(nets, tag):
    lines = []
    for kind, (device, width) in DRIVER.items():
        model = mos_subckt(device)
        supply = nets["vdd"] if kind == "p" else nets["vss"]
        size = f"l={DRIVER_LENGTH:g} w={width:g}"
        lines.append(f"XD{tag}{kind}0 {nets['selb']} {nets['code']} {supply} {supply} {model} {size}")
        lines.append(f"XD{tag}{kind}1 {nets['sel']} {nets['selb']} {supply} {supply} {model} {size}")
    return lines


def fingers(leg):
    """Fingers of one leg: P chains of S - 1 plus P steering fingers a side."""
    return leg.fingers * (leg.stack + 1)

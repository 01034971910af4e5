"""sky130A layers, design rules and device facts used by the generators."""

import os
from pathlib import Path

KIT = "sky130A"
DBU = 0.001
GRID = 0.005


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(kit=KIT):
    if kit != KIT:
        raise KitError(f"--kit: unknown kit '{kit}', allowed: {KIT}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"--kit: {kit} is not installed under PDK_ROOT")
    return path


def model_library(kit=KIT):
    return kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# Periphery rules in um, keyed by their names in the SkyWater SKY130 periphery rules
RULES = {
    "difftap.1": 0.15,     # diff or tap width
    "difftap.3": 0.27,     # diff and tap spacing
    "poly.2": 0.21,        # poly spacing, also between precision resistors
    "poly.9": 0.48,        # poly resistor to diff or tap
    "rpm.1a": 1.27,        # rpm width
    "rpm.2": 0.84,         # rpm spacing
    "rpm.3": 0.20,         # rpm enclosure of prec_resistor
    "rpm.4": 0.11,         # psdm enclosure of prec_resistor
    "rpm.5": 0.095,        # npc enclosure of prec_resistor
    "npc.2": 0.27,         # npc spacing, merge if closer
    "npc.5": 0.095,        # largest npc enclosure of a slotted contact head
    "psd.1": 0.38,         # psdm width
    "psd.2": 0.38,         # psdm spacing
    "psd.5b": 0.125,       # psdm enclosure of tap
    "licon.1": 0.17,       # square licon
    "licon.1b": 0.19,      # slotted licon width, inside prec_resistor
    "licon.1c": 2.00,      # slotted licon length, inside prec_resistor
    "licon.2": 0.17,
    "licon.2b": 0.35,      # slotted licon spacing, along 0.19 um edges
    "licon.7": 0.12,       # tap enclosure of licon, one of two adjacent edges
    "licon.8a": 0.08,      # poly enclosure of poly licon, one of two adjacent sides
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,          # li enclosure of licon, one of two adjacent sides
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # same, one of two adjacent sides
    "m1.6": 0.083,         # met1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # same, one of two adjacent sides
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # same, one of two adjacent sides
    "m2.6": 0.0676,        # met2 area, um2
    "difftap.2": 0.42,     # transistor width
    "difftap.8": 0.18,     # nwell enclosure of pdiff
    "difftap.9": 0.34,     # nwell spacing to ndiff
    "difftap.10": 0.18,    # nwell enclosure of ntap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,      # nwell spacing, merge if closer
    "poly.1a": 0.15,
    "poly.1b": 0.35,       # pfet_01v8_lvt gate length
    "poly.7": 0.25,        # diff extension past a gate
    "poly.8": 0.13,        # poly endcap past diff
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # same, one of two opposite sides
    "licon.8": 0.05,       # poly enclosure of poly licon
    "licon.11": 0.055,     # diff licon to gate
    "licon.14": 0.19,      # poly licon to diff
    "licon.15": 0.10,      # npc enclosure of poly licon
    "nsd.5a": 0.125,       # nsdm or psdm enclosure of diff
    "lvtn.1a": 0.38,
    "lvtn.3b": 0.415,      # lvt gate to other gates, across source and drain
    "lvtn.4b": 0.18,       # lvtn enclosure of gate
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # same, one of two adjacent sides
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,         # met3 enclosure of via2
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,        # met3 enclosure of via3
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,         # met4 enclosure of via3
    "dnwell.2": 3.0,       # deep nwell width
    "dnwell.3": 6.3,       # deep nwell spacing
    "nwell.5a": 0.4,       # nwell over the deep nwell edge, outside
    "nwell.6": 1.03,       # deep nwell enclosure of a hole in its nwell ring
    "nwell.7": 4.5,        # deep nwell to nwell of another net
    "difftap.11": 0.13,    # ptap to nwell spacing
    "lu.2": 15.0,          # n-diffusion to p-tap, also inside a deep nwell (LU.2.1)
    "lu.3": 15.0,          # p-diffusion to n-tap
}

# MOSFETs drawn by the generators: kit subcircuit, diffusion implant, threshold marker
MOS = {
    "nfet_01v8_lvt": {"type": "n", "implant": "nsdm", "marker": "lvtn", "min_l": 0.15},
    "pfet_01v8_lvt": {"type": "p", "implant": "psdm", "marker": "lvtn", "min_l": 0.35},
    "nfet_01v8": {"type": "n", "implant": "nsdm", "marker": None, "min_l": 0.15},
    "pfet_01v8": {"type": "p", "implant": "psdm", "marker": None, "min_l": 0.15},
}


def mos_subckt(device):
    return f"sky130_fd_pr__{device}"

# A track is wide enough to land a via with the adjacent-side enclosure all round
TRACK_WIDTH = {
    "met1": RULES["via.1a"] + 2 * RULES["via.5a"],
    "met2": RULES["via.1a"] + 2 * RULES["m2.5"],
    "met3": RULES["via2.1a"] + 2 * RULES["m3.4"],
}
TRACK_SPACE = {"met1": RULES["m1.2"], "met2": RULES["m2.2"], "met3": RULES["m3.2"]}

# Average DC limits at Tj = 90 C, the DCCURRENTDENSITY figures of the kit's sky130_fd_sc_hd tech LEF
CURRENT_DENSITY = {"met1": 2.8e-3, "met2": 2.8e-3, "met3": 6.8e-3}   # A per um of width
CUT_CURRENT = {"via": 0.29e-3, "via2": 0.48e-3}                      # A per cut

# From 3 um of width the wide-metal spacing applies (m1.3ab, m2.3ab, m3.3cd), which track grids do not keep
WIDE_METAL = 3.0

# Slotted contacts allowed in one head of each res_high_po width (rpm.1g to rpm.1k)
RES_HEAD_CONTACTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# res_high_po: kit widths, sheet and head resistance from the combined ngspice models
RES_HIGH_PO = {
    "device": "res_high_po",
    "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
    "sheet_ohm": 325.0,            # sw_sky130_fd_pr__res_high_po_rs
    "head_ohm_um": 345.8312,       # rhead_ps, one head per device
    "head_dw": 0.1558,
    "body_dw": -0.001,
    "body_dl": 0.247,
    "mismatch_pct_um": 2.06,
    "body_tc1": 0.514e-3,          # tc1sky130_fd_pr__res_generic_pobody, 1/K
    "body_tc2": 0.122e-5,          # tc2sky130_fd_pr__res_generic_pobody, 1/K2
    "body_tnom": 30.0,             # degC, for the body alone
    "narrow_w": 0.69,              # below this width the body narrows further
    "narrow_dw": 0.0672,           # per um of width under narrow_w
}


def res_subckt(width):
    tag = f"{width:.2f}".replace(".", "p")
    return f"sky130_fd_pr__res_high_po_{tag}"


def on_grid_half(width):
    """Half a finger width on the drawing grid, never under the kit's transistor width."""
    return max(snap(width / 2), RULES["difftap.2"])


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)

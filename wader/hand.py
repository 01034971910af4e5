"""res_high_po resistance by hand, from the kit's combined ngspice resistor models."""

from .tech import RES_HIGH_PO


def unit_resistance(width, length, temp_c):
    """Typical resistance of one sky130_fd_pr__res_high_po at temp_c, in ohm.

    The arithmetic follows the subcircuit sky130_fd_pr__res_high_po in the kit's
    combined ngspice resistor models, at the typical corner (sw_polycd = 0,
    sw_poly_head_res = 1, no mismatch).
    """
    data = RES_HIGH_PO

    # effective body size
    weff = width + data["body_dw"] - data["narrow_dw"] * max(data["narrow_w"] - width, 0.0)
    leff = length + data["body_dl"]

    # head element, l = 1
    head = data["head_ohm_um"] * 1.0 / (weff + data["head_dw"])

    # body with its own tc about tnom
    delta = temp_c - data["body_tnom"]
    scale = 1.0 + data["body_tc1"] * delta + data["body_tc2"] * delta * delta
    body = data["sheet_ohm"] * leff / weff * scale

    return head + body

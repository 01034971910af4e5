"""res_high_po resistance and MOS mismatch by hand, from the kit's combined ngspice models."""

import math
import numbers
import re
from pathlib import Path

from . import tech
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


def res_length(width, ohms, temp_c=30.0):
    """Body length that gives the resistance asked for, on the 5 nm grid."""
    # resistance is linear in the drawn length
    offset = unit_resistance(width, 0.0, temp_c)
    slope = unit_resistance(width, 1.0, temp_c) - offset
    return tech.snap((ohms - offset) / slope)


# MOS mismatch

MISMATCH_TERM = re.compile(
    r"(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
    r"AGAUSS\(\s*([^,()]+),\s*([^,()]+),\s*([^,()]+)\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)",
    re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\+?\s*(\w+)\s*=\s*(.+?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the model file ({error.strerror})") from None


def number(text, path, line):
    if not NUMBER.match(text):
        raise ValueError(f"{path}:{line}: '{text}' is not a number")
    return float(text)


def corner_section(library, corner="tt"):
    """mismatch_factor and the files that the corner's section of the library includes."""
    factor = None
    includes = []
    inside = False
    for index, raw in enumerate(read_text(library).splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == corner:
            inside = True
        elif inside and keyword == ".endl":
            break
        elif inside and keyword == ".include":
            if len(words) != 2:
                raise ValueError(f"{library}:{index}: cannot read the include line")
            includes.append(Path(library).parent / words[1].strip("\"'"))
        elif inside and keyword == ".param" and "mismatch_factor" in raw:
            match = re.fullmatch(r"\.param\s+mismatch_factor\s*=\s*(\S+)", raw.strip(), re.IGNORECASE)
            if not match:
                raise ValueError(f"{library}:{index}: cannot read mismatch_factor")
            factor = number(match.group(1), library, index)
    if not inside:
        raise ValueError(f"{library}: no '.lib {corner}' section")
    if factor is None:
        raise ValueError(f"{library}: the '.lib {corner}' section sets no mismatch_factor")
    return factor, includes


def mos_mismatch(device, library=None):
    """Threshold mismatch of one kit MOSFET, in V*um, as its subcircuit draws it.

    Returns {"vth0": A} with sigma(Vt) = A / sqrt(W * L) for one device. The
    coefficient, its AGAUSS spread and mismatch_factor are read from the files
    that the library's tt section includes.
    """
    library = Path(library) if library is not None else tech.model_library()
    factor, includes = corner_section(library)
    subckt = tech.mos_subckt(device)

    # the device's subcircuit and every sw_mm_ parameter
    terms = []
    constants = {}
    found = None
    for path in includes:
        inside = False
        for index, raw in enumerate(read_text(path).splitlines(), 1):
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
                if found is not None:
                    raise ValueError(f"{path}:{index}: {subckt} is defined again (first in {found})")
                inside, found = True, path
                continue
            if inside and words[0].lower() == ".ends":
                inside = False
                continue
            if inside and "mc_mm_switch" in line.lower():
                terms.append((path, index, line))
            if line.lstrip("+ ").startswith("sw_mm_"):
                assignment = ASSIGNMENT.match(line)
                if not assignment:
                    raise ValueError(f"{path}:{index}: cannot read the mismatch constant")
                name, value = assignment.groups()
                constants[name] = (value, path, index)
    if found is None:
        raise ValueError(f"{device}: no subcircuit {subckt} in the files included by {library}")
    if not terms:
        raise ValueError(f"{found}: {subckt} draws no mismatch (no MC_MM_SWITCH term)")

    # one direct term on delvto
    coefficients = {}
    for path, index, line in terms:
        assignment = ASSIGNMENT.match(line)
        term = MISMATCH_TERM.search(line)
        if not assignment or not term:
            raise ValueError(f"{path}:{index}: cannot read the mismatch term of {subckt}")
        # A term inside another parameter (nfet_01v8 puts it in swx_vth) is scaled by
        # geometry factors that this reader does not evaluate, so it is refused.
        if assignment.group(1).lower() != "delvto":
            raise ValueError(f"{path}:{index}: mismatch of {subckt} enters through "
                             f"{assignment.group(1)}, only a direct delvto term is read")
        mean, spread, sigmas = (number(text.strip(), path, index) for text in term.groups()[1:])
        if mean != 0 or spread <= 0 or sigmas <= 0:
            raise ValueError(f"{path}:{index}: unexpected AGAUSS({mean:g}, {spread:g}, {sigmas:g})")
        name = term.group(1)
        if name not in constants:
            raise ValueError(f"{library}: no value for {name} in the included files")
        value, where, line_number = constants[name]
        coefficients["vth0"] = number(value, where, line_number) * factor * spread / sigmas

    if coefficients["vth0"] <= 0:
        raise ValueError(f"{found}: the threshold mismatch of {subckt} is not positive")
    return coefficients


def weak_inversion_sigma(device, width, length, gm_over_id, library=None):
    """sigma(I)/I of one device in weak inversion, from the kit's threshold mismatch.

    The kit draws no current-factor mismatch (its deltox and mulu0 terms are
    commented out, and mos_mismatch refuses any other active term), so the
    threshold term is the whole of it.
    """
    for label, value in (("width", width), ("length", length), ("gm/Id", gm_over_id)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label}: {value!r} is not a positive number")

    # sigma of one device (a unit against one reference device spreads sqrt(2) more)
    return gm_over_id * mos_mismatch(device, library)["vth0"] / math.sqrt(width * length)

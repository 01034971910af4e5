#!/usr/bin/env python3
"""Weight error of the ladder_res bench, from the leg errors that ngspice wrote to run.log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wader.figures import FigureError, parse_figures  # noqa: E402

LADDERS = ("a", "b")
LEGS = [str(bit) for bit in range(12)] + ["t"]

# legs 8 to 11 are trimmed, so their errors are left to the trim DACs
UNTRIMMED = [str(bit) for bit in range(8)] + ["t"]


class LegError(ValueError):
    pass


def name(ladder, leg):
    return f"err_{ladder}{leg}_na"


def read_errors(text):
    """Error of every leg of both ladders, {(ladder, leg): nA}."""
    wanted = {name(ladder, leg): (ladder, leg) for ladder in LADDERS for leg in LEGS}
    try:
        printed = parse_figures(text, list(wanted), source="run.log")
    except FigureError as error:
        raise LegError(str(error)) from None
    return {key: printed[figure] for figure, key in wanted.items()}


def read_currents(text):
    """Current of every leg of both ladders, {(ladder, leg): nA}."""
    wanted = {f"i_{ladder}{leg}_na": (ladder, leg) for ladder in LADDERS for leg in LEGS}
    try:
        printed = parse_figures(text, list(wanted), source="run.log")
    except FigureError as error:
        raise LegError(str(error)) from None
    return {key: printed[figure] for figure, key in wanted.items()}


def relative(errors, currents):
    """Leg errors against the ideal ladder scaled to that ladder's own full-scale current.

    A resistance that every unit carries alike moves every leg by the same
    fraction, which is a gain error and leaves the weights alone; this takes it out.
    """
    scaled = {}
    for ladder in LADDERS:
        ideal = {leg: currents[(ladder, leg)] - errors[(ladder, leg)] for leg in LEGS}
        total, measured = sum(ideal.values()), sum(currents[(ladder, leg)] for leg in LEGS)
        if not total > 0:
            raise LegError(f"ladder {ladder}: no ideal full-scale current to scale by")
        for leg in LEGS:
            scaled[(ladder, leg)] = currents[(ladder, leg)] - ideal[leg] * measured / total
    return scaled


def worst(errors, legs=UNTRIMMED):
    """The largest |error| over the legs given, and the leg that has it."""
    checked = [(abs(errors[(ladder, leg)]), ladder + leg) for ladder in LADDERS for leg in legs]
    return max(checked)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        errors = read_errors(text)
        scaled = relative(errors, read_currents(text))
    except (OSError, LegError) as error:
        print(f"ladder_res_post: {error}", file=sys.stderr)
        return 1
    value, leg = worst(errors)
    shape, shape_leg = worst(scaled)
    print(f"weight_error_na = {value:.6g}")
    print(f"weight_shape_na = {shape:.6g}")
    print(f"ladder_res_post: largest error on leg {leg}, largest against the own full scale on {shape_leg}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

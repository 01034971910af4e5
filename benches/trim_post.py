#!/usr/bin/env python3
"""Range, largest step and mean unit of the trim bench, from the levels that ngspice wrote to run.log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wader.figures import FigureError, parse_figures  # noqa: E402

MAGNITUDE = 63
FULL_SCALE = 0.45                  # volts over one ladder unit for 2048 LSB


class LevelError(ValueError):
    pass


def values():
    """Signed values in order: -63 to -1, both zeros, 1 to 63."""
    return [-magnitude for magnitude in range(MAGNITUDE, -1, -1)] + list(range(0, MAGNITUDE + 1))


def label(index, value):
    """Printed name of a level; index 63 is -0 and 64 is +0."""
    sign = "m" if index <= MAGNITUDE else "p"
    return f"level_{sign}{abs(value)}_na"


def read(text):
    """LSB in nA and the 128 levels in nA, in the order of values()."""
    names = [label(index, value) for index, value in enumerate(values())]
    try:
        printed = parse_figures(text, names + ["r_unit_ohm"], source="run.log")
    except FigureError as error:
        raise LevelError(str(error)) from None
    if not printed["r_unit_ohm"] > 0:
        raise LevelError(f"unit resistance {printed['r_unit_ohm']:g} ohm is not positive")
    lsb = 1e9 * FULL_SCALE / printed["r_unit_ohm"] / 2048
    return lsb, [printed[name] for name in names]


def figures(lsb, levels):
    """Reach, largest step and mean unit of each sign, in LSB.

    range_lsb is the smaller reach of the two signs. The mean unit of a sign is
    its reach over 63, and unit_low_lsb and unit_high_lsb are the lower and the
    higher of the two, since the sourcing units see another drain voltage and
    the mirror's gain.
    """
    if len(levels) != 2 * (MAGNITUDE + 1):
        raise LevelError(f"{len(levels)} levels, expected {2 * (MAGNITUDE + 1)}")
    sinking, sourcing = levels[:MAGNITUDE + 1], levels[MAGNITUDE + 1:]
    reaches = {"sink": sinking[-1] - sinking[0], "source": sourcing[-1] - sourcing[0]}
    steps = [abs(high - low) for low, high in zip(levels, levels[1:])]
    units = {sign: reach / MAGNITUDE / lsb for sign, reach in reaches.items()}
    return {"range_lsb": min(reaches.values()) / lsb, "step_lsb": max(steps) / lsb,
            "unit_sink_lsb": units["sink"], "unit_source_lsb": units["source"],
            "unit_low_lsb": min(units.values()), "unit_high_lsb": max(units.values())}


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        lsb, levels = read((folder / "run.log").read_text(errors="replace"))
        result = figures(lsb, levels)
    except (OSError, LevelError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    print(f"lsb_na = {lsb:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

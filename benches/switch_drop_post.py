#!/usr/bin/env python3
"""Spread figures of the switch_drop bench, from the drops that ngspice wrote to run.log."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wader.figures import FigureError, parse_figures  # noqa: E402
from wader.legs import LEGS  # noqa: E402

TRIMMED = ("b8", "b9", "b10", "b11")
STATES = ("drop", "vcm_drop")

# An op that needed the transient fallback can be off by tens of uV
FALLBACK = re.compile(r"source stepping failed|transient op", re.IGNORECASE)


class DropError(ValueError):
    pass


def read_drops(text, legs):
    """Drop of every leg in both states, {state: {leg: uV}}."""
    fallback = FALLBACK.search(text)
    if fallback:
        raise DropError(f"the operating point did not converge: ngspice says {fallback.group(0)!r}")

    wanted = {f"{state}_{leg}_uv": (state, leg) for state in STATES for leg in legs}
    try:
        printed = parse_figures(text, list(wanted), source="run.log")
    except FigureError as error:
        raise DropError(str(error)) from None
    drops = {state: {} for state in STATES}
    for name, (state, leg) in wanted.items():
        drops[state][leg] = printed[name]
    return drops


def spread(drops, legs):
    return max(max(state[leg] for leg in legs) - min(state[leg] for leg in legs)
               for state in drops.values())


def trim_spread(drops, trimmed, untrimmed):
    return max(abs(state[high] - state[low])
               for state in drops.values() for high in trimmed for low in untrimmed)


def side(drops, legs):
    high, low = (drops[state] for state in STATES)
    return max(abs(high[leg] - low[leg]) for leg in legs)


def figures(drops, legs):
    untrimmed = [leg for leg in legs if leg not in TRIMMED]
    trimmed = [leg for leg in legs if leg in TRIMMED]
    if not untrimmed or not trimmed:
        raise DropError("the leg table needs both trimmed and untrimmed legs")
    return {
        "spread_uv": spread(drops, untrimmed),
        "trim_spread_uv": trim_spread(drops, trimmed, untrimmed),
        "side_uv": side(drops, legs),
    }


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        drops = read_drops(log.read_text(errors="replace"), list(LEGS))
        results = figures(drops, list(LEGS))
    except (OSError, DropError) as error:
        print(f"switch_drop_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Spread figures of the switch_drop bench over both ladders, from the drops that ngspice wrote to run.log."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wader.figures import FigureError, parse_figures  # noqa: E402
from wader.legs import LEGS  # noqa: E402

TRIMMED = ("b8", "b9", "b10", "b11")
LADDERS = {"a": "", "b": "b_"}
STATES = ("drop", "vcm_drop")

# An op that needed the transient fallback can be off by tens of uV
FALLBACK = re.compile(r"source stepping failed|transient op", re.IGNORECASE)


class DropError(ValueError):
    pass


def read_drops(text, legs):
    """Drop of every leg of both ladders in both code states, {ladder: {state: {leg: uV}}}."""
    fallback = FALLBACK.search(text)
    if fallback:
        raise DropError(f"the operating point did not converge: ngspice says {fallback.group(0)!r}")

    wanted = {f"{prefix}{state}_{leg}_uv": (ladder, state, leg)
              for ladder, prefix in LADDERS.items() for state in STATES for leg in legs}
    try:
        printed = parse_figures(text, list(wanted), source="run.log")
    except FigureError as error:
        raise DropError(str(error)) from None
    drops = {ladder: {state: {} for state in STATES} for ladder in LADDERS}
    for name, (ladder, state, leg) in wanted.items():
        drops[ladder][state][leg] = printed[name]
    return drops


def spread(ladder, legs):
    return max(max(state[leg] for leg in legs) - min(state[leg] for leg in legs)
               for state in ladder.values())


def trim_spread(ladder, trimmed, untrimmed):
    return max(abs(state[high] - state[low])
               for state in ladder.values() for high in trimmed for low in untrimmed)


def side(ladder, legs):
    high, low = (ladder[state] for state in STATES)
    return max(abs(high[leg] - low[leg]) for leg in legs)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def gain_drop(drops, untrimmed):
    """Ladder a's mean untrimmed drop less ladder b's, in the code state where they differ more."""
    differences = [mean(drops["a"][state][leg] for leg in untrimmed) - mean(drops["b"][state][leg] for leg in untrimmed)
                   for state in STATES]
    return max(differences, key=abs)


def figures(drops, legs):
    untrimmed = [leg for leg in legs if leg not in TRIMMED]
    trimmed = [leg for leg in legs if leg in TRIMMED]
    if not untrimmed or not trimmed:
        raise DropError("the leg table needs both trimmed and untrimmed legs")
    ladders = drops.values()
    return {
        "spread_uv": max(spread(ladder, untrimmed) for ladder in ladders),
        "trim_spread_uv": max(trim_spread(ladder, trimmed, untrimmed) for ladder in ladders),
        "side_uv": max(side(ladder, legs) for ladder in ladders),
        "gain_drop_uv": gain_drop(drops, untrimmed),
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

"""Figures that ngspice prints as 'name = number'."""

import math
import re

FIGURE = re.compile(r"^(\S+)\s*=\s*(.*?)\s*$")


class FigureError(ValueError):
    pass


def parse_figures(text, names, source="ngspice"):
    """The figures named, each printed exactly once as a finite number."""
    wanted = set(names)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{source}: unreadable figure {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FigureError(f"{source}: figure is not finite: {line.strip()!r}")
        if name in figures:
            raise FigureError(f"{source}: figure {name} printed twice")
        figures[name] = number

    missing = [name for name in names if name not in figures]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise FigureError(f"{source} printed no {missing[0]}{more}")
    return figures

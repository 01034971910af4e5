"""Our own layout rules, run on a finished build: common centroid and guard rings."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


class CheckError(Exception):
    pass


@dataclass
class Result:
    ok: bool
    lines: list = field(default_factory=list)


def read_top(gds_path):
    """The layout and its single top cell, or CheckError saying what is wrong."""
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def switch_placement(path):
    """True for the placement that wader.switchbank writes; a missing or unreadable one is left to the centroid rule."""
    import json

    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return False
    return isinstance(data, dict) and "legs" in data and "units" not in data


def run_rules(build_dir):
    from . import centroid, guard

    folder = Path(build_dir)
    if not folder.is_dir():
        return False, [f"rules: FAIL no build folder {folder}"]
    gds_files = sorted(folder.glob("*.gds"))
    if len(gds_files) != 1:
        found = ", ".join(path.name for path in gds_files) or "none"
        return False, [f"rules: FAIL expected one GDS in {folder}, found {found}"]

    gds = gds_files[0]
    if switch_placement(gds.with_suffix(".json")):
        # switch legs are strips of fingers, not an array of unit instances about one centre
        result = guard.check(gds)
        lines = [f"centroid: not run, {gds.name} is a switch placement with no matched unit groups"]
        return result.ok, lines + result.lines
    results = [centroid.check(gds, gds.with_suffix(".json")), guard.check(gds)]
    return all(result.ok for result in results), [line for result in results for line in result.lines]

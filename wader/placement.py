"""Unit grids with group labels, shared by the GDS and SPICE writers."""

import json
import math
from dataclasses import asdict, dataclass, field

DUMMY = "dummy"


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Tracks:
    """Centre lines of parallel wires on one metal, a wire and a space apart."""
    width: float
    space: float
    origin: float = 0.0

    @property
    def pitch(self):
        return _snap(self.width + self.space)

    def __getitem__(self, index):
        return _snap(self.origin + index * self.pitch)

    def reaching(self, y):
        """Index of the lowest track whose centre is at y or above."""
        return math.ceil((y - self.origin) / self.pitch - 1e-9)

    def above(self, edge):
        """Index of the lowest track whose wire keeps the space above edge."""
        return math.ceil((edge + self.space + self.width / 2 - self.origin) / self.pitch - 1e-9)

    def below(self, edge):
        """Index of the highest track whose wire keeps the space below edge."""
        return math.floor((edge - self.space - self.width / 2 - self.origin) / self.pitch + 1e-9)


def _snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


@dataclass
class Unit:
    name: str
    group: str
    row: int
    col: int

    @property
    def dummy(self):
        return self.group == DUMMY


@dataclass
class Placement:
    rows: int
    cols: int
    dummy_rows: int = 0
    dummy_cols: int = 0
    groups: dict = field(default_factory=dict)
    units: list = field(default_factory=list)
    pitch_x: float = 0.0
    pitch_y: float = 0.0
    origin_x: float = 0.0
    origin_y: float = 0.0

    @property
    def grid_rows(self):
        return self.rows + 2 * self.dummy_rows

    @property
    def grid_cols(self):
        return self.cols + 2 * self.dummy_cols

    def active(self):
        return [unit for unit in self.units if not unit.dummy]

    def unit(self, name):
        for unit in self.units:
            if unit.name == name:
                return unit
        raise KeyError(name)

    def position(self, unit):
        """Lower-left corner of the unit's slot, in um."""
        return (self.origin_x + unit.col * self.pitch_x, self.origin_y + unit.row * self.pitch_y)

    def to_json(self):
        data = asdict(self)
        data["units"] = [asdict(unit) for unit in self.units]
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        units = [Unit(**unit) for unit in data.pop("units")]
        return cls(units=units, **data)


def parse_groups(text, units):
    """'msb:18,lsb:18' to an ordered dict; counts must add up to units."""
    groups = {}
    for item in text.split(","):
        name, _, count = item.strip().partition(":")
        if not name or not count.isdigit() or int(count) < 1 or name == DUMMY or name in groups:
            raise PlacementError(f"--groups: bad item '{item}', expected NAME:COUNT with a new name")
        if not name.isidentifier():
            raise PlacementError(f"--groups: '{name}' is not a plain name")
        groups[name] = int(count)
    if sum(groups.values()) != units:
        raise PlacementError(f"--groups: counts add up to {sum(groups.values())}, not --units {units}")
    return groups


def _mirror_pairs(rows, cols):
    """Slots paired through the grid's centre, walked in a serpentine."""
    seen = set()
    pairs = []
    centre = None
    for row in range(rows):
        order = range(cols) if row % 2 == 0 else range(cols - 1, -1, -1)
        for col in order:
            slot = (row, col)
            partner = (rows - 1 - row, cols - 1 - col)
            if slot in seen:
                continue
            seen.update((slot, partner))
            if slot == partner:
                centre = slot
            else:
                pairs.append((slot, partner))
    return pairs, centre


def centroid_pattern(rows, cols, groups):
    """Common-centroid assignment: every group takes whole mirror pairs.

    Pairs are dealt out so that each group's share stays close to its
    proportion along the walk, which interleaves the groups (ABBA for two).
    """
    pairs, centre = _mirror_pairs(rows, cols)
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > (1 if centre else 0):
        raise PlacementError(
            "--centroid: every group needs an even unit count"
            + (", except one that takes the centre slot" if centre else "")
        )
    pattern = {}
    if centre:
        if not odd:
            raise PlacementError("--centroid: an odd grid needs one group with an odd count")
        pattern[centre] = odd[0]
    remaining = {name: count // 2 for name, count in groups.items()}
    dealt = {name: 0 for name in groups}
    total = len(pairs)
    for index, (slot, partner) in enumerate(pairs):
        def lag(name):
            return (index + 1) * remaining[name] / total - dealt[name]
        candidates = [name for name in groups if dealt[name] < remaining[name]]
        name = max(candidates, key=lag)
        dealt[name] += 1
        pattern[slot] = pattern[partner] = name
    return pattern


def clustered_pattern(rows, cols, groups):
    """Groups in row-major order, one after another."""
    names = [name for name, count in groups.items() for _ in range(count)]
    return {(index // cols, index % cols): name for index, name in enumerate(names)}


def build(rows, cols, groups, centroid=True, dummy_rows=0, dummy_cols=0):
    if rows < 1 or cols < 1:
        raise PlacementError("--rows: the grid needs at least one row and one column")
    if rows * cols != sum(groups.values()):
        raise PlacementError(f"--rows: {rows} rows of {cols} do not hold {sum(groups.values())} units")
    pattern = (centroid_pattern if centroid else clustered_pattern)(rows, cols, groups)
    placement = Placement(rows, cols, dummy_rows, dummy_cols, dict(groups))
    counters = {name: 0 for name in groups}
    counters[DUMMY] = 0
    for row in range(placement.grid_rows):
        for col in range(placement.grid_cols):
            inner = (row - dummy_rows, col - dummy_cols)
            group = pattern.get(inner, DUMMY)
            placement.units.append(Unit(f"{group}{counters[group]}", group, row, col))
            counters[group] += 1
    return placement

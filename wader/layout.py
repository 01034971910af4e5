"""klayout.db drawing helpers in um."""

from pathlib import Path

import klayout.db as kdb

from .tech import DBU, LAYERS

# GDS stores property names as numbers, so the unit name sits under attribute 1
UNIT_PROPERTY = 1


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, name, x0, y0, x1, y1):
        box = kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layer(name)).insert(kdb.DText(text, x, y))

    def pin(self, cell, metal, text, box):
        """Pin shape and its label on the metal's pin purpose."""
        self.box(cell, metal, box.left, box.bottom, box.right, box.top)
        self.box(cell, f"{metal}_pin", box.left, box.bottom, box.right, box.top)
        self.label(cell, f"{metal}_pin", text, box.center().x, box.center().y)

    def place(self, parent, child, x, y, unit_name=None):
        instance = parent.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(x, y)))
        if unit_name is not None:
            instance.set_property(UNIT_PROPERTY, unit_name)
        return instance

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_cell_properties = False
        self.layout.write(str(path), options)


def write_views(drawing, out_dir, name, spice, placement):
    """NAME.gds, NAME.spice and NAME.json (the placement) in out_dir."""
    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise ValueError(f"-o: {out_dir} exists and is not a folder")
    out_dir.mkdir(parents=True, exist_ok=True)
    drawing.write(out_dir / f"{name}.gds")
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.json").write_text(placement)


def contact_row(start, end, size, space, border=0.0):
    """Centres of as many cuts as fit between start and end, centred."""
    span = end - start - 2 * border
    count = int((span + space + 1e-9) // (size + space))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + border + (span - used) / 2 + size / 2
    first = on_grid(first)
    return [round(first + k * (size + space), 4) for k in range(count)]


def on_grid(value, grid=0.005):
    return round(round(value / grid) * grid, 4)

"""The ladder resistor array: its two ladders as circuits, and their centroids."""

import json

import klayout.db as kdb
import numpy as np
import pytest

from wader import ladder_array
from wader.checks import centroid
from wader.devices import res_high_po
from wader.ladder_array import LINK
from wader.layout import Drawing
from wader.tech import LAYERS

UNITS = 37


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ra_ladder")
    ladder_array.generate("ra_ladder", folder)
    return folder


def resistors(netlist):
    """Instance lines as (name, a, b) for every active unit."""
    found = []
    for line in netlist.splitlines():
        if line.startswith("XR") and not line.startswith("XRdummy"):
            name, a, b, *_ = line.split()
            found.append((name, a, b))
    return found


def leg_currents(units, ladder, reference=1.0):
    """Nodal solve with every unit at 1 ohm, the reference driven and every leg end at 0."""
    pins = [f"l{ladder}{bit}" for bit in range(12)] + [f"l{ladder}t"]
    mine = [(a, b) for name, a, b in units if name.startswith(f"XR{ladder}_")]
    fixed = {f"ref{ladder}": reference, **{pin: 0.0 for pin in pins}}
    free = sorted({net for pair in mine for net in pair} - set(fixed))
    index = {net: i for i, net in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    source = np.zeros(len(free))
    for a, b in mine:
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += 1.0
                if there in index:
                    matrix[index[here], index[there]] -= 1.0
                else:
                    source[index[here]] += fixed[there]
    volts = dict(fixed, **dict(zip(free, np.linalg.solve(matrix, source))))
    currents = {}
    for pin in pins:
        currents[pin] = sum(volts[a if b == pin else b] - volts[pin] for a, b in mine if pin in (a, b))
    return currents


def test_subcircuit_ports_are_the_listed_ones(built):
    header = (built / "ra_ladder.spice").read_text().splitlines()[1].split()
    assert header[:2] == [".subckt", "ra_ladder"]
    assert header[2:] == ladder_array.ports()


@pytest.mark.parametrize("ladder", ["a", "b"])
def test_each_ladder_is_a_binary_r2r(built, ladder):
    units = resistors((built / "ra_ladder.spice").read_text())
    assert sum(1 for name, _, _ in units if name.startswith(f"XR{ladder}_")) == UNITS
    currents = leg_currents(units, ladder)

    # with R = 1 ohm the top leg takes 1 V / 2 ohm, each leg below half of the one above
    for bit in range(12):
        assert currents[f"l{ladder}{bit}"] == pytest.approx(0.5 * 2.0 ** (bit - 11), rel=1e-9)
    assert currents[f"l{ladder}t"] == pytest.approx(currents[f"l{ladder}0"], rel=1e-9)


def test_a_swapped_leg_is_seen_by_the_solve(built):
    units = resistors((built / "ra_ladder.spice").read_text())
    swapped = [(name, a.replace("la10", "lx").replace("la11", "la10").replace("lx", "la11"),
                b.replace("la10", "lx").replace("la11", "la10").replace("lx", "la11")) for name, a, b in units]
    currents = leg_currents(swapped, "a")
    assert currents["la11"] == pytest.approx(0.25, rel=1e-9)


def test_each_ladder_shares_the_array_centroid(built):
    result = centroid.check(built / "ra_ladder.gds", built / "ra_ladder.json")
    assert result.ok, result.lines
    assert set(result.offsets) == {"a", "b"}


def regroup(built, tmp_path, moves=()):
    """The placement with each MSB leg as a group of its own, and units swapped as asked."""
    data = json.loads((built / "ra_ladder.json").read_text())
    units = {unit["name"]: unit for unit in data["units"]}
    for first, second in moves:
        units[first]["col"], units[second]["col"] = units[second]["col"], units[first]["col"]
    for unit in data["units"]:
        if unit["group"] != "dummy":
            unit["group"] = f"{unit['name'][0]}_msb" if unit["name"][2:5] == "b11" else "rest"
    data["groups"] = {"a_msb": 2, "b_msb": 2, "rest": 70}
    path = tmp_path / "ra_ladder.json"
    path.write_text(json.dumps(data))
    return path


def test_each_msb_leg_sits_on_the_centre(built, tmp_path):
    result = centroid.check(built / "ra_ladder.gds", regroup(built, tmp_path))
    assert result.ok, result.lines
    assert result.offsets["a_msb"] == pytest.approx(0.0, abs=1e-6)
    assert result.offsets["b_msb"] == pytest.approx(0.0, abs=1e-6)


def test_an_msb_unit_at_the_edge_fails(built, tmp_path):
    import klayout.db as kdb

    from wader.layout import UNIT_PROPERTY

    # move the unit in the GDS as well, since the rule reads positions from there
    gds = tmp_path / "ra_ladder.gds"
    layout = kdb.Layout()
    layout.read(str(built / "ra_ladder.gds"))
    placed = {str(inst.property(UNIT_PROPERTY)): inst for inst in layout.top_cell().each_inst()
              if inst.property(UNIT_PROPERTY) is not None}
    data = json.loads((built / "ra_ladder.json").read_text())
    edge = min((unit for unit in data["units"] if unit["group"] != "dummy"), key=lambda unit: unit["col"])
    first, second = placed["a_b11_1"], placed[edge["name"]]
    spot_first, spot_second = first.dcplx_trans, second.dcplx_trans
    first.dcplx_trans, second.dcplx_trans = spot_second, spot_first
    layout.write(str(gds))

    result = centroid.check(gds, regroup(built, tmp_path, [("a_b11_1", edge["name"])]))
    assert not result.ok
    assert "a_msb" in result.lines[-1]


# command line

@pytest.mark.parametrize("option, call", [
    ("--dev", "--dev res_xhigh"),
    ("--width", "--dev res_high_po --width 1.0"),
    ("--kit", "--dev res_high_po --kit nokit"),
])
def test_bad_input_is_refused(option, call, tmp_path, capsys):
    from wader import cli

    out = tmp_path / "bad"
    assert cli.main(f"prim ladderarray {call} -o {out}".split()) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and option in message
    assert not out.exists()


def test_call_writes_views(tmp_path):
    from wader import cli

    out = tmp_path / "ra_ladder"
    assert cli.main(["prim", "ladderarray", "--dev", "res_high_po", "-o", str(out)]) == 0
    for suffix in (".gds", ".spice", ".json"):
        assert (out / f"ra_ladder{suffix}").stat().st_size > 0


def test_ladder_links_are_drawn_at_the_link_width(built):
    layout = kdb.Layout()
    layout.read(str(built / "ra_ladder.gds"))
    top = layout.top_cell()
    met2 = layout.layer(*LAYERS["met2"])
    trunks = [shape.dbox for shape in top.shapes(met2).each() if shape.dbox.width() > 2 * LINK]
    thin = [trunk for trunk in trunks if trunk.height() < LINK - 1e-6]

    # only the dummies' vss trunk of each channel and its run to the ring stay at track width
    assert len(trunks) > 20
    assert len(thin) <= 4, thin


def test_every_head_is_filled_with_mcon():
    drawing = Drawing()
    unit = res_high_po(drawing, "unit", 1.41, 10.0)
    mcon = drawing.layer("mcon")
    inside = [shape.dbox for shape in unit.cell.shapes(mcon).each() if unit.top_pad.contains(shape.dbox.center())]
    # four columns across the 1.41 um li, six rows along the 2.08 um head
    assert len(inside) == 24

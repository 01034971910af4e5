import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wader import resarray
from wader.checks import guard, run_rules
from wader.devices import tap_ring
from wader.layout import Drawing
from wader.tech import LAYERS

FAULTS = Path(__file__).parent / "faults"


@pytest.fixture
def array(tmp_path):
    resarray.generate("ra", tmp_path / "ra", 36, guard="ptap")
    return tmp_path / "ra" / "ra.gds"


def edit_top(gds, change):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    change(top, lambda name: top.shapes(layout.layer(*LAYERS[name])))
    layout.write(str(gds))


def assert_fails(result, *words):
    assert not result.ok
    assert result.lines[-1].startswith("guard_ring: FAIL")
    assert all(word in "\n".join(result.lines) for word in words), result.lines


# resistor array

def test_clean_array_passes(array):
    result = guard.check(array)
    assert result.ok, result.lines
    assert result.lines[-1] == "guard_ring: PASS 38 devices inside closed, contacted tap rings (poly_res body 38)"


def test_array_without_ring_fails(tmp_path):
    resarray.generate("ra", tmp_path, 4, guard="none")
    assert_fails(guard.check(tmp_path / "ra.gds"), "not inside a closed ptap ring")


def test_deleted_ring_fails(array):
    subprocess.run([sys.executable, FAULTS / "ring_deleted.py", array.parent], check=True)
    assert_fails(guard.check(array), "not inside a closed ptap ring")

    ok, lines = run_rules(array.parent)
    assert not ok
    assert any(line.startswith("guard_ring: FAIL") for line in lines)


def test_ring_with_gap_fails(array):
    def cut(top, shapes):
        tap = kdb.Region(shapes("tap")).merged()
        box = tap.bbox()
        middle = box.center().y
        # a 1 um slot through the left side only
        gap = kdb.Box(box.left - 10, middle - 500, box.left + 1000, middle + 500)
        shapes("tap").clear()
        shapes("tap").insert(tap - kdb.Region(gap))
    edit_top(array, cut)
    assert_fails(guard.check(array), "not inside a closed ptap ring")


def test_ring_without_licon_fails(array):
    edit_top(array, lambda top, shapes: shapes("licon").clear())
    assert_fails(guard.check(array), "tap ring without licon")


def test_ring_off_psdm_fails(array):
    def strip(top, shapes):
        tap = kdb.Region(shapes("tap"))
        kept = kdb.Region(shapes("psdm")).not_overlapping(tap)
        shapes("psdm").clear()
        shapes("psdm").insert(kept)
    edit_top(array, strip)
    assert_fails(guard.check(array), "not fully under psdm")


def test_missing_gds_fails(tmp_path):
    assert_fails(guard.check(tmp_path / "absent.gds"), "no GDS")


@pytest.mark.parametrize("content", [b"this is not a layout\n", b""])
def test_garbled_gds_fails(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    assert_fails(guard.check(garbled), "cannot read")


def test_gds_without_devices_fails(tmp_path):
    drawing = Drawing()
    drawing.box(drawing.cell("bare"), "met1", 0, 0, 1, 1)
    drawing.write(tmp_path / "bare.gds")
    assert_fails(guard.check(tmp_path / "bare.gds"), "no poly_res body or MOS gate")


# MOS gates

@pytest.mark.parametrize("ring, well, passes", [
    ("ptap", False, True),      # NMOS in a ptap ring
    ("ntap", False, True),      # the ntap ring's nwell covers the gate, so PMOS in an ntap ring
    ("ptap", True, False),      # PMOS in a ptap ring
])
def test_mos_rings(tmp_path, ring, well, passes):
    drawing = Drawing()
    top = drawing.cell("mos")
    drawing.box(top, "diff", 0, 0, 1.0, 0.5)
    drawing.box(top, "poly", 0.42, -0.2, 0.57, 0.7)
    if well:
        drawing.box(top, "nwell", -0.2, -0.4, 1.2, 0.9)
    tap_ring(drawing, top, kdb.DBox(-1.0, -1.0, 2.0, 1.5), ring)
    drawing.write(tmp_path / "mos.gds")

    result = guard.check(tmp_path / "mos.gds")
    assert result.ok is passes, result.lines
    if not passes:
        assert_fails(result, "PMOS gate", "not fully under nsdm")

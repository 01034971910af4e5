import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from rings import erase_ring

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


# switch bank in a deep n-well

WELL = kdb.DBox(0, 0, 20, 12)


def strip(drawing, top, kind, x0, y0, x1, y1):
    """Contacted tap strip, with its implant."""
    grow = 0.125
    drawing.box(top, "tap", x0, y0, x1, y1)
    drawing.box(top, "psdm" if kind == "ptap" else "nsdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    middle = (x0 + x1) / 2
    for y in (y0 + 1.0, y1 - 1.0):
        drawing.box(top, "licon", middle - 0.085, y - 0.085, middle + 0.085, y + 0.085)


def frame(inner, outer):
    return [kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            kdb.DBox(outer.left, inner.top, outer.right, outer.top),
            kdb.DBox(outer.left, inner.bottom, inner.left, inner.top),
            kdb.DBox(inner.right, inner.bottom, outer.right, inner.top)]


def gate(drawing, top, x, y):
    drawing.box(top, "diff", x, y, x + 1.0, y + 0.5)
    drawing.box(top, "poly", x + 0.42, y - 0.2, x + 0.57, y + 0.7)


def well_ring(drawing, top, well, tapped=True):
    """n-well ring over the deep n-well edge, 0.4 um out and 1.5 um in, with its ntap ring."""
    if tapped:
        tap_ring(drawing, top, well.enlarged(-0.6, -0.6), "ntap")
        # tap_ring fills its ntap ring with nwell, which would cover the isolated p-well
        top.shapes(drawing.layer("nwell")).clear()
    for side in frame(well.enlarged(-1.5, -1.5), well.enlarged(0.4, 0.4)):
        drawing.box(top, "nwell", side.left, side.bottom, side.right, side.top)


def bank(path, omit=(), pmos=True):
    """A bank of one switch of each kind in the deep n-well and one driver of each kind outside."""
    drawing = Drawing()
    top = drawing.cell("bank")
    well_ring(drawing, top, WELL, tapped="well" not in omit)
    drawing.box(top, "dnwell", WELL.left, WELL.bottom, WELL.right, WELL.top)

    # isolated p-well, with a strip butted against its ring
    if "vcm" not in omit:
        tap_ring(drawing, top, kdb.DBox(2.1, 2.1, 17.9, 9.9), "ptap")
    strip(drawing, top, "ptap", 6.0, 2.1, 6.41, 9.9)
    gate(drawing, top, 3.5, 5.0)

    # nwell island
    if pmos:
        drawing.box(top, "nwell", 9.0, 3.5, 16.0, 8.5)
        strip(drawing, top, "ntap", 14.0, 4.5, 14.41, 7.5)
        gate(drawing, top, 11.0, 5.5)

    # drivers, 5 um clear of the deep n-well
    gate(drawing, top, 25.0, 2.0)
    gate(drawing, top, 25.0, 8.0)
    tap_ring(drawing, top, kdb.DBox(24.5, 7.3, 26.5, 9.2), "ntap")
    if "vss" not in omit:
        tap_ring(drawing, top, kdb.DBox(-1.5, -1.5, 29.0, 13.5), "ptap")
    drawing.write(path)
    return path


def faults(result):
    return [line for line in result.lines if not line.startswith("guard_ring: FAIL")]


def test_bank_passes(tmp_path):
    result = guard.check(bank(tmp_path / "bank.gds"))
    assert result.ok, result.lines
    assert result.lines == ["guard_ring: PASS 4 devices inside closed, contacted tap rings "
                            "(NMOS gate 1, NMOS gate in deep n-well 1, PMOS gate in deep n-well 1, PMOS gate 1)"]


BANK_RINGS = [
    # ring erased, then the lines that must say so
    (("ptap", True), ["NMOS gate in deep n-well at (3.995, 5.250) has no closed ptap ring inside its deep n-well"]),
    (("ntap", True), ["PMOS gate in deep n-well at (11.495, 5.750) is not inside a closed ntap ring",
                      "deep n-well at (10.000, 6.000) has no closed ntap ring on it"]),
    (("ptap", False), ["NMOS gate at (25.495, 2.250) is not inside a closed ptap ring"]),
]


@pytest.mark.parametrize("ring, said", BANK_RINGS, ids=["vcm ptap", "n-well ntap", "vss ptap"])
def test_bank_without_one_ring_fails(tmp_path, ring, said):
    gds = bank(tmp_path / "bank.gds")
    assert erase_ring(gds, *ring) == 4
    result = guard.check(gds)
    assert_fails(result)
    assert faults(result) == [f"guard_ring: {line}" for line in said]


def test_nmos_in_deep_nwell_with_only_the_vss_ring_fails(tmp_path):
    result = guard.check(bank(tmp_path / "bank.gds", omit=("vcm",)))
    assert_fails(result, "FAIL 1 of 4 devices")
    assert faults(result) == ["guard_ring: NMOS gate in deep n-well at (3.995, 5.250) "
                              "has no closed ptap ring inside its deep n-well"]


def test_deep_nwell_without_ntap_ring_fails(tmp_path):
    result = guard.check(bank(tmp_path / "bank.gds", omit=("well",), pmos=False))
    assert_fails(result)
    assert result.lines == ["guard_ring: deep n-well at (10.000, 6.000) has no closed ntap ring on it",
                            "guard_ring: FAIL 1 of 1 deep n-wells lack a closed, contacted ntap ring"]


def test_erasing_a_ring_that_is_not_there_fails(tmp_path):
    gds = bank(tmp_path / "bank.gds", omit=("well",))
    with pytest.raises(ValueError, match="no closed ntap ring over dnwell"):
        erase_ring(gds, "ntap", True)


def test_butted_ptap_and_ntap_rings_count_as_two(tmp_path):
    drawing = Drawing()
    top = drawing.cell("butted")
    gate(drawing, top, 0, 0)
    inner = kdb.DBox(-1.0, -1.0, 2.0, 1.5)
    for kind in ("ptap", "ntap"):
        outer = inner.enlarged(0.41, 0.41)
        # implant drawn on the tap alone, so the two meet at the butting edge
        for side in frame(inner, outer):
            names = ("tap", "psdm") if kind == "ptap" else ("tap", "nsdm", "nwell")
            for name in names:
                drawing.box(top, name, side.left, side.bottom, side.right, side.top)
            middle = side.center()
            drawing.box(top, "licon", middle.x - 0.085, middle.y - 0.085, middle.x + 0.085, middle.y + 0.085)
        inner = outer
    drawing.write(tmp_path / "butted.gds")
    result = guard.check(tmp_path / "butted.gds")
    assert result.ok, result.lines


# ring limits and the ring a reason is taken from

def ring_cell(drawing, top, inner, kind, contacted=True):
    child = drawing.cell(f"ring{len(list(drawing.layout.each_cell()))}")
    tap_ring(drawing, child, inner, kind)
    if not contacted:
        child.shapes(drawing.layer("licon")).clear()
    drawing.place(top, child, 0, 0)


def well_cell(path, kind, past):
    """One gate in a 10 um deep n-well, ringed so the ring's outer edge is past um beyond the well."""
    drawing = Drawing()
    top = drawing.cell("well")
    drawing.box(top, "dnwell", 0, 0, 10, 10)
    gate(drawing, top, 4.5, 4.75)
    edge = 0.41 - past
    tap_ring(drawing, top, kdb.DBox(edge, edge, 10 - edge, 10 - edge), kind)
    drawing.write(path)
    return guard.check(path)


@pytest.mark.parametrize("past", [0.0, 0.005])
def test_ptap_ring_must_lie_inside_the_deep_nwell(tmp_path, past):
    result = well_cell(tmp_path / "well.gds", "ptap", past)
    assert ("has no closed ptap ring inside its deep n-well" in "\n".join(result.lines)) is (past > 0), result.lines


@pytest.mark.parametrize("past", [0.0, 0.005])
def test_ntap_ring_must_lie_inside_the_deep_nwell(tmp_path, past):
    result = well_cell(tmp_path / "well.gds", "ntap", past)
    assert result.ok is (past == 0), result.lines
    if past:
        assert_fails(result, "deep n-well at (5.000, 5.000) has its ntap ring not fully inside the deep n-well")


@pytest.mark.parametrize("overlap", [0.0, 0.005])
def test_substrate_ring_must_stay_off_the_deep_nwell(tmp_path, overlap):
    drawing = Drawing()
    top = drawing.cell("substrate")
    gate(drawing, top, 0, 0)
    tap_ring(drawing, top, kdb.DBox(-1.0, -1.0, 2.0, 1.5), "ptap")
    drawing.box(top, "dnwell", 2.41 - overlap, -2.0, 12.0, 3.0)
    drawing.write(tmp_path / "substrate.gds")
    lines = "\n".join(guard.check(tmp_path / "substrate.gds").lines)
    assert ("NMOS gate at (0.495, 0.250) has its ptap ring over a deep n-well" in lines) is (overlap > 0), lines


@pytest.mark.parametrize("inner, outer, said", [
    ("uncontacted", "over nwell", "has its tap ring without licon"),
    ("over nwell", "uncontacted", "has its ptap ring overlapping nwell"),
])
def test_gate_reason_comes_from_the_innermost_ring(tmp_path, inner, outer, said):
    drawing = Drawing()
    top = drawing.cell("nested")
    gate(drawing, top, 0, 0)
    for fault, box in ((inner, kdb.DBox(-1.0, -1.0, 2.0, 1.5)), (outer, kdb.DBox(-3.0, -3.0, 4.0, 3.5))):
        ring_cell(drawing, top, box, "ptap", contacted=fault != "uncontacted")
        if fault == "over nwell":
            drawing.box(top, "nwell", box.left - 0.3, 0.0, box.left - 0.1, 0.5)
    drawing.write(tmp_path / "nested.gds")
    result = guard.check(tmp_path / "nested.gds")
    assert_fails(result)
    assert faults(result) == [f"guard_ring: NMOS gate at (0.495, 0.250) {said}"]


@pytest.mark.parametrize("inner, outer, said", [
    ("partial", "uncontacted", "has its ntap ring without licon"),
    ("uncontacted", "partial", "has no ntap ring on it around all 2 of its gates"),
])
def test_well_reason_comes_from_the_outermost_ring(tmp_path, inner, outer, said):
    drawing = Drawing()
    top = drawing.cell("nested")
    drawing.box(top, "dnwell", 0, 0, 10, 10)
    gate(drawing, top, 4.5, 4.75)
    # past both rings, across the deep n-well edge
    gate(drawing, top, 9.5, 1.0)
    for fault, box in ((inner, kdb.DBox(3.0, 3.0, 7.0, 7.0)), (outer, kdb.DBox(1.0, 1.0, 9.0, 9.0))):
        ring_cell(drawing, top, box, "ntap", contacted=fault != "uncontacted")
    drawing.write(tmp_path / "nested.gds")
    result = guard.check(tmp_path / "nested.gds")
    assert_fails(result)
    assert f"guard_ring: deep n-well at (5.000, 5.000) {said}" in result.lines, result.lines


# the switch bank as generated

@pytest.fixture
def real_bank(tmp_path):
    from wader import switchbank

    switchbank.generate_bank("sw_bank", tmp_path)
    return tmp_path / "sw_bank.gds"


def test_real_bank_passes(real_bank):
    result = guard.check(real_bank)
    assert result.ok, result.lines
    assert "NMOS gate in deep n-well" in result.lines[-1] and "PMOS gate in deep n-well" in result.lines[-1]


@pytest.mark.parametrize("ring, words", [
    (("ptap", True), ["NMOS gate in deep n-well at", "has no closed ptap ring inside its deep n-well"]),
    (("ntap", True), ["deep n-well at", "ntap ring on it"]),
    (("ptap", False), ["NMOS gate at", "is not inside a closed ptap ring"]),
], ids=["vcm ptap", "n-well ntap", "vss ptap"])
def test_real_bank_without_one_ring_fails(real_bank, ring, words):
    assert erase_ring(real_bank, *ring)
    assert_fails(guard.check(real_bank), *words)

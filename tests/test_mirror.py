"""The mirror generator: pattern, netlist, the centroid and guard rules, and the command line."""

import json

import klayout.db as kdb
import pytest
from rings import erase_taps

from wader import cli, mirror
from wader.checks import centroid, guard
from wader.layout import UNIT_PROPERTY

M14 = mirror.Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), "ABBA", 1)
M14_CALL = "--dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA --dummies 1"


@pytest.fixture(scope="module")
def m14(tmp_path_factory):
    folder = tmp_path_factory.mktemp("m14")
    mirror.generate("m14", folder, M14)
    return folder


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# pattern

@pytest.mark.parametrize("ratio, pattern, row", [
    ((1, 4), "ABBA", "A BBBB BBBB A"),
    ((1, 4), "AB", "A BBBB BBBB A"),
    ((1, 4), "BAB", "BBBB A BBBB"),
    ((2, 1), "AB", "AA B B AA"),
    ((1, 1), "AABB", "A A B B B B A A"),
])
def test_each_letter_stands_for_its_side_of_the_ratio(ratio, pattern, row):
    unit = mirror.Mirror("nfet_01v8_lvt", 1.0, 1.0, ratio, pattern)
    groups = mirror.sequence(unit)
    assert "".join("A" if group == "ref" else "B" for group in groups) == row.replace(" ", "")


def test_m14_is_two_against_eight_with_a_dummy_each_end(m14):
    data = json.loads((m14 / "m14.json").read_text())
    groups = [unit["group"] for unit in sorted(data["units"], key=lambda unit: unit["col"])]
    assert groups == ["dummy", "ref"] + ["out"] * 8 + ["ref", "dummy"]


def test_netlist_wires_sources_gates_and_the_diode(m14):
    text = (m14 / "m14.spice").read_text()
    assert text.splitlines()[1] == ".subckt m14 ref out vss"
    rows = instances(text)
    assert len(rows) == 12
    for name, drain, gate, source, body, model, *size in rows:
        assert (source, body) == ("vss", "vss")
        assert model == "sky130_fd_pr__nfet_01v8_lvt" and size == ["l=1", "w=2"]
        if name.startswith("XMdummy"):
            assert drain == gate == "vss"
        else:
            assert gate == "ref" and drain == ("ref" if name.startswith("XMref") else "out")
    assert "m=" not in text


def test_split_outputs_and_the_reference_stack(tmp_path):
    unit = mirror.Mirror("nfet_01v8_lvt", 1.0, 4.0, (1, 4), "BAB", 1, split=True, stack=2)
    mirror.generate("tu", tmp_path, unit)
    text = (tmp_path / "tu.spice").read_text()
    ports = text.splitlines()[1].split()[2:]
    assert ports == ["ref"] + [f"out{index}" for index in range(8)] + ["on", "vss"]
    stack = [row for row in instances(text) if row[0].startswith("XS")]
    assert [(row[1], row[2], row[3]) for row in stack] == [("ref", "on", "stack1"), ("stack1", "on", "refd")]
    assert all(row[5] == "sky130_fd_pr__nfet_01v8_lvt" for row in stack)
    reference = [row for row in instances(text) if row[0].startswith("XMref")]
    assert [(row[1], row[2]) for row in reference] == [("refd", "ref")]


# centroid rule

def test_m14_centroid_by_hand(m14):
    result = centroid.check(m14 / "m14.gds", m14 / "m14.json")
    assert result.ok, result.lines

    # columns 1 and 10 against columns 2 to 9: both means are column 5.5
    data = json.loads((m14 / "m14.json").read_text())
    pitch = data["pitch_x"]
    gate = 0.285 + 0.5              # end diffusion, contact, contact-to-gate gap, half the gate
    expected = 5.5 * pitch + gate
    assert result.centroids["ref"][0] == pytest.approx(expected, abs=1e-3)
    assert result.centroids["out"][0] == pytest.approx(expected, abs=1e-3)


def test_an_output_moved_to_the_row_end_fails(m14, tmp_path):
    layout = kdb.Layout()
    layout.read(str(m14 / "m14.gds"))
    placed = {str(inst.property(UNIT_PROPERTY)): inst for inst in layout.top_cell().each_inst()
              if inst.property(UNIT_PROPERTY) is not None}

    # swap out0 with the right dummy, in the GDS and in the placement
    first, second = placed["out0"], placed["dummy1"]
    spot_first, spot_second = first.dcplx_trans, second.dcplx_trans
    first.dcplx_trans, second.dcplx_trans = spot_second, spot_first
    layout.write(str(tmp_path / "m14.gds"))
    data = json.loads((m14 / "m14.json").read_text())
    units = {unit["name"]: unit for unit in data["units"]}
    units["out0"]["col"], units["dummy1"]["col"] = units["dummy1"]["col"], units["out0"]["col"]
    (tmp_path / "m14.json").write_text(json.dumps(data))

    result = centroid.check(tmp_path / "m14.gds", tmp_path / "m14.json")
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL group")


# guard rule

def test_pmos_mirror_ring_is_ntap_and_needed(tmp_path):
    unit = mirror.Mirror("pfet_01v8_lvt", 2.0, 1.0, (1, 1), "ABBA", 1)
    mirror.generate("mp", tmp_path, unit)
    gds = tmp_path / "mp.gds"
    result = guard.check(gds)
    assert result.ok, result.lines
    assert "PMOS gate 6" in result.lines[-1]

    # the four sides of the ring are the only taps under nsdm
    assert erase_taps(gds, "nsdm") == 4
    result = guard.check(gds)
    assert not result.ok
    assert "PMOS gate" in result.lines[0] and result.lines[-1].startswith("guard_ring: FAIL")


# command line

@pytest.mark.parametrize("option, change", [
    ("--ratio", "--ratio 0:4"),
    ("--ratio", "--ratio 1:x"),
    ("--pattern", "--pattern ABC"),
    ("--pattern", "--pattern BBBB"),
    ("--dummies", "--dummies -1"),
    ("--l", "--dev pfet_01v8_lvt --l 0.2"),
    ("--dev", "--dev nokit_fet"),
    ("--kit", "--kit nokit"),
    ("--ref-stack", "--dev pfet_01v8_lvt --ref-stack 2"),
])
def test_bad_mirror_input(option, change, tmp_path, capsys):
    out = tmp_path / "bad"
    call = f"prim mirror {M14_CALL} {change} -o {out}".split()
    assert cli.main(call) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and option in message
    assert not out.exists()


def test_the_call_as_typed_writes_views(tmp_path):
    out = tmp_path / "m14"
    assert cli.main(f"prim mirror {M14_CALL} -o {out}".split()) == 0
    for suffix in (".gds", ".spice", ".json"):
        assert (out / f"m14{suffix}").stat().st_size > 0

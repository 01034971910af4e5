import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wader import resarray
from wader.checks import centroid, run_rules
from wader.devices import HEAD
from wader.layout import UNIT_PROPERTY
from wader.hand import res_length

FAULTS = Path(__file__).parent / "faults"
WIDTH = 1.41
PITCH = 2.0
ABBA = {"units": 4, "groups": {"a": 2, "b": 2}, "dummies": 1}


def build(tmp_path, units, name="ra", **options):
    folder = tmp_path / name
    resarray.generate(name, folder, units, **options)
    return folder / f"{name}.gds", folder / f"{name}.json"


def edit_units(gds, change):
    """Apply change(instance, unit name) to every unit instance and rewrite the GDS."""
    layout = kdb.Layout()
    layout.read(str(gds))
    seen = []
    for instance in layout.top_cell().each_inst():
        name = instance.property(UNIT_PROPERTY)
        if name is not None:
            change(instance, str(name))
            seen.append(str(name))
    layout.write(str(gds))
    return seen


def move_units(gds, moves):
    def shift(instance, name):
        if name in moves:
            instance.transform(kdb.DCplxTrans(moves[name], 0))
    assert set(moves) <= set(edit_units(gds, shift))


# clean arrays

def test_every_instance_keeps_its_unit_name(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    names = edit_units(gds, lambda instance, name: None)
    assert sorted(names) == ["a0", "a1", "b0", "b1", "dummy0", "dummy1"]


def test_abba_centroids_match_hand_arithmetic(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    result = centroid.check(gds, placement)

    # Slots from the left are dummy, a, b, b, a, dummy. The body of slot k
    # starts at x = k * 2.0 um and is 1.41 um wide, so its centre is at
    # k * 2.0 + 0.705. The row starts at the placement's origin_y, above the
    # routing channel, and its body HEAD higher.
    a_x = ((1 * PITCH + WIDTH / 2) + (4 * PITCH + WIDTH / 2)) / 2    # (2.705 + 8.705) / 2
    b_x = ((2 * PITCH + WIDTH / 2) + (3 * PITCH + WIDTH / 2)) / 2    # (4.705 + 6.705) / 2
    origin_y = json.loads(placement.read_text())["origin_y"]
    body_y = origin_y + HEAD + res_length(WIDTH, 20e3) / 2
    assert a_x == b_x == pytest.approx(5.705)

    assert result.ok, result.lines
    assert result.centroids["a"] == pytest.approx((a_x, body_y), abs=1e-6)
    assert result.centroids["b"] == pytest.approx((b_x, body_y), abs=1e-6)
    assert result.overall == pytest.approx((5.705, body_y), abs=1e-6)
    assert result.lines[-1].startswith("centroid: PASS")


def test_clustered_groups_fail(tmp_path):
    gds, placement = build(tmp_path, **ABBA, centroid=False)
    result = centroid.check(gds, placement)

    # a a b b puts a at (2.705 + 4.705) / 2 = 3.705 and b at 7.705, each 2 um
    # from the array centroid at 5.705.
    assert not result.ok
    assert result.offsets == pytest.approx({"a": 2.0, "b": 2.0}, abs=1e-6)
    assert any(line.startswith("centroid: group a ") for line in result.lines)
    assert any(line.startswith("centroid: group b ") for line in result.lines)
    assert result.lines[-1].startswith("centroid: FAIL group ")


def test_msb_unit_at_edge_fails(tmp_path):
    gds, placement = build(tmp_path, 36, guard="ptap")
    assert centroid.check(gds, placement).ok

    subprocess.run([sys.executable, FAULTS / "msb_unit_at_edge.py", gds.parent], check=True)
    result = centroid.check(gds, placement)

    # msb8 (slot 17) goes to the dummy in slot 0, 34 um to the left. The 18 msb
    # units move by 34 / 18 um and the 36 active units by 34 / 36 um, so each
    # group ends 34 / 36 = 0.944 um from the array centroid.
    assert not result.ok
    assert result.offsets["msb"] == pytest.approx(17 * PITCH / 36, abs=1e-6)
    assert any(line.startswith("centroid: group msb ") for line in result.lines)

    ok, lines = run_rules(gds.parent)
    assert not ok
    assert any(line.startswith("centroid: FAIL") for line in lines)
    assert any(line.startswith("guard_ring: PASS") for line in lines)


# tolerance

@pytest.mark.parametrize("shift, passes", [(0.196, True), (0.204, False)])
def test_tolerance_edge(tmp_path, shift, passes):
    gds, placement = build(tmp_path, **ABBA)
    move_units(gds, {"a0": shift})
    result = centroid.check(gds, placement, tolerance_um=0.05)

    # Moving one of the two a units by d moves group a by d / 2 and the four
    # active units by d / 4, so both groups end d / 4 from the array centroid:
    # 0.049 um inside the 0.05 um tolerance, 0.051 um past it.
    assert result.offsets["a"] == pytest.approx(shift / 4, abs=1e-6)
    assert result.ok is passes, result.lines
    assert result.lines[-1].startswith("centroid: PASS" if passes else "centroid: FAIL")


@pytest.mark.parametrize("moves, worst", [({"a0": 0.9, "b0": -0.3}, "a"), ({"a0": -0.3, "b0": 0.9}, "b")])
def test_worst_group_is_named(tmp_path, moves, worst):
    gds, placement = build(tmp_path, 6, groups={"a": 2, "b": 2, "c": 2})
    move_units(gds, moves)
    result = centroid.check(gds, placement)

    # The array centroid moves by (0.9 - 0.3) / 6 = 0.1 um. The group whose
    # unit moved 0.9 um shifts by 0.45 um, so it ends 0.35 um off, the one
    # that moved -0.3 um ends 0.15 + 0.1 = 0.25 um off and c ends 0.1 um off.
    other = "b" if worst == "a" else "a"
    assert result.offsets == pytest.approx({worst: 0.35, other: 0.25, "c": 0.1}, abs=1e-6)
    assert not result.ok
    assert result.worst == worst
    assert result.lines[-1].startswith(f"centroid: FAIL group {worst} centroid is 0.350 um off")


# broken inputs

def test_missing_gds_fails(tmp_path):
    _, placement = build(tmp_path, **ABBA)
    result = centroid.check(tmp_path / "absent.gds", placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL no GDS")


@pytest.mark.parametrize("content", [b"this is not a layout\n", b""])
def test_garbled_gds_fails(tmp_path, content):
    _, placement = build(tmp_path, **ABBA)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = centroid.check(garbled, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL cannot read")


def test_truncated_gds_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    gds.write_bytes(gds.read_bytes()[:3000])
    result = centroid.check(gds, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL cannot read")


def test_gds_without_top_cell_fails(tmp_path):
    _, placement = build(tmp_path, **ABBA)
    empty = tmp_path / "empty.gds"
    kdb.Layout().write(str(empty))
    result = centroid.check(empty, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL") and "no top cell" in result.lines[-1]


def test_gds_without_units_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    edit_units(gds, lambda instance, name: instance.delete_property(UNIT_PROPERTY))
    result = centroid.check(gds, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL no instance")


def test_missing_placement_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    placement.unlink()
    result = centroid.check(gds, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL no placement")


def test_garbled_placement_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    placement.write_text('{"rows": 1, "units": [{"name": "a0"}]}\n')
    result = centroid.check(gds, placement)
    assert not result.ok
    assert result.lines[-1].startswith("centroid: FAIL cannot read placement")


def test_placement_unit_missing_from_gds_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    data = json.loads(placement.read_text())
    data["units"].append({"name": "a9", "group": "a", "row": 0, "col": 9})
    placement.write_text(json.dumps(data))
    result = centroid.check(gds, placement)
    assert not result.ok
    assert "centroid: unit a9 is in the placement but not in the GDS" in result.lines
    assert result.lines[-1].startswith("centroid: FAIL")


def test_gds_unit_missing_from_placement_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)
    data = json.loads(placement.read_text())
    data["units"] = [unit for unit in data["units"] if unit["name"] != "b1"]
    placement.write_text(json.dumps(data))
    result = centroid.check(gds, placement)
    assert not result.ok
    assert "centroid: unit b1 is in the GDS but not in the placement" in result.lines


def test_unit_placed_twice_fails(tmp_path):
    gds, placement = build(tmp_path, **ABBA)

    def rename(instance, name):
        if name == "b1":
            instance.set_property(UNIT_PROPERTY, "b0")
    edit_units(gds, rename)
    result = centroid.check(gds, placement)
    assert not result.ok
    assert "centroid: unit b0 appears 2 times" in result.lines
    assert "centroid: unit b1 is in the placement but not in the GDS" in result.lines


def test_rules_need_exactly_one_gds(tmp_path):
    assert run_rules(tmp_path / "absent") == (False, [f"rules: FAIL no build folder {tmp_path / 'absent'}"])
    ok, lines = run_rules(tmp_path)
    assert not ok and lines[0].startswith("rules: FAIL expected one GDS")
    build(tmp_path, **ABBA, name="one")
    (tmp_path / "one" / "two.gds").write_bytes((tmp_path / "one" / "one.gds").read_bytes())
    ok, lines = run_rules(tmp_path / "one")
    assert not ok and lines[0].startswith("rules: FAIL expected one GDS")

"""The switch pair generator: its netlist, its placement and its command line."""

import json
import re
import shlex

import pytest

from wader import cli, switch

MODELS = {"p": "sky130_fd_pr__pfet_01v8_lvt", "n": "sky130_fd_pr__nfet_01v8_lvt"}
OUTER = {"iout": "iout", "vcm": "vcm"}


def devices(text):
    """Instance lines of the subcircuit as (name, drain, gate, source, body, model, params)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            found.append((name, drain, gate, source, body, model, " ".join(params)))
    return found


def paths(edges, start, end):
    """Every simple path from start to end as a list of device names."""
    found = []

    def walk(node, seen, route):
        if node == end:
            found.append(route)
            return
        for name, a, b in edges:
            if name in route:
                continue
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen:
                    walk(there, seen | {there}, route + [name])
    walk(start, {start}, [])
    return found


@pytest.mark.parametrize("fingers, stack", [(1, 1), (2, 1), (3, 2), (1, 16), (8, 1), (2, 4)])
def test_every_side_has_fingers_by_stack(fingers, stack, tmp_path):
    leg = switch.Leg(fingers, stack, 4.0, 2.0)
    switch.generate("sw", tmp_path / "sw", leg)
    text = (tmp_path / "sw" / "sw.spice").read_text()
    found = devices(text)
    for kind, model in MODELS.items():
        for side in ("iout", "vcm"):
            gate = switch.GATES[(kind, side)]
            edges = [(name, drain, source) for name, drain, g, source, _, m, _ in found
                     if m == model and g == gate]
            assert len(edges) == fingers * stack
            routes = paths(edges, "leg", OUTER[side])
            assert len(routes) == fingers
            assert all(len(route) == stack for route in routes)
            assert len({name for route in routes for name in route}) == fingers * stack


def test_dummies_are_shorted_and_drivers_standard_vt(tmp_path):
    switch.generate("sw", tmp_path / "sw", switch.Leg(2, 2, 4.0, 2.0))
    found = devices((tmp_path / "sw" / "sw.spice").read_text())
    dummies = [device for device in found if re.match(r"XM[pn]d\d", device[0])]
    assert len(dummies) == 4
    assert all(drain == gate == source for _, drain, gate, source, *_ in dummies)
    drivers = [device for device in found if device[0].startswith("XD")]
    assert sorted(device[5] for device in drivers) == [
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8"]
    pmos_bodies = {body for _, _, _, _, body, model, _ in found if model == MODELS["p"]}
    assert pmos_bodies == {"vcm"}


def test_no_multiplier_on_any_instance(tmp_path):
    switch.generate("sw", tmp_path / "sw", switch.Leg(3, 2, 4.0, 2.0))
    text = (tmp_path / "sw" / "sw.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_placement_and_netlist_list_the_same_devices(tmp_path):
    switch.generate("sw", tmp_path / "sw", switch.Leg(3, 2, 4.0, 2.0))
    units = json.loads((tmp_path / "sw" / "sw.json").read_text())["units"]
    names = {device[0] for device in devices((tmp_path / "sw" / "sw.spice").read_text())}
    assert {f"XM{unit['name']}" for unit in units} == {name for name in names if name.startswith("XM")}


def test_sides_mirror_each_other(tmp_path):
    rows = switch.plan(switch.Leg(3, 2, 4.0, 2.0))
    for row in rows.values():
        left = sorted(-round((gate.left + gate.right) / 2, 4) for gate in row.gates if gate.string < 3)
        right = sorted(round((gate.left + gate.right) / 2, 4) for gate in row.gates if gate.string >= 3)
        assert left == right


# command line

GOOD = "prim switch --fingers 2 --stack 2 --width 4"

BAD = {
    "--length-p": "--fingers 1 --stack 1 --width 4 --length-p 0.3",
    "--fingers": "--fingers 0 --stack 1 --width 4",
    "--stack": "--fingers 1 --stack 0 --width 4",
    "--dev": "--dev pfet_01v8_hvt,nfet_01v8_lvt --fingers 1 --stack 1 --width 4",
    "--kit": "--fingers 1 --stack 1 --width 4 --kit nokit",
    "--width": "--fingers 1 --stack 1 --width 1.0",
    "--leg": "--leg b12",
}


@pytest.mark.parametrize("option", sorted(BAD))
def test_bad_switch_input(option, tmp_path, capsys):
    out = tmp_path / "bad"
    code = cli.main(shlex.split(f"prim switch {BAD[option]} -o {out}"))
    message = capsys.readouterr().err.strip()
    assert code == 2
    assert len(message.splitlines()) == 1
    assert option in message
    assert not out.exists()


def test_switch_call_writes_views(tmp_path):
    out = tmp_path / "sw_test"
    assert cli.main(shlex.split(f"{GOOD} -o {out}")) == 0
    for suffix in (".gds", ".spice", ".json"):
        assert (out / f"sw_test{suffix}").stat().st_size > 0


@pytest.mark.parametrize("call", [GOOD, "prim resarray --dev res_high_po --units 4"])
def test_output_that_is_a_file_is_refused(call, tmp_path, capsys):
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    for out in (taken, taken / "below"):
        assert cli.main(shlex.split(f"{call} -o {out}")) == 2
        message = capsys.readouterr().err.strip()
        assert len(message.splitlines()) == 1
        assert "-o" in message
    assert taken.read_text() == "not a folder\n"


def test_every_leg_of_the_table_builds(tmp_path):
    from wader.legs import LEGS

    assert set(LEGS) == {f"b{bit}" for bit in range(12)} | {"term"}
    for name in ("b0", "b11"):
        assert cli.main(["prim", "switch", "--leg", name, "-o", str(tmp_path / name)]) == 0


# guard rings

def test_rings_pass_the_guard_rule_and_fail_without_the_ntap(tmp_path):
    from rings import erase_taps

    from wader.checks import guard

    switch.generate("sw", tmp_path / "sw", switch.Leg(2, 2, 4.0, 2.0))
    gds = tmp_path / "sw" / "sw.gds"
    result = guard.check(gds)
    assert result.ok, result.lines

    assert erase_taps(gds, "nwell")
    result = guard.check(gds)
    assert not result.ok
    assert "PMOS gate" in result.lines[0] and result.lines[-1].startswith("guard_ring: FAIL")

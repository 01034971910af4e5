"""Switch legs and the switch bank: the netlist's topology, the placement and the command line."""

import json
import re
import shlex
from collections import defaultdict

import pytest

from wader import cli, switch, switchbank
from wader.legs import LEGS

MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
DRIVERS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def devices(text):
    """Instance lines of the subcircuit as (name, drain, gate, source, body, model, params)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            found.append((name, drain, gate, source, body, model, " ".join(params)))
    return found


def chains(edges, start, end):
    """Paths from start to end through nodes that touch exactly two of the edges (a series chain)."""
    touching = defaultdict(list)
    for name, a, b in edges:
        touching[a].append((name, b))
        touching[b].append((name, a))
    found = []
    for name, first in touching[start]:
        route, node, came = [name], first, name
        while node != end:
            onward = [(n, other) for n, other in touching[node] if n != came]
            if len(touching[node]) != 2 or len(onward) != 1:
                break
            came, node = onward[0]
            route.append(came)
        else:
            found.append(route)
    return found


def leg_topology(found, nets, kind):
    """Chains from the leg to its steering node and the steering fingers of one device kind."""
    model = MODELS[kind]
    mine = [d for d in found if d[5] == model and d[0].startswith(f"XM{nets['tag']}{kind}")]
    on_gate = "vdd" if kind == "n" else "vss"
    chain = [(d[0], d[1], d[3]) for d in mine if d[2] == on_gate]
    steer = [d for d in mine if d[2] != on_gate]
    return chain, steer


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    out = tmp_path_factory.mktemp("bank") / "sw_bank"
    plan = switchbank.generate_bank("sw_bank", out, LEGS)
    return plan, (out / "sw_bank.spice").read_text(), json.loads((out / "sw_bank.json").read_text())


# topology of every leg in the bank

@pytest.mark.parametrize("pin", switchbank.leg_order())
def test_every_leg_has_p_chains_and_p_steering_fingers_a_side(bank, pin):
    plan, text, _ = bank
    found = devices(text)
    leg = next(item for item in plan.legs if item.name == pin)
    size = LEGS[leg.table]
    fingers, stack = size["fingers"], size["stack"]
    sel, selb = f"sel_{pin}", f"selb_{pin}"
    for kind in ("n", "p"):
        node = pin if stack == 1 else f"{pin}_m{kind}"
        chain, steer = leg_topology(found, {"leg": pin, "tag": pin}, kind)
        if stack > 1:
            routes = chains(chain, pin, node)
            assert len(routes) == fingers
            assert all(len(route) == stack - 1 for route in routes)
            assert len(chain) == fingers * (stack - 1)
        else:
            assert chain == []
        to_iout = {"n": sel, "p": selb}[kind]
        to_vcm = {"n": selb, "p": sel}[kind]
        iout = [d for d in steer if {d[1], d[3]} == {node, "iout"}]
        vcm = [d for d in steer if {d[1], d[3]} == {node, "vcm"}]
        assert len(iout) == fingers and {d[2] for d in iout} == {to_iout}
        assert len(vcm) == fingers and {d[2] for d in vcm} == {to_vcm}
        assert len(steer) == 2 * fingers


def test_bank_ports_and_device_count(bank):
    plan, text, _ = bank
    found = devices(text)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[:26] == [f"la{bit}" for bit in range(12)] + ["lat"] + [f"lb{bit}" for bit in range(12)] + ["lbt"]
    assert ports[26:28] == ["iout", "vcm"] and ports[-2:] == ["vdd", "vss"]
    assert len(ports) == 26 + 2 + 26 + 2
    expected = 2 * sum(2 * size["fingers"] * (size["stack"] + 1) + 4 for size in LEGS.values())
    assert len(found) == expected
    assert len(found) <= 1000


def test_every_switch_body_is_vcm_and_drivers_are_standard_vt(bank):
    _, text, _ = bank
    for name, drain, gate, source, body, model, params in devices(text):
        if model in MODELS.values():
            assert body == "vcm", name
            assert "l=0.35" in params
        else:
            assert model in DRIVERS
            assert body == ("vdd" if "pfet" in model else "vss")


def test_no_multiplier_on_any_instance(bank):
    _, text, _ = bank
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_placement_lists_every_leg_in_array_order(bank):
    plan, _, placement = bank
    assert [leg["name"] for leg in placement["legs"]] != []
    assert sorted(leg["name"] for leg in placement["legs"]) == sorted(switchbank.leg_order())
    assert plan.order == switchbank.leg_order()
    centre = [leg["name"] for leg in placement["legs"] if leg["block"] == 1]
    assert centre == ["la8", "la9", "la10", "la11", "lb11", "lb10", "lb9", "lb8"]


def test_leg_pins_stand_in_array_order_along_the_upper_edge(bank, tmp_path):
    import klayout.db as kdb

    plan, _, _ = bank
    out = tmp_path / "sw_bank"
    switchbank.generate_bank("sw_bank", out, LEGS)
    layout = kdb.Layout()
    layout.read(str(out / "sw_bank.gds"))
    top = layout.top_cell()
    pins = sorted((shape.text_dpos.x, shape.text_string) for shape in top.shapes(layout.layer(70, 16)).each()
                  if shape.is_text() and shape.text_string.startswith("l"))
    seen = []
    for _, name in pins:
        if not seen or seen[-1] != name:
            seen.append(name)
    assert seen == switchbank.leg_order()


@pytest.mark.parametrize("fingers", [1, 2, 3, 8, 16])
def test_steering_island_is_mirror_symmetric(fingers):
    leg = switch.Leg(fingers, 2, 4.0, 2.0)
    contacts, roles = switch.islands(leg)["steer"]
    assert len(contacts) == 2 * fingers + 1
    swapped = ["iout" if net == "vcm" else "vcm" if net == "iout" else net for net in contacts[::-1]]
    assert swapped == contacts
    assert [run[0] for run in roles] == ["iout"] * fingers + ["vcm"] * fingers
    assert contacts[fingers] == "m"


def test_single_leg_cell_has_the_table_leg(tmp_path):
    leg = switchbank.from_table(LEGS)["b3"]
    switchbank.generate_single("sw", tmp_path / "sw", leg)
    found = devices((tmp_path / "sw" / "sw.spice").read_text())
    switches = [d for d in found if d[5] in MODELS.values()]
    assert len(switches) == 2 * switch.fingers(leg)
    assert len(found) == len(switches) + 4


# command line

BAD = {
    ("switchbank", "--dev"): "--dev pfet_01v8_hvt,nfet_01v8_lvt",
    ("switchbank", "--length-p"): "--length-p 0.3",
    ("switchbank", "--kit"): "--kit nokit",
    ("switch", "--length-p"): "--fingers 1 --stack 1 --width 4 --length-p 0.3",
    ("switch", "--length-n"): "--fingers 1 --stack 1 --width 4 --length-n 0.15",
    ("switch", "--fingers"): "--fingers 0 --stack 1 --width 4",
    ("switch", "--stack"): "--fingers 1 --stack 0 --width 4",
    ("switch", "--dev"): "--dev pfet_01v8_hvt,nfet_01v8_lvt --fingers 1 --stack 1 --width 4",
    ("switch", "--kit"): "--fingers 1 --stack 1 --width 4 --kit nokit",
    ("switch", "--width"): "--fingers 1 --stack 1 --width 0.3",
    ("switch", "--leg"): "--leg b12",
}


@pytest.mark.parametrize("command, option", sorted(BAD))
def test_bad_input(command, option, tmp_path, capsys):
    out = tmp_path / "bad"
    code = cli.main(shlex.split(f"prim {command} {BAD[(command, option)]} -o {out}"))
    message = capsys.readouterr().err.strip()
    assert code == 2
    assert len(message.splitlines()) == 1
    assert option in message
    assert not out.exists()


@pytest.mark.parametrize("out", ["/proc/wader-test/bank", "taken/below"])
def test_bank_output_that_cannot_be_written(out, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "taken").write_text("not a folder\n")
    assert cli.main(["prim", "switchbank", "-o", out]) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and "-o" in message
    assert (tmp_path / "taken").read_text() == "not a folder\n"


@pytest.mark.parametrize("name", ["b0", "b11", "term"])
def test_table_legs_build_alone(name, tmp_path):
    out = tmp_path / name
    assert cli.main(["prim", "switch", "--leg", name, "-o", str(out)]) == 0
    for suffix in (".gds", ".spice", ".json"):
        assert (out / f"{name}{suffix}").stat().st_size > 0


def test_a_pair_of_inverters_shares_its_supply_contact():
    from wader import logic

    assert logic.contacts("pair", 2) == (["ya", "vdd", "yb"], ["ya", "vss", "yb"])
    with pytest.raises(ValueError, match="two inputs"):
        logic.contacts("pair", 3)
    cell = logic.Cell("d", "pair", ["code", "selb"], ["selb", "sel"])
    assert [cell.output(name) for name in ("ya", "yb", "vdd", "y")] == ["selb", "sel", None, None]

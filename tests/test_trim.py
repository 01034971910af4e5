"""The trim DAC's netlist read back at switch level: which units every code connects to the output."""

import pytest

from wader import trim

LOGIC_HIGH, LOGIC_LOW = "vdd_trim", "vss"


class LevelError(ValueError):
    pass


def devices(text):
    """(name, drain, gate, source, model) of every MOSFET line."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        if len(words) != 8 or not words[5].startswith("sky130_fd_pr__"):
            raise LevelError(f"cannot read '{line}'")
        name, drain, gate, source, _, model = words[:6]
        found.append((name, drain, gate, source, model))
    if not found:
        raise LevelError("no MOSFET in the netlist")
    return found


def groups(edges, nodes):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    return root


def evaluate(text, code):
    """Nets that the code connects to the summing node, and the logic level of every decoded net.

    A MOSFET conducts when its gate is a logic net at the right level; the unit
    devices, whose gates sit on the analog ubias, never do. Levels spread from
    vdd_trim and vss until nothing changes, and a net driven both ways or a
    gate left undecided fails.
    """
    if sorted(code) != [f"c{bit}" for bit in range(trim.BITS)] or any(value not in (0, 1) for value in code.values()):
        raise LevelError(f"code {code} does not give c0 to c6 as 0 or 1")
    parts = devices(text)
    nodes = {net for _, drain, gate, source, _ in parts for net in (drain, gate, source)}
    level = {LOGIC_HIGH: 1, LOGIC_LOW: 0, **code}
    analog = {"ubias", "pdiode"}
    for _ in range(len(parts)):
        edges = []
        for _, drain, gate, source, model in parts:
            if gate in level:
                on = level[gate] == (0 if "pfet" in model else 1)
                if on:
                    edges.append((drain, source))
        root = groups(edges, nodes | set(level))
        driven = {}
        for net, value in ((LOGIC_HIGH, 1), (LOGIC_LOW, 0)):
            driven.setdefault(root(net), set()).add(value)
        if len(driven) < 2:
            raise LevelError("vdd_trim and vss are shorted")
        new = dict(level)
        for net in nodes:
            values = driven.get(root(net), set())
            if len(values) > 1:
                raise LevelError(f"net {net} is driven to both levels")
            if values:
                new[net] = next(iter(values))
        if new == level:
            break
        level = new
    gates = {gate for _, _, gate, _, _ in parts} - analog
    undecided = sorted(gates - set(level))
    if undecided:
        raise LevelError(f"gates left undecided: {', '.join(undecided)}")
    return {net for net in nodes if root(net) == root("sum")}, level


def units_on(text, code):
    reached, _ = evaluate(text, code)
    return [name for name, drain, _, _, _ in devices(text) if name.startswith("XU") and drain in reached]


def code_of(value):
    magnitude, sign = abs(value), int(value > 0)
    bits = {f"c{bit}": (magnitude >> bit) & 1 for bit in range(6)}
    bits["c6"] = sign
    return bits


@pytest.fixture(scope="module")
def netlist():
    return trim.netlist()


def test_every_magnitude_adds_up_exactly(netlist):
    for magnitude in range(trim.MAGNITUDE + 1):
        on = units_on(netlist, code_of(magnitude))
        assert len(on) == magnitude, f"magnitude {magnitude}: {len(on)} units on"


def test_the_sign_steers_the_sum(netlist):
    for value, target in ((5, "pdiode"), (-5, "out")):
        reached, _ = evaluate(netlist, code_of(value))
        assert target in reached and ({"out", "pdiode"} - {target}).isdisjoint(reached)


def test_a_step_never_turns_a_double_unit_off(netlist):
    doubles = lambda on: {name[:-1] for name in on if name[-1] in "ab"}
    previous = set()
    for magnitude in range(trim.MAGNITUDE + 1):
        now = doubles(units_on(netlist, code_of(magnitude)))
        assert previous <= now, f"magnitude {magnitude} turns off {sorted(previous - now)}"
        assert len(now - previous) <= 1
        previous = now


def test_double_units_are_two_unit_devices(netlist):
    parts = devices(netlist)
    units = [part for part in parts if part[0].startswith("XU")]
    assert len(units) == trim.MAGNITUDE
    assert all(part[4] == "sky130_fd_pr__nfet_01v8_lvt" for part in units)
    assert all("l=12 w=0.505" in line for line in netlist.splitlines() if line.startswith("XU"))
    drains = {}
    for name, drain, *_ in units:
        drains.setdefault(drain, []).append(name)
    assert sorted(len(names) for names in drains.values()) == [1] + [2] * trim.DOUBLES
    assert " m=" not in netlist


def test_a_missing_bit_fails(netlist):
    code = code_of(9)
    del code["c3"]
    with pytest.raises(LevelError):
        evaluate(netlist, code)


def test_a_bit_out_of_range_fails(netlist):
    code = code_of(9)
    code["c2"] = 2
    with pytest.raises(LevelError):
        evaluate(netlist, code)


def test_a_garbled_line_fails(netlist):
    broken = netlist.replace("sky130_fd_pr__nfet_01v8 l=0.15", "nfet l=0.15", 1)
    with pytest.raises(LevelError):
        evaluate(broken, code_of(9))


def test_an_undriven_decoder_input_fails(netlist):
    # the inverter of c3 drives another net, so nothing drives nc3
    broken = netlist.replace(" nc3 c3 ", " nc3x c3 ")
    assert broken != netlist
    with pytest.raises(LevelError):
        evaluate(broken, code_of(9))


def test_the_wrong_unit_device_is_refused():
    with pytest.raises(trim.TrimError):
        trim.netlist(unit=("nokit_fet", 0.505, 12.0))

"""Switch leg sizing: the arithmetic, the generated leg table, and two legs in ngspice."""

import math
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from wader import legs, sizing
from wader.tech import model_library

UNTRIMMED = [f"b{bit}" for bit in range(8)]
KEYS = {"fingers", "stack", "width_p", "width_n", "current_ua", "drop_uv", "random_uv", "gate_um2"}
TOLERANCE = 0.005

# R*W at ss, -20 C from the finger deck, for the arithmetic tests
CURVE = sizing.Curve([1.0, 5.0, 10.0, 21.3, 42.5, 85.0, 170.0],
                     [89.6e3, 110.8e3, 110.3e3, 107.9e3, 106.9e3, 106.4e3, 106.2e3])
CURRENTS = sizing.leg_currents(38802.0)
COEFFICIENT = 0.195


def ratio(name):
    leg = legs.LEGS[name]
    return Fraction(leg["stack"], leg["fingers"])


# generated table

def test_table_has_exactly_the_agreed_names():
    lines = Path(legs.__file__).read_text().splitlines()
    assert lines[0] == sizing.HEADER
    assert [name for name in vars(legs) if name.isupper()] == ["DROP_UV", "FINGER", "LEGS"]
    assert set(legs.FINGER) == {"width_p", "width_n", "length_p", "length_n"}
    assert list(legs.LEGS) == list(sizing.LEG_NAMES)
    for entry in legs.LEGS.values():
        assert set(entry) == KEYS


def test_untrimmed_legs_are_one_finger_at_power_of_two_ratios():
    for name in UNTRIMMED + ["term"]:
        assert legs.LEGS[name]["width_p"] == legs.FINGER["width_p"]
        assert legs.LEGS[name]["width_n"] == legs.FINGER["width_n"]
    for lower, upper in zip(UNTRIMMED, UNTRIMMED[1:]):
        assert ratio(lower) == 2 * ratio(upper)
    assert ratio("term") == ratio("b0")
    top = ratio("b7")
    assert top.numerator == 1 and top.denominator & (top.denominator - 1) == 0


def test_table_meets_its_own_limits():
    for name, entry in legs.LEGS.items():
        assert abs(entry["drop_uv"] - legs.DROP_UV) <= 0.05, name
        assert entry["width_n"] == sizing.nmos_width(entry["width_p"])
        if name in sizing.TRIMMED:
            assert entry["stack"] == 1 and entry["width_p"] <= sizing.WIDE_MAX
        else:
            assert entry["random_uv"] <= sizing.RANDOM_MAX_UV
    assert 0 < legs.DROP_UV <= sizing.DROP_MAX_UV
    devices = sum(4 * entry["fingers"] * entry["stack"] + 8 for entry in legs.LEGS.values())
    assert 2 * devices <= sizing.DEVICE_LIMIT


# arithmetic

def test_random_drop_just_past_limit_takes_one_more_step():
    drop = 750.0
    sigma = 20.001 * math.sqrt(8) / drop
    assert sizing.match_stack(-3, sigma, drop) == (16, 2)
    sigma = 19.999 * math.sqrt(8) / drop
    assert sizing.match_stack(-3, sigma, drop) == (8, 1)


@pytest.mark.parametrize("exponent", range(-5, 6))
def test_stack_keeps_its_exact_ratio(exponent):
    for sigma in (0.01, 0.05, 0.2):
        fingers, stack = sizing.match_stack(exponent, sigma, 900.0)
        assert Fraction(stack, fingers) == Fraction(2) ** exponent
        assert sigma * 900.0 / math.sqrt(fingers * stack) <= sizing.RANDOM_MAX_UV


def test_design_on_a_fixed_curve():
    design = sizing.size_legs(1000.0, 3, CURVE, CURRENTS, COEFFICIENT)
    assert design.drop_uv <= 1000.0
    for name in UNTRIMMED + ["term"]:
        leg = design.legs[name]
        assert leg.width_p == design.width_p
        assert leg.drop_uv == pytest.approx(design.drop_uv, rel=1e-12)
    for name in sizing.TRIMMED:
        leg = design.legs[name]
        assert leg.stack == 1 and leg.width_p <= sizing.WIDE_MAX
        # one grid step of a wide finger moves its drop by well under 0.1 uV
        assert leg.drop_uv == pytest.approx(design.drop_uv, abs=0.1)
    assert Fraction(design.legs["b7"].stack, design.legs["b7"].fingers) == Fraction(1, 8)


def candidate(area, devices, drop=900.0, width=10.0):
    return SimpleNamespace(area_um2=area, devices=devices, drop_uv=drop, width_p=width)


def test_least_area_in_either_order():
    small_but_too_many = candidate(12000.0, 1200)
    best = candidate(15000.0, 980)
    tied = candidate(15000.0, 990)
    large = candidate(18000.0, 700)
    candidates = [small_but_too_many, large, tied, best]
    assert sizing.least_area(candidates) is best
    assert sizing.least_area(candidates[::-1]) is best


def test_least_area_with_nothing_feasible():
    with pytest.raises(ValueError):
        sizing.least_area([candidate(10000.0, 1001)])


# bad input

@pytest.mark.parametrize("drop", [0.0, -10.0, 1000.5, float("nan")])
def test_bad_drop(drop):
    with pytest.raises(ValueError):
        sizing.size_legs(drop, 3, CURVE, CURRENTS, COEFFICIENT)


def test_unknown_corner():
    with pytest.raises(ValueError, match="corner"):
        sizing.finger_rw([10.0], corner="xx")


def test_width_under_kit_minimum():
    with pytest.raises(ValueError, match="minimum"):
        sizing.nmos_width(0.3)
    with pytest.raises(ValueError, match="minimum"):
        sizing.finger_sigma([0.3])
    with pytest.raises(ValueError):
        sizing.size_design(0.4, 3, CURVE, CURRENTS, COEFFICIENT)


@pytest.mark.parametrize("sigma", [0.0, -0.05, float("inf")])
def test_bad_sigma(sigma):
    with pytest.raises(ValueError):
        sizing.match_stack(0, sigma, 900.0)


def test_failed_run_raises():
    deck = "* broken\nx1 a 0 no_such_subckt\nvm0 a 0 0\n.control\nop\nprint i(vm0)\n.endc\n.end\n"
    with pytest.raises(ValueError, match="ngspice"):
        sizing.run_ngspice(deck, ["i(vm0)"])


# two legs in ngspice

def chain(name, top, bottom, entry, gates, swapped=False):
    """P strings of S fingers between top and bottom, pmos and nmos chains apart."""
    width_p, width_n = entry["width_p"], entry["width_n"]
    if swapped:
        width_p, width_n = width_n, width_p
    devices = {"p": (sizing.PMOS, width_p, 0.35, "vcm"), "n": (sizing.NMOS, width_n, 0.15, "0")}
    lines = []
    for string in range(entry["fingers"]):
        for kind, (model, width, length, body) in devices.items():
            nodes = [top] + [f"{name}{kind}{string}_{stage}" for stage in range(1, entry["stack"])] + [bottom]
            for stage in range(entry["stack"]):
                lines.append(f"x{name}{kind}{string}_{stage} {nodes[stage]} {gates[kind]} {nodes[stage + 1]} "
                             f"{body} {model} w={width:g} l={length:g}")
    return lines


def leg_bench(name, entry, swapped=False):
    """Leg current through a 2R of two units into the switch pair, on to iout, off to vcm."""
    tag = name + ("x" if swapped else "")
    lines = [
        f"i{tag} 0 {tag}_top dc {entry['current_ua']}u",
        f"xr{tag}0 {tag}_top {tag}_mid 0 sky130_fd_pr__res_high_po_1p41 l=85.505",
        f"xr{tag}1 {tag}_mid {tag}_leg 0 sky130_fd_pr__res_high_po_1p41 l=85.505",
    ]
    lines += chain(f"{tag}on", f"{tag}_leg", "iout", entry, {"p": "on_p", "n": "on_n"}, swapped)
    lines += chain(f"{tag}off", f"{tag}_leg", "vcm", entry, {"p": "off_p", "n": "off_n"}, swapped)
    lines.append(f"let drop_{tag} = v({tag}_leg) - 0.6")
    return lines


@pytest.fixture(scope="module")
def simulated():
    cases = [("b11", False), ("b0", False), ("b11", True)]
    devices, lets = [], []
    for name, swapped in cases:
        for line in leg_bench(name, legs.LEGS[name], swapped):
            (lets if line.startswith("let") else devices).append(line)
    deck = "\n".join([
        "* b11 and b0 switch legs at ss, -20 C",
        f".lib {model_library()} ss",
        ".temp -20",
        ".option klu",
        "viout iout 0 0.6",
        "vvcm vcm 0 0.6",
        "von_p on_p 0 0",
        "von_n on_n 0 1.2",
        "voff_p off_p 0 1.2",
        "voff_n off_n 0 0",
        *devices,
        ".control",
        "op",
        *lets,
        "print drop_b11 drop_b0 drop_b11x",
        ".endc",
        ".end",
        "",
    ])
    figures = sizing.run_ngspice(deck, ["drop_b11", "drop_b0", "drop_b11x"])
    return {name: value * 1e6 for name, value in figures.items()}


def within(measured, expected):
    return abs(measured - expected) <= TOLERANCE * expected


@pytest.mark.parametrize("name", ["b11", "b0"])
def test_leg_drop_matches_sizing(simulated, name):
    measured = simulated[f"drop_{name}"]
    expected = legs.LEGS[name]["drop_uv"]
    assert within(measured, expected), f"{name}: {measured:.2f} uV simulated, {expected:.2f} uV sized"
    assert not within(2 * measured, expected)
    assert not within(measured / 2, expected)


def test_swapped_widths_fall_outside(simulated):
    assert not within(simulated["drop_b11x"], legs.LEGS["b11"]["drop_uv"])

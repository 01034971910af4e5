"""Switch leg sizing: the arithmetic, the generated leg table, and two legs in ngspice."""

import math
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from wader import legs, sizing
from wader.tech import model_library

UNTRIMMED = [f"b{bit}" for bit in range(8)] + ["term"]
KEYS = {"fingers", "stack", "width_p", "width_n", "current_ua", "drop_uv", "random_uv", "gate_um2", "devices"}
TOLERANCE = 0.005

# R*W at ss, -20 C and 1 mV of the finger at pmos/nmos 0.25, for the arithmetic tests
CURVE = sizing.Curve([0.5, 1.5, 2.5, 4.5, 6.5, 8.5, 10.5, 15.0, 21.0, 30.0, 40.0],
                     [39.20e3, 49.60e3, 43.58e3, 37.83e3, 35.59e3, 35.02e3, 34.84e3, 34.79e3, 34.89e3,
                      34.80e3, 34.69e3], 0.25)
CURRENTS = sizing.leg_currents(38803.0)
COEFFICIENT = 0.150


def ratio(name):
    leg = legs.LEGS[name]
    return Fraction(leg["stack"], leg["fingers"])


def flat_curve(rw, ratio=0.5):
    return sizing.Curve([0.42, 20.0, 45.0], [rw, rw, rw], ratio)


# generated table

def test_table_has_exactly_the_agreed_names():
    lines = Path(legs.__file__).read_text().splitlines()
    assert lines[0] == sizing.HEADER
    assert [name for name in vars(legs) if name.isupper()] == ["DROP_UV", "RATIO", "FINGER", "WIDE", "LEGS"]
    assert legs.FINGER == {"width_n": legs.FINGER["width_n"], "width_p": legs.FINGER["width_p"],
                           "length_n": 0.35, "length_p": 0.35}
    assert set(legs.WIDE) == {"width_n", "width_p"}
    assert list(legs.LEGS) == list(sizing.LEG_NAMES)
    for entry in legs.LEGS.values():
        assert set(entry) == KEYS


def test_untrimmed_legs_are_one_finger_at_power_of_two_ratios():
    for name in UNTRIMMED:
        assert legs.LEGS[name]["width_p"] == legs.FINGER["width_p"]
        assert legs.LEGS[name]["width_n"] == legs.FINGER["width_n"]
    for lower, upper in zip(UNTRIMMED[:8], UNTRIMMED[1:8]):
        assert ratio(lower) == 2 * ratio(upper)
    assert ratio("term") == ratio("b0")
    top = ratio("b7")
    assert top.numerator == 1 and top.denominator & (top.denominator - 1) == 0


def test_trimmed_legs_share_the_wide_finger_at_n_2n_4n_8n():
    count = legs.LEGS["b8"]["fingers"]
    for step, name in enumerate(sizing.TRIMMED):
        entry = legs.LEGS[name]
        assert entry["fingers"] == count * 2 ** step and entry["stack"] == 1, name
        assert (entry["width_n"], entry["width_p"]) == (legs.WIDE["width_n"], legs.WIDE["width_p"]), name
    assert legs.WIDE["width_n"] <= sizing.WIDE_MAX


def test_table_meets_its_own_limits():
    assert sizing.DROP_MIN_UV <= legs.DROP_UV <= sizing.DROP_MAX_UV
    for finger in (legs.FINGER, legs.WIDE):
        assert finger["width_p"] == sizing.pmos_width(finger["width_n"], legs.RATIO)
        assert not sizing.on_bin_edge(finger["width_n"], legs.RATIO)
    for name, entry in legs.LEGS.items():
        fingers, stack = entry["fingers"], entry["stack"]
        assert entry["devices"] == 2 * fingers * (stack + 1) + sizing.DRIVERS, name
        gate = fingers * (stack + 1) * 0.35 * (entry["width_n"] + entry["width_p"])
        assert entry["gate_um2"] == pytest.approx(gate, abs=0.006), name
        if name in sizing.TRIMMED:
            # one grid step of the wide finger moves its drop by about 0.1 uV
            assert abs(entry["drop_uv"] - legs.DROP_UV) <= 0.1, name
        else:
            assert abs(entry["drop_uv"] - legs.DROP_UV) <= 0.011, name
            assert entry["random_uv"] <= sizing.RANDOM_MAX_UV, name
    devices = sizing.LADDERS * sum(entry["devices"] for entry in legs.LEGS.values()) + sizing.BANK_DUMMIES
    assert devices <= sizing.DEVICE_LIMIT


def test_bin_edges_match_the_kit_models():
    sizing.check_model_edges()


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


def test_shared_stack_counts_and_length():
    single = sizing.Leg("b7", 1e-6, 1, 1, 5.0, 1.25, 35e3, 0.05)
    assert single.finger_count == 2 and single.devices == 8
    assert single.length_um == pytest.approx(2 * 0.63 + 0.17)
    shared = sizing.Leg("b3", 1e-6, 2, 4, 5.0, 1.25, 35e3, 0.05)
    assert shared.finger_count == 10 and shared.devices == 24
    assert shared.length_um == pytest.approx(2 * (0.63 + 2 * 0.60) + 4 * 0.63 + 0.17)
    assert shared.area_um2 == pytest.approx(shared.length_um * (5.0 + 1.25 + 6.0) + 10.0)
    assert shared.drop_uv == pytest.approx(1e-6 * 2 * 35e3 / 5.0 * 1e6)
    assert shared.random_uv == pytest.approx(0.05 / math.sqrt(8) * shared.drop_uv)


def test_design_on_a_fixed_curve():
    design = sizing.size_legs(1000.0, 3, CURVE, CURRENTS, COEFFICIENT)
    assert design.drop_uv <= 1000.0
    for name in UNTRIMMED:
        leg = design.legs[name]
        assert (leg.width_n, leg.width_p) == (design.width_n, design.width_p)
        assert leg.drop_uv == pytest.approx(design.drop_uv, rel=1e-12)
    count = design.wide_fingers
    for step, name in enumerate(sizing.TRIMMED):
        leg = design.legs[name]
        assert (leg.fingers, leg.stack) == (count * 2 ** step, 1)
        assert leg.width_n == design.wide_n <= sizing.WIDE_MAX
        assert leg.drop_uv == pytest.approx(design.drop_uv, abs=0.1)
    assert count > 1
    assert CURVE.width_for(design.drop_uv * 1e-6 * (count - 1) / CURRENTS["b8"]) > sizing.WIDE_MAX
    assert Fraction(design.legs["b7"].stack, design.legs["b7"].fingers) == Fraction(1, 8)
    assert design.devices == 2 * sum(leg.devices for leg in design.legs.values()) + 24


def test_wide_finger_just_past_the_tall_tier_takes_one_more():
    rw = 25e3
    current = CURRENTS["b8"]
    at_limit = current * rw / sizing.WIDE_MAX * 1e6
    assert sizing.wide_finger(at_limit * 1.001, flat_curve(rw), CURRENTS)[0] == 1
    count, width = sizing.wide_finger(at_limit * 0.999, flat_curve(rw), CURRENTS)
    assert count == 2 and width == pytest.approx(sizing.WIDE_MAX / (2 * 0.999), abs=0.005)


def test_wide_finger_steps_off_a_bin_edge():
    # two fingers of 28 um would put the pmos at 7 um, exactly on its edge
    rw = 25e3
    drop = CURRENTS["b8"] * rw / 56.0 * 1e6
    count, width = sizing.wide_finger(drop, flat_curve(rw, 0.25), CURRENTS)
    assert count == 2
    assert abs(width - 28.0) <= 0.02 and sizing.pmos_width(width, 0.25) != 7.0


def test_bin_edges_in_either_device():
    assert sizing.on_bin_edge(5.0, 0.25)
    assert sizing.on_bin_edge(10.0, 0.5)
    assert sizing.on_bin_edge(2.2, 0.25)
    assert not sizing.on_bin_edge(10.1, 0.5)
    assert sizing.pmos_width(1.0, 0.25) == sizing.MIN_WIDTH


def candidate(area, devices, drop=900.0, width=10.0, width_p=5.0):
    return SimpleNamespace(area_um2=area, devices=devices, drop_uv=drop, width_n=width, width_p=width_p)


def test_least_area_in_either_order():
    small_but_too_many = candidate(5000.0, 1001)
    at_limit = candidate(6000.0, 1000)
    tied_with_more = candidate(7000.0, 990)
    tied_with_fewer = candidate(7000.0, 980)
    large = candidate(9000.0, 700)
    candidates = [small_but_too_many, at_limit, large, tied_with_more, tied_with_fewer]
    assert sizing.least_area(candidates) is at_limit
    assert sizing.least_area(candidates[::-1]) is at_limit
    assert sizing.least_area([tied_with_more, tied_with_fewer, large]) is tied_with_fewer
    assert sizing.least_area([large, tied_with_fewer, tied_with_more]) is tied_with_fewer


@pytest.mark.parametrize("width_p, chosen", [(sizing.STRIP_MIN_WIDTH - 0.005, "wide"), (sizing.STRIP_MIN_WIDTH, "narrow")])
def test_least_area_keeps_the_strip_rule(width_p, chosen):
    narrow = candidate(5000.0, 900, width_p=width_p)
    wide = candidate(6000.0, 900)
    assert sizing.least_area([narrow, wide]) is (wide if chosen == "wide" else narrow)
    assert sizing.least_area([wide, narrow]) is (wide if chosen == "wide" else narrow)


def test_least_area_with_nothing_feasible():
    with pytest.raises(ValueError):
        sizing.least_area([candidate(10000.0, 1001)])


MODELS = """
.subckt sky130_fd_pr__nfet_test d g s b
.model m.1 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6
.model m.2 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 1E-6 wmax = 1.01E-3
.model m.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.5E-7 wmin = 3E-6 wmax = 1.01E-3
.ends sky130_fd_pr__nfet_test
"""


def test_model_edges_from_cards():
    assert sizing.model_edges(MODELS, "sky130_fd_pr__nfet_test", 0.35) == (1.0,)
    assert sizing.model_edges(MODELS, "sky130_fd_pr__nfet_test", 0.25) == (1.0,)


def test_model_edges_garbled():
    with pytest.raises(ValueError, match="no subcircuit"):
        sizing.model_edges(MODELS, "sky130_fd_pr__pfet_test", 0.35)
    with pytest.raises(ValueError, match="covers"):
        sizing.model_edges(MODELS, "sky130_fd_pr__nfet_test", 0.6)
    with pytest.raises(ValueError, match="wmax"):
        sizing.model_edges(MODELS.replace("wmax = 1E-6", "wmax = one"), "sky130_fd_pr__nfet_test", 0.35)


# bad input

@pytest.mark.parametrize("drop", [0.0, -10.0, 1000.5, float("nan")])
def test_bad_drop(drop):
    with pytest.raises(ValueError):
        sizing.size_legs(drop, 3, CURVE, CURRENTS, COEFFICIENT)


@pytest.mark.parametrize("value", [0.0, -0.5, float("nan"), "half", True])
def test_bad_ratio(value):
    with pytest.raises(ValueError, match="ratio"):
        sizing.pmos_width(5.0, value)
    with pytest.raises(ValueError, match="ratio"):
        sizing.Curve([1.0, 2.0], [30e3, 30e3], value)


def test_garbled_curve():
    with pytest.raises(ValueError, match="distinct"):
        sizing.Curve([5.0], [30e3], 0.5)
    with pytest.raises(ValueError, match="positive"):
        sizing.Curve([1.0, 2.0], [30e3, -1.0], 0.5)
    with pytest.raises(ValueError, match="outside"):
        CURVE(40.5)


def test_unknown_corner():
    with pytest.raises(ValueError, match="corner"):
        sizing.finger_rw([10.0], 0.5, corner="xx")


def test_width_under_kit_minimum():
    with pytest.raises(ValueError, match="minimum"):
        sizing.pmos_width(0.3, 0.5)
    with pytest.raises(ValueError, match="minimum"):
        sizing.finger_sigma([0.3], 0.5)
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

def finger(name, drain, source, gate_n, gate_p, width_n, width_p):
    return [f"xn{name} {drain} {gate_n} {source} vcm sky130_fd_pr__nfet_01v8_lvt w={width_n:g} l=0.35",
            f"xp{name} {drain} {gate_p} {source} vcm sky130_fd_pr__pfet_01v8_lvt w={width_p:g} l=0.35"]


def switch_leg(tag, entry, swapped=False):
    """P chains of S - 1 on fingers from the leg node into m, and P steering fingers from m to each output."""
    width_n, width_p = entry["width_n"], entry["width_p"]
    if swapped:
        width_n, width_p = width_p, width_n
    leg, middle = f"{tag}_leg", f"{tag}_m" if entry["stack"] > 1 else f"{tag}_leg"
    lines = []
    for chain in range(entry["fingers"]):
        nodes = [leg] + [f"{tag}_c{chain}_{stage}" for stage in range(1, entry["stack"] - 1)] + [middle]
        for stage in range(entry["stack"] - 1):
            lines += finger(f"{tag}c{chain}_{stage}", nodes[stage], nodes[stage + 1], "on_n", "on_p",
                            width_n, width_p)
        lines += finger(f"{tag}i{chain}", middle, "iout", "sel", "selb", width_n, width_p)
        lines += finger(f"{tag}v{chain}", middle, "vcm", "selb", "sel", width_n, width_p)
    return lines


def leg_bench(name, entry, swapped=False):
    """Leg current through a 2R of two units into the switch leg, steered to iout."""
    tag = name + ("x" if swapped else "")
    lines = [
        f"i{tag} 0 {tag}_top dc {entry['current_ua']}u",
        f"xr{tag}0 {tag}_top {tag}_mid 0 sky130_fd_pr__res_high_po_1p41 l=85.505",
        f"xr{tag}1 {tag}_mid {tag}_leg 0 sky130_fd_pr__res_high_po_1p41 l=85.505",
    ]
    lines += switch_leg(tag, entry, swapped)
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
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "viout iout 0 0.6",
        "vvcm vcm 0 0.6",
        "von_n on_n 0 1.2",
        "von_p on_p 0 0",
        "vsel sel 0 1.2",
        "vselb selb 0 0",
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

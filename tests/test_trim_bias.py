"""Trim bias netlist rules and a hand check of its division at tt and 27 C."""

import re

import pytest
from benchfiles import run_deck

from wader import tech, trimbias
from wader.figures import parse_figures
from wader.tech import model_library

INSTANCE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+) w=(\S+)$")


def instances(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    matches = [INSTANCE.match(line) for line in lines]
    assert all(matches), [line for line, match in zip(lines, matches) if not match]
    return [match.groups() for match in matches]


def on_grid(size):
    return abs(size / tech.GRID - round(size / tech.GRID)) < 1e-6


# netlist

def test_title_and_ports_in_order():
    lines = trimbias.netlist().splitlines()
    assert lines[0].startswith("* trim_bias: ")
    assert lines[1].split() == [".subckt", "trim_bias", "ibias", "ubias", "vcm", "vdd_trim", "vss"]
    assert lines[-1] == ".ends trim_bias"
    assert trimbias.netlist("bias2").splitlines()[1].split()[1] == "bias2"


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", trimbias.netlist(), re.IGNORECASE)


def test_every_device_is_on_grid_and_above_the_kit_minimums():
    models = {tech.mos_subckt(kind): kind for kind in tech.MOS}
    for name, *_, model, length, width in instances(trimbias.netlist()):
        kind = models[model]
        length, width = float(length), float(width)
        assert on_grid(length) and on_grid(width), name
        assert width >= tech.RULES["difftap.2"] - 1e-9, name
        assert length >= tech.MOS[kind]["min_l"] - 1e-9, name


@pytest.mark.parametrize("device", [trimbias.Device("nokit", 1.0, 1.0),
                                    trimbias.Device("nfet_01v8_lvt", 0.5025, 12.0),
                                    trimbias.Device("nfet_01v8_lvt", 0.36, 12.0),
                                    trimbias.Device("pfet_01v8_lvt", 4.0, 0.3)])
def test_bad_devices_are_refused(device):
    with pytest.raises(ValueError):
        trimbias.device_line("XMbad", "d", "g", "s", "b", device)


def test_unit_counts_give_the_ratio():
    counts = {}
    for name, *_ in instances(trimbias.netlist()):
        group = name.rstrip("0123456789")
        counts[group] = counts.get(group, 0) + 1
    ratio = counts["XMin"] * counts["XMturn"] * counts["XMref"] / (counts["XMsink"] * counts["XMsource"])
    assert ratio == trimbias.RATIO == 640


# hand check: the unit is ibias over the ratio, since the servo leaves no drain-voltage gain

IBIAS = 1e-6
UNITS = 8


def near_design(unit, expected):
    """The NMOS and PMOS copies still see different drain voltages, about 1 % at tt."""
    return abs(unit / expected - 1) < 0.03


def test_tolerance_catches_a_factor_of_two():
    expected = IBIAS / trimbias.RATIO
    assert near_design(1.01 * expected, expected)
    assert not near_design(2 * expected, expected)
    assert not near_design(expected / 2, expected)


@pytest.fixture(scope="module")
def bias_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_bias")
    (folder / "trim_bias.spice").write_text(trimbias.netlist())
    lines = ["* trim bias hand check", ".option klu",
             "xbias ibias ubias vcm vdd_trim 0 trim_bias",
             f"iibias 0 ibias dc {IBIAS:g}", "vtrim vdd_trim 0 dc 1.2", "vvcm vcm 0 dc 0.6"]
    lines += trimbias.bank("XU", UNITS, "out", "ubias", "0", "0", trimbias.UNIT)
    lines += ["vout out 0 dc 0.6",
              ".control", "op", f"let unit = -i(vout) / {UNITS}", "let reference_v = v(xbias.ref)",
              "print unit reference_v", ".endc", ".end", ""]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    header = ["* trim bias at tt, 27 C", f".lib {model_library()} tt", ".temp 27", ".include trim_bias.spice"]
    return parse_figures(run_deck(folder, deck, header), ["unit", "reference_v"])


def test_unit_is_ibias_over_the_ratio(bias_run):
    expected = IBIAS / trimbias.RATIO
    assert near_design(bias_run["unit"], expected), f"{bias_run['unit']:.4g} A against {expected:.4g} A"


def test_reference_drain_is_held_at_vcm(bias_run):
    assert abs(bias_run["reference_v"] - 0.6) < 0.005

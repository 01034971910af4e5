"""The trim bench's decks: up to date, and the swept index walks every signed value in order."""

import pytest
from benchfiles import ROOT, load, run_deck

from wader.figures import parse_figures

bench = load(ROOT / "benches" / "trim.py", "trim_bench")


def test_decks_are_current():
    for name, text in bench.decks().items():
        assert (ROOT / "benches" / name).read_text() == text, f"run python3 benches/trim.py ({name})"


def test_values_run_from_minus_63_through_both_zeros():
    values = bench.signed_values()
    assert len(values) == 128
    assert values[0] == ("m63", 63, 0) and values[63] == ("m0", 0, 0)
    assert values[64] == ("p0", 0, 1) and values[-1] == ("p63", 63, 1)


@pytest.fixture(scope="module")
def bits_run(tmp_path_factory):
    """The bench's code sources alone, swept as in the bench, with vdd_trim at 1 V."""
    folder = tmp_path_factory.mktemp("trim_bits")
    lines = ["vdd vdd_trim 0 dc 1", "vindex index 0 dc 0", *bench.code_lines()]
    lines += [f"r{bit} c{bit} 0 1k" for bit in range(7)]
    lines += [".control", "dc vindex 0 127 1"]
    for index in range(128):
        lines += [f"let code_{index} = " + " + ".join(f"{2 ** bit} * v(c{bit})[{index}]" for bit in range(7)),
                  f"print code_{index}"]
    lines += [".endc", ".end"]
    deck = folder / "bits.sp"
    deck.write_text("* trim code sources\n" + "\n".join(lines) + "\n")
    return run_deck(folder, deck, ["* trim code sources"])


def test_every_index_gives_its_signed_value(bits_run):
    printed = parse_figures(bits_run, [f"code_{index}" for index in range(128)])
    for index, (_, magnitude, sign) in enumerate(bench.signed_values()):
        assert printed[f"code_{index}"] == pytest.approx(magnitude + 64 * sign, abs=1e-9), index


# hand check: the reach of 63 units against 63 single steps

post = load(ROOT / "benches" / "trim_post.py", "trim_post")


def near(measured, expected):
    return abs(measured / expected - 1) < 0.1


def test_tolerance_catches_a_factor_of_two_and_a_swapped_sign():
    assert near(9.3, 9.15)
    assert not near(18.3, 9.15)
    assert not near(4.6, 9.15)
    assert not near(-9.15, 9.15)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    from wader import trim, trimbias
    from wader.tech import model_library

    folder = tmp_path_factory.mktemp("trim")
    wrapper = [".subckt trim_test c0 c1 c2 c3 c4 c5 c6 ibias vcm out vdd_trim vss",
               "xdac c0 c1 c2 c3 c4 c5 c6 ubias out vdd_trim vss trim_dac",
               "xbias ibias ubias vcm vdd_trim vss trim_bias", ".ends trim_test"]
    (folder / "cells.spice").write_text(trim.netlist() + "\n" + trimbias.netlist() + "\n" + "\n".join(wrapper) + "\n")
    header = ["* trim at tt, 27 C", f".lib {model_library()} tt", ".temp 27", ".param vdd=1.2",
              ".include cells.spice"]
    return run_deck(folder, ROOT / "benches" / "trim.sp", header)


def test_reach_is_63_unit_steps_of_the_right_sign(schematic_run):
    lsb, levels = post.read(schematic_run)
    sinking, sourcing = levels[:64], levels[64:]

    # sourcing adds current into the output, sinking takes it out
    assert sourcing[-1] > sourcing[0] > sinking[-1] > sinking[0]
    assert near(sourcing[-1] - sourcing[0], 63 * (sourcing[1] - sourcing[0]))
    assert near(sinking[-1] - sinking[0], 63 * (sinking[-1] - sinking[-2]))
    assert 0.13 < (sourcing[1] - sourcing[0]) / lsb < 0.17

"""Hand checks of the mirror testbenches on the schematic netlists at tt and 27 C."""

import pytest
from benchfiles import ROOT, run_deck

from wader import mirror
from wader.figures import parse_figures
from wader.tech import model_library

M14 = mirror.Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), "ABBA", 1)


def near_four(ratio):
    """The output of m14 against its 1:4 ratio, allowing the drain-voltage difference of L = 1 um."""
    return abs(ratio / 4.0 - 1) < 0.1


def test_tolerance_catches_a_factor_of_two_and_a_swapped_sense():
    assert near_four(4.15)
    assert not near_four(8.0)
    assert not near_four(2.0)
    assert not near_four(0.25)


@pytest.fixture(scope="module")
def m14_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_ratio")
    mirror.generate("m14", folder / "m14", M14)
    header = ["* mirror_ratio at tt, 27 C", f".lib {model_library()} tt", ".temp 27", ".include m14/m14.spice"]
    return run_deck(folder, ROOT / "benches" / "mirror_ratio.sp", header)


def test_m14_ratio_is_four_at_tt(m14_run):
    printed = parse_figures(m14_run, ["ratio", "ref_v"])
    assert near_four(printed["ratio"]), printed
    assert 0.2 < printed["ref_v"] < 0.6


# trim unit against Pelgrom's law

TRIM_UNIT = {"trim_unit_8": (0.535, 6.0), "trim_unit_5p6": (0.505, 12.0)}
COPIES = 25
SEED = 11


def test_makefile_draws_the_sizes_checked_here():
    text = (ROOT / "Makefile").read_text()
    for name, (width, length) in TRIM_UNIT.items():
        rule = text.split(f"build/{name}/{name}.gds:")[1].split("\n\n")[0]
        assert f"--w {width:g} --l {length:g} " in rule, rule


def near_hand(measured, hand):
    return abs(measured / hand - 1) < 0.25


def test_sigma_tolerance_catches_a_factor_of_two_and_root_two():
    assert near_hand(8.3, 8.0)
    assert not near_hand(16.0, 8.0)
    assert not near_hand(4.0, 8.0)
    assert not near_hand(8.0 * 2 ** 0.5, 8.0)


@pytest.fixture(scope="module")
def unit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_unit_mc")
    width, length = TRIM_UNIT["trim_unit_8"]
    unit = mirror.Mirror("nfet_01v8_lvt", width, length, (1, 4), "BAB", 1, split=True, stack=2)
    mirror.generate("trim_unit_8", folder / "unit", unit)

    # every copy draws its own mismatch; a 1 % step of the reference gives gm/Id
    lines = [".option klu", "von on 0 dc 1.2"]
    for copy in range(COPIES):
        outputs = " ".join(f"o{copy}_{index}" for index in range(8))
        lines += [f"xu{copy} r{copy} {outputs} on 0 trim_unit_8", f"iref{copy} 0 r{copy} dc 1.6e-09"]
        lines += [f"vo{copy}_{index} o{copy}_{index} 0 dc 0.6" for index in range(8)]
    currents = " ".join(f"i(vo{copy}_{index})" for copy in range(COPIES) for index in range(8))
    lines += [".control", "op", "let gate = v(r0)", f"print {currents}", "alter iref0 dc = 1.616e-09", "op",
              "let gm_id = ln(1.01) / (v(r0) - op1.gate)", "print gm_id", ".endc", ".end"]
    deck = folder / "deck.sp"
    deck.write_text("* trim unit mismatch\n" + "\n".join(lines) + "\n")
    header = ["* trim unit mismatch at tt, 27 C", f".lib {model_library()} tt", ".param MC_MM_SWITCH=1",
              f".option seed={SEED}", ".temp 27", ".include unit/trim_unit_8.spice"]
    return run_deck(folder, deck, header)


def test_trim_unit_sigma_follows_pelgrom(unit_run):
    import numpy as np

    from wader.hand import weak_inversion_sigma

    names = [f"i(vo{copy}_{index})" for copy in range(COPIES) for index in range(8)]
    printed = parse_figures(unit_run, names + ["gm_id"])
    currents = -np.array([printed[name] for name in names]).reshape(COPIES, 8)

    # spread of the outputs about their own copy's mean leaves out the reference's mismatch
    relative = currents / currents.mean(axis=1, keepdims=True) - 1
    measured = 100 * np.sqrt((relative ** 2).sum() / (COPIES * 7))
    width, length = TRIM_UNIT["trim_unit_8"]
    hand = 100 * weak_inversion_sigma("nfet_01v8_lvt", width, length, printed["gm_id"])
    assert 20 < printed["gm_id"] < 40
    assert near_hand(measured, hand), f"simulated {measured:.2f} %, Pelgrom {hand:.2f} %"

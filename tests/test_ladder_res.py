"""ladder_res testbench: the deck, its post script, and a schematic run against the hand values."""

from pathlib import Path

import pytest

from benchfiles import ROOT, limit, load, post_fails_quietly, run_deck

from wader import ladder_array
from wader.figures import parse_figures
from wader.hand import unit_resistance
from wader.tech import model_library

BENCH = ROOT / "benches" / "ladder_res.sp"
GENERATOR = ROOT / "benches" / "ladder_res.py"
POST = ROOT / "benches" / "ladder_res_post.py"
WIDTH = 1.41
LENGTH = 85.505
LADDER_VOLTS = 0.45

# A factor of 2 is the coarsest slip (a leg read one bit off, or 2R read as R),
# and the schematic agrees with the hand value to well under 0.1 %.
TOLERANCE = 0.005


generator = load(GENERATOR, "ladder_res_generator")
post = load(POST, "ladder_res_post")


def hand_current(leg, temp_c=27):
    """Ideal leg current in nA, from the hand value of one unit."""
    resistance = unit_resistance(WIDTH, LENGTH, temp_c)
    return 1e9 * LADDER_VOLTS / (2 * resistance) * 2.0 ** (generator.bit(leg) - 11)


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def flat(value=0.0):
    return {(ladder, leg): value for ladder in post.LADDERS for leg in post.LEGS}


def with_leg(errors, key, value):
    changed = dict(errors)
    changed[key] = value
    return changed


def log_text(errors):
    return "".join(f"err_{ladder}{leg}_na = {value:.10e}\n" for (ladder, leg), value in errors.items())


def weight_error(errors):
    return post.worst(post.read_errors(log_text(errors)))[0]


# committed deck

def test_deck_is_current():
    assert generator.deck(ladder_array.ports()) == BENCH.read_text()


def test_deck_holds_the_cell_and_every_leg_source_once():
    text = BENCH.read_text()
    assert text.startswith("* ladder_res:")
    assert ".option klu" in text
    lines = text.splitlines()
    start = lines.index("xdut")
    ports = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    assert ports[-1] == "ra_ladder"
    assert ports[:-1] == [("0" if net == "vss" else net) for net in ladder_array.ports()]
    for net in ladder_array.ports():
        if net.startswith("l"):
            assert lines.count(f"v{net} {net} 0 dc 0.6") == 1
    assert "vrefa refa 0 dc 1.05" in lines
    assert "vrefb refb 0 dc 0.15" in lines


def test_generator_refuses_other_ports():
    nets = ladder_array.ports()
    with pytest.raises(ValueError):
        generator.deck([net for net in nets if net != "la7"])
    with pytest.raises(ValueError):
        generator.deck(nets + ["la7"])


def test_termination_weighs_as_bit_0():
    assert generator.weight("t") == generator.weight("0") == 2.0 ** -11
    assert generator.weight("11") == 1.0


# weight error at its limit

@pytest.mark.parametrize("offset, fails", [(0.01, True), (-0.01, False)])
def test_weight_error_at_its_limit(offset, fails):
    most = limit("ladder_weights")
    value = weight_error(with_leg(flat(), ("b", "7"), -(most + offset)))
    assert value == pytest.approx(most + offset)
    assert (value > most) == fails


# unequal errors in both orders and both ladders

@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_weight_error_in_both_orders(first, second):
    errors = with_leg(with_leg(flat(), ("a", "3"), first), ("b", "5"), second)
    assert weight_error(errors) == pytest.approx(0.4)
    swapped = with_leg(with_leg(flat(), ("b", "3"), first), ("a", "5"), second)
    assert weight_error(swapped) == pytest.approx(0.4)


def test_termination_counts():
    errors = with_leg(with_leg(flat(), ("a", "0"), 0.1), ("b", "t"), 0.2)
    assert post.worst(post.read_errors(log_text(errors))) == (pytest.approx(0.2), "bt")


def test_trimmed_legs_do_not_count():
    errors = with_leg(with_leg(flat(0.05), ("a", "9"), 3.0), ("b", "11"), -8.0)
    assert weight_error(errors) == pytest.approx(0.05)


# missing or garbled output

def broken_logs():
    good = log_text(flat(0.1))
    lines = good.splitlines(keepends=True)
    return {
        "empty": "",
        "ladder b missing": "".join(line for line in lines if not line.startswith("err_b")),
        "one leg missing": "".join(line for line in lines if not line.startswith("err_a4_na")),
        "garbled": good.replace("err_a2_na = 1.0000000000e-01", "err_a2_na = 1.00000e-0x1"),
        "empty value": good.replace("err_a2_na = 1.0000000000e-01", "err_a2_na = "),
        "nan": good.replace("err_bt_na = 1.0000000000e-01", "err_bt_na = nan"),
        "twice": good + "err_b6_na = 1.0000000000e-01\n",
    }


@pytest.mark.parametrize("case", sorted(broken_logs()))
def test_broken_log_is_refused(case):
    with pytest.raises(post.LegError):
        post.read_errors(broken_logs()[case])


@pytest.mark.parametrize("case", ["missing file", "garbled"])
def test_post_fails_without_printing(tmp_path, capsys, case):
    post_fails_quietly(post, tmp_path, capsys, broken_logs()["garbled"] if case == "garbled" else None)


def ideal_currents(scale=1.0):
    """Leg currents of an ideal ladder of 22.5 uA, times scale, in nA."""
    return {(ladder, leg): scale * 11250.0 * 2.0 ** ((0 if leg == "t" else int(leg)) - 11)
            for ladder in post.LADDERS for leg in post.LEGS}


def full_log(errors, currents):
    return log_text(errors) + "".join(f"i_{ladder}{leg}_na = {value:.10e}\n"
                                      for (ladder, leg), value in currents.items())


def measured(errors):
    ideal = ideal_currents()
    return {key: ideal[key] + errors[key] for key in ideal}


def test_post_prints_the_weight_error(tmp_path, capsys):
    errors = with_leg(flat(), ("a", "6"), -0.27)
    (tmp_path / "run.log").write_text(full_log(errors, measured(errors)))
    assert post.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "weight_error_na = 0.27"
    assert lines[1].startswith("weight_shape_na = 0.26")


# weight error against each ladder's own full scale

def test_a_common_gain_error_leaves_no_shape():
    ideal = ideal_currents()
    currents = ideal_currents(0.9974)
    errors = {key: currents[key] - ideal[key] for key in ideal}
    assert post.worst(errors)[0] > 1.8
    assert post.worst(post.relative(errors, currents))[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset, fails", [(0.01, True), (-0.01, False)])
def test_shape_at_its_limit(offset, fails):
    most = limit("ladder_weights_shape")
    # a lone leg error is shared out over the full scale by 703/22500 of it
    lone = -(most + offset) / (1 - 703.125 / 22500)
    errors = with_leg(flat(), ("b", "7"), lone)
    value = post.worst(post.relative(errors, measured(errors)))[0]
    assert value == pytest.approx(most + offset, abs=1e-6)
    assert (value > most) == fails


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_shape_in_both_orders(first, second):
    errors = with_leg(with_leg(flat(), ("a", "3"), first), ("b", "5"), second)
    value, leg = post.worst(post.relative(errors, measured(errors)))
    assert leg == ("b5" if abs(second) > abs(first) else "a3")


def test_missing_currents_fail(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(flat()))
    assert post.main(tmp_path) == 1
    assert capsys.readouterr().out == ""


# hand check

def test_tolerance_catches_a_factor_of_two():
    expected = hand_current("11")
    assert within(expected * 1.004, expected)
    assert not within(expected * 2, expected)
    assert not within(expected / 2, expected)
    assert not within(hand_current("10"), expected)
    assert within(hand_current("t"), hand_current("0"))


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder_res")
    ladder_array.generate("ra_ladder", folder / "ra_ladder")
    header = ["* ladder_res at tt, 27 C", f".lib {model_library()} tt", ".option seed=1", ".temp 27",
              ".include ra_ladder/ra_ladder.spice"]
    return run_deck(folder, BENCH, header)


def test_schematic_legs_match_hand(schematic_run):
    names = ["r_unit_ohm", "i_a11_na", "i_a10_na", "i_a0_na", "i_b11_na", "i_b0_na"]
    printed = parse_figures(schematic_run, names)

    assert within(printed["r_unit_ohm"], unit_resistance(WIDTH, LENGTH, 27))
    for leg in ("11", "0"):
        measured, expected = printed[f"i_a{leg}_na"], hand_current(leg)
        assert within(measured, expected), f"leg a{leg}: {measured:.6g} nA, hand {expected:.6g} nA"
        assert within(printed[f"i_b{leg}_na"], expected)

    # leg 10 in place of leg 11 must not pass
    assert not within(printed["i_a10_na"], hand_current("11"))


def test_schematic_ladder_is_ideal(schematic_run):
    errors = post.read_errors(schematic_run)
    assert post.worst(errors, post.LEGS)[0] < 1e-6
    printed = parse_figures(schematic_run, ["fs_a_ua", "fs_b_ua", "fs_diff_na"])
    full_scale = 4096 * hand_current("0") * 1e-3
    assert within(printed["fs_a_ua"], full_scale)
    assert within(printed["fs_b_ua"], full_scale)
    assert abs(printed["fs_diff_na"]) < 1e-6

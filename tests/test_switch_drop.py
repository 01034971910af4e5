"""switch_drop testbench on sw_bank: the committed deck, the figures its post script derives, and the deck in ngspice."""

import re

import pytest

from benchfiles import ROOT, limit, load, post_fails_quietly, run_deck

from wader import switchbank
from wader.figures import parse_figures
from wader.legs import LEGS
from wader.tech import model_library

BENCH = ROOT / "benches" / "switch_drop.sp"
GENERATOR = ROOT / "benches" / "switch_drop.py"
POST = ROOT / "benches" / "switch_drop_post.py"
BASE_UV = 680.0
VDD = 1.2
SEED = 7
MOVE_UV = 0.5

generator = load(GENERATOR, "switch_drop_generator")
post = load(POST, "switch_drop_post")


def flat(value=BASE_UV):
    return {leg: value for leg in LEGS}


def bank(a_high=None, a_low=None, b_high=None, b_low=None):
    """Drops of both ladders in both code states, flat wherever none is given."""
    return {"a": {"drop": a_high or flat(), "vcm_drop": a_low or flat()},
            "b": {"drop": b_high or flat(), "vcm_drop": b_low or flat()}}


def on_ladder(ladder, high=None, low=None):
    return bank(**{f"{ladder}_high": high, f"{ladder}_low": low})


def log_text(drops):
    lines = []
    for ladder, prefix in post.LADDERS.items():
        for state, values in drops[ladder].items():
            lines += [f"{prefix}{state}_{leg}_uv = {value:.10e}" for leg, value in values.items()]
    return "\n".join(lines) + "\n"


def figures(drops):
    return post.figures(post.read_drops(log_text(drops), list(LEGS)), list(LEGS))


def with_leg(leg, value, base=None):
    drops = dict(base or flat())
    drops[leg] = value
    return drops


# committed deck

def test_deck_is_current():
    assert generator.deck(list(LEGS), generator.bank_ports()) == BENCH.read_text()


def instance(text):
    lines = text.splitlines()
    start = lines.index("xbank")
    tokens = []
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        tokens += line[2:].split()
    return tokens


def test_deck_holds_the_bank_once_in_port_order():
    text = BENCH.read_text()
    assert text.startswith("* switch_drop:")
    assert sum(line.startswith("xbank") for line in text.splitlines()) == 1
    ports = generator.bank_ports()
    codes = {switchbank.code_pin(generator.pin(ladder, leg)) for ladder in "ab" for leg in LEGS}
    expected = ["code" if port in codes else "0" if port == "vss" else port for port in ports]
    assert instance(text) == expected + ["sw_bank"]


def test_bank_ports_are_in_the_documented_order():
    ends = [str(bit) for bit in range(12)]
    legs = [f"l{ladder}{end}" for ladder in "ab" for end in ends + ["t"]]
    codes = [f"da{end}" for end in ends] + ["ta"] + [f"db{end}" for end in ends] + ["tb"]
    assert generator.bank_ports() == legs + ["iout", "vcm"] + codes + ["vdd", "vss"]


def broken_ports():
    ports = generator.bank_ports()
    return {
        "one leg missing": [port for port in ports if port != "lbt"],
        "one code missing": [port for port in ports if port != "da3"],
        "duplicate": ports + ["iout"],
        "stranger": ports + ["vbias"],
        "empty": [],
    }


@pytest.mark.parametrize("case", sorted(broken_ports()))
def test_unexpected_ports_are_refused(case):
    with pytest.raises(ValueError, match="sw_bank ports"):
        generator.bank_lines(broken_ports()[case], list(LEGS))


def test_ladder_b_is_fed_below_vcm():
    text = BENCH.read_text()
    assert "vla0 la0_top la0_ref dc 0.0002197265625" in text
    assert "vlb0 lb0_top lb0_ref dc -0.0002197265625" in text
    assert "vlbt lbt_top lbt_ref dc -0.0002197265625" in text
    assert "vla11 la11_top la11_ref dc 0.45" in text
    assert "vlb11 lb11_top lb11_ref dc -0.45" in text


def test_termination_is_fed_as_bit_0():
    assert generator.leg_volts("term") == generator.leg_volts("b0")
    assert generator.leg_volts("b11") == pytest.approx(0.45)
    assert generator.leg_volts("b0") == pytest.approx(0.45 / 2048)


def test_deck_prints_every_figure_once():
    printed = []
    for line in BENCH.read_text().splitlines():
        if line.startswith("print "):
            printed += line.split()[1:]
    wanted = [f"{prefix}{state}_{leg}_uv" for prefix in post.LADDERS.values() for state in post.STATES for leg in LEGS]
    assert sorted(printed) == sorted(wanted)


def test_ladder_b_drop_is_a_magnitude():
    text = BENCH.read_text()
    assert "let b_drop_b0_uv = 1e6 * (0.6 - v(lb0))" in text
    assert "let drop_b0_uv = 1e6 * (v(la0) - 0.6)" in text


def test_deck_sets_its_own_tolerances():
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith(".option"))
    settings = dict(item.split("=") for item in line.split()[2:])
    assert line.split()[1] == "klu"
    assert sorted(settings) == ["abstol", "gmin", "itl1", "reltol", "vntol"]


# spread rows, just past and just inside their limits, on either ladder

@pytest.mark.parametrize("ladder", ["a", "b"])
@pytest.mark.parametrize("offset, fails", [(0.5, True), (-0.5, False)])
def test_spread_at_its_limit(ladder, offset, fails):
    most = limit("switch_spread")
    value = figures(on_ladder(ladder, high=with_leg("b3", BASE_UV + most + offset)))["spread_uv"]
    assert value == pytest.approx(most + offset)
    assert (value > most) == fails


@pytest.mark.parametrize("ladder", ["a", "b"])
@pytest.mark.parametrize("offset, fails", [(0.5, True), (-0.5, False)])
def test_trim_spread_at_its_limit(ladder, offset, fails):
    most = limit("switch_trim_spread")
    value = figures(on_ladder(ladder, low=with_leg("b9", BASE_UV - most - offset)))["trim_spread_uv"]
    assert value == pytest.approx(most + offset)
    assert (value > most) == fails


# unequal drops in either order, in either code state, on either ladder

@pytest.mark.parametrize("ladder", ["a", "b"])
@pytest.mark.parametrize("first, second", [(675.0, 687.0), (687.0, 675.0)])
def test_spread_in_both_orders(ladder, first, second):
    drops = with_leg("term", second, with_leg("b0", first))
    assert figures(on_ladder(ladder, high=drops))["spread_uv"] == pytest.approx(12.0)
    assert figures(on_ladder(ladder, low=drops))["spread_uv"] == pytest.approx(12.0)


def test_spread_takes_the_worse_state_and_ladder():
    small = with_leg("b7", BASE_UV + 3.0)
    large = with_leg("b1", BASE_UV - 8.0)
    assert figures(bank(a_high=small, b_low=large))["spread_uv"] == pytest.approx(8.0)
    assert figures(bank(a_high=large, b_low=small))["spread_uv"] == pytest.approx(8.0)
    assert figures(bank(a_low=small, b_high=large))["spread_uv"] == pytest.approx(8.0)
    assert figures(bank(a_low=large, b_high=small))["spread_uv"] == pytest.approx(8.0)


def test_spread_does_not_mix_the_ladders():
    # each ladder is flat on its own, at levels 30 uV apart
    drops = bank(a_high=flat(BASE_UV + 30.0), a_low=flat(BASE_UV + 30.0))
    result = figures(drops)
    assert result["spread_uv"] == pytest.approx(0.0)
    assert result["trim_spread_uv"] == pytest.approx(0.0)


@pytest.mark.parametrize("ladder", ["a", "b"])
@pytest.mark.parametrize("offset", [60.0, -60.0])
def test_trim_spread_in_both_orders(ladder, offset):
    drops = with_leg("b11", BASE_UV + offset)
    result = figures(on_ladder(ladder, drops, drops))
    assert result["trim_spread_uv"] == pytest.approx(60.0)
    assert result["spread_uv"] == pytest.approx(0.0)


@pytest.mark.parametrize("ladder", ["a", "b"])
def test_trim_spread_against_the_farthest_untrimmed_leg(ladder):
    drops = with_leg("b4", BASE_UV - 10.0, with_leg("b8", BASE_UV + 30.0))
    assert figures(on_ladder(ladder, high=drops))["trim_spread_uv"] == pytest.approx(40.0)


def test_trim_spread_takes_the_worse_ladder():
    small = with_leg("b10", BASE_UV + 20.0)
    large = with_leg("b10", BASE_UV - 45.0)
    assert figures(bank(a_high=small, b_high=large))["trim_spread_uv"] == pytest.approx(45.0)
    assert figures(bank(a_high=large, b_high=small))["trim_spread_uv"] == pytest.approx(45.0)


@pytest.mark.parametrize("ladder", ["a", "b"])
@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_side_in_both_orders(ladder, offset):
    drops = with_leg("b10", BASE_UV + offset)
    assert figures(on_ladder(ladder, low=drops))["side_uv"] == pytest.approx(5.0)
    assert figures(on_ladder(ladder, high=drops))["side_uv"] == pytest.approx(5.0)


def test_side_takes_the_worse_ladder():
    assert figures(bank(a_low=with_leg("b2", BASE_UV + 2.0), b_low=with_leg("term", BASE_UV - 7.0)))["side_uv"] \
        == pytest.approx(7.0)
    assert figures(bank(a_low=with_leg("b2", BASE_UV - 7.0), b_low=with_leg("term", BASE_UV + 2.0)))["side_uv"] \
        == pytest.approx(7.0)


# ladder a's mean drop against ladder b's

@pytest.mark.parametrize("shift", [4.5, -4.5])
def test_gain_drop_keeps_its_sign(shift):
    higher = flat(BASE_UV + shift)
    assert figures(bank(a_high=higher, a_low=higher))["gain_drop_uv"] == pytest.approx(shift)
    assert figures(bank(b_high=higher, b_low=higher))["gain_drop_uv"] == pytest.approx(-shift)


def test_gain_drop_takes_the_state_that_differs_more():
    assert figures(bank(a_high=flat(BASE_UV + 2.0), b_low=flat(BASE_UV + 6.0)))["gain_drop_uv"] == pytest.approx(-6.0)
    assert figures(bank(a_low=flat(BASE_UV + 6.0), b_high=flat(BASE_UV + 2.0)))["gain_drop_uv"] == pytest.approx(6.0)


def test_gain_drop_is_the_mean_of_the_untrimmed_legs():
    untrimmed = [leg for leg in LEGS if leg not in post.TRIMMED]
    drops = with_leg("b11", BASE_UV + 300.0, with_leg("b0", BASE_UV + 9.0 * len(untrimmed)))
    assert figures(bank(a_high=drops))["gain_drop_uv"] == pytest.approx(9.0)


# missing or garbled output

def broken_logs():
    good = log_text(bank())
    lines = good.splitlines(keepends=True)
    value = f"{BASE_UV:.10e}"
    return {
        "empty": "",
        "no vcm side": "".join(line for line in lines if "vcm_" not in line),
        "no ladder b": "".join(line for line in lines if not line.startswith("b_")),
        "one leg missing": "".join(line for line in lines if not line.startswith("drop_b5_uv")),
        "one ladder b leg missing": "".join(line for line in lines if not line.startswith("b_vcm_drop_term_uv")),
        "garbled": good.replace(f"drop_b2_uv = {value}", "drop_b2_uv = 6.8000e+0x2"),
        "empty value": good.replace(f"b_drop_b2_uv = {value}", "b_drop_b2_uv = "),
        "nan": good.replace(f"drop_term_uv = {value}", "drop_term_uv = nan"),
        "twice": good + f"b_drop_b6_uv = {value}\n",
        "fallback": "Warning: source stepping failed\nNote: Transient op started\n" + good,
    }


@pytest.mark.parametrize("case", sorted(broken_logs()))
def test_broken_log_is_refused(case):
    with pytest.raises(post.DropError):
        post.read_drops(broken_logs()[case], list(LEGS))


@pytest.mark.parametrize("case", ["missing file", "garbled"])
def test_post_fails_without_printing(tmp_path, capsys, case):
    post_fails_quietly(post, tmp_path, capsys, broken_logs()["garbled"] if case == "garbled" else None)


def test_post_prints_the_four_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(bank(b_high=with_leg("b2", BASE_UV + 2.0))))
    assert post.main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["gain_drop_uv", "side_uv", "spread_uv", "trim_spread_uv"]
    assert float(printed["spread_uv"]) == pytest.approx(2.0)


# the deck in ngspice, on the schematic netlist of the bank

def header(process, temp, seed=None):
    lines = [f"* switch_drop at {process}, {temp} C", f".lib {model_library()} {process}"]
    if seed is not None:
        lines += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    return lines + [f".temp {temp}", f".param vdd={VDD:g}", ".include cells.spice"]


def write_cells(folder):
    (folder / "cells.spice").write_text(switchbank.netlist(switchbank.plan_bank()))


def test_deck_runs_and_post_reads_it(tmp_path):
    write_cells(tmp_path)
    drops = post.read_drops(run_deck(tmp_path, BENCH, header("tt", 27)), list(LEGS))

    for ladder in drops.values():
        for state in ladder.values():
            for leg, value in state.items():
                assert 0 < value < 1000, f"{leg}: {value} uV"
    assert post.figures(drops, list(LEGS))["side_uv"] < 1.0


# The same figures under tenfold tighter tolerances, and with each code state
# reached by a dc step from the other one (op solves every state afresh).

def tightened(text):
    line = next(line for line in text.splitlines() if line.startswith(".option"))

    def tenfold(match):
        name, value = match.groups()
        return f"{name}={float(value) / 10:g}" if name in ("reltol", "abstol", "vntol") else match.group(0)

    tighter = re.sub(r"(\w+)=(\S+)", tenfold, line)
    assert tighter.count("=") == line.count("=") and tighter != line
    return text.replace(line, tighter)


def stepped(text):
    legs = list(LEGS)
    control = [".control", f"dc vcode 0 {VDD:g} {VDD:g}"] + generator.drop_lines("drop", legs, "[1]")
    control += [f"dc vcode {VDD:g} 0 -{VDD:g}"] + generator.drop_lines("vcm_drop", legs, "[1]")
    return text.split(".control")[0] + "\n".join(control + [".endc", "", ".end", ""])


def printed_drops(text):
    drops = post.read_drops(text, list(LEGS))
    return {(ladder, state, leg): value for ladder, states in drops.items()
            for state, values in states.items() for leg, value in values.items()}


@pytest.fixture(scope="module")
def cold_runs(tmp_path_factory):
    decks = {"as written": BENCH.read_text()}
    decks["tighter"] = tightened(decks["as written"])
    decks["stepped"] = stepped(decks["as written"])
    runs = {}
    for seed in (None, SEED):
        for name, text in decks.items():
            folder = tmp_path_factory.mktemp(f"cold_{seed}_{name.replace(' ', '_')}")
            write_cells(folder)
            (folder / "variant.sp").write_text(text)
            runs[(seed, name)] = printed_drops(run_deck(folder, folder / "variant.sp", header("ss", -20, seed)))
    return runs


def largest_move(first, second):
    key = max(first, key=lambda key: abs(first[key] - second[key]))
    return abs(first[key] - second[key]), key


@pytest.mark.parametrize("seed", [None, SEED])
@pytest.mark.parametrize("variant", ["tighter", "stepped"])
def test_drops_hold_under_tighter_tolerances_and_another_start(cold_runs, seed, variant):
    move, key = largest_move(cold_runs[(seed, "as written")], cold_runs[(seed, variant)])
    assert move < MOVE_UV, f"{variant}, seed {seed}: {key} moved by {move:.4f} uV"


def test_mismatch_sample_differs_from_nominal(cold_runs):
    move, key = largest_move(cold_runs[(None, "as written")], cold_runs[(SEED, "as written")])
    assert move > 1.0, f"seed {SEED} moves no drop by more than {move:.4f} uV ({key})"


# off-side current of the single-leg cells

OFF_BENCH = ROOT / "benches" / "switch_off.sp"


def write_single_cells(folder):
    sizes = switchbank.from_table(LEGS)
    cells = [switchbank.netlist(switchbank.plan_single(f"sw_{leg}", sizes[leg])) for leg in ("b0", "term")]
    (folder / "cells.spice").write_text("\n".join(cells))


def test_off_leakage_is_under_a_pa_at_ff_hot(tmp_path):
    write_single_cells(tmp_path)
    printed = parse_figures(run_deck(tmp_path, OFF_BENCH, header("ff", 85)), ["off_b0_pa", "off_term_pa"])
    for name, value in printed.items():
        assert 0 < value < 1.0, f"{name} = {value} pA"


def test_off_sign_follows_the_leg_current(tmp_path):
    # with the code high the whole leg current reaches iout, so the raw current must read +5.7 nA
    write_single_cells(tmp_path)
    text = OFF_BENCH.read_text()
    assert "vcode code 0 dc 0" in text and "abs(i(viout_b0))" in text
    text = text.replace("vcode code 0 dc 0", "vcode code 0 dc {vdd}").replace("abs(i(viout_b0))", "i(viout_b0)")
    (tmp_path / "variant.sp").write_text(text)
    printed = parse_figures(run_deck(tmp_path, tmp_path / "variant.sp", header("ff", 85)), ["off_b0_pa"])
    leg_pa = 1e12 * LEGS["b0"]["current_ua"] * 1e-6
    assert printed["off_b0_pa"] == pytest.approx(leg_pa, rel=0.25)

"""switch_drop testbench: the committed deck, and the spread figures that its post script derives."""

from pathlib import Path

import pytest

from benchfiles import ROOT, limit, load, post_fails_quietly, run_deck

from wader import switch
from wader.legs import LEGS
from wader.tech import model_library

BENCH = ROOT / "benches" / "switch_drop.sp"
GENERATOR = ROOT / "benches" / "switch_drop.py"
POST = ROOT / "benches" / "switch_drop_post.py"
BASE_UV = 745.0


generator = load(GENERATOR, "switch_drop_generator")
post = load(POST, "switch_drop_post")


def flat(value=BASE_UV):
    return {leg: value for leg in LEGS}


def log_text(high, low):
    lines = [f"drop_{leg}_uv = {value:.10e}" for leg, value in high.items()]
    lines += [f"vcm_drop_{leg}_uv = {value:.10e}" for leg, value in low.items()]
    return "\n".join(lines) + "\n"


def figures(high, low):
    drops = post.read_drops(log_text(high, low), list(LEGS))
    return post.figures(drops, list(LEGS))


def with_leg(leg, value, base=None):
    drops = dict(base or flat())
    drops[leg] = value
    return drops


# committed deck

def test_deck_is_current():
    assert generator.deck(list(LEGS)) == BENCH.read_text()


def test_deck_holds_every_cell_once():
    text = BENCH.read_text()
    assert text.startswith("* switch_drop:")
    assert ".option klu" in text
    for leg in LEGS:
        instances = [line for line in text.splitlines() if line.endswith(f" sw_{leg}")]
        assert instances == [f"xsw{leg} {leg}_leg iout vcm code vdd 0 sw_{leg}"]


def test_termination_is_fed_as_bit_0():
    assert generator.leg_volts("term") == generator.leg_volts("b0")
    assert generator.leg_volts("b11") == pytest.approx(0.45)
    assert generator.leg_volts("b0") == pytest.approx(0.45 / 2048)


# spread rows, just past and just inside their limits

@pytest.mark.parametrize("offset, fails", [(0.5, True), (-0.5, False)])
def test_spread_at_its_limit(offset, fails):
    most = limit("switch_spread")
    high = with_leg("b3", BASE_UV + most + offset)
    value = figures(high, flat())["spread_uv"]
    assert value == pytest.approx(most + offset)
    assert (value > most) == fails


@pytest.mark.parametrize("offset, fails", [(0.5, True), (-0.5, False)])
def test_trim_spread_at_its_limit(offset, fails):
    most = limit("switch_trim_spread")
    low = with_leg("b9", BASE_UV - most - offset)
    value = figures(flat(), low)["trim_spread_uv"]
    assert value == pytest.approx(most + offset)
    assert (value > most) == fails


# unequal drops in either order, in either code state

@pytest.mark.parametrize("first, second", [(740.0, 752.0), (752.0, 740.0)])
def test_spread_in_both_orders(first, second):
    drops = with_leg("term", second, with_leg("b0", first))
    assert figures(drops, flat())["spread_uv"] == pytest.approx(12.0)
    assert figures(flat(), drops)["spread_uv"] == pytest.approx(12.0)


def test_spread_takes_the_worse_state():
    high = with_leg("b7", BASE_UV + 3.0)
    low = with_leg("b1", BASE_UV - 8.0)
    assert figures(high, low)["spread_uv"] == pytest.approx(8.0)
    assert figures(low, high)["spread_uv"] == pytest.approx(8.0)


@pytest.mark.parametrize("offset", [60.0, -60.0])
def test_trim_spread_in_both_orders(offset):
    drops = with_leg("b11", BASE_UV + offset)
    result = figures(drops, drops)
    assert result["trim_spread_uv"] == pytest.approx(60.0)
    assert result["spread_uv"] == pytest.approx(0.0)


def test_trim_spread_against_the_farthest_untrimmed_leg():
    drops = with_leg("b4", BASE_UV - 10.0, with_leg("b8", BASE_UV + 30.0))
    assert figures(drops, flat())["trim_spread_uv"] == pytest.approx(40.0)


@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_side_in_both_orders(offset):
    low = with_leg("b10", BASE_UV + offset)
    assert figures(flat(), low)["side_uv"] == pytest.approx(5.0)
    assert figures(low, flat())["side_uv"] == pytest.approx(5.0)


# missing or garbled output

def broken_logs():
    good = log_text(flat(), flat())
    lines = good.splitlines(keepends=True)
    return {
        "empty": "",
        "no vcm side": "".join(line for line in lines if not line.startswith("vcm_")),
        "one leg missing": "".join(line for line in lines if not line.startswith("drop_b5_uv")),
        "garbled": good.replace("drop_b2_uv = 7.4500000000e+02", "drop_b2_uv = 7.45000e+0x2"),
        "empty value": good.replace("drop_b2_uv = 7.4500000000e+02", "drop_b2_uv = "),
        "nan": good.replace("drop_term_uv = 7.4500000000e+02", "drop_term_uv = nan"),
        "twice": good + "drop_b6_uv = 7.4500000000e+02\n",
        "fallback": "Warning: source stepping failed\nNote: Transient op started\n" + good,
    }


@pytest.mark.parametrize("case", sorted(broken_logs()))
def test_broken_log_is_refused(case):
    with pytest.raises(post.DropError):
        post.read_drops(broken_logs()[case], list(LEGS))


@pytest.mark.parametrize("case", ["missing file", "garbled"])
def test_post_fails_without_printing(tmp_path, capsys, case):
    post_fails_quietly(post, tmp_path, capsys, broken_logs()["garbled"] if case == "garbled" else None)


def test_post_prints_the_three_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(with_leg("b2", BASE_UV + 2.0), flat()))
    assert post.main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["side_uv", "spread_uv", "trim_spread_uv"]
    assert float(printed["spread_uv"]) == pytest.approx(2.0)


# the deck in ngspice, on the schematic netlists of the current leg table

def test_deck_runs_and_post_reads_it(tmp_path):
    cells = []
    for leg, size in LEGS.items():
        shape = switch.Leg(size["fingers"], size["stack"], size["width_p"], size["width_n"])
        cells.append(switch.netlist(f"sw_{leg}", shape, switch.plan(shape)))
    (tmp_path / "cells.spice").write_text("\n".join(cells))
    header = ["* switch_drop at tt, 27 C", f".lib {model_library()} tt", ".temp 27", ".param vdd=1.2",
              ".include cells.spice"]
    stdout = run_deck(tmp_path, BENCH, header)
    drops = post.read_drops(stdout, list(LEGS))

    for leg in LEGS:
        assert 0 < drops["drop"][leg] < 1000, f"{leg}: {drops['drop'][leg]} uV"
    assert post.figures(drops, list(LEGS))["side_uv"] < 1.0

"""Number options and the output folder of wader prim: bad values refused in one line, nothing written."""

import argparse
import shlex
from pathlib import Path

import pytest

from wader import cli

# a call of each primitive that parses, cheap to refuse
CALLS = {
    "prim resarray": "prim resarray --dev res_high_po --units 4",
    "prim ladderarray": "prim ladderarray --dev res_high_po",
    "prim switch": "prim switch --fingers 1 --stack 1 --width 4",
    "prim switchbank": "prim switchbank",
    "prim mirror": "prim mirror --dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA",
    "prim trimdac": "prim trimdac",
}

KNOWN_FLOATS = {
    ("prim resarray", "--width"), ("prim resarray", "--length"),
    ("prim ladderarray", "--width"), ("prim ladderarray", "--length"),
    ("prim switch", "--width"), ("prim switch", "--width-p"),
    ("prim switch", "--length-p"), ("prim switch", "--length-n"),
    ("prim mirror", "--w"), ("prim mirror", "--l"),
    ("prim switchbank", "--length-p"), ("prim trimdac", "--ibias"),
}

# under /proc and /sys a folder cannot be made even by root, who ignores permission bits
UNWRITABLE = ("/proc/wader-test/out", "/sys/wader-test")


def float_options(parser, command=""):
    """Every option of every subcommand whose type turns '1.5' into a float."""
    found = set()
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, child in action.choices.items():
                found |= float_options(child, f"{command} {name}".strip())
        elif action.option_strings and callable(action.type):
            try:
                value = action.type("1.5")
            except argparse.ArgumentTypeError:
                continue
            if isinstance(value, float):
                found.add((command, action.option_strings[-1]))
    return found


FLOATS = sorted(float_options(cli.build_parser()))


def run(call, capsys):
    code = cli.main(shlex.split(call))
    captured = capsys.readouterr()
    return code, captured.out, captured.err.strip()


def test_the_walk_finds_every_known_float_option():
    assert KNOWN_FLOATS <= set(FLOATS)


@pytest.mark.parametrize("value", ["inf", "nan", "-inf", "1e309"])
@pytest.mark.parametrize("command, option", FLOATS)
def test_non_finite_value_is_refused(command, option, value, tmp_path, capsys):
    out = tmp_path / "bad"
    code, printed, message = run(f"{CALLS[command]} {option}={value} -o {out}", capsys)
    assert code == 2
    assert printed == ""
    assert len(message.splitlines()) == 1
    assert message.startswith(f"wader: {option}: ")
    assert not out.exists()


def test_spaced_inf_is_refused_like_the_joined_one(tmp_path, capsys):
    out = tmp_path / "bad"
    code, _, message = run(f"{CALLS['prim resarray']} --length inf -o {out}", capsys)
    assert code == 2
    assert message == "wader: --length: 'inf' is not a finite number"
    assert not out.exists()


@pytest.mark.parametrize("text, value", [("1e308", 1e308), ("-0.5", -0.5), ("0", 0.0)])
def test_finite_float_takes_finite_values(text, value):
    assert cli.finite_float(text) == value


@pytest.mark.parametrize("text", ["1e309", "-1e309", "inf", "NaN", "Infinity", "", "1.5um", "abc"])
def test_finite_float_refuses_the_rest(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.finite_float(text)


def test_positive_float_bounds():
    convert = cli.positive_float()
    assert convert("5e-324") == 5e-324
    for text in ("0", "-0", "-5e-324", "inf", "nan"):
        with pytest.raises(argparse.ArgumentTypeError):
            convert(text)


@pytest.mark.parametrize("path", UNWRITABLE)
@pytest.mark.parametrize("command", sorted(CALLS))
def test_unwritable_output_is_refused(command, path, capsys):
    code, printed, message = run(f"{CALLS[command]} -o {path}", capsys)
    assert code == 2
    assert printed == ""
    assert len(message.splitlines()) == 1
    assert message.startswith(f"wader: -o: {path} ")
    assert not Path(path).exists()


def test_output_probe_leaves_nothing_when_the_generator_refuses(tmp_path, capsys):
    out = tmp_path / "new" / "deeper"
    code, _, message = run(f"{CALLS['prim resarray']} --width 1.0 -o {out}", capsys)
    assert code == 2 and "--width" in message
    assert list(tmp_path.iterdir()) == []


def test_output_folders_are_made_for_a_good_call(tmp_path, capsys):
    out = tmp_path / "new" / "ra"
    code, _, _ = run(f"{CALLS['prim resarray']} -o {out}", capsys)
    assert code == 0
    assert (out / "ra.gds").stat().st_size > 0

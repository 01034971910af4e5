import shlex

import pytest

from wader import cli

TYPED = {
    "mirror": "prim mirror --dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA --dummies 1 -o build/m14",
    "resarray": "prim resarray --dev res_high_po --units 36 --centroid --guard ptap -o build/ra",
    "ladder": "ladder --bits 12 --r 20k --trim-msb 4 -o build/r2r",
    "check": "check build/r2r",
    "sim": "sim build/r2r --corners tt,ss,ff --temp -20,85 --mc 40",
    "trim": "trim build/r2r --inject 20nA",
    "views": "views build/r2r",
}


@pytest.mark.parametrize("name", sorted(TYPED))
def test_typed_call_parses(name):
    argv = cli.join_signed(shlex.split(TYPED[name]))
    args = cli.build_parser().parse_args(argv)
    assert args.command == TYPED[name].split()[0]


def test_negative_values_stay_values():
    args = cli.build_parser().parse_args(cli.join_signed(shlex.split(TYPED["sim"])))
    assert args.temp == "-20,85"
    args = cli.build_parser().parse_args(cli.join_signed(["trim", "build/r2r", "--inject", "-20nA"]))
    assert args.inject == "-20nA"


def test_resarray_typed_call_writes_views(tmp_path):
    out = tmp_path / "ra"
    call = TYPED["resarray"].replace("build/ra", str(out))
    assert cli.main(shlex.split(call)) == 0
    for suffix in (".gds", ".spice", ".json"):
        assert (out / f"ra{suffix}").stat().st_size > 0


BAD = {
    "--dev": "--dev res_xhigh --units 36",
    "--units": "--dev res_high_po --units 35",
    "--units ": "--dev res_high_po --units 0",
    "--width": "--dev res_high_po --units 36 --width 1.0",
    "--kit": "--dev res_high_po --units 36 --kit nokit",
    "--groups": "--dev res_high_po --units 36 --centroid --groups msb:20,lsb:17",
    "--rows": "--dev res_high_po --units 36 --rows 0",
}


@pytest.mark.parametrize("option", sorted(BAD))
def test_bad_resarray_input(option, tmp_path, capsys):
    out = tmp_path / "bad"
    code = cli.main(shlex.split(f"prim resarray {BAD[option]} -o {out}"))
    message = capsys.readouterr().err.strip()
    assert code == 2
    assert len(message.splitlines()) == 1
    assert option.strip() in message
    assert not out.exists()


@pytest.mark.parametrize("name", ["ladder", "sim", "trim", "views"])
def test_unbuilt_calls_say_so(name, capsys):
    assert cli.main(shlex.split(TYPED[name])) == 2
    assert "not built yet" in capsys.readouterr().err

"""wader prim trimdac: the three cells as typed, and bad input refused with nothing written."""

import pytest

from wader import cli


@pytest.mark.parametrize("option, change", [
    ("--units", "--units 62"),
    ("--ibias", "--ibias -1e-6"),
    ("--ibias", "--ibias 0"),
    ("--ibias", "--ibias 2e-6"),
    ("--kit", "--kit nokit"),
])
def test_bad_trim_input(option, change, tmp_path, capsys):
    out = tmp_path / "bad"
    assert cli.main(f"prim trimdac {change} -o {out}".split()) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and option in message
    assert not out.exists()


def test_the_call_writes_three_cells(tmp_path):
    out = tmp_path / "trim"
    assert cli.main(["prim", "trimdac", "-o", str(out)]) == 0
    for name in ("trim_dac", "trim_bias", "trim_test"):
        for suffix in (".gds", ".spice", ".json"):
            assert (out / name / f"{name}{suffix}").stat().st_size > 0

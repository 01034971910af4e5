"""The trim DAC's layout: one top cell, the netlist it is compared with, and our own rules."""

import json

import pytest

from wader import trim
from wader.checks import CheckError, centroid, guard, read_top

NAME = "trim_dac"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp(NAME)
    trim.generate(NAME, folder)
    return folder


def instance_lines(text):
    return sorted(line for line in text.splitlines() if line.startswith("X"))


def test_the_gds_has_one_top_cell(build):
    _, top = read_top(build / f"{NAME}.gds")
    assert top.name == NAME


def test_the_spice_is_the_netlist_with_the_mirror_dummies(build):
    written = (build / f"{NAME}.spice").read_text()
    assert instance_lines(written) == instance_lines(trim.netlist(NAME))
    assert written.splitlines()[1] == f".subckt {NAME} " + " ".join(trim.PORTS)
    names = [line.split()[0] for line in instance_lines(written)]
    assert len(names) == 218 + 2 and len(set(names)) == len(names)
    assert [name for name in names if name.startswith("XMD")] == ["XMD0", "XMD1"]
    assert " m=" not in written


def test_guard_rings_hold_a_gate_for_every_device(build):
    result = guard.check(build / f"{NAME}.gds")
    assert result.ok, result.lines
    count = len(instance_lines(trim.netlist(NAME)))
    assert f"PASS {count} devices" in result.lines[-1]


def test_centroid_of_the_units(build):
    result = centroid.check(build / f"{NAME}.gds", build / f"{NAME}.json")
    assert result.ok, result.lines
    units = json.loads((build / f"{NAME}.json").read_text())["units"]
    assert len(units) == trim.MAGNITUDE


def test_a_unit_left_out_of_the_placement_fails(build, tmp_path):
    data = json.loads((build / f"{NAME}.json").read_text())
    data["units"] = data["units"][1:]
    (tmp_path / "short.json").write_text(json.dumps(data))
    assert not centroid.check(build / f"{NAME}.gds", tmp_path / "short.json").ok


def test_out_naming_a_file_fails_in_one_line(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("")
    with pytest.raises(ValueError) as error:
        trim.generate(NAME, taken)
    assert str(error.value).startswith("-o:") and "\n" not in str(error.value)


def test_a_missing_gds_is_reported(tmp_path):
    with pytest.raises(CheckError):
        read_top(tmp_path / f"{NAME}.gds")

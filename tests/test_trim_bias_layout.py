"""The trim bias and trim test layouts: one top cell, the netlists they are compared with, and our own rules."""

import json

import pytest

from wader import trim, trimbias
from wader.checks import centroid, guard, read_top


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_bias")
    trimbias.generate("trim_bias", folder)
    return folder


@pytest.fixture(scope="module")
def test_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_test")
    trim.generate_test("trim_test", folder)
    return folder


def instance_lines(text):
    return sorted(line for line in text.splitlines() if line.startswith("X"))


def test_each_gds_has_one_top_cell(bias, test_cell):
    for folder, name in ((bias, "trim_bias"), (test_cell, "trim_test")):
        _, top = read_top(folder / f"{name}.gds")
        assert top.name == name


def test_the_bias_spice_is_the_netlist_with_its_dummies(bias):
    written = (bias / "trim_bias.spice").read_text()
    assert instance_lines(written) == instance_lines(trimbias.netlist())
    names = [line.split()[0] for line in instance_lines(written)]
    assert len(names) == 39 + trimbias.NMOS_DUMMIES + trimbias.PMOS_DUMMIES
    dummies = [line.split() for line in instance_lines(written) if line.startswith("XMD")]
    assert all(len(set(nodes[1:5])) == 1 for nodes in dummies)
    assert " m=" not in written


def test_the_test_spice_holds_both_cells(test_cell):
    written = (test_cell / "trim_test.spice").read_text()
    lines = written.splitlines()
    assert lines[0].startswith("* trim_test")
    assert ".subckt trim_test c0 c1 c2 c3 c4 c5 c6 ibias vcm out vdd_trim vss" in lines
    devices = instance_lines(trim.netlist("trim_dac")) + instance_lines(trimbias.netlist("trim_bias"))
    assert sorted(line for line in instance_lines(written) if line.split()[-1] not in ("trim_dac", "trim_bias")) \
        == sorted(devices)
    assert [line.split()[-1] for line in lines if line.startswith(("Xdac", "Xbias"))] == ["trim_dac", "trim_bias"]


@pytest.mark.parametrize("name, count", [("trim_bias", 47), ("trim_test", 267)])
def test_guard_rings_hold_every_gate(bias, test_cell, name, count):
    folder = bias if name == "trim_bias" else test_cell
    result = guard.check(folder / f"{name}.gds")
    assert result.ok, result.lines
    assert f"PASS {count} devices" in result.lines[-1]


def test_the_bias_groups_share_one_centroid(bias):
    result = centroid.check(bias / "trim_bias.gds", bias / "trim_bias.json")
    assert result.ok, result.lines
    groups = json.loads((bias / "trim_bias.json").read_text())["groups"]
    assert groups == {"reference": 20, "input": 4, "copy": 1}


def test_the_test_placement_is_read(test_cell):
    result = centroid.check(test_cell / "trim_test.gds", test_cell / "trim_test.json")
    assert result.ok, result.lines


@pytest.mark.parametrize("build", [trimbias.generate, trim.generate_test])
def test_out_naming_a_file_fails_in_one_line(tmp_path, build):
    taken = tmp_path / "taken"
    taken.write_text("")
    with pytest.raises(ValueError) as error:
        build("cell", taken)
    assert str(error.value).startswith("-o:") and "\n" not in str(error.value)

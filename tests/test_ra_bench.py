"""Unit resistance of the array ra from the ra_unit testbench, against the hand value."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wader import resarray
from wader.figures import FigureError, parse_figures
from wader.hand import unit_resistance
from wader.tech import model_library

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ra_unit.sp"
GENERATOR = ROOT / "benches" / "ra_unit.py"
UNITS = 36
WIDTH = 1.41
LENGTH = 85.505
TOLERANCE = 0.005
NGSPICE_VERSION = "ngspice-45"

# ngspice settings of the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

ERROR = re.compile(r"\berror\b", re.IGNORECASE)


# a failed run is reported like a garbled figure
OutputError = FigureError


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def ngspice():
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    version = subprocess.run([program, "-v"], capture_output=True, text=True).stdout
    if NGSPICE_VERSION not in version:
        pytest.fail(f"expected {NGSPICE_VERSION}, found: {version.strip()[:80]!r}")
    return program


def bench_body():
    """The testbench without its title line, which the wrapping deck replaces."""
    lines = BENCH.read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def run_bench(folder, temp_c, cell_netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    include = f".include {cell_netlist}\n" if cell_netlist else ""
    deck = folder / "ra_unit.sp"
    deck.write_text(
        f"* ra_unit at tt, {temp_c} C\n"
        f".lib {model_library()} tt\n"
        ".option seed=1\n"
        f".temp {temp_c}\n"
        f"{include}"
        f"{bench_body()}"
    )

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice(), "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment
    )
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise OutputError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise OutputError("ngspice reported: " + errors[0].strip())
    return parse_figures(result.stdout, ("r_ohm", "match_pct"))


def load_generator():
    spec = importlib.util.spec_from_file_location("ra_unit_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ra")
    placement = resarray.generate("ra", folder, UNITS, guard="ptap")
    return folder, placement


# testbench against the hand value

@pytest.mark.parametrize("temp_c", [27, 85])
def test_unit_resistance_matches_hand(array, tmp_path, temp_c):
    folder, _ = array
    figures = run_bench(tmp_path, temp_c, folder / "ra.spice")
    expected = unit_resistance(WIDTH, LENGTH, temp_c)
    assert within(figures["r_ohm"], expected), (
        f"r_ohm {figures['r_ohm']:.2f} at {temp_c} C, hand value {expected:.2f}"
    )
    assert abs(figures["match_pct"]) < 1e-6


def test_hand_value_rises_with_temperature():
    assert unit_resistance(WIDTH, LENGTH, 85) > unit_resistance(WIDTH, LENGTH, 27)


# the committed deck is the one the generator writes for this array

def test_deck_is_current(array):
    folder, placement = array
    generator = load_generator()
    ports = generator.subckt_ports((folder / "ra.spice").read_text(), "ra")
    assert generator.deck(placement, ports, "build/ra/ra.json") == BENCH.read_text()


# comparison and parser

def test_tolerance_edges():
    expected = unit_resistance(WIDTH, LENGTH, 27)
    assert within(expected * 1.004, expected)
    assert not within(expected * 1.006, expected)
    assert not within(expected / 1.006, expected)
    assert not within(expected * 2, expected)


def test_failed_run_raises(tmp_path):
    with pytest.raises(OutputError):
        run_bench(tmp_path, 27, None)

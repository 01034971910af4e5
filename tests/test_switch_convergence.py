"""Newton iterations of the switch bank through a code change of every leg, with wire resistance at every switch terminal."""

import re

import pytest

from benchfiles import ROOT, load, run_deck

from wader import switchbank
from wader.legs import LEGS
from wader.tech import model_library

BENCH = ROOT / "benches" / "switch_drop.sp"
SERIES_OHM = 0.05
VDD = 1.2

# Measured on the schematic at ss, -20 C with the bench's tolerances: 53 to the
# first op and 33 to 53 after each change. Floating inner nodes would need hundreds.
MOST_ITERATIONS = 110

generator = load(ROOT / "benches" / "switch_drop.py", "switch_drop_generator")
COUNT = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)


class CountError(ValueError):
    pass


def with_series(netlist, ohms=SERIES_OHM):
    """Every switch device's drain, gate and source behind its own resistor, as extraction adds."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            name = fields[0]
            for index, terminal in zip((1, 2, 3), "dgs"):
                inner = f"{name}_{terminal}"
                lines.append(f"R{name}{terminal} {fields[index]} {inner} {ohms:g}")
                fields[index] = inner
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def code_pins(ports):
    return [port for port in ports if re.fullmatch(r"d[ab]\d+|t[ab]", port)]


def deck(ports, legs):
    """Every code on its own source, all high; then each flipped low in turn, with an op and a count after every step."""
    option = next(line for line in BENCH.read_text().splitlines() if line.startswith(".option"))
    lines = ["* switch bank convergence", option, "vvdd vdd 0 dc {vdd}", "viout iout 0 dc 0.6", "vvcm vcm 0 dc 0.6"]
    for ladder in generator.LADDERS:
        for leg in legs:
            lines += generator.feed_lines(ladder, leg)
    lines += [""] + generator.bank_lines(ports, legs, shared_code=False)
    codes = code_pins(ports)
    lines += [f"v{code} {code} 0 dc {{vdd}}" for code in codes]
    lines += ["", ".control", "rusage totiter", "op", "rusage totiter"]
    for code in codes:
        lines += [f"alter v{code} dc = 0", "op", "rusage totiter"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def iterations(text, ops):
    """Newton iterations of each op, from the running totals that rusage printed before and after them."""
    totals = [int(count) for count in COUNT.findall(text)]
    if len(totals) != ops + 1:
        raise CountError(f"expected {ops + 1} iteration totals from rusage, found {len(totals)}")
    steps = [after - before for before, after in zip(totals, totals[1:])]
    if totals[0] != 0 or min(steps) <= 0:
        raise CountError(f"iteration totals do not rise from zero: {totals}")
    return steps


# the netlist edit and the reading of the counts

def test_every_switch_terminal_gets_its_resistor():
    netlist = switchbank.netlist(switchbank.plan_bank())
    devices = [line for line in netlist.splitlines() if line.startswith("XM")]
    edited = with_series(netlist).splitlines()
    resistors = [line for line in edited if line.startswith("R")]
    assert len(resistors) == 3 * len(devices) > 0
    assert all(line.endswith(f" {SERIES_OHM:g}") for line in resistors)
    first = devices[0].split()
    moved = next(line for line in edited if line.startswith(first[0] + " ")).split()
    assert moved[1:4] == [f"{first[0]}_{terminal}" for terminal in "dgs"]
    assert moved[4:] == first[4:]
    assert [line for line in edited if line.startswith("XD")] == [line for line in netlist.splitlines()
                                                                  if line.startswith("XD")]


def test_deck_flips_every_code_once():
    ports = generator.bank_ports()
    text = deck(ports, list(LEGS))
    assert len(code_pins(ports)) == 26
    assert text.count("alter v") == 26 and text.count("\nop\n") == 27


@pytest.mark.parametrize("case, text", [
    ("none", "no counts here\n"),
    ("one short", "Total iterations = 0\nTotal iterations = 40\n"),
    ("garbled", "Total iterations = 0\nTotal iterations = 4x0\nTotal iterations = 80\n"),
    ("not from zero", "Total iterations = 5\nTotal iterations = 40\nTotal iterations = 80\n"),
    ("falling", "Total iterations = 0\nTotal iterations = 40\nTotal iterations = 30\n"),
])
def test_unreadable_counts_are_refused(case, text):
    with pytest.raises(CountError):
        iterations(text, 2)


@pytest.mark.parametrize("offset, fails", [(1, True), (0, False)])
def test_iteration_limit_is_a_count(offset, fails):
    text = f"Total iterations = 0\nTotal iterations = 20\nTotal iterations = {20 + MOST_ITERATIONS + offset}\n"
    assert (max(iterations(text, 2)) > MOST_ITERATIONS) == fails


# the bank in ngspice

def test_every_code_change_converges_quickly(tmp_path):
    ports = generator.bank_ports()
    (tmp_path / "cells.spice").write_text(with_series(switchbank.netlist(switchbank.plan_bank())))
    (tmp_path / "convergence.sp").write_text(deck(ports, list(LEGS)))
    header = ["* switch bank convergence at ss, -20 C", f".lib {model_library()} ss", ".temp -20",
              f".param vdd={VDD:g}", ".include cells.spice"]
    stdout = run_deck(tmp_path, tmp_path / "convergence.sp", header)
    steps = iterations(stdout, 1 + len(code_pins(ports)))
    codes = ["first op"] + code_pins(ports)
    print("iterations:", " ".join(f"{code}={count}" for code, count in zip(codes, steps)))
    worst = max(range(len(steps)), key=steps.__getitem__)
    assert steps[worst] <= MOST_ITERATIONS, f"{codes[worst]}: {steps[worst]} iterations"

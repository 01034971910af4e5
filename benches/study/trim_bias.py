"""Trim bias against a diode-referenced chain at seven corners, and the spread of its division under mismatch."""

import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wader import tech, trimbias  # noqa: E402
from wader.sizing import run_ngspice  # noqa: E402

CORNERS = (("tt", 27.0), ("tt", -20.0), ("tt", 85.0), ("ss", -20.0), ("ss", 85.0), ("ff", -20.0), ("ff", 85.0))
MISMATCH_CORNERS = (("tt", 27.0), ("ss", -20.0))
SEEDS = tuple(range(1, 41))
WORKERS = 3

VDD_TRIM = 1.2
VCM = 0.6
WINDOW = (0.140, 0.150)

# output LSB from one kit unit resistor
UNIT_RESISTOR = f"{tech.res_subckt(1.41)} l=85.505"
LADDER_VOLTS = 0.45
LSB_STEPS = 2048

# ibias as the trim bench makes it, 1 V over one resistor of fifty unit lengths
REFERENCE_VOLTS = 1.0
BIAS_RESISTOR = f"{tech.res_subckt(1.41)} l=4275.25"

# eight DACs on ubias: one sources through its pmos mirror, one has a sense source on every unit
DACS = 8
UNITS = 63
MIRROR = trimbias.Device("pfet_01v8_lvt", 2.0, 12.0)
MIRROR_UNITS = 2
SINKING = (DACS - 1) * UNITS

# The rejected circuit keeps the chain and makes the reference a diode. It would need 21.5 units to sit
# in the middle of the window.
DIODE_REFERENCE_UNITS = 21


def diode_netlist(name="trim_bias_diode"):
    bank = trimbias.bank
    lines = [f"* {name}: the trim bias chain with a diode-connected reference",
             "* vcm stays in the port list but is not used",
             f".subckt {name} {' '.join(trimbias.PORTS)}"]
    lines += bank("XMin", trimbias.INPUT_UNITS, "ibias", "ibias", "vss", "vss", trimbias.UNIT)
    lines += bank("XMsink", trimbias.SINK_UNITS, "turn", "ibias", "vss", "vss", trimbias.UNIT)
    lines += bank("XMturn", trimbias.TURNAROUND_UNITS, "turn", "turn", "vdd_trim", "vdd_trim", trimbias.TURNAROUND)
    lines += bank("XMsource", trimbias.SOURCE_UNITS, "ubias", "turn", "vdd_trim", "vdd_trim", trimbias.TURNAROUND)
    lines += bank("XMref", DIODE_REFERENCE_UNITS, "ubias", "ubias", "vss", "vss", trimbias.UNIT)
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def subckt_name(text):
    return next(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))


def broken_loop(text):
    """The chosen cell with an AC source between the reference drain and the amplifier's input."""
    lines = text.splitlines()
    sense = [index for index, line in enumerate(lines) if line.startswith("XMsense ")]
    if len(sense) != 1:
        raise ValueError("trim bias: no single XMsense device to break the loop at")
    nodes = lines[sense[0]].split()
    if nodes[2] != "ref":
        raise ValueError(f"trim bias: XMsense gate is {nodes[2]}, not ref")
    nodes[2] = "sense"
    lines[sense[0]] = " ".join(nodes)
    lines.insert(lines.index(f".ends {subckt_name(text)}"), "vloop sense ref dc 0 ac 1")
    return "\n".join(lines) + "\n"


CIRCUITS = {
    "servo": (trimbias.netlist(), "xbias.ref"),
    "diode": (diode_netlist(), "ubias"),
}


def unit_lines(prefix, drain):
    return trimbias.bank(prefix, UNITS, drain, "ubias", "0", "0", trimbias.UNIT)


def load_lines():
    lines = ["* DAC 0 sources through its mirror, whose output sits at the branch node"]
    lines += unit_lines("XD0_", "sourced")
    lines += ["vsource diode sourced dc 0",
              f"vdac vdd_dac 0 dc {VDD_TRIM:g}",
              f"vmirror mirror_out 0 dc {VCM:g}"]
    lines += trimbias.bank("XMa", MIRROR_UNITS, "diode", "diode", "vdd_dac", "vdd_dac", MIRROR)
    lines += trimbias.bank("XMb", MIRROR_UNITS, "mirror_out", "diode", "vdd_dac", "vdd_dac", MIRROR)

    lines += ["", "* DAC 1 with a sense source on every unit"]
    for index in range(UNITS):
        lines += [trimbias.device_line(f"XD1_{index}", f"d1_{index}", "ubias", "0", "0", trimbias.UNIT),
                  f"vu{index} d1_{index} 0 dc {VCM:g}"]

    lines += ["", "* DACs 2 to 7 sink at the branch node"]
    for dac in range(2, DACS):
        lines += unit_lines(f"XD{dac}_", "sink")
    lines += [f"vsink sink 0 dc {VCM:g}"]
    return lines


UNIT_NAMES = [f"i(vu{index})" for index in range(UNITS)]
NAMES = ["ibias_ua", "r_kohm", "lsb_na", "source_na", "diode_v", "reference_v", "ubias_v", "trim_na",
         "i(vsink)"] + UNIT_NAMES


def deck(circuit, corner, temp_c, seed=None):
    cell, reference = CIRCUITS[circuit]
    loop = circuit == "servo" and seed is None
    if loop:
        cell = broken_loop(cell)
    name = subckt_name(cell)

    lines = [f"* trim bias, {circuit}, {corner}, {temp_c:g} C", f".lib {tech.model_library()} {corner}"]
    if seed is not None:
        lines += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    lines += [f".temp {temp_c:g}", ".option klu", "", cell, "",
              f"xbias ibias ubias vcm vdd_trim 0 {name}",
              f"vtrim vdd_trim 0 dc {VDD_TRIM:g}",
              f"vvcm vcm 0 dc {VCM:g}",
              "",
              "* ibias is the reference over the bias resistor, copied into the pin",
              f"vreference bias_top 0 dc {REFERENCE_VOLTS:g}",
              f"xbias_r bias_top bias_bottom 0 {BIAS_RESISTOR}",
              "vsense bias_bottom 0 dc 0",
              "fibias 0 ibias vsense 1",
              "",
              "* one unit resistor gives R and the output LSB",
              f"vladder ladder 0 dc {LADDER_VOLTS:g}",
              f"xunit ladder 0 0 {UNIT_RESISTOR}",
              ""]
    lines += load_lines()

    lines += ["", ".control", "op",
              "let ibias_ua = 1e6 * i(vsense)",
              f"let r_kohm = -1e-3 * {LADDER_VOLTS:g} / i(vladder)",
              f"let lsb_na = -1e9 * i(vladder) / {LSB_STEPS}",
              "let source_na = 1e9 * i(vsource)",
              "let diode_v = v(diode)",
              f"let reference_v = v({reference})",
              "let ubias_v = v(ubias)",
              "let trim_na = -1e9 * i(vtrim)",
              "print ibias_ua r_kohm lsb_na source_na diode_v reference_v ubias_v trim_na i(vsink)"]
    lines += ["print " + " ".join(UNIT_NAMES[start:start + 16]) for start in range(0, UNITS, 16)]
    if loop:
        lines += ["ac dec 20 1 10meg",
                  f"let loop = -v({reference}) / v(xbias.sense)",
                  "let loop_db = db(loop)",
                  "let loop_deg = 180 / pi * cph(loop)",
                  "meas ac unity_hz when loop_db=0 fall=1",
                  "meas ac unity_deg find loop_deg at=unity_hz",
                  "let margin_deg = 180 + unity_deg",
                  "print margin_deg"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(job):
    circuit, corner, temp_c, seed = job
    loop = circuit == "servo" and seed is None
    printed = run_ngspice(deck(circuit, corner, temp_c, seed), NAMES + (["unity_hz", "margin_deg"] if loop else []))

    units = [-printed[name] for name in UNIT_NAMES]
    sunk = -printed["i(vsink)"] * 1e9 + 1e9 * sum(units)
    figures = dict(printed)
    figures["unit_na"] = sunk / SINKING
    figures["unit_lsb"] = figures["unit_na"] / printed["lsb_na"]
    figures["source_lsb"] = printed["source_na"] / UNITS / printed["lsb_na"]
    figures["units"] = units
    return figures


def corner_table(results, circuit):
    print(f"| Corner | ibias (uA) | R (kOhm) | LSB (nA) | Unit at 0.6 V (LSB) | Sourcing diode (V) | "
          f"Unit at the diode (LSB) | Reference drain (V) | ubias (V) | From vdd_trim (nA) |"
          + (" Unity gain (kHz) | Phase margin |" if circuit == "servo" else ""))
    print("|---" * (12 if circuit == "servo" else 10) + "|")
    for corner, temp_c in CORNERS:
        result = results[(circuit, corner, temp_c, None)]
        row = (f"| {corner}, {temp_c:g} C | {result['ibias_ua']:.4f} | {result['r_kohm']:.3f} | "
               f"{result['lsb_na']:.3f} | {result['unit_lsb']:.4f} | {result['diode_v']:.3f} | "
               f"{result['source_lsb']:.4f} | {result['reference_v']:.4f} | {result['ubias_v']:.4f} | "
               f"{result['trim_na']:.1f} |")
        if circuit == "servo":
            row += f" {result['unity_hz'] / 1e3:.0f} | {result['margin_deg']:.0f} deg |"
        print(row)

    units = [results[(circuit, corner, temp_c, None)]["unit_lsb"] for corner, temp_c in CORNERS]
    low, high = min(units), max(units)
    held = WINDOW[0] <= low and high <= WINDOW[1]
    print()
    print(f"{circuit}: unit {low:.4f} to {high:.4f} LSB, spread {100 * (high / low - 1):.2f} % against the "
          f"window's {100 * (WINDOW[1] / WINDOW[0] - 1):.2f} %, window {'held' if held else 'NOT held'}")
    print()
    return held


def mismatch_table(results):
    print(f"| Corner | Samples | Bias chain sigma | Mean of {SINKING} units over ibias, sigma | One unit sigma |")
    print("|---|---|---|---|---|")
    for corner, temp_c in MISMATCH_CORNERS:
        samples = [results[("servo", corner, temp_c, seed)] for seed in SEEDS]

        # every sample's units about their own mean give the units' own sigma
        squares = 0.0
        for sample in samples:
            mean = statistics.fmean(sample["units"])
            squares += sum((unit / mean - 1) ** 2 for unit in sample["units"])
        unit_sigma = math.sqrt(squares / (len(samples) * (UNITS - 1)))

        # Normalise by ibias to leave out the resistors' own mismatch, then take the units' share out of the mean.
        ratios = [sample["unit_na"] / sample["ibias_ua"] for sample in samples]
        raw = statistics.stdev(ratios) / statistics.fmean(ratios)
        chain = math.sqrt(max(raw ** 2 - unit_sigma ** 2 / SINKING, 0.0))
        print(f"| {corner}, {temp_c:g} C | {len(samples)} | {100 * chain:.2f} % | {100 * raw:.2f} % | "
              f"{100 * unit_sigma:.2f} % |")


def main():
    start = time.perf_counter()
    jobs = [(circuit, corner, temp_c, None) for circuit in CIRCUITS for corner, temp_c in CORNERS]
    jobs += [("servo", corner, temp_c, seed) for corner, temp_c in MISMATCH_CORNERS for seed in SEEDS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs)))

    print(f"Servoed reference: {trimbias.INPUT_UNITS}:{trimbias.SINK_UNITS} nmos, "
          f"{trimbias.TURNAROUND_UNITS}:{trimbias.SOURCE_UNITS} pmos, {trimbias.REFERENCE_UNITS} reference units, "
          f"ratio {trimbias.RATIO}")
    print()
    held = corner_table(results, "servo")
    print(f"Diode reference: the same chain with {DIODE_REFERENCE_UNITS} diode-connected reference units, ratio "
          f"{trimbias.INPUT_UNITS * trimbias.TURNAROUND_UNITS * DIODE_REFERENCE_UNITS}")
    print()
    corner_table(results, "diode")
    mismatch_table(results)
    print()
    print(f"{len(jobs)} ngspice runs in {time.perf_counter() - start:.0f} s on {WORKERS} processes")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())

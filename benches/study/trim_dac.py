"""The trim bench on the schematic of one trim DAC and its bias: seven corners, and 40 mismatch samples at six."""

import importlib.util
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wader import tech, trim, trimbias  # noqa: E402
from wader.sizing import run_ngspice  # noqa: E402

CORNERS = {"tt_room": ("tt", 27), "tt_cold": ("tt", -20), "tt_hot": ("tt", 85), "ss_cold": ("ss", -20),
           "ss_hot": ("ss", 85), "ff_cold": ("ff", -20), "ff_hot": ("ff", 85)}
EXTREMES = [name for name in CORNERS if name != "tt_room"]
SAMPLES = 40
FIRST_SEED = 1
WORKERS = 3


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load("trim")
POST = load("trim_post")


def cells():
    test = [".subckt trim_test c0 c1 c2 c3 c4 c5 c6 ibias vcm out vdd_trim vss",
            "xdac c0 c1 c2 c3 c4 c5 c6 ubias out vdd_trim vss trim_dac",
            "xbias ibias ubias vcm vdd_trim vss trim_bias",
            ".ends trim_test", ""]
    return trim.netlist() + "\n" + trimbias.netlist() + "\n" + "\n".join(test)


def deck(corner, seed=None):
    process, temp_c = CORNERS[corner]
    header = [f"* trim bench, {corner}", f".lib {tech.model_library()} {process}", f".temp {temp_c}",
              ".param vdd=1.2"]
    if seed is not None:
        header += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    body = BENCH.deck(BENCH.bias_lines()).split("\n", 1)[1]
    return "\n".join(header) + "\n" + cells() + "\n" + body


def figures(corner, seed=None):
    names = [POST.label(index, value) for index, value in enumerate(POST.values())] + ["r_unit_ohm"]
    printed = run_ngspice(deck(corner, seed), names)
    text = "\n".join(f"{name} = {value!r}" for name, value in printed.items())
    lsb, levels = POST.read(text)
    return POST.figures(lsb, levels)


def main():
    start = time.perf_counter()
    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = {corner: pool.submit(figures, corner) for corner in CORNERS}
        samples = {corner: [pool.submit(figures, corner, FIRST_SEED + index) for index in range(SAMPLES)]
                   for corner in EXTREMES}
        nominal = {corner: future.result() for corner, future in nominal.items()}
        samples = {corner: [future.result() for future in futures] for corner, futures in samples.items()}

    print("| Corner | Unit sinking (LSB) | Unit sourcing (LSB) | Largest step (LSB) | Range (LSB) |")
    print("|---|---|---|---|---|")
    for corner, result in nominal.items():
        print(f"| {corner} | {result['unit_sink_lsb']:.4f} | {result['unit_source_lsb']:.4f} | "
              f"{result['step_lsb']:.4f} | {result['range_lsb']:.3f} |")
    print()
    print(f"| Corner | Worst step of {SAMPLES} samples (LSB) | Samples over 0.25 LSB | Sinking unit sigma (LSB) | "
          "Least range (LSB) |")
    print("|---|---|---|---|---|")
    for corner, results in samples.items():
        steps = [result["step_lsb"] for result in results]
        units = [result["unit_sink_lsb"] for result in results]
        print(f"| {corner} | {max(steps):.4f} | {sum(step > 0.25 for step in steps)} | "
              f"{statistics.stdev(units):.4f} | {min(result['range_lsb'] for result in results):.3f} |")
    print(f"\n{len(CORNERS) + SAMPLES * len(EXTREMES)} runs in {time.perf_counter() - start:.0f} s on {WORKERS} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

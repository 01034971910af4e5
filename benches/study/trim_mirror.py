"""Size of the trim DAC's sourcing mirror: pfet_01v8_lvt leakage at ff, 85 C against headroom at ss, -20 C."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wader import hand, tech  # noqa: E402
from wader.sizing import run_ngspice  # noqa: E402

DEVICE = "pfet_01v8_lvt"
UNIT_AMPS = 1.6e-9
FULL_AMPS = 63 * UNIT_AMPS
# unit W and L in um; each side of the ABBA mirror is two units
SIZES = ((6.0, 5.0), (4.0, 8.0), (3.0, 8.0), (2.0, 8.0), (4.0, 10.0), (3.0, 12.0), (2.0, 12.0), (1.5, 20.0))


def deck(width, length, corner, temp_c, amps):
    model = tech.mos_subckt(DEVICE)
    size = f"l={length:g} w={width:g}"
    return "\n".join([
        "* sourcing mirror, two units a side",
        f".lib {tech.model_library()} {corner}",
        f".temp {temp_c:g}",
        "vdd vdd 0 1.2",
        f"isink ref 0 dc {amps:g}",
        *(f"xa{index} ref ref vdd vdd {model} {size}" for index in range(2)),
        *(f"xb{index} out ref vdd vdd {model} {size}" for index in range(2)),
        "vout out 0 dc 0.6",
        ".control",
        "op",
        f"let gain_pct = 100 * i(vout) / {amps:g}",
        "let diode_v = v(ref)",
        "print gain_pct diode_v",
        "alter isink dc = 0",
        "op",
        "let off_na = 1e9 * i(vout)",
        "print off_na",
        ".endc",
        ".end",
        "",
    ])


def slope(width, length):
    """gm/Id of the diode at one unit, ss and -20 C, from a 1 % step of its current."""
    model = tech.mos_subckt(DEVICE)
    size = f"l={length:g} w={width:g}"
    text = "\n".join([
        "* sourcing mirror diode, gm/Id",
        f".lib {tech.model_library()} ss",
        ".temp -20",
        "vdd vdd 0 1.2",
        f"isink ref 0 dc {UNIT_AMPS:g}",
        *(f"xa{index} ref ref vdd vdd {model} {size}" for index in range(2)),
        ".control",
        "op",
        "let low = v(ref)",
        f"alter isink dc = {1.01 * UNIT_AMPS:g}",
        "op",
        "let gm_id = ln(1.01) / (op1.low - v(ref))",
        "print gm_id",
        ".endc",
        ".end",
        "",
    ])
    return run_ngspice(text, ["gm_id"])["gm_id"]


def main():
    avt = hand.mos_mismatch(DEVICE)["vth0"]
    print("| W/L (um) | gate a side (um2) | gain at 1 unit, ff 85 C | off current, ff 85 C | "
          "diode at 63 units, ss -20 C | gm/Id at 1 unit, ss -20 C | hand gain sigma, ss -20 C |")
    print("|---|---|---|---|---|---|---|")
    for width, length in SIZES:
        hot = run_ngspice(deck(width, length, "ff", 85, UNIT_AMPS), ["gain_pct", "diode_v", "off_na"])
        cold = run_ngspice(deck(width, length, "ss", -20, FULL_AMPS), ["gain_pct", "diode_v", "off_na"])
        area = 2 * width * length
        gm_id = slope(width, length)
        sigma = 100 * math.sqrt(2) * gm_id * avt / math.sqrt(area)
        print(f"| {width:g}/{length:g} | {area:g} | {hot['gain_pct']:.1f} % | {hot['off_na']:.2f} nA | "
              f"{cold['diode_v']:.3f} V | {gm_id:.1f} | {sigma:.1f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

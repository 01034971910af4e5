"""Gate size of the weak-inversion trim unit (nfet_01v8_lvt at 1.6 nA) for the 8 % and 5.6 % forms."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wader import hand, tech  # noqa: E402
from wader.sizing import deck_header, print_lines, run_ngspice  # noqa: E402

DEVICE = "nfet_01v8_lvt"
UNIT = tech.mos_subckt(DEVICE)
SWITCH = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
UNIT_AMPS = 1.6e-9
PROBE_AMPS = 0.16e-9
LOW_DRAIN = 0.45
MIN_WIDTH = tech.RULES["difftap.2"]
BOLTZMANN_OVER_Q = 8.617333e-5

# 63 single units, or 31 double units plus one, each double being two unit devices
TARGETS = {"thermometer": 0.08, "paired": 0.056}
ROOM = ("tt", 27.0)
COLD = ("ss", -20.0)
HOT = ("ff", 85.0)

# Past L = 16 um the narrowest kit width already draws more gate than 5.6 % needs
LENGTHS = (4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0)
SCAN_AREAS = (2.5, 3.5, 5.0, 7.0, 10.0)
DENSE_STEP = 0.05
WINDOW = range(-2, 4)

# Sample counts and seeds
SCAN_UNITS = 200
FINAL_UNITS = 1000
CHOSEN_UNITS = 2000
GROUP_UNITS = 100
DECK_UNITS = 500
SEEDS = {"scan_room": 1, "scan_cold": 1001, "final_room": 2001, "final_cold": 3001,
         "chosen_room": 4001, "chosen_cold": 5001}
WORKERS = 3


@dataclass(frozen=True, order=True)
class Size:
    width: float
    length: float

    @property
    def area(self):
        return self.width * self.length

    def __str__(self):
        return f"{self.width:g}/{self.length:g}"


@dataclass
class Match:
    """Unit spread about the mean of the units that share one reference."""
    squares: float = 0.0
    units: int = 0
    groups: int = 0

    def add(self, currents):
        currents = np.asarray(currents)
        if currents.size < 2 or np.any(currents <= 0):
            raise ValueError("mismatch: a unit carried no current")
        relative = currents / currents.mean() - 1.0
        self.squares += float(np.sum(relative ** 2))
        self.units += currents.size
        self.groups += 1

    @property
    def sigma(self):
        return math.sqrt(self.squares / (self.units - self.groups))

    @property
    def error(self):
        return self.sigma / math.sqrt(2 * (self.units - self.groups))


# kit model bins

def model_bins(library=None):
    """(lmin, lmax, wmin, wmax) in um of every binned model inside the unit's subcircuit."""
    library = Path(library) if library is not None else tech.model_library()
    _, includes = hand.corner_section(library)
    pattern = re.compile(rf"^\.subckt\s+{UNIT}\s.*?^\.ends\s+{UNIT}\s*$", re.MULTILINE | re.DOTALL)
    for path in includes:
        block = pattern.search(hand.read_text(path))
        if not block:
            continue
        bins = []
        for model in re.split(r"^\.model\s+", block.group(0), flags=re.MULTILINE)[1:]:
            limits = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                found = re.search(rf"\b{key}\s*=\s*(\S+)", model)
                if not found:
                    raise ValueError(f"{path}: model {model.split()[0]} has no {key}")
                limits[key] = float(found.group(1)) * 1e6
            bins.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
        if not bins:
            raise ValueError(f"{path}: {UNIT} has no binned models")
        return bins
    raise ValueError(f"{library}: no subcircuit {UNIT} in the included files")


def check_bins(sizes, bins):
    for size in sizes:
        if size.width < MIN_WIDTH - 1e-9:
            raise ValueError(f"size {size}: width under the kit minimum of {MIN_WIDTH:g} um")
        inside = [limits for limits in bins if limits[0] - 1e-6 <= size.length <= limits[1] + 1e-6
                  and limits[2] - 1e-6 <= size.width <= limits[3] + 1e-6]
        if not inside:
            raise ValueError(f"size {size}: no model bin of {UNIT} takes it")


# decks

# deck_header supplies the nodes vcm (0.6 V, the units' output) and on_n (1.2 V, the switch gates)
def stack(name, top, bottom):
    return [f"x{name}a {top} on_n {name}m 0 {SWITCH}",
            f"x{name}b {name}m on_n {bottom} 0 {SWITCH}"]


def reference(index, size, amps=UNIT_AMPS):
    return [f"iref{index} 0 g{index} {amps:g}",
            *stack(f"r{index}", f"g{index}", f"dr{index}"),
            f"xr{index} dr{index} g{index} 0 0 {UNIT} w={size.width:g} l={size.length:g}"]


def output(name, supply, gate, size):
    return [f"v{name} {supply} a{name} 0",
            *stack(f"s{name}", f"a{name}", f"d{name}"),
            f"x{name} d{name} {gate} 0 0 {UNIT} w={size.width:g} l={size.length:g}"]


def device(name, figure):
    return f"@m.x{name}.m{UNIT}[{figure}]"


def nominal(sizes, corner, temp_c, probe=False):
    """Unit current at 0.6 V and 0.45 V, gate voltage, threshold and gm/Id, no mismatch.

    With probe, a second reference at a tenth of the current gives the
    weak-inversion limit of gm*Ut/Id to compare with.
    """
    lines = deck_header(f"trim unit, nominal at {corner} {temp_c:g} C", corner, temp_c)
    lines += [f"vlow low 0 {LOW_DRAIN:g}", ""]
    names = []
    for index, size in enumerate(sizes):
        lines += reference(index, size)
        lines += output(f"h{index}", "vcm", f"g{index}", size)
        lines += output(f"l{index}", "low", f"g{index}", size)
        names += [f"v(g{index})", f"v(dr{index})", f"v(dh{index})", f"i(vh{index})", f"i(vl{index})",
                  device(f"r{index}", "vth"), device(f"h{index}", "gm"), device(f"h{index}", "id")]
        if probe:
            lines += reference(f"p{index}", size, PROBE_AMPS)
            names += [device(f"rp{index}", "gm"), device(f"rp{index}", "id")]
    figures = run_ngspice("\n".join(lines + print_lines(names)) + "\n", names)

    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    results = {}
    for index, size in enumerate(sizes):
        high, low = figures[f"i(vh{index})"], figures[f"i(vl{index})"]
        gm, current = figures[device(f"h{index}", "gm")], figures[device(f"h{index}", "id")]
        if min(high, low, gm, current) <= 0:
            raise ValueError(f"nominal {corner} {temp_c:g} C: unit {size} carried no current")
        results[size] = {
            "current": high, "ratio": high / UNIT_AMPS, "ratio_low": low / UNIT_AMPS,
            "gate": figures[f"v(g{index})"], "vth": figures[device(f"r{index}", "vth")],
            "reference_drain": figures[f"v(dr{index})"], "unit_drain": figures[f"v(dh{index})"],
            "gm_id": gm / current, "slope": gm / current * thermal,
        }
        if probe:
            gm, current = figures[device(f"rp{index}", "gm")], figures[device(f"rp{index}", "id")]
            results[size]["probe_slope"] = gm / current * thermal
    return results


def mismatch(groups, corner, temp_c, seed):
    """Output currents of every group, each group mirrored from its own reference."""
    lines = deck_header(f"trim unit mismatch, seed {seed}", corner, temp_c, seed)
    names = []
    for index, (size, count) in enumerate(groups):
        lines += reference(index, size)
        group = []
        for unit in range(count):
            lines += output(f"u{index}_{unit}", "vcm", f"g{index}", size)
            group.append(f"i(vu{index}_{unit})")
        names.append(group)
    every = [name for group in names for name in group]
    figures = run_ngspice("\n".join(lines + print_lines(every)) + "\n", every)
    return [(size, [figures[name] for name in group]) for (size, _), group in zip(groups, names)]


def mismatch_decks(sizes, units, corner, temp_c, first_seed):
    """Groups of GROUP_UNITS units, packed DECK_UNITS to a deck, one seed a deck."""
    groups = [(size, GROUP_UNITS) for size in sizes for _ in range(units // GROUP_UNITS)]
    per_deck = DECK_UNITS // GROUP_UNITS
    return [(groups[start:start + per_deck], corner, temp_c, first_seed + number)
            for number, start in enumerate(range(0, len(groups), per_deck))]


def collect(futures, earlier=None):
    matches = {size: replace(match) for size, match in (earlier or {}).items()}
    for future in futures:
        for size, currents in future.result():
            matches.setdefault(size, Match()).add(currents)
    return matches


# fits

def coefficient(matches, points, sizes=None):
    """Threshold coefficient in V*um behind the simulated spread, sigma * sqrt(WL) / (gm/Id)."""
    chosen = sizes if sizes is not None else list(matches)
    weights = [matches[size].units - matches[size].groups for size in chosen]
    values = [(matches[size].sigma * math.sqrt(size.area) / points[size]["gm_id"]) ** 2 for size in chosen]
    return math.sqrt(sum(weight * value for weight, value in zip(weights, values)) / sum(weights))


def predicted(size, gm_id, avt):
    return gm_id * avt / math.sqrt(size.area)


def dense_sizes():
    sizes = []
    for length in LENGTHS:
        top = max(SCAN_AREAS) / length * 1.1
        for step in range(int((top - MIN_WIDTH) / DENSE_STEP) + 2):
            sizes.append(Size(tech.snap(MIN_WIDTH + step * DENSE_STEP), length))
    return sizes


def scan_sizes():
    return sorted({Size(max(tech.snap(area / length), MIN_WIDTH), length)
                   for length in LENGTHS for area in SCAN_AREAS},
                  key=lambda size: (size.length, size.width))


def width_for(target, length, dense, avt):
    """Narrowest width on the kit grid at this length whose predicted sigma meets target."""
    row = sorted((size.width, point["gm_id"]) for size, point in dense.items() if size.length == length)
    widths, gm_ids = np.array(row).T
    width = MIN_WIDTH
    while width <= widths[-1]:
        size = Size(width, length)
        if predicted(size, float(np.interp(width, widths, gm_ids)), avt) <= target:
            return width
        width = tech.snap(width + tech.GRID)
    raise ValueError(f"L = {length:g} um: no width up to {widths[-1]:g} um reaches {target:.1%}")


# report

def percent(value):
    return f"{value * 100:.2f}"


def spread(match):
    return f"{percent(match.sigma)} +- {percent(match.error)}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in rows])


def main():
    start = time.monotonic()
    bins = model_bins()
    avt_kit = hand.mos_mismatch(DEVICE)["vth0"]
    scan = scan_sizes()
    dense = sorted(set(dense_sizes()) | set(scan), key=lambda size: (size.length, size.width))
    check_bins(dense, bins)

    with ThreadPoolExecutor(WORKERS) as pool:
        # scan: gm/Id on a dense grid, spread on a coarse one
        dense_room = pool.submit(nominal, dense, *ROOM)
        scan_room = [pool.submit(mismatch, *deck)
                     for deck in mismatch_decks(scan, SCAN_UNITS, *ROOM, SEEDS["scan_room"])]
        scan_cold = [pool.submit(mismatch, *deck)
                     for deck in mismatch_decks(scan, SCAN_UNITS, *COLD, SEEDS["scan_cold"])]
        dense_cold = pool.submit(nominal, dense, *COLD)
        dense_room, dense_cold = dense_room.result(), dense_cold.result()
        scan_room, scan_cold = collect(scan_room), collect(scan_cold)
        avt_room = coefficient(scan_room, dense_room)
        avt_cold = coefficient(scan_cold, dense_cold)

        # narrowest width at every length, checked on the exact grid around it
        guesses = {(form, length): width_for(target, length, dense_room, avt_room)
                   for form, target in TARGETS.items() for length in LENGTHS}
        windows = {key: [Size(tech.snap(width + step * tech.GRID), key[1]) for step in WINDOW
                         if width + step * tech.GRID >= MIN_WIDTH - 1e-9]
                   for key, width in guesses.items()}
        window = sorted(set().union(*windows.values()))
        check_bins(window, bins)
        exact = nominal(window, *ROOM)
        finalists = {}
        for (form, length), sizes in windows.items():
            meeting = [size for size in sizes if predicted(size, exact[size]["gm_id"], avt_room) <= TARGETS[form]]
            if not meeting:
                raise ValueError(f"{form}: no width near {guesses[form, length]:g} um at L = {length:g} um "
                                 f"meets the target")
            best = min(meeting)
            if best == sizes[0] and best.width > MIN_WIDTH:
                raise ValueError(f"{form}: {best} meets the target at the bottom of its window, widen WINDOW")
            finalists[(form, length)] = best

        # finalists at three corners and with more units
        final = sorted(set(finalists.values()), key=lambda size: (size.length, size.width))
        corners = {name: pool.submit(nominal, final, *where, probe=True)
                   for name, where in (("room", ROOM), ("cold", COLD), ("hot", HOT))}
        final_room = [pool.submit(mismatch, *deck)
                      for deck in mismatch_decks(final, FINAL_UNITS, *ROOM, SEEDS["final_room"])]
        final_cold = [pool.submit(mismatch, *deck)
                      for deck in mismatch_decks(final, FINAL_UNITS, *COLD, SEEDS["final_cold"])]
        corners = {name: future.result() for name, future in corners.items()}
        final_room, final_cold = collect(final_room), collect(final_cold)

        # smallest area of each form, with more units
        chosen = {form: min((size for (name, _), size in finalists.items() if name == form),
                            key=lambda size: (size.area, size.length))
                  for form in TARGETS}
        picked = sorted(set(chosen.values()))
        chosen_room = [pool.submit(mismatch, *deck)
                       for deck in mismatch_decks(picked, CHOSEN_UNITS, *ROOM, SEEDS["chosen_room"])]
        chosen_cold = [pool.submit(mismatch, *deck)
                       for deck in mismatch_decks(picked, CHOSEN_UNITS, *COLD, SEEDS["chosen_cold"])]
        chosen_room, chosen_cold = collect(chosen_room, final_room), collect(chosen_cold, final_cold)

    # scan
    print(f"{UNIT} bins start at L = {', '.join(f'{edge:g}' for edge in sorted({b[0] for b in bins}) if edge >= 4)} um "
          f"and W = {', '.join(f'{edge:g}' for edge in sorted({b[2] for b in bins}))} um, "
          f"L up to {max(b[1] for b in bins):g} um")
    print(f"kit threshold mismatch of one device: {avt_kit * 1e3:.3f} mV*um")
    print(f"\nScan at tt 27 C and ss -20 C, {SCAN_UNITS} units a size in groups of {GROUP_UNITS} on one reference:\n")
    print(markdown(["W/L (um)", "WL (um2)", "Vg (V)", "Vth (V)", "gm/Id (1/V)", "gm*Ut/Id",
                    "sigma tt 27 C (%)", "sigma ss -20 C (%)"],
                   [[str(size), f"{size.area:.2f}", f"{dense_room[size]['gate']:.3f}",
                     f"{dense_room[size]['vth']:.3f}", f"{dense_room[size]['gm_id']:.2f}",
                     f"{dense_room[size]['slope']:.3f}", percent(scan_room[size].sigma),
                     percent(scan_cold[size].sigma)] for size in scan]))
    for label, matches, points, avt in (("tt 27 C", scan_room, dense_room, avt_room),
                                        ("ss -20 C", scan_cold, dense_cold, avt_cold)):
        by_length = ", ".join(
            f"{coefficient(matches, points, [size for size in matches if size.length == length]) * 1e3:.2f}"
            for length in LENGTHS)
        print(f"\nsigma * sqrt(WL) / (gm/Id) at {label}: {avt * 1e3:.3f} mV*um pooled "
              f"({by_length} at L = {', '.join(f'{length:g}' for length in LENGTHS)} um)")

    # narrowest width at every length
    print(f"\nNarrowest width at each length, predicted from the tt 27 C coefficient and the size's own gm/Id, "
          f"then {FINAL_UNITS} units at each corner:\n")
    order = sorted(finalists.items(), key=lambda item: (list(TARGETS).index(item[0][0]), item[0][1]))
    print(markdown(["form", "L (um)", "W (um)", "WL (um2)", "gm/Id (1/V)", "predicted (%)",
                    "sigma tt 27 C (%)", "sigma ss -20 C (%)"],
                   [[form, f"{length:g}", f"{size.width:.3f}", f"{size.area:.3f}",
                     f"{corners['room'][size]['gm_id']:.2f}",
                     percent(predicted(size, corners["room"][size]["gm_id"], avt_room)),
                     spread(final_room[size]), spread(final_cold[size])]
                    for (form, length), size in order]))

    # chosen sizes
    for form, size in chosen.items():
        measured = chosen_room[size]
        if measured.sigma > TARGETS[form] + 2 * measured.error:
            print(f"\nnote: {form} {size} measures {spread(measured)} %, above {percent(TARGETS[form])} %")

    def row(label, cell):
        return [label] + [cell(size, corners["room"][size], corners["cold"][size], corners["hot"][size])
                          for size in chosen.values()]

    def hand_sigma(size, point):
        return hand.weak_inversion_sigma(DEVICE, size.width, size.length, point["gm_id"])

    def drift(first, second, below="ratio"):
        return f"{(first['ratio'] / second[below] - 1) * 100:+.2f}"

    rows = [
        row("W / L (um)", lambda size, *_: f"{size.width:g} / {size.length:g}"),
        row("gate area (um2)", lambda size, *_: f"{size.area:.2f}"),
        row("unit current tt 27 C (nA)", lambda size, room, *_: f"{room['current'] * 1e9:.3f}"),
        row("unit current ss -20 C / ff 85 C (nA)",
            lambda size, room, cold, hot: f"{cold['current'] * 1e9:.3f} / {hot['current'] * 1e9:.3f}"),
        row("gm/Id tt 27 C / ss -20 C (1/V)", lambda size, room, cold, hot: f"{room['gm_id']:.2f} / {cold['gm_id']:.2f}"),
        row("gm*Ut/Id tt 27 C at 1.6 nA / 0.16 nA",
            lambda size, room, *_: f"{room['slope']:.3f} / {room['probe_slope']:.3f}"),
        row("Vg - Vth tt / ss / ff (mV)",
            lambda size, *points: " / ".join(f"{(point['gate'] - point['vth']) * 1e3:.0f}" for point in points)),
        row("sigma tt 27 C, simulated (%)", lambda size, *_: spread(chosen_room[size])),
        row("sigma ss -20 C, simulated (%)", lambda size, *_: spread(chosen_cold[size])),
        row("sigma tt 27 C / ss -20 C, hand (%)",
            lambda size, room, cold, hot: f"{percent(hand_sigma(size, room))} / {percent(hand_sigma(size, cold))}"),
        row("unit to reference tt / ss / ff",
            lambda size, *points: " / ".join(f"{point['ratio']:.4f}" for point in points)),
        row("ratio drift ss -20 C against ff 85 C (%)", lambda size, room, cold, hot: drift(cold, hot)),
        row("unit to reference at 0.45 V tt / ss / ff",
            lambda size, *points: " / ".join(f"{point['ratio_low']:.4f}" for point in points)),
        row("0.6 V against 0.45 V tt / ss / ff (%)",
            lambda size, *points: " / ".join(drift(point, point, "ratio_low") for point in points)),
        row("gate / reference drain tt 27 C (V)",
            lambda size, room, *_: f"{room['gate']:.3f} / {room['reference_drain']:.3f}"),
        row("unit drain tt / ss / ff (V)",
            lambda size, *points: " / ".join(f"{point['unit_drain']:.3f}" for point in points)),
    ]
    elapsed = time.monotonic() - start
    print(f"\nChosen trim units, {UNIT} mirrored from an ideal 1.6 nA reference through a copy of the "
          f"select-switch stack, {FINAL_UNITS + CHOSEN_UNITS} units at each corner, run time {elapsed:.0f} s:\n")
    print(markdown(["", *[f"{form} ({percent(target)} %)" for form, target in TARGETS.items()]], rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"trim_unit: {error}", file=sys.stderr)
        sys.exit(2)

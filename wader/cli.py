"""The wader command line."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import placement as places
from .tech import KIT, RES_HIGH_PO, RULES, KitError, kit_path, snap

# Options whose values may start with '-' as typed (--temp -20,85, --inject -20nA)
SIGNED_OPTIONS = ("--temp", "--inject", "--ibias")
NUMBER_START = re.compile(r"^-\.?\d")

SWITCH_DEVICES = "pfet_01v8_lvt,nfet_01v8_lvt"

NOT_BUILT = {
    "ladder": "brief:cell:r2r_core",
    "sim": "brief:call:sim",
    "trim": "brief:call:trim",
    "views": "brief:call:views",
}


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message.removeprefix("argument "))


def join_signed(argv):
    """Glue a negative value to its option, which argparse would take for a flag."""
    joined = []
    index = 0
    while index < len(argv):
        item = argv[index]
        if item in SIGNED_OPTIONS and index + 1 < len(argv) and NUMBER_START.match(argv[index + 1]):
            joined.append(f"{item}={argv[index + 1]}")
            index += 2
            continue
        joined.append(item)
        index += 1
    return joined


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def positive_float():
    def convert(text):
        value = finite_float(text)
        if value <= 0:
            raise argparse.ArgumentTypeError(f"{text} must be above zero")
        return value
    return convert


def whole(least=0):
    def convert(text):
        if not re.fullmatch(r"\d+", text) or int(text) < least:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of at least {least}")
        return int(text)
    return convert


def build_parser():
    parser = Parser(prog="wader", description="Matched layout primitives and the trimmed R-2R ladder core")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="one layout primitive")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    array = kinds.add_parser("resarray", help="unit-resistor array")
    array.add_argument("--dev", required=True, help="res_high_po")
    array.add_argument("--units", required=True, type=whole(1))
    array.add_argument("--width", type=positive_float(), default=1.41, help="um, a kit width")
    array.add_argument("--length", type=positive_float(), help="um; default gives 20 kOhm")
    array.add_argument("--rows", type=whole(1), default=1)
    array.add_argument("--groups", help="NAME:COUNT,...; default two halves, msb and lsb")
    array.add_argument("--centroid", action="store_true", help="common-centroid placement")
    array.add_argument("--dummies", type=whole(), default=1, help="dummy columns each side")
    array.add_argument("--dummy-rows", type=whole(), default=0)
    array.add_argument("--guard", default="none", help="ptap or none")
    array.add_argument("--kit", default=KIT)
    array.add_argument("-o", "--out", required=True)

    ladder_array = kinds.add_parser("ladderarray", help="the resistor units of both ladders, wired")
    ladder_array.add_argument("--dev", required=True, help="res_high_po")
    ladder_array.add_argument("--width", type=positive_float(), default=1.41, help="um, a kit width")
    ladder_array.add_argument("--length", type=positive_float(), help="um; default gives 20 kOhm")
    ladder_array.add_argument("--kit", default=KIT)
    ladder_array.add_argument("-o", "--out", required=True)

    pair = kinds.add_parser("switch", help="the lvt switch pair of one ladder leg, alone in its deep n-well")
    pair.add_argument("--dev", default=SWITCH_DEVICES, help=f"the pair's devices, {SWITCH_DEVICES}")
    pair.add_argument("--leg", help="a leg of the sized ladder (b0 to b11, term); sets the other sizes")
    pair.add_argument("--fingers", type=whole(0), help="parallel paths (P)")
    pair.add_argument("--stack", type=whole(0), help="fingers in series on each path (S)")
    pair.add_argument("--width", type=positive_float(), help="nfet finger width, um")
    pair.add_argument("--width-p", type=positive_float(), help="pfet finger width, um; default the sized ratio")
    pair.add_argument("--length-p", type=positive_float(), default=0.35, help="pfet_01v8_lvt L, um")
    pair.add_argument("--length-n", type=positive_float(), default=0.35, help="nfet_01v8_lvt L, um")
    pair.add_argument("--kit", default=KIT)
    pair.add_argument("-o", "--out", required=True)

    bank = kinds.add_parser("switchbank", help="the switch legs of both ladders in one deep n-well")
    bank.add_argument("--dev", default=SWITCH_DEVICES, help=f"the pair's devices, {SWITCH_DEVICES}")
    bank.add_argument("--length-p", type=positive_float(), default=0.35, help="pfet_01v8_lvt L, um, as sized")
    bank.add_argument("--kit", default=KIT)
    bank.add_argument("-o", "--out", required=True)

    mirror = kinds.add_parser("mirror", help="current mirror of repeated unit transistors")
    mirror.add_argument("--dev", required=True, help="nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 or pfet_01v8")
    mirror.add_argument("--w", required=True, type=positive_float(), help="unit width, um")
    mirror.add_argument("--l", required=True, type=positive_float(), help="unit length, um")
    mirror.add_argument("--ratio", required=True, help="reference to output units, as A:B")
    mirror.add_argument("--pattern", required=True, help="row pattern of A (reference) and B (output) letters")
    mirror.add_argument("--dummies", type=whole(), default=1, help="dummy units at each end of the row")
    mirror.add_argument("--split", action="store_true", help="a drain pin for every output unit")
    mirror.add_argument("--ref-stack", type=whole(), default=0,
                        help="select switches in series with the reference, nfet mirrors only")
    mirror.add_argument("--kit", default=KIT)
    mirror.add_argument("-o", "--out", required=True)

    dac = kinds.add_parser("trimdac", help="the signed trim DAC, the trim bias and a test cell of one of each")
    dac.add_argument("--units", type=whole(1), default=63, help="unit devices a DAC: 63, as 31 double units and one")
    dac.add_argument("--ibias", type=finite_float, default=1e-6, help="bias current in A that the bias is drawn for")
    dac.add_argument("--kit", default=KIT)
    dac.add_argument("-o", "--out", required=True)

    ladder = commands.add_parser("ladder", help="r2r_core")
    for option in ("--bits", "--r", "--trim-msb", "-o"):
        ladder.add_argument(option)

    check = commands.add_parser("check", help="sign-off DRC and LVS, then the centroid and guard-ring rules")
    check.add_argument("build_dir")
    check.add_argument("--rules", action="store_true", help="only the centroid and guard-ring rules")
    check.add_argument("--config", default="signoff/r2r.toml")

    sim = commands.add_parser("sim", help="characterisation over corners and samples")
    sim.add_argument("build_dir")
    for option in ("--corners", "--temp", "--mc"):
        sim.add_argument(option)

    trim = commands.add_parser("trim", help="calibration with an injected error")
    trim.add_argument("build_dir")
    trim.add_argument("--inject")

    views = commands.add_parser("views", help="symbol, LEF, Verilog-A model and datasheet")
    views.add_argument("build_dir")
    return parser


def resarray(args):
    from . import resarray as generator

    kit_path(args.kit)
    if args.dev != RES_HIGH_PO["device"]:
        raise UsageError(f"--dev: unknown device '{args.dev}', allowed: {RES_HIGH_PO['device']}")
    groups = places.parse_groups(args.groups, args.units) if args.groups else None
    out = writable(args.out)
    generator.generate(out.name, out, args.units, args.width, args.length, args.rows, groups,
                       args.centroid, args.dummies, args.dummy_rows, args.guard)
    print(f"wader: wrote {out / out.name}.gds, .spice and .json")
    return 0


def ladderarray(args):
    from . import ladder_array as generator
    from .devices import check_width

    kit_path(args.kit)
    if args.dev != RES_HIGH_PO["device"]:
        raise UsageError(f"--dev: unknown device '{args.dev}', allowed: {RES_HIGH_PO['device']}")
    check_width(args.width)
    out = writable(args.out)
    generator.generate(out.name, out, args.width, args.length)
    print(f"wader: wrote {out / out.name}.gds, .spice and .json")
    return 0


def leg_table(option):
    try:
        from . import legs
    except ImportError:
        raise UsageError(f"{option}: no leg table; write it with python3 -m wader.sizing --write") from None
    return legs


def switch(args):
    from . import switch as generator
    from .switchbank import from_table, generate_single

    kit_path(args.kit)
    if args.dev != SWITCH_DEVICES:
        raise UsageError(f"--dev: unknown device pair '{args.dev}', allowed: {SWITCH_DEVICES}")
    if args.leg is not None:
        table = leg_table("--leg")
        if args.leg not in table.LEGS:
            raise UsageError(f"--leg: unknown leg '{args.leg}', allowed: {', '.join(table.LEGS)}")
        for option in ("fingers", "stack", "width", "width_p"):
            if getattr(args, option) is not None:
                raise UsageError(f"--{option.replace('_', '-')}: not with --leg, which sets it")
        leg = from_table(table.LEGS)[args.leg]
        leg.length_p, leg.length_n = args.length_p, args.length_n
    else:
        for option in ("fingers", "stack", "width"):
            if getattr(args, option) is None:
                raise UsageError(f"--{option}: needed unless --leg is given")
        width_p = args.width_p
        if width_p is None:
            width_p = max(snap(args.width * leg_table("--width-p").RATIO), RULES["difftap.2"])
        leg = generator.Leg(args.fingers, args.stack, args.width, width_p, args.length_n, args.length_p)
    generator.check(leg)
    out = writable(args.out)
    generate_single(out.name, out, leg)
    print(f"wader: wrote {out / out.name}.gds, .spice and .json")
    return 0


def switchbank(args):
    from . import switch as generator
    from .switchbank import generate_bank

    kit_path(args.kit)
    if args.dev != SWITCH_DEVICES:
        raise UsageError(f"--dev: unknown device pair '{args.dev}', allowed: {SWITCH_DEVICES}")
    least = generator.LENGTH
    if args.length_p < least - 1e-9:
        raise UsageError(f"--length-p: pfet_01v8_lvt switches are drawn at L of at least {least:g} um, "
                         f"not {args.length_p:g}")
    if abs(args.length_p - least) > 1e-9:
        raise UsageError(f"--length-p: the leg table is sized at L = {least:g} um; size it again for {args.length_p:g}")
    table = leg_table("prim switchbank")
    out = writable(args.out)
    generate_bank(out.name, out, table.LEGS)
    print(f"wader: wrote {out / out.name}.gds, .spice and .json")
    return 0


def mirror(args):
    from . import mirror as generator

    kit_path(args.kit)
    unit = generator.Mirror(args.dev, args.w, args.l, generator.parse_ratio(args.ratio), args.pattern,
                            args.dummies, args.split, args.ref_stack)
    generator.check(unit)
    out = writable(args.out)
    generator.generate(out.name, out, unit)
    print(f"wader: wrote {out / out.name}.gds, .spice and .json")
    return 0


def trimdac(args):
    from . import trim, trimbias

    kit_path(args.kit)
    if args.units != trim.MAGNITUDE:
        raise UsageError(f"--units: {args.units} is not a form of the trim DAC, allowed: {trim.MAGNITUDE}")
    if not args.ibias > 0:
        raise UsageError(f"--ibias: {args.ibias:g} A is not a positive current")
    # the unit follows ibias one to one, and the window of 0.140 to 0.150 LSB is about 7 % wide
    if abs(args.ibias / trimbias.IBIAS - 1) > 0.03:
        raise UsageError(f"--ibias: the bias is drawn for {trimbias.IBIAS:g} A, and {args.ibias:g} A "
                         "would move the unit out of its window")
    out = writable(args.out)
    trim.generate("trim_dac", out / "trim_dac")
    trimbias.generate("trim_bias", out / "trim_bias")
    trim.generate_test("trim_test", out / "trim_test")
    print(f"wader: wrote trim_dac, trim_bias and trim_test in {out}, each as .gds, .spice and .json")
    return 0


def writable(path):
    """The output folder, or a one-line error when it cannot be one."""
    out = Path(path)
    missing = []
    made = []
    try:
        for folder in [out, *out.parents]:
            if folder.exists():
                if not folder.is_dir():
                    raise UsageError(f"-o: {folder} exists and is not a folder")
                break
            missing.append(folder)

        # Make the folders and a nameless file, then take them away again, because
        # the generator may still refuse its input and must leave nothing behind.
        for folder in reversed(missing):
            folder.mkdir()
            made.append(folder)
        with tempfile.TemporaryFile(dir=out):
            pass
    except OSError as error:
        raise UsageError(f"-o: {out} cannot be written ({error.strerror})") from None
    finally:
        for folder in reversed(made):
            folder.rmdir()
    return out


def check(args):
    from .checks import run_rules

    status = 0
    if not args.rules:
        # signoff judges DRC and LVS; we pass its verdict through unread
        command = ["signoff", "run", args.config, "--only", "drc,lvs"]
        try:
            status = subprocess.run(command).returncode
        except FileNotFoundError:
            print("wader check: signoff is not installed", file=sys.stderr)
            status = 1
    ok, lines = run_rules(args.build_dir)
    print("\n".join(lines))
    return status or (0 if ok else 1)


def main(argv=None):
    argv = join_signed(sys.argv[1:] if argv is None else list(argv))
    try:
        args = build_parser().parse_args(argv)
        if args.command == "prim" and args.primitive == "resarray":
            return resarray(args)
        if args.command == "prim" and args.primitive == "switch":
            return switch(args)
        if args.command == "prim" and args.primitive == "switchbank":
            return switchbank(args)
        if args.command == "prim" and args.primitive == "ladderarray":
            return ladderarray(args)
        if args.command == "prim" and args.primitive == "mirror":
            return mirror(args)
        if args.command == "prim" and args.primitive == "trimdac":
            return trimdac(args)
        if args.command == "check":
            return check(args)
        call = f"{args.command} {args.primitive}" if args.command == "prim" else args.command
        key = NOT_BUILT[call.split()[-1]]
        raise UsageError(f"{call}: not built yet, listed as {key} in signoff/pending")
    except (UsageError, KitError, places.PlacementError, ValueError, OSError) as error:
        print(f"wader: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""Trim bias: ibias divided down to the trim DAC unit current, shared by the eight trim DACs on ubias."""

from collections import namedtuple

from .tech import GRID, MOS, RULES, mos_subckt

Device = namedtuple("Device", "kind w l")

PORTS = ("ibias", "ubias", "vcm", "vdd_trim", "vss")
IBIAS = 1e-6                         # A, the input the unit counts are drawn for

# devices, W and L in um
UNIT = Device("nfet_01v8_lvt", 0.505, 12.0)
TURNAROUND = Device("pfet_01v8_lvt", 8.0, 12.0)
TAIL = Device("pfet_01v8_lvt", 0.42, 12.0)
PAIR = Device("pfet_01v8_lvt", 4.0, 0.75)
LOAD = Device("nfet_01v8_lvt", 0.42, 3.0)

# unit counts of the division
INPUT_UNITS = 4
SINK_UNITS = 1
TURNAROUND_UNITS = 8
SOURCE_UNITS = 1
REFERENCE_UNITS = 20
RATIO = INPUT_UNITS * TURNAROUND_UNITS * REFERENCE_UNITS // (SINK_UNITS * SOURCE_UNITS)

# end dummies, two for each nmos row and two for the turnaround
NMOS_DUMMIES = 6
PMOS_DUMMIES = 2


def check(device):
    if device.kind not in MOS:
        raise ValueError(f"trim bias: unknown device '{device.kind}'")
    for size, least in ((device.w, RULES["difftap.2"]), (device.l, MOS[device.kind]["min_l"])):
        if size < least - 1e-9:
            raise ValueError(f"trim bias: {device.kind} size {size:g} um is under the kit's {least:g} um")
        if abs(size / GRID - round(size / GRID)) > 1e-6:
            raise ValueError(f"trim bias: {device.kind} size {size:g} um is off the {GRID:g} um grid")


def device_line(name, drain, gate, source, body, device):
    check(device)
    return f"{name} {drain} {gate} {source} {body} {mos_subckt(device.kind)} l={device.l:g} w={device.w:g}"


def bank(prefix, count, drain, gate, source, body, device):
    return [device_line(f"{prefix}{index}", drain, gate, source, body, device) for index in range(count)]


def netlist(name="trim_bias"):
    lines = [f"* {name}: trim bias, ibias divided by {RATIO} onto ubias",
             f".subckt {name} {' '.join(PORTS)}"]

    # ibias diode and its copy into the turnaround
    lines += bank("XMin", INPUT_UNITS, "ibias", "ibias", "vss", "vss", UNIT)
    lines += bank("XMsink", SINK_UNITS, "turn", "ibias", "vss", "vss", UNIT)

    # pmos turnaround
    lines += bank("XMturn", TURNAROUND_UNITS, "turn", "turn", "vdd_trim", "vdd_trim", TURNAROUND)
    lines += bank("XMsource", SOURCE_UNITS, "ref", "turn", "vdd_trim", "vdd_trim", TURNAROUND)

    # reference units
    lines += bank("XMref", REFERENCE_UNITS, "ref", "ubias", "vss", "vss", UNIT)

    # Servo amplifier. The narrow tail runs at 2 to 4 nA, which puts the loop's unity gain below the
    # poles of the reference drain and of the amplifier's own mirror. The gates of the eight DACs on
    # ubias make the dominant pole, so the margin falls with fewer DACs attached.
    lines += [device_line("XMtail", "tail", "turn", "vdd_trim", "vdd_trim", TAIL)]

    # The pair sits in its own n-well on the tail, because with the body on vdd_trim the tail has
    # no headroom left at ss and -20 C.
    lines += [device_line("XMsense", "mirror", "ref", "tail", "tail", PAIR),
              device_line("XMset", "ubias", "vcm", "tail", "tail", PAIR),
              device_line("XMmirror", "mirror", "mirror", "vss", "vss", LOAD),
              device_line("XMdrive", "ubias", "mirror", "vss", "vss", LOAD)]

    lines += bank("XMDn", NMOS_DUMMIES, "vss", "vss", "vss", "vss", UNIT)
    lines += bank("XMDp", PMOS_DUMMIES, "vdd_trim", "vdd_trim", "vdd_trim", "vdd_trim", TURNAROUND)

    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def generate(name, out_dir):
    from .trimbias_layout import draw

    return draw(name, out_dir)

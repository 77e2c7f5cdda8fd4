#!/usr/bin/env python3
# ==================================================================================================
# gen_divider.py  Netlist generator for the trim divider
# ==================================================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "ip" / "echtra_divider.spice"
NAME = "echtra_divider"

# --------------------------------------------------------------------------------------------------
# Targets
# --------------------------------------------------------------------------------------------------

VREF     = 1.2
VCM      = VREF * 5 / 6
DV_MID   = 0.2309
STEP     = 1.016
TAPS     = 64
CURRENT  = 3e-6

# --------------------------------------------------------------------------------------------------
# Resistor (sky130_fd_pr__res_high_po_0p35)
# --------------------------------------------------------------------------------------------------
# R = R_HEAD + R_PER_UM * l, fitted in ngspice at tt 27 C (tools/check_divider.py checks it).
# R_HEAD alone is about 3 squares, more than the 333 ohm of a 1 mV tap step at 3 uA. Every tap
# segment is therefore split into parallel resistors at least L_TAP long.

RESISTOR  = "sky130_fd_pr__res_high_po_0p35"
R_HEAD    = 963.3140
R_PER_UM  = 994.9423
L_MIN     = 0.50
L_TAP     = 1.0
L_PIECE   = 50.0
GRID      = 0.005

# --------------------------------------------------------------------------------------------------
# Switches and inverters
# --------------------------------------------------------------------------------------------------

SWITCH_N  = ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)
SWITCH_P  = ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35)
INVERT_N  = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
INVERT_P  = ("sky130_fd_pr__pfet_01v8", 0.42, 0.15)
FOOT      = ("sky130_fd_pr__nfet_01v8", 20.0, 0.15)
DIFFUSION = 0.29


class DividerError(ValueError):
    pass


# --------------------------------------------------------------------------------------------------
# Tap voltages
# --------------------------------------------------------------------------------------------------

def bits_of(taps):
    bits = round(math.log2(taps)) if taps > 0 else 0
    if taps < 2 or 2 ** bits != taps:
        raise DividerError(f"tap count {taps} is not a power of two of 2 or more")
    return bits


def differences(taps):
    """Ideal dV of every code, code taps/2 giving DV_MID."""
    middle = taps // 2
    return [DV_MID * STEP ** (middle - code) for code in range(taps)]


def tap_voltages(taps):
    """Ideal upper and lower taps, code 0 first."""
    upper = [VCM + dv / 2 for dv in differences(taps)]
    lower = [VCM - dv / 2 for dv in differences(taps)]
    return upper, lower


# --------------------------------------------------------------------------------------------------
# Resistor string
# --------------------------------------------------------------------------------------------------

def string_sections(taps):
    """(name, top node, bottom node, top voltage, bottom voltage) from vref down to foot."""
    upper, lower = tap_voltages(taps)
    nodes = [("vref", VREF)]
    nodes += [(f"tp{code}", upper[code]) for code in range(taps)]
    nodes += [("vcm", VCM)]
    nodes += [(f"tn{code}", lower[code]) for code in reversed(range(taps))]
    nodes += [("foot", 0.0)]
    names = {"vref": "top", f"tp{taps - 1}": "midp", "vcm": "midn", "tn0": "bot"}
    return [(names.get(high[0], "tap"), high[0], low[0], high[1], low[1])
            for high, low in zip(nodes, nodes[1:])]


def tap_parallel(taps, current):
    """Resistors in parallel in every tap segment, so the shortest is at least L_TAP long."""
    upper, _ = tap_voltages(taps)
    shortest = min(high - low for high, low in zip(upper, upper[1:])) / current
    return max(1, math.ceil((R_HEAD + R_PER_UM * L_TAP) / shortest))


def string_groups(taps, current):
    """Resistor groups (top node, bottom node, parallel count, length) from vref down.

    Each length is chosen against the running total of what is already placed, so grid
    rounding never builds up along the string.
    """
    parallel = tap_parallel(taps, current)
    groups = []
    for name, top, bottom, v_top, v_bottom in string_sections(taps):
        resistance = (v_top - v_bottom) / current
        if name == "tap":
            groups.append((top, bottom, parallel, (VREF - v_bottom) / current))
            continue
        count = max(1, math.ceil(resistance / (R_HEAD + R_PER_UM * L_PIECE)))
        nodes = [top] + [f"{name}{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            running = (VREF - v_top + (v_top - v_bottom) * (index + 1) / count) / current
            groups.append((nodes[index], nodes[index + 1], 1, running))

    sized = []
    placed = 0.0
    for top, bottom, count, running in groups:
        length = round(((running - placed) * count - R_HEAD) / R_PER_UM / GRID) * GRID
        length = round(length, 3)
        if length < L_MIN:
            raise DividerError(f"resistor {top}-{bottom} would be {length:.3f} um long, below the "
                               f"{L_MIN:.2f} um minimum")
        placed += (R_HEAD + R_PER_UM * length) / count
        sized.append((top, bottom, count, length))
    return sized


# --------------------------------------------------------------------------------------------------
# Netlist lines
# --------------------------------------------------------------------------------------------------

def mos(name, drain, gate, source, body, device):
    model, width, length = device
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nf=1")


def tree(side, taps, bits, output):
    """Binary selector of transmission gates, level 0 (leaves) on trim0."""
    lines = []
    inputs = [f"t{side}{code}" for code in range(taps)]
    for level in range(bits):
        lines.append(f"* level {level}, trim{level}")
        outputs = [f"{side}{level + 1}_{index}" for index in range(len(inputs) // 2)]
        if level == bits - 1:
            outputs = [output]
        true, false = f"trim{level}", f"trimb{level}"
        for index, node in enumerate(inputs):
            out = outputs[index // 2]
            gate_n, gate_p = (true, false) if index % 2 else (false, true)
            stem = f"XS{side.upper()}{level}_{index}"
            lines.append(mos(f"{stem}N", out, gate_n, node, "vss", SWITCH_N))
            lines.append(mos(f"{stem}P", out, gate_p, node, "vdd", SWITCH_P))
        inputs = outputs
        lines.append("")
    return lines


def ruled(title, rule="*"):
    line = rule + " " + "-" * 98
    return [line, f"{rule} {title}", line]


def netlist(taps=TAPS, current=CURRENT, command=None):
    bits = bits_of(taps)
    if not 0.1e-6 <= current <= 10e-6:
        raise DividerError(f"string current {current:g} A is outside 0.1 uA to 10 uA")
    trims = [f"trim{bit}" for bit in range(bits)]
    groups = string_groups(taps, current)
    total = sum((R_HEAD + R_PER_UM * length) / count for _, _, count, length in groups)

    banner = "* " + "=" * 98
    lines = [banner, f"* {OUTPUT.name}  Trim divider, generated by tools/gen_divider.py", banner]
    lines.append("* Do not edit by hand. Change the generator and run it again.")
    if command:
        lines.append(f"* Command: {command}")
    lines.append(f"* String {total / 1e3:.1f} kohm at tt 27 C, {VREF / total * 1e6:.3f} uA from "
                 f"vref {VREF:g} V.")
    lines.append("")
    lines.append(f".subckt {NAME} vref vp vn vcm on {' '.join(trims)} vdd vss")
    lines.append("")

    lines += ruled("Resistor string")
    number = 0
    for top, bottom, count, length in groups:
        for _ in range(count):
            number += 1
            lines.append(f"XR{number} {top} {bottom} vss {RESISTOR} l={length:g}")
    lines.append("")

    lines += ruled("Foot switch")
    lines.append(f"* {FOOT[1]:g} um wide stays under 40 ohm at ss, -40 C, 1.7 V and moves vcm by "
                 f"about 20 uV")
    lines.append(mos("XF", "foot", "on", "vss", "vss", FOOT))
    lines.append("")

    lines += ruled("Trim complements")
    lines.append("* minimum devices, because the trim bits are static")
    for bit in range(bits):
        lines.append(mos(f"XI{bit}N", f"trimb{bit}", f"trim{bit}", "vss", "vss", INVERT_N))
        lines.append(mos(f"XI{bit}P", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", INVERT_P))
    lines.append("")

    lines += ruled("Upper selector")
    upper, lower = tap_voltages(taps)
    lines.append(f"* lvt transmission gates pass {min(lower):.3f} to {max(upper):.3f} V at 1.7 V. "
                 f"They are 1 um wide to settle a code within 1 us at ss.")
    lines += tree("p", taps, bits, "vp")
    lines += ruled("Lower selector")
    lines += tree("n", taps, bits, "vn")

    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------------------------------

def tap_count(text):
    try:
        taps = int(text)
        bits_of(taps)
    except (ValueError, DividerError):
        raise argparse.ArgumentTypeError(f"'{text}' is not a power of two of 2 or more")
    return taps


def amperes(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not 0.1e-6 <= value <= 10e-6:
        raise argparse.ArgumentTypeError(f"{text} A is outside 0.1 uA to 10 uA")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the echtra_divider netlist.")
    parser.add_argument("--taps", type=tap_count, default=TAPS, help="codes per selector")
    parser.add_argument("--current", type=amperes, default=CURRENT, help="string current, A")
    parser.add_argument("--output", type=Path, default=OUTPUT,
                        help="netlist to write, - for stdout")
    args = parser.parse_args(argv)

    command = "python3 tools/gen_divider.py"
    if args.taps != TAPS:
        command += f" --taps {args.taps}"
    if args.current != CURRENT:
        command += f" --current {args.current:g}"
    try:
        text = netlist(args.taps, args.current, command)
    except DividerError as error:
        parser.error(str(error))

    if str(args.output) == "-":
        sys.stdout.write(text)
    else:
        args.output.write_text(text)
        print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==================================================================================================
# margins.py  Saturation margin of every device, whole IP
# ==================================================================================================

import argparse
import fnmatch
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

TOP_FILE = ROOT / "ip" / "echtra.spice"
TOP      = "echtra"
FIXTURE  = "xdut"
RECORD   = ROOT / "doc" / "margins.rst"
AIM      = 0.05
QUANTITIES = ("id", "vds", "vgs", "vth", "vdsat")

# condition: process, temp, vdd, res, cap
CONDITIONS = {
    "tt":                  ("tt", 27,  1.8, "nom",  "nom"),
    "ss":                  ("ss", -40, 1.7, "high", "high"),
    "ff":                  ("ff", 85,  1.9, "low",  "low"),
    "ss_hot_low":          ("ss", 85,  1.7, "high", "high"),
    "ff_hot_low":          ("ff", 85,  1.7, "low",  "low"),
    "ss_cold_passive_low": ("ss", -40, 1.7, "low",  "low"),
    "ff_hot_passive_high": ("ff", 85,  1.9, "high", "high"),
}
INPUTS = (0.8, 1.0, 1.2)
CODE = 32

# devices that must also keep the aim at the trim code's ends, where the replica's current and
# with it the op-amp's input common mode move most: subckt, instance pattern
CODE_ENDS = (0, 63)
END_DEVICES = [("echtra_opamp", "XMT*")]

# Devices that are meant to leave saturation, by subcircuit and instance name. Every other
# device must keep AIM over its vdsat.
ROLES = [
    ("echtra_element", "XM1*", "triode", "the element's input device, in triode by design"),
    ("echtra_divider", "XS*",  "switch", "tap switch, carries no DC current"),
    ("echtra_divider", "XI*",  "switch", "trim bit inverter"),
    ("echtra_divider", "XF*",  "switch", "string foot switch"),
    ("*",              "XW*",  "switch", "power-down switch"),
    ("echtra_opamp",   "XMH*", "switch", "hold switch of the op-amp's first-stage output"),
    ("*",              "XL*",  "switch", "static logic of the reference detector and power-down"),
    ("echtra_ota*",    "XM8*", "switch", "pull-down of the output in power-down and hold"),
    ("echtra_buf",     "XMPD", "switch", "pull-down of the output in power-down and hold"),
    ("echtra_opamp",   "XM7*", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMR?", "composite", "lower device of the self-cascoded reference"),
    ("echtra_tune",    "XMO?", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMP[AB]", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMV[ABCE]", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMCA", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMWA", "composite", "lower device of a self-cascoded bias unit"),
    ("echtra_tune",    "XMZA", "composite", "lower device of the preset's self-cascoded unit"),
    ("echtra_tune",    "XMZE", "composite", "upper device of the preset's stacked diode"),
    ("echtra_tune",    "XVT[AB]", "composite",
     "lower device of a self-cascoded tail unit of the vcmo buffer"),
    ("echtra_opamp",   "XM6S", "switch",
     "hold switch of the op-amp's output stage, on in operation"),
]

# Devices that may sit under AIM at a named condition and input, with the reason.
# (subckt, instance pattern, condition pattern, input or None): reason
FF_ROOM = ("at ff and 85 C the pfet_01v8_lvt threshold, near 0.25 V, bounds the sum of the lower "
           "device's and the diode-side cascode's margins, while the element's current changes "
           "2.1:1 from vin 0.8 to 1.2 V DC; vcp splits that room between the two ends")
EXCEPTIONS = {
    ("echtra_ota*", "XM[45]", "ff*", None): FF_ROOM,
    ("echtra_ota*", "XM6", "ff*", 0.8): FF_ROOM,
    ("echtra_tune", "XRL*", "ff*", None): "the replica mirror at ff and 85 C, at the same threshold "
                                          "limit as the OTAs' mirrors",
    ("echtra_ota*", "XM7", "ss*", 1.2): "at 1.7 V the 0.5 V from vdd to a 1.2 V output holds the "
                                        "lower device and the output cascode together",
    ("echtra_tune", "XVDP", "ff*", None): ("a diode of the vcmo buffer's stack at 0.3 uA, whose "
                                           "VDS is its own VGS and cannot leave saturation"),
}


class MarginError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------------------------------

def joined_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path, seen=None):
    """Every subcircuit reachable from a file through its includes: name -> instance list."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    if not path.is_file():
        raise MarginError(f"no netlist {path}")
    seen.add(path)
    found, current = {}, None
    for line in joined_lines(path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".include":
            found.update(subcircuits(path.parent / fields[1].strip("'\""), seen))
        elif head == ".subckt":
            current = fields[1]
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            found[current].append((fields[0], nodes[-1]))
    return found


def devices(path=TOP_FILE, top=TOP, prefix=FIXTURE):
    """(vector stem, subckt, instance, model) of every MOS device under the top cell."""
    cells = subcircuits(path)
    if top not in cells:
        raise MarginError(f"{path} has no subcircuit {top}")
    found = []

    def walk(cell, where):
        for instance, target in cells[cell]:
            name = f"{where}.{instance.lower()}"
            if target.startswith("sky130_fd_pr__") and "fet" in target:
                found.append((f"@m.{name}.m{target}", cell, instance, target))
            elif target in cells:
                walk(target, name)
            elif not target.startswith("sky130_fd_pr__"):
                raise MarginError(f"{cell}: {instance} places unknown subcircuit {target}")

    walk(top, prefix)
    if not found:
        raise MarginError(f"{top} holds no MOS device")
    return found


def role(cell, instance):
    for pattern_cell, pattern, kind, reason in ROLES:
        if fnmatch.fnmatch(cell, pattern_cell) and fnmatch.fnmatch(instance.upper(), pattern):
            return kind, reason
    return "saturation", ""


def exception(cell, instance, condition, level):
    for (pattern_cell, pattern, where, at), reason in EXCEPTIONS.items():
        if (fnmatch.fnmatch(cell, pattern_cell) and fnmatch.fnmatch(instance.upper(), pattern)
                and fnmatch.fnmatch(condition, where) and (at is None or abs(at - level) < 1e-9)):
            return reason
    return ""


# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

def deck(condition, level, code, listed, netlist):
    process, temp, vdd, res, cap = CONDITIONS[condition]
    header = kit.header(process=process, temp=temp, vdd=vdd, res=res, cap=cap)
    control = ["op"]
    for stem, *_ in listed:
        control.append("print " + " ".join(f"{stem}[{quantity}]" for quantity in QUANTITIES))
    body = kit.bench_deck(ROOT / "benches" / "fixture.spice", header, str(netlist), code)
    lines = [body.rstrip(), kit.bench_text(ROOT / "benches" / "supplies.spice").rstrip(),
             f"VIN   src   0 dc {level:g}", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, listed):
    values = {}
    for match in re.finditer(r"(?m)^\s*(@m\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", log):
        try:
            values[(match.group(1).lower(), match.group(2))] = float(match.group(3))
        except ValueError:
            raise MarginError(f"unparsed value {match.group(0).strip()!r}") from None
    result = {}
    for stem, *_ in listed:
        point = {}
        for quantity in QUANTITIES:
            value = values.get((stem.lower(), quantity))
            if value is None or not math.isfinite(value):
                raise MarginError(f"no {quantity} of {stem}")
            point[quantity] = abs(value)
        result[stem] = point
    return result


def run_point(condition, level, code, listed, netlist, out):
    folder = out / condition / f"vin_{level:g}_code_{code}"
    log = kit.run(deck(condition, level, code, listed, netlist), folder, name="op")
    return condition, level, code, parse(log, listed)


def margins(points, listed):
    """One row a device, condition and input: margin, region and reason."""
    rows = []
    for (condition, level, code), result in points.items():
        for stem, cell, instance, model in listed:
            kind, reason = role(cell, instance)
            if kind != "saturation":
                continue
            if code != CODE and not any(fnmatch.fnmatch(cell, pattern_cell)
                                        and fnmatch.fnmatch(instance.upper(), pattern)
                                        for pattern_cell, pattern in END_DEVICES):
                continue
            point = result[stem]
            margin = point["vds"] - point["vdsat"]
            rows.append(dict(device=stem.removeprefix(f"@m.{FIXTURE}.").rsplit(".", 1)[0],
                             cell=cell, instance=instance, condition=condition, level=level,
                             code=code, margin=margin, id=point["id"], vds=point["vds"],
                             vdsat=point["vdsat"],
                             reason=exception(cell, instance, condition, level)))
    return rows


def triode(points, listed):
    """Least VGS - VT - VDS of the element input devices, a condition and input each."""
    least = {}
    for (condition, level, code), result in points.items():
        for stem, cell, instance, model in listed:
            if role(cell, instance)[0] != "triode":
                continue
            point = result[stem]
            value = point["vgs"] - point["vth"] - point["vds"]
            key = (condition, level, code)
            if key not in least or value < least[key][0]:
                least[key] = (value, stem.removeprefix(f"@m.{FIXTURE}.").rsplit(".", 1)[0])
    return least


# --------------------------------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, value in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + str(value))
    return lines + [""]


def document(rows, least, listed, command):
    banner = "=" * 30
    lines = [banner, "ECHTRA saturation margins", banner, "",
             f".. Generated by tools/margins.py ({command}). Do not edit by hand.", "",
             "1 Record", "========", "",
             "Every figure is from the schematic, at the operating point of the whole IP with vin "
             f"held at a DC level of {', '.join(f'{level:g}' for level in INPUTS)} V, at trim code "
             f"{CODE}, at each condition of the next table but one. The op-amp's tail is also taken "
             f"at codes {' and '.join(str(code) for code in CODE_ENDS)} with vin at 1.0 V. The margin "
             "of a device is its VDS less its vdsat, both as BSIM4 reports them, and the aim is "
             f"{1e3 * AIM:.0f} mV for every device outside the classes in the next table.", ""]
    classes = {}
    for stem, cell, instance, model in listed:
        kind, reason = role(cell, instance)
        if kind != "saturation":
            classes.setdefault((cell, reason), []).append(instance)
    lines += table(["Block", "Devices", "Not held to the aim because"],
                   [[cell, " ".join(sorted(set(names))) if len(set(names)) <= 8 else
                     f"{len(set(names))} devices", reason]
                    for (cell, reason), names in sorted(classes.items())])
    lines += ["The conditions are given in the next table.", ""]
    lines += table(["Condition", "Process", "Temperature (C)", "Supply (V)", "Resistors and "
                    "capacitors"],
                   [[name, process, temp, vdd, res] for name, (process, temp, vdd, res, cap)
                    in CONDITIONS.items()])
    lines += ["The least margin of each device at any condition is given in the next table, least "
              "first.", ""]
    worst = {}
    for row in rows:
        if row["device"] not in worst or row["margin"] < worst[row["device"]]["margin"]:
            worst[row["device"]] = row
    ordered = sorted(worst.values(), key=lambda row: row["margin"])
    lines += table(["Device", "Least margin (mV)", "Condition", "vin (V)", "Code", "ID (uA)"],
                   [[row["device"], f"{1e3 * row['margin']:.0f}", row["condition"],
                     f"{row['level']:g}", row["code"], f"{1e6 * row['id']:.2f}"]
                    for row in ordered])

    lines += ["2 Devices under the aim", "=======================", ""]
    under = [row for row in rows if row["margin"] < AIM]
    if under:
        lines += [f"The next table lists every device and condition under {1e3 * AIM:.0f} mV.", ""]
        lines += table(["Device", "Margin (mV)", "Condition", "vin (V)", "Code", "Reason"],
                       [[row["device"], f"{1e3 * row['margin']:.0f}", row["condition"],
                         f"{row['level']:g}", row["code"], row["reason"] or "none given"]
                        for row in sorted(under, key=lambda row: row["margin"])])
    else:
        lines += [f"No device is under {1e3 * AIM:.0f} mV at any condition.", ""]

    lines += ["3 Triode margin", "===============", "",
              "The least VGS - VT - VDS of the element input devices at each condition is given in "
              "the next table. It must stay above 0 V.", ""]
    lines += table(["Condition", "vin (V)", "Code", "Margin (mV)", "Device"],
                   [[condition, f"{level:g}", code, f"{1e3 * value:.0f}", device]
                    for (condition, level, code), (value, device) in sorted(least.items())])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Saturation margins of every ECHTRA device")
    parser.add_argument("--condition", action="append", choices=list(CONDITIONS),
                        help="condition to run (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "margins")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--doc", default=str(RECORD), help="record to write, - for none")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    conditions = args.condition or list(CONDITIONS)

    try:
        listed = devices()
        netlist = kit.schematic_netlist(args.out)
    except (MarginError, kit.KitError) as error:
        print(f"margins.py: {error}", file=sys.stderr)
        return 1
    jobs = [(condition, level, CODE) for condition in conditions for level in INPUTS]
    jobs += [(condition, 1.0, code) for condition in conditions for code in CODE_ENDS]
    points, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_point, *job, listed, netlist, args.out): job for job in jobs}
        for future, job in futures.items():
            try:
                condition, level, code, result = future.result()
            except (kit.KitError, MarginError) as error:
                failures.append((job, str(error)))
                print(f"FAILED {job}: {error}", file=sys.stderr)
                continue
            points[(condition, level, code)] = result

    rows = margins(points, listed)
    least = triode(points, listed)
    for row in sorted(rows, key=lambda row: row["margin"]):
        if row["margin"] < AIM:
            print(f"{row['device']:<28s} {1e3 * row['margin']:6.0f} mV  {row['condition']:<20s} "
                  f"vin {row['level']:g}  code {row['code']}  {row['reason'] or 'no reason'}")
    for (condition, level, code), (value, device) in sorted(least.items()):
        print(f"triode {condition:<20s} vin {level:g} code {code}: {1e3 * value:.0f} mV ({device})")

    if args.doc != "-" and points:
        command = "make margins" if argv is None and len(sys.argv) == 1 else \
            "python3 tools/margins.py " + " ".join(sys.argv[1:] if argv is None else argv)
        Path(args.doc).write_text(document(rows, least, listed, command))
        print(f"wrote {args.doc}")
    unexplained = [row for row in rows if row["margin"] < AIM and not row["reason"]]
    return 1 if failures or unexplained or not points else 0


if __name__ == "__main__":
    sys.exit(main())

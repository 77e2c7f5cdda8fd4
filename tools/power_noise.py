#!/usr/bin/env python3
# ==================================================================================================
# power_noise.py  Supply current and noise of each block
# ==================================================================================================

import argparse
import importlib.util
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

BLOCKS  = ("echtra_core", "echtra_tune", "echtra_buf")
RECORD  = ROOT / "doc" / "power_noise.rst"
WINDOW  = (15e-6, 25e-6)
NOISE_TEMP = 85
LISTED  = 10


class PowerNoiseError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Netlist with a supply source for each block
# --------------------------------------------------------------------------------------------------

def split_block(text, block):
    """The block's subcircuit with each group's vdd behind its own zero-volt source.

    An instance of a project subcircuit is a group of its own; every kit device belongs to the
    section whose ruled title it sits under. Returns the new text and the groups, by source name.
    """
    lines = kit.logical_lines(text)
    out, groups, labels = [], {}, {}
    inside, section, rule = False, "top", False
    for index, line in enumerate(lines):
        words = line.split()
        if re.match(rf"(?i)^\.subckt\s+{block}\b", line):
            inside = True
        elif inside and re.match(r"(?i)^\.ends\b", line):
            for source, (name, _) in groups.items():
                out.append(f"{source} vdd {source}_n 0")
            inside = False
        elif inside and line.startswith("* ----"):
            rule = not rule
        elif inside and rule and line.startswith("* "):
            section = line[2:].strip()
        elif inside and words and words[0][0] in "xXrRcCmM":
            model = next((word for word in words[1:] if "=" in word), None)
            last = words.index(model) - 1 if model else len(words) - 1
            own = words[0][0] in "xX" and not words[last].startswith("sky130_")
            name = f"{words[0]} ({words[last]})" if own else section
            labels[words[0].lower()] = name
            if "vdd" not in words[1:last]:
                out.append(line)
                continue
            source = next((key for key, value in groups.items() if value[0] == name), None)
            if source is None:
                source = f"vsup{len(groups)}"
                groups[source] = (name, [])
            groups[source][1].append(words[0])
            nodes = [f"{source}_n" if word == "vdd" else word for word in words[1:last]]
            line = " ".join([words[0]] + nodes + words[last:])
        out.append(line)
    if not groups:
        raise PowerNoiseError(f"{block}: no device on vdd found")
    return "\n".join(out) + "\n", groups, labels


def split_netlist(folder):
    """Copies of ip/ with the three blocks split; returns the netlist path and the groups."""
    copy = Path(folder) / "ip"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "ip", copy)
    groups, labels = {}, {}
    for block in BLOCKS:
        path = copy / f"{block}.spice"
        text, found, labels[INSTANCE[block]] = split_block(path.read_text(), block)
        path.write_text(text)
        groups[block] = found
    netlist = Path(folder) / "blocks.spice"
    netlist.write_text("".join(f".include {copy / block}.spice\n" for block in BLOCKS))
    return netlist, groups, labels


# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

INSTANCE = {"echtra_core": "xcore", "echtra_tune": "xtune", "echtra_buf": "xbuf"}


def currents(netlist, groups, folder):
    """Mean current of each group's source over the settled window, in uA."""
    control = ["tran 2n 25u 0 5n"]
    names = []
    for block, found in groups.items():
        for source in found:
            name = f"i_{INSTANCE[block]}_{source}"
            names.append((block, source, name))
            control.append(f"meas tran {name} avg i(v.xdut.{INSTANCE[block]}.{source}) "
                           f"from={WINDOW[0]:g} to={WINDOW[1]:g}")
    control += [f"meas tran i_vdd avg i(VDD) from={WINDOW[0]:g} to={WINDOW[1]:g}",
                f"meas tran i_vref avg i(VREF) from={WINDOW[0]:g} to={WINDOW[1]:g}"]
    deck = kit.fixture_deck(kit.corner_header("tt"), netlist,
                            "VIN   src   cm dc 0 sin(0 0.2 200k)", control)
    found = kit.figures(kit.run(deck, folder, name="current"))
    result = {}
    for block, source, name in names:
        if name not in found:
            raise PowerNoiseError(f"the current run printed no {name}")
        result[(block, source)] = 1e6 * found[name]
    for name in ("i_vdd", "i_vref"):
        if name not in found:
            raise PowerNoiseError(f"the current run printed no {name}")
    return result, -1e6 * found["i_vdd"], -1e6 * found["i_vref"]


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def noise(folder):
    """Total output noise and every device's power, at tt and 85 C."""
    netlist = kit.schematic_netlist(folder)
    header = kit.corner_header("tt", temp=NOISE_TEMP)
    kit.run(kit.bench_deck(ROOT / "benches" / "noise.sp", header, netlist), folder, name="noise")
    text = (Path(folder) / "noise.txt").read_text()
    total = re.findall(r"(?m)^onoise_total\s*=\s*([-+\d.eE]+)", text)
    if len(total) != 1:
        raise PowerNoiseError("noise.txt holds no single onoise_total")
    return float(total[0]), load_post().contributors(text)


def noise_group(device, labels):
    """The block and group of a noise entry, as the supply table names them."""
    parts = device.split(".")
    if len(parts) > 3 and parts[1] == "xdut" and parts[2] in labels:
        block = next(name for name, instance in INSTANCE.items() if instance == parts[2])
        return block, labels[parts[2]].get(parts[3], parts[3])
    return "bench", device


# --------------------------------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------------------------------

def shown(device):
    """A noise entry as an instance path, without ngspice's model suffix."""
    device = re.sub(r"\.msky130_fd_pr__\w+$", "", device)
    return re.sub(r"^([mr]\.)?xdut\.", "", device)


def record(groups, labels, found, vdd, vref, total, devices, commit):
    counted = sum(found.values())
    rows = []
    for block, listed in groups.items():
        for source, (name, members) in listed.items():
            value = found[(block, source)]
            value = 0.0 if abs(value) < 0.005 else value
            rows.append([block, name, f"{value:.2f}", f"{100 * value / vdd:.1f}"])
    rows.append(["vref pin", "string and divider", f"{vref:.2f}", ""])
    rows.append(["total from vdd", "", f"{vdd:.2f}", "100.0"])
    lines = ["==============================", "ECHTRA power and noise by block",
             "==============================", "",
             ".. Generated by tools/power_noise.py (make power-noise). Do not edit by hand.", "",
             f"The figures below are from the schematic, run by make power-noise on {commit}.", "",
             "1 Supply current", "================", "",
             "Each group's vdd is fed by its own zero-volt source inside a copy of its block, so a "
             "group's figure is the current that enters it from vdd. The mean is taken from "
             f"{WINDOW[0] * 1e6:g} to {WINDOW[1] * 1e6:g} us of a 400 mVpp, 200 kHz transient at "
             f"tt. The groups add up to {counted:.2f} uA of the {vdd:.2f} uA that vdd gives. The "
             "iref pin's diode current comes from outside and is not counted.", ""]
    lines += kit.rst_table("The current of each group is given in the next table.",
                           ["Block", "Group", "Current (uA)", "Share of vdd (%)"], rows)
    power = sum(devices.values())
    byblock = {}
    for device, value in devices.items():
        group = noise_group(device, labels)
        byblock[group] = byblock.get(group, 0.0) + value
    lines += ["2 Output noise", "==============", "",
              f"The noise bench ran at tt and {NOISE_TEMP} C, with vin's level from vcmo, and gave "
              f"{1e6 * total:.2f} uVrms from 1 kHz to 10 MHz. The devices' shares add up to "
              f"{100 * power / total ** 2:.1f}% of the total power.", ""]
    shares = [[block, name, f"{1e6 * math.sqrt(value):.2f}", f"{100 * value / total ** 2:.1f}"]
              for (block, name), value in sorted(byblock.items(), key=lambda item: -item[1])
              if 100 * value / total ** 2 >= 0.05]
    lines += kit.rst_table("The noise of each group, in the supply table's groups, is given in the "
                           "next table.", ["Block", "Group", "Noise (uVrms)", "Share (%)"], shares)
    lines += ["Groups below 0.05% of the noise power are left out of the table.", ""]
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:LISTED]
    lines += kit.rst_table(f"The {LISTED} largest contributors, resistors included, are given "
                           "in the next table.", ["Device", "Noise (uVrms)", "Share (%)"],
                           [[f"``{shown(name)}``", f"{1e6 * math.sqrt(value):.2f}",
                             f"{100 * value / total ** 2:.1f}"] for name, value in ranked])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current and noise of each ECHTRA block")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power_noise")
    parser.add_argument("--doc", default=str(RECORD), help="record to write, - for none")
    args = parser.parse_args(argv)
    try:
        commit = kit.revision()
        netlist, groups, labels = split_netlist(args.out / "current")
        with ThreadPoolExecutor(max_workers=2) as pool:
            current = pool.submit(currents, netlist, groups, args.out / "current")
            noisy = pool.submit(noise, args.out / "noise")
            found, vdd, vref = current.result()
            total, devices = noisy.result()
    except (kit.KitError, PowerNoiseError, OSError) as error:
        print(f"power_noise.py: {error}", file=sys.stderr)
        return 1
    text = record(groups, labels, found, vdd, vref, total, devices, commit)
    kit.write_record(text, args.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())

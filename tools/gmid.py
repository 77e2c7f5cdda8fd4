#!/usr/bin/env python3
# ==================================================================================================
# gmid.py  gm/ID tables from ngspice DC sweeps
# ==================================================================================================

import argparse
import csv
import math
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# ==================================================================================================
# Devices and sweep settings
# ==================================================================================================

# device: polarity, minimum L (um), table lengths (um)
DEVICES = {
    "nfet_01v8":     ("n", 0.15, (0.15, 0.35, 0.5, 1, 2, 4)),
    "nfet_01v8_lvt": ("n", 0.15, (0.15, 0.35, 0.5, 1, 2, 4)),
    "pfet_01v8":     ("p", 0.15, (0.15, 0.35, 0.5, 1, 2, 4)),
    "pfet_01v8_lvt": ("p", 0.35, (0.35, 0.5, 1, 2, 4)),
}
MAX_LENGTH = 20.0
CORNERS    = ("tt", "ss", "ff")
WIDTH      = 10.0
VDS        = (0.05, 0.1, 0.2, 0.4, 0.9)
VGS_MAX    = 1.8
VGS_STEP   = 0.01

QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth", "vdsat")
COLUMNS = ("l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat",
           "gds_per_um", "gm_per_um")


class GmidError(Exception):
    pass


def device_name(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise GmidError(f"unknown device '{name}' (one of {', '.join(DEVICES)})")
    return short


def check_corner(corner):
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    return corner


def check_lengths(device, lengths):
    minimum = DEVICES[device][1]
    for length in lengths:
        if not minimum <= length <= MAX_LENGTH:
            raise GmidError(f"L = {length:g} um is out of range for {device} "
                            f"({minimum:g} to {MAX_LENGTH:g} um)")
    return lengths


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.csv"


# ==================================================================================================
# Sweep
# ==================================================================================================

def vectors(model, index):
    return [f"@m.xm{index}.m{model}[{quantity}]" for quantity in QUANTITIES]


def sweep_deck(device, corner, lengths, vds_values, step):
    polarity = DEVICES[device][0]
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)

    lines = [kit.corner_header(corner).rstrip("\n"), "", "vg g 0 0", "vd d 0 0", ""]
    for index, length in enumerate(lengths, 1):
        lines.append(f"xm{index} d g 0 0 {model} l={length:g} w={WIDTH:g} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for index in range(1, len(lengths) + 1):
        lines.append(".save " + " ".join(vectors(model, index)))

    # PMOS runs with source and body at ground and negative gate and drain
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for run, vds in enumerate(vds_values):
        lines += [f"alter vd dc={sign * vds:g}",
                  f"dc vg 0 {sign * VGS_MAX:g} {sign * step:g}"]
        for index in range(1, len(lengths) + 1):
            lines.append(f"wrdata sweep_{run}_{index}.txt " + " ".join(vectors(model, index)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, names, points):
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path}")
    text = path.read_text().splitlines()
    header = text[0].split() if text else []
    if [name.lower() for name in header] != ["v-sweep"] + [name.lower() for name in names]:
        raise GmidError(f"{path}: unexpected header {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(text[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise GmidError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != len(names) + 1 or not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: bad line {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise GmidError(f"{path}: {len(rows)} points, expected {points}")
    return rows


def table_row(length, vds, values, where):
    vgs, current, gm, gds, cgg, cgso, cgdo, vth, vdsat = values
    current = abs(current)
    # overlap capacitance is reported apart from cgg and is added for ft
    gate = cgg + cgso + cgdo
    if current <= 0 or gm <= 0 or gds <= 0 or gate <= 0:
        raise GmidError(f"{where}: non-positive id, gm, gds or cgg at VGS = {abs(vgs):g} V")
    return {
        "l_um":       length,
        "vds":        vds,
        "vgs":        round(abs(vgs), 6),
        "id_per_um":  current / WIDTH,
        "gm_id":      gm / current,
        "gm_gds":     gm / gds,
        "ft_hz":      gm / (2 * math.pi * gate),
        "vth":        abs(vth),
        "vdsat":      abs(vdsat),
        "gds_per_um": gds / WIDTH,
        "gm_per_um":  gm / WIDTH,
    }


def sweep(device, corner, lengths, folder, vds_values=VDS, step=VGS_STEP):
    """Run one deck and return its table rows."""
    device = device_name(device)
    check_corner(corner)
    check_lengths(device, lengths)
    points = VGS_MAX / step if step > 0 else 0
    if points < 1 or abs(points - round(points)) > 1e-6:
        raise GmidError(f"VGS step {step:g} V does not divide 0 to {VGS_MAX:g} V")
    for vds in vds_values:
        if not 0 < vds <= VGS_MAX:
            raise GmidError(f"VDS = {vds:g} V is out of range (0 to {VGS_MAX:g} V)")
    folder = Path(folder)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()

    kit.run(sweep_deck(device, corner, lengths, vds_values, step), folder, name="sweep")

    model = f"sky130_fd_pr__{device}"
    rows = []
    for index, length in enumerate(lengths, 1):
        for run, vds in enumerate(vds_values):
            path = folder / f"sweep_{run}_{index}.txt"
            for values in read_sweep(path, vectors(model, index), round(points) + 1):
                rows.append(table_row(length, vds, values, path))
    return rows


# ==================================================================================================
# Tables
# ==================================================================================================

def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside the target and rename, so a failed run leaves the old table in place
    handle, temporary = tempfile.mkstemp(prefix=path.stem + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{row[column]:.6g}" for column in COLUMNS])
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table {path} (run 'gmid.py build' first)")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or tuple(field.strip() for field in lines[0]) != COLUMNS:
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}:{number}: unparsed line {','.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: value is not finite")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise GmidError(f"{path}: table is empty")
    return rows


# ==================================================================================================
# Lookup
# ==================================================================================================

def pick(values, wanted, label, unit):
    for value in values:
        if math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-9):
            return value
    listed = ", ".join(f"{value:g}" for value in values)
    raise GmidError(f"{label} = {wanted:g} {unit} is not in the table ({listed})")


def lookup(rows, length, vds, gm_id):
    """Interpolated point and nearest table point at one gm/ID."""
    length = pick(sorted({row["l_um"] for row in rows}), length, "L", "um")
    curve = [row for row in rows if row["l_um"] == length]
    vds = pick(sorted({row["vds"] for row in curve}), vds, "VDS", "V")
    curve = sorted((row for row in curve if row["vds"] == vds), key=lambda row: row["vgs"])

    # search from high VGS down, so the strong-inversion branch wins if gm/ID turns over
    for upper, lower in zip(reversed(curve[1:]), reversed(curve[:-1])):
        low, high = sorted((lower["gm_id"], upper["gm_id"]))
        if low <= gm_id <= high:
            span = upper["gm_id"] - lower["gm_id"]
            fraction = (gm_id - lower["gm_id"]) / span if span else 0.0
            point = {column: lower[column] + fraction * (upper[column] - lower[column])
                     for column in COLUMNS}
            nearest = min((lower, upper), key=lambda row: abs(row["gm_id"] - gm_id))
            return point, nearest
    values = [row["gm_id"] for row in curve]
    raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the table at L = {length:g} um, "
                    f"VDS = {vds:g} V ({min(values):.4g} to {max(values):.4g} 1/V)")


def show(device, corner, point, nearest):
    temp = kit.CORNERS[corner][2]
    print(f"{device} {corner} ({temp} C)  W = {WIDTH:g} um  L = {point['l_um']:g} um  "
          f"VDS = {point['vds']:g} V")
    print(f"{'':12}{'interpolated':>14}{'nearest':>14}")
    for column, unit in (("gm_id", "1/V"), ("vgs", "V"), ("id_per_um", "A/um"),
                         ("gm_gds", ""), ("ft_hz", "Hz"), ("vdsat", "V"), ("vth", "V"),
                         ("gm_per_um", "S/um"), ("gds_per_um", "S/um")):
        print(f"{column:12}{point[column]:>14.4g}{nearest[column]:>14.4g}  {unit}".rstrip())


# ==================================================================================================
# Build
# ==================================================================================================

def build(folder, work, devices, corners, lengths=None, jobs=1):
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for device in devices:
            for corner in corners:
                for length in lengths or DEVICES[device][2]:
                    run_folder = Path(work) / f"{device}_{corner}_l{length:g}"
                    future = pool.submit(sweep, device, corner, [length], run_folder)
                    runs.setdefault((device, corner), []).append((length, future))

    failures = []
    for (device, corner), sweeps in runs.items():
        errors = [f"{device} {corner} L = {length:g}: {future.exception()}"
                  for length, future in sweeps if future.exception()]
        if errors:
            failures += errors
            continue
        rows = [row for _, future in sweeps for row in future.result()]
        path = table_path(folder, device, corner)
        write_table(path, rows)
        print(f"wrote {path} ({len(rows)} rows)")
    if failures:
        raise GmidError("sweeps failed and their tables were left as they were:\n  "
                        + "\n  ".join(failures))


# ==================================================================================================
# Command line
# ==================================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables of the SKY130 FETs")
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("build", help="sweep the devices and write the tables")
    make.add_argument("--out", type=Path, default=TABLES, help="table folder")
    make.add_argument("--work", type=Path, help="run folder (default OUT/runs)")
    make.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    make.add_argument("--device", action="append", help="device (default all)")
    make.add_argument("--corner", action="append", help="corner (default all)")
    make.add_argument("--l", type=float, action="append", help="length in um (default the set)")

    find = commands.add_parser("lookup", help="table point at one gm/ID")
    find.add_argument("--tables", type=Path, default=TABLES, help="table folder")
    find.add_argument("--device", required=True)
    find.add_argument("--corner", required=True)
    find.add_argument("--l", type=float, required=True, help="length in um")
    find.add_argument("--vds", type=float, required=True, help="VDS (VSD for PMOS) in V")
    find.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")

    options = parser.parse_args(argv)
    try:
        if options.command == "build":
            devices = [device_name(name) for name in options.device or DEVICES]
            corners = [check_corner(name) for name in options.corner or CORNERS]
            for device in devices:
                check_lengths(device, options.l or [])
            if options.jobs < 1:
                raise GmidError("--jobs must be at least 1")
            start = time.monotonic()
            build(options.out, options.work or options.out / "runs", devices, corners,
                  options.l, options.jobs)
            print(f"built in {time.monotonic() - start:.1f} s")
        else:
            device = device_name(options.device)
            corner = check_corner(options.corner)
            rows = read_table(table_path(options.tables, device, corner))
            point, nearest = lookup(rows, options.l, options.vds, options.gm_id)
            show(device, corner, point, nearest)
    except (GmidError, kit.KitError) as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

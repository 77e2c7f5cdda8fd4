#!/usr/bin/env python3
# ==================================================================================================
# check_divider.py  Trim divider check over codes and corners
# ==================================================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_divider  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "echtra_divider.spice"

# --------------------------------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------------------------------

CM_MAX       = 1e-3
STEP_MID     = gen_divider.STEP - 1
STEP_TOL     = 0.002
CURRENT_MAX  = 10e-6
TAP_TOL      = 0.1e-3
LEAK_MAX     = 0.1e-3
SETTLE_MAX   = 1e-6
# The settle band is about a tenth of one code step at each output.
SETTLE_BAND  = 0.1e-3
FIT_TOL      = 5e-4

# --------------------------------------------------------------------------------------------------
# Testbench
# --------------------------------------------------------------------------------------------------

LOAD         = 0.3e-12
DRIVE        = 1e3
RAMP         = 100e-9
STOP         = 5e-6
STEP_MAX     = 5e-9
FIT_LENGTHS  = (1, 2, 5, 20, 50, 100)

# Codes a run. All 64 in one deck took 13 GB and ran past the 30-minute limit at tt.
CHUNK        = 8


def deck(corner, codes, netlist, taps, transient=True):
    """Every code as its own divider instance, each with its own vref source and loads."""
    vdd = kit.CORNERS[corner][1]
    bits = gen_divider.bits_of(taps)
    vref = gen_divider.VREF
    lines = [kit.corner_header(corner).rstrip(), f".include {netlist}", ""]
    lines.append(f"Vdd vdd 0 DC {vdd:g} PWL(0 0 {RAMP:g} {vdd:g})")
    for code in codes:
        pins = " ".join(f"t{code}_{bit}" for bit in range(bits))
        lines.append(f"Vref{code} vref{code} 0 DC {vref:g} PWL(0 0 {RAMP:g} {vref:g})")
        lines.append(f"XD{code} vref{code} vp{code} vn{code} vcm{code} vdd {pins} vdd 0 "
                     f"echtra_divider")
        for bit in range(bits):
            rail = "vdd" if code >> bit & 1 else "0"
            lines.append(f"RT{code}_{bit} t{code}_{bit} {rail} {DRIVE:g}")
        lines.append(f"CP{code} vp{code} 0 {LOAD:g}")
        lines.append(f"CN{code} vn{code} 0 {LOAD:g}")
    lines += ["", ".option klu", ".control", "set wr_singlescale", "op"]
    for code in codes:
        vectors = [f"v(vp{code})", f"v(vn{code})", f"v(vcm{code})", f"i(vref{code})"]
        vectors += [f"v(xd{code}.t{side}{tap})" for side in "pn" for tap in range(taps)]
        lines.append(f"wrdata op{code}.txt {' '.join(vectors)}")

    if transient:
        vectors = " ".join(f"v(vp{code}) v(vn{code})" for code in codes)
        lines += [f"tran {STEP_MAX:g} {STOP:g} 0 {STEP_MAX:g}", f"wrdata settle.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------------------------------
# Resistor fit
# --------------------------------------------------------------------------------------------------

def fit(folder):
    """Resistance against drawn length of res_high_po_0p35 at tt 27 C."""
    lines = [kit.header("tt", 27, 1.8).rstrip()]
    for index, length in enumerate(FIT_LENGTHS):
        lines.append(f"V{index} a{index} 0 1")
        lines.append(f"XR{index} a{index} 0 0 {gen_divider.RESISTOR} l={length:g}")
    lines += [".control", "op"]
    for index in range(len(FIT_LENGTHS)):
        lines += [f"let r{index} = -1 / i(v{index})", f"print r{index}"]
    lines += [".endc", ".end", ""]
    found = kit.figures(kit.run("\n".join(lines), Path(folder) / "fit", "fit"))
    resistance = [found[f"r{index}"] for index in range(len(FIT_LENGTHS))]
    slope, head = np.polyfit(FIT_LENGTHS, resistance, 1)
    return head, slope


# --------------------------------------------------------------------------------------------------
# One corner
# --------------------------------------------------------------------------------------------------

def settle_time(time, wave):
    """Time from the start of the supply ramp until the wave stays within SETTLE_BAND of its end."""
    outside = np.nonzero(np.abs(wave - wave[-1]) > SETTLE_BAND)[0]
    return time[outside[-1] + 1] if len(outside) else time[0]


def chunk_run(corner, where, netlist, taps, codes, transient):
    """One run of a few codes in its own folder: their operating points and settling time."""
    kit.run(deck(corner, codes, netlist, taps, transient), where, "codes")
    values = [np.loadtxt(where / f"op{code}.txt")[1:] for code in codes]
    settle = None
    if transient:
        data = np.loadtxt(where / "settle.txt")
        time, waves = data[:, 0], data[:, 1:].T
        settle = max(settle_time(time, wave) for wave in waves)
    return values, settle


def corner_run(corner, folder, netlist, taps, codes=None, transient=True, jobs=1):
    codes = list(range(taps)) if codes is None else sorted(set(codes))
    where = Path(folder) / corner
    groups = [codes[start:start + CHUNK] for start in range(0, len(codes), CHUNK)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [pool.submit(chunk_run, corner, where / f"part{index:02d}", netlist, taps, group,
                            transient)
                for index, group in enumerate(groups)]
        parts = [run.result() for run in runs]
    values = np.array([row for rows, _ in parts for row in rows])
    result = {"corner": corner, "codes": codes, "vp": values[:, 0], "vn": values[:, 1],
              "vcm": values[:, 2], "iref": -values[:, 3], "tp": values[:, 4:4 + taps],
              "tn": values[:, 4 + taps:4 + 2 * taps]}

    result["dv"] = result["vp"] - result["vn"]
    result["cm"] = (result["vp"] + result["vn"]) / 2 - result["vcm"]
    # Step per code, spread over the gap when the code list is sparse
    gaps = np.diff(codes)
    result["step"] = (result["dv"][:-1] / result["dv"][1:]) ** (1 / gaps) - 1
    rows = np.arange(len(codes))
    result["path"] = np.concatenate([result["vp"] - result["tp"][rows, codes],
                                     result["vn"] - result["tn"][rows, codes]])
    result["spread"] = max(np.ptp(result["tp"], axis=0).max(), np.ptp(result["tn"], axis=0).max())

    if transient:
        result["settle"] = max(settle for _, settle in parts)
    return result


def verdicts(result, taps):
    """(label, value text, passed) of every limit for one corner."""
    dv = result["dv"]
    cm = np.abs(result["cm"]).max()
    step = np.abs(result["step"] - STEP_MID).max()
    current = result["iref"].max()
    path = np.abs(result["path"]).max()
    checks = [
        ("dV falls with code", "", bool(np.all(np.diff(dv) < 0))),
        ("worst CM error", f"{cm * 1e3:.4f} mV", cm <= CM_MAX),
        ("worst step error", f"{step * 100:.4f} %", step <= STEP_TOL),
        ("vref current", f"{current * 1e6:.4f} uA", current <= CURRENT_MAX),
        ("switch path offset", f"{path * 1e6:.3f} uV", path <= LEAK_MAX),
        ("tap shift with code", f"{result['spread'] * 1e6:.3f} uV", result["spread"] <= LEAK_MAX),
    ]
    if "settle" in result:
        settle = result["settle"]
        checks.append(("settle time", f"{settle * 1e9:.0f} ns", settle <= SETTLE_MAX))
    if result["corner"] == "tt":
        upper, lower = gen_divider.tap_voltages(taps)
        codes = result["codes"]
        ideal = np.concatenate([np.array(upper)[codes], np.array(lower)[codes]])
        error = np.abs(np.concatenate([result["vp"], result["vn"]]) - ideal).max()
        checks.append(("output error to ideal", f"{error * 1e3:.4f} mV", error <= TAP_TOL))
    return checks


def report(result, checks):
    corner = result["corner"]
    print(f"\n{corner}  {' '.join(str(item) for item in kit.CORNERS[corner])}")
    print(f"{'code':>4} {'vp V':>10} {'vn V':>10} {'cm mV':>9} {'dV mV':>10} {'step %':>8}")
    for index, code in enumerate(result["codes"]):
        step = f"{result['step'][index] * 100:8.4f}" if index < len(result["step"]) else " " * 8
        print(f"{code:4d} {result['vp'][index]:10.6f} {result['vn'][index]:10.6f} "
              f"{result['cm'][index] * 1e3:9.4f} {result['dv'][index] * 1e3:10.4f} {step}")
    print(f"vcm {result['vcm'].mean():.6f} V")
    taps = result["tp"].shape[1]
    marked = (0, taps // 2, taps - 1)
    ends = [(code, dv) for code, dv in zip(result["codes"], result["dv"]) if code in marked]
    print(", ".join(f"dV({code}) {dv * 1e3:.4f} mV" for code, dv in ends))
    for label, value, passed in checks:
        print(f"  {'pass' if passed else 'FAIL'}  {label:24s} {value}")


# --------------------------------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------------------------------

def trim_code(text):
    try:
        code = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if not 0 <= code < gen_divider.TAPS:
        raise argparse.ArgumentTypeError(f"code {code} is outside 0 to {gen_divider.TAPS - 1}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check echtra_divider over its codes and corners.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "divider",
                        help="run folder")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="divider netlist")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS),
                        choices=list(kit.CORNERS))
    parser.add_argument("--codes", nargs="+", type=trim_code, default=None,
                        help=f"codes to run, 0 to {gen_divider.TAPS - 1} (default all)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help=f"ngspice runs at once, one thread each, {CHUNK} codes a run")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.codes is not None and len(set(args.codes)) < 2:
        parser.error("--codes needs at least two different codes for the step check")

    try:
        return check(args)
    except kit.KitError as error:
        print(f"FAIL  {error}")
        return 1


def check(args):
    failed = False
    head, slope = fit(args.folder)
    fitted = (abs(head / gen_divider.R_HEAD - 1) <= FIT_TOL
              and abs(slope / gen_divider.R_PER_UM - 1) <= FIT_TOL)
    failed |= not fitted
    print(f"res_high_po_0p35 at tt 27 C: {head:.4f} ohm + {slope:.4f} ohm/um "
          f"(generator {gen_divider.R_HEAD:.4f} + {gen_divider.R_PER_UM:.4f})  "
          f"{'pass' if fitted else 'FAIL'}")

    for corner in args.corners:
        result = corner_run(corner, args.folder, args.netlist.resolve(), gen_divider.TAPS,
                            args.codes, jobs=args.jobs)
        checks = verdicts(result, gen_divider.TAPS)
        report(result, checks)
        failed |= not all(passed for _, _, passed in checks)

    print("\nFAIL" if failed else "\npass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

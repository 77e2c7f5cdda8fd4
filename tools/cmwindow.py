#!/usr/bin/env python3
# ==================================================================================================
# cmwindow.py  Input common-mode window and cutoff sensitivity
# ==================================================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit      # noqa: E402
import measure  # noqa: E402

RECORD = ROOT / "doc" / "common_mode.rst"
CORNERS = ("tt", "ss", "ff")
LEVELS = tuple(round(0.90 + 0.01 * step, 3) for step in range(21))
NOMINAL = 1.0
SENSITIVITY_STEP = 0.05
TRIM_TEMP, TRIM_VDD = 27, 1.8

# row: figure, bench, lower limit, upper limit (the specification's and the project's own)
ROWS = {
    "cutoff at code 32":     ("fc_hz",       "ac",   0.85e6, 1.15e6),
    "gain at 10 kHz":        ("gain_10k_db", "ac",   -1.0,   0.0),
    "Q at vo":               ("q",           "ac",   0.69,   0.73),
    "HD3, 400 mVpp":         ("hd3_dbc",     "tran", None,   -40.0),
    "cutoff after the trim": ("fc_hz",       "trim", 0.97e6, 1.03e6),
}
BENCHES = {"ac": "benches/ac.sp", "tran": "benches/tran.sp", "trim": "benches/ac.sp"}


class WindowError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

def with_level(text, level):
    """A bench deck whose source sits on vcmo, moved to a fixed DC level, with a sine's offset."""
    text, count = re.subn(r"(?m)^(VIN\s+src\s+)cm(\s+dc\s+)0\b", rf"\g<1>0\g<2>{level:g}", text)
    if count != 1:
        raise WindowError("the bench has no single 'VIN src cm dc 0' source")
    return re.sub(r"sin\(0\s", f"sin({level:g} ", text)


def run(bench, header, netlist, code, level, folder):
    text = kit.bench_deck(ROOT / BENCHES[bench], header, str(netlist), code)
    return kit.run_bench(with_level(text, level), folder, post="tran" if bench == "tran" else "ac")


def trimmed_code(corner, netlist, out):
    """The trim search's code at 27 C and 1.8 V on this corner, with the input at its nominal level."""
    header = kit.corner_header(corner, temp=TRIM_TEMP, vdd=TRIM_VDD)

    def cutoff(code):
        return run("ac", header, netlist, code, NOMINAL, out / corner / "search" / f"code_{code:02d}")["fc_hz"]

    code, _, _ = measure.trim_search(cutoff)
    return code


def point(corner, bench, level, code, netlist, out):
    settings = dict(temp=TRIM_TEMP, vdd=TRIM_VDD) if bench == "trim" else {}
    header = kit.corner_header(corner, **settings)
    try:
        found = run(bench, header, netlist, code, level, out / corner / bench / f"level_{level:g}")
    except (kit.KitError, WindowError) as error:
        return corner, bench, level, {}, str(error)
    return corner, bench, level, found, None


# --------------------------------------------------------------------------------------------------
# Window
# --------------------------------------------------------------------------------------------------

def holds(value, low, high):
    return value is not None and math.isfinite(value) and (low is None or value >= low) and \
        (high is None or value <= high)


def window(levels, passing, nominal=NOMINAL):
    """The widest run of passing levels around the nominal one, as (lowest, highest), or None."""
    levels = sorted(levels)
    if nominal not in levels:
        raise WindowError(f"the nominal level {nominal:g} V is not among the levels")
    if not passing.get(nominal):
        return None
    index = levels.index(nominal)
    low = high = index
    while low > 0 and passing.get(levels[low - 1]):
        low -= 1
    while high < len(levels) - 1 and passing.get(levels[high + 1]):
        high += 1
    return levels[low], levels[high]


def sensitivity(values, step=SENSITIVITY_STEP, nominal=NOMINAL):
    """Change of a figure in % per 100 mV of input level, from the levels step either side."""
    below, above = values.get(round(nominal - step, 3)), values.get(round(nominal + step, 3))
    centre = values.get(nominal)
    if not all(value is not None and math.isfinite(value) and value > 0
               for value in (below, above, centre)):
        raise WindowError("a cutoff next to the nominal level is missing")
    return 100 * (above - below) / centre * (0.1 / (2 * step))


# --------------------------------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [("   * - " if column == 0 else "     - ") + str(value)
                  for column, value in enumerate(row)]
    return lines + [""]


def shown(value, scale=1.0, digits=4):
    return "failed" if value is None else f"{value * scale:.{digits}g}"


def document(results, codes, windows, overall, slopes, failures, command):
    banner = "=" * 32
    lines = [banner, "ECHTRA input common-mode window", banner, "",
             f".. Generated by tools/cmwindow.py ({command}). Do not edit by hand.", "",
             "1 Record", "========", "",
             "Every figure is from the schematic. The input's DC level (the sine's offset in the tran "
             "bench) is stepped in 10 mV steps. The untrimmed rows run at code 32 at each corner's "
             "own supply and temperature. The trimmed row runs at 27 C and 1.8 V at the code that "
             f"the trim search finds with the input at {NOMINAL:g} V (tt {codes['tt']}, ss "
             f"{codes['ss']}, ff {codes['ff']}), and shows how far a part trimmed at vcmo may then be "
             "driven from it.", ""]
    lines += ["The cutoff's sensitivity to the input level, from the levels 50 mV either side of "
              f"{NOMINAL:g} V, is given in the next table.", ""]
    lines += table(["Corner", "Untrimmed (% per 100 mV)", "Trimmed, 27 C (% per 100 mV)"],
                   [[corner, f"{slopes[(corner, 'ac')]:.2f}", f"{slopes[(corner, 'trim')]:.2f}"]
                    for corner in CORNERS])
    lines += ["The range of input levels around the nominal one over which each row holds at every "
              "corner is given in the next table.", ""]
    body = []
    for name in ROWS:
        span = windows[name]
        body.append([name, "none" if span is None else f"{span[0]:g} to {span[1]:g}"])
    lines += table(["Row", "Window (V)"], body)
    if overall is None:
        verdict = "No level holds every row at every corner."
    elif overall[0] == overall[1]:
        verdict = (f"Every row holds at {overall[0]:g} V at every corner, and at no level one step "
                   "from it.")
    else:
        verdict = "Every row holds from {0:g} to {1:g} V at every corner.".format(*overall)
    lines += [verdict, ""]

    lines += ["2 Figures", "=========", "",
              "The figures at each level are given in the next table.", ""]
    header = ["Level (V)"] + [f"{corner} {label}" for corner in CORNERS
                              for label in ("fc (MHz)", "trimmed fc (MHz)", "gain (dB)", "Q", "HD3 (dBc)")]
    body = []
    for level in LEVELS:
        row = [f"{level:g}"]
        for corner in CORNERS:
            ac = results.get((corner, "ac", level), {})
            trim = results.get((corner, "trim", level), {})
            tran = results.get((corner, "tran", level), {})
            row += [shown(ac.get("fc_hz"), 1e-6), shown(trim.get("fc_hz"), 1e-6),
                    shown(ac.get("gain_10k_db"), digits=3), shown(ac.get("q")),
                    shown(tran.get("hd3_dbc"), digits=3)]
        body.append(row)
    lines += table(header, body)
    lines += ["3 Failed runs", "=============", ""]
    lines += ([f"- {corner} {bench} at {level:g} V: {error}" for corner, bench, level, error in failures]
              if failures else ["Every run gave its figures."])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input common-mode window of ECHTRA")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cmwindow")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--doc", default=str(RECORD), help="record to write, - for none")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        netlist = kit.schematic_netlist(args.out)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = dict(zip(CORNERS, pool.map(lambda corner: trimmed_code(corner, netlist, args.out),
                                               CORNERS)))
            jobs = [(corner, bench, level, codes[corner] if bench == "trim" else kit.MID_CODE)
                    for corner in CORNERS for bench in BENCHES for level in LEVELS]
            done = list(pool.map(lambda job: point(*job, netlist, args.out), jobs))
    except (kit.KitError, measure.MeasureError, WindowError) as error:
        print(f"cmwindow.py: {error}", file=sys.stderr)
        return 1

    results, failures = {}, []
    for corner, bench, level, found, error in done:
        if error:
            failures.append((corner, bench, level, error))
            print(f"FAILED {corner} {bench} {level:g} V: {error}", file=sys.stderr)
        results[(corner, bench, level)] = found

    windows = {}
    for name, (figure, bench, low, high) in ROWS.items():
        passing = {level: all(holds(results[(corner, bench, level)].get(figure), low, high)
                              for corner in CORNERS) for level in LEVELS}
        windows[name] = window(LEVELS, passing)
    spans = list(windows.values())
    overall = None if None in spans else (max(span[0] for span in spans), min(span[1] for span in spans))
    if overall and overall[0] > overall[1]:
        overall = None
    try:
        slopes = {(corner, bench): sensitivity({level: results[(corner, bench, level)].get("fc_hz")
                                                for level in LEVELS})
                  for corner in CORNERS for bench in ("ac", "trim")}
    except WindowError as error:
        print(f"cmwindow.py: {error}", file=sys.stderr)
        return 1

    for name, span in windows.items():
        print(f"{name}: {'none' if span is None else f'{span[0]:g} to {span[1]:g} V'}")
    for (corner, bench), slope in slopes.items():
        print(f"sensitivity {corner} {bench}: {slope:.2f} % per 100 mV")
    print(f"window: {'none' if overall is None else f'{overall[0]:g} to {overall[1]:g} V'}")
    if args.doc != "-":
        command = "make cmwindow" if argv is None and len(sys.argv) == 1 else \
            "python3 tools/cmwindow.py " + " ".join(sys.argv[1:] if argv is None else argv)
        Path(args.doc).write_text(document(results, codes, windows, overall, slopes, failures, command))
        print(f"wrote {args.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

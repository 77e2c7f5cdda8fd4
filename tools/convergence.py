#!/usr/bin/env python3
# ==================================================================================================
# convergence.py  Integration-method and time-step check of the transient benches
# ==================================================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit      # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")

# bench: deck, record file, its vectors, figures compared
BENCHES = {
    "tran":     ("benches/tran.sp", "tran.dat", ["vout", "vo"],
                 ("hd3_dbc", "hd2_dbc", "hd3_vo_dbc", "hd2_vo_dbc", "power_mw")),
    "function": ("benches/function.sp", "function.dat", ["vout", "vb", "vds1"],
                 ("reject_db", "settle_us", "vds1_settle_us")),
    "late":     ("benches/late.sp", "late.dat", ["vb", "vds1"], ("settle_us", "vds1_settle_us")),
    "pd":       ("benches/pd.sp", "pd.dat", ["supply", "vb", "vo"],
                 ("i_pd_ua", "wake_vb_us", "wake_vo_us")),
}

RECORD_VECTORS = {record: vectors for _, record, vectors, _ in BENCHES.values()}

# variant: method, step (None keeps the bench's), reltol
VARIANTS = {
    "bench":     (None,   None,   None),
    "gear_step": ("gear", None,   None),
    "gear_fine": ("gear", 0.5e-9, None),
    "trap_fine": ("trap", 0.5e-9, 1e-5),
}

# agreement: dB figures within 0.3 dB, power within 1%, currents within 5% or 20 nA, settling
# within 10% or 0.2 us
DB_TOL      = 0.3
POWER_TOL   = 0.01
CURRENT_TOL = (0.05, 0.02)
SETTLE_TOL  = (0.10, 0.2)

# response shape above the band
AC_START    = 1e3
AC_STOP     = 1e9
BAND_EDGE   = 2e6
PEAK_MAX_DB = 0.5

RECORD_DOC = ROOT / "doc" / "convergence.rst"


class ConvergenceError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------

def variant_deck(bench, variant, corner):
    method, step, reltol = VARIANTS[variant]
    body = kit.bench_text(ROOT / BENCHES[bench][0])
    if method:
        body = re.sub(r"(?m)^\.option\s+method=\w+\s*$", "", body)
        body = f".option method={method}\n" + body
    if reltol:
        body = f".option reltol={reltol:g}\n" + body
    if step:
        body, count = re.subn(r"(?m)^tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s*$",
                              lambda match: f"tran {step:g} {match.group(1)} {match.group(2)} {step:g}",
                              body)
        if count != 1:
            raise ConvergenceError(f"{bench}: no single 'tran tstep tstop tstart tmax' line")
    return kit.corner_header(corner) + body


def ac_deck(corner):
    lines = [kit.corner_header(corner).rstrip(),
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f".include {ROOT / 'benches' / 'supplies.spice'}",
             "VIN   src   0 dc 1.0 ac 1", ".control",
             f"ac dec 100 {AC_START:g} {AC_STOP:g}",
             "wrdata wide.dat v(vout) v(xdut.vo) v(xdut.v1)", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------------------------------

def agree(name, reference, value):
    if name.endswith("_db") or name.endswith("_dbc"):
        return abs(value - reference) <= DB_TOL
    if name.endswith("_mw"):
        return abs(value - reference) <= POWER_TOL * abs(reference)
    if name.endswith("_ua"):
        relative, absolute = CURRENT_TOL
        return abs(value - reference) <= max(relative * abs(reference), absolute)
    relative, absolute = SETTLE_TOL
    return abs(value - reference) <= max(relative * abs(reference), absolute)


def alternation(folder_trap, folder_gear, record, vector):
    """Share of sign changes between successive samples of trap less gear, and its peak in V."""
    trap = measure.read_wrdata(folder_trap / record, RECORD_VECTORS[record])
    gear = measure.read_wrdata(folder_gear / record, RECORD_VECTORS[record])
    residual = trap[vector] - np.interp(trap["x"], gear["x"], gear[vector])
    tail = trap["x"] > trap["x"][-1] / 2
    residual = residual[tail]
    peak = float(np.max(np.abs(residual)))
    large = np.abs(residual) > 0.1 * peak
    pairs = large[1:] & large[:-1]
    if not np.any(pairs):
        return 0.0, peak
    flips = np.sign(residual[1:]) != np.sign(residual[:-1])
    return float(np.sum(flips & pairs) / np.sum(pairs)), peak


def largest_peak(freq, response, floor_db=-40.0):
    """Prominence in dB of the sharpest local maximum of |H| above the band edge.

    Each maximum is measured against the lowest gain within a decade on either side, the lesser
    of the two drops. A capacitive feedthrough rises and stays, so it has no prominence, while a
    lightly damped mode stands out on both sides. Maxima more than floor_db below the gain at
    10 kHz are passed over, because no such mode can move a figure of the benches.
    """
    gain = 20 * np.log10(np.abs(response))
    logf = np.log10(freq)
    level = float(np.interp(4.0, logf, gain)) + floor_db
    best = 0.0
    for index in range(1, freq.size - 1):
        if freq[index] <= BAND_EDGE or gain[index] < level:
            continue
        if not gain[index - 1] < gain[index] >= gain[index + 1]:
            continue
        left = gain[(logf >= logf[index] - 1) & (logf < logf[index])]
        right = gain[(logf > logf[index]) & (logf <= logf[index] + 1)]
        best = max(best, min(gain[index] - left.min(), gain[index] - right.min()))
    return float(best)


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Convergence of ECHTRA's transient benches")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "convergence")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--doc", type=Path, default=RECORD_DOC, help="record to write, - for none")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.corner or list(CORNERS)
    benches = args.bench or list(BENCHES)

    def run(job):
        kind, corner, bench, variant = job
        folder = args.out / corner / bench / variant
        try:
            if kind == "ac":
                kit.run(ac_deck(corner), folder)
                return job, {}, None
            return job, kit.run_bench(variant_deck(bench, variant, corner), folder, post=bench), None
        except (kit.KitError, ConvergenceError) as error:
            # the record is committed, so it names files from the project's root
            return job, {}, str(error).replace(f"{ROOT}/", "")

    jobs = [("tran", corner, bench, variant) for corner in corners for bench in benches
            for variant in VARIANTS]
    jobs += [("ac", corner, "wide", "ac") for corner in corners]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for job, found, error in pool.map(run, jobs):
            results[job[1:]] = found
            if error:
                failures.append(f"{' '.join(job[1:])}: {error}")
                print(f"FAILED {' '.join(job[1:])}: {error}")

    lines = ["=" * 26, "ECHTRA convergence runs", "=" * 26, "",
             ".. Generated by tools/convergence.py. Do not edit by hand.", "",
             "1 Figures", "=========", "",
             "Each transient bench was run four ways at each corner on the schematic: as the bench "
             "is written, with gear at the bench's own step, with gear at 0.5 ns, and trapezoidal at "
             f"0.5 ns with reltol 1e-5. Figures agree when dB figures differ by at most {DB_TOL} dB, "
             f"power by {100 * POWER_TOL:g}%, currents by {100 * CURRENT_TOL[0]:g}% or "
             f"{1e3 * CURRENT_TOL[1]:g} nA and settling times by {100 * SETTLE_TOL[0]:g}% or "
             f"{SETTLE_TOL[1]} us, against gear at 0.5 ns.", "",
             "The figures of every run are given in the next table.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bench", "     - Figure"] + [f"     - {name}" for name in VARIANTS] \
        + ["     - Agree"]
    disagreements = 0
    for corner in corners:
        for bench in benches:
            for name in BENCHES[bench][3]:
                values = [results.get((corner, bench, variant), {}).get(name) for variant in VARIANTS]
                reference = results.get((corner, bench, "gear_fine"), {}).get(name)
                ok = reference is not None and all(value is not None and agree(name, reference, value)
                                                    for value in values)
                disagreements += not ok
                shown = [f"{value:.4g}" if value is not None else "no figure" for value in values]
                lines += [f"   * - {corner}", f"     - {bench}", f"     - {name}"] + \
                    [f"     - {text}" for text in shown] + [f"     - {'yes' if ok else 'no'}"]
                print(f"{corner} {bench} {name}: {' '.join(shown)} {'agree' if ok else 'DIFFER'}")
    lines.append("")

    # trapezoidal ringing and damped modes
    lines += ["2 Ringing and modes above the band", "=================================", "",
              "Trapezoidal ringing is taken as the residual of the trapezoidal run less the gear run "
              "at 0.5 ns over the last half of the record. A numerical mode alternates in sign from "
              "one step to the next. A real mode shows as a peak of the response above "
              f"{BAND_EDGE / 1e6:g} MHz (ac from vin to {AC_STOP / 1e6:g} MHz), whose prominence "
              f"must stay under {PEAK_MAX_DB} dB where it lies within 40 dB of the gain at "
              "10 kHz. The tuning loop's own modes are the loop bench's.", "",
              "The results are listed in the next table.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Residual of vout, tran (uV)", "     - Alternating share",
              "     - Peak of vout, vo, v1 (dB)"]
    for corner in corners:
        try:
            share, peak = alternation(args.out / corner / "tran" / "trap_fine",
                                      args.out / corner / "tran" / "gear_fine", "tran.dat", "vout")
            wide = measure.read_wrdata(args.out / corner / "wide" / "ac" / "wide.dat",
                                       ["vout", "vo", "v1"], complex_data=True)
            rises = [largest_peak(wide["x"], wide[name]) for name in ("vout", "vo", "v1")]
        except (measure.MeasureError, OSError) as error:
            failures.append(f"{corner} ringing: {error}")
            print(f"FAILED {corner} ringing: {error}")
            continue
        disagreements += any(rise > PEAK_MAX_DB for rise in rises)
        lines += [f"   * - {corner}", f"     - {1e6 * peak:.3g}", f"     - {share:.2f}",
                  f"     - {', '.join(f'{rise:.2f}' for rise in rises)}"]
        print(f"{corner} trap residual {1e6 * peak:.3g} uV, alternating {share:.2f}, "
              f"peaks {' '.join(f'{rise:.2f}' for rise in rises)} dB")
    lines.append("")
    if failures:
        lines += ["3 Failed runs", "=============", "", "The runs below gave no figure.", ""]
        lines += [f"- {text}" for text in failures] + [""]

    if str(args.doc) != "-":
        args.doc.write_text("\n".join(lines))
        print(f"wrote {args.doc}")
    return 1 if failures or disagreements else 0


if __name__ == "__main__":
    sys.exit(main())

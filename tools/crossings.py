#!/usr/bin/env python3
# ==================================================================================================
# crossings.py  Shortest benches at the corner crossings
# ==================================================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

# name: process, temp, vdd, res, cap
CROSSINGS = {
    "ss_hot_low":        ("ss", 85,  1.7, "high", "high"),
    "ff_hot_low":        ("ff", 85,  1.7, "low",  "low"),
    "ss_cold_passive_low": ("ss", -40, 1.7, "low",  "low"),
    "ff_hot_passive_high": ("ff", 85,  1.9, "high", "high"),
}

# bench: deck, post argument or None
BENCHES = {
    "ac":           ("benches/ac.sp",              "ac"),
    "tran":         ("benches/tran.sp",            "tran"),
    "noise":        ("benches/noise.sp",           "noise"),
    "function":     ("benches/function.sp",        "function"),
    "late":         ("benches/late.sp",            "late"),
    "startup":      ("benches/startup.sp",         "startup"),
    "startup_slow": ("benches/startup_slow.sp",    "startup_slow"),
    "wake":         ("benches/wake.sp",            "wake"),
    "psrr":         ("benches/psrr.sp",            None),
    "vcmo":         ("benches/vcmo.sp",            None),
    "refs":         ("benches/refs.sp",            "refs"),
    "pd":           ("benches/pd.sp",              "pd"),
    "loop":         ("benches/loop.sp",            None),
    "probe":        ("benches/probe.sp",           None),
    "margin":       ("benches/margin.sp",          None),
}


def run(crossing, bench, out):
    process, temp, vdd, res, cap = CROSSINGS[crossing]
    deck, post = BENCHES[bench]
    header = kit.header(process=process, temp=temp, vdd=vdd, res=res, cap=cap)
    try:
        found = kit.run_bench(header + kit.bench_text(ROOT / deck), out / crossing / bench, post=post)
    except kit.KitError as error:
        raise kit.KitError(f"{crossing} {bench}: {error}") from error
    return crossing, bench, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = Path(args.out)

    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, crossing, bench, out) for crossing, bench in jobs]
        for future in futures:
            try:
                crossing, bench, found = future.result()
            except kit.KitError as error:
                failures += 1
                print(f"FAILED {error}")
                continue
            process, temp, vdd, res, cap = CROSSINGS[crossing]
            shown = ", ".join(f"{name}={value:.5g}" for name, value in sorted(found.items()))
            print(f"{crossing} ({process}, {temp} C, {vdd} V, res {res}, cap {cap}) {bench}: {shown}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

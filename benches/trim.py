#!/usr/bin/env python3
# ==================================================================================================
# trim.py  Trim search at 27 C and 1.8 V, then one bench
# ==================================================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit      # noqa: E402
import measure  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD  = 1.8
TARGET_HZ = 1e6

# benches that can follow the search; each has a post step of the same name
FINAL = {
    "ac":   "benches/ac.sp",
    "tran": "benches/tran.sp",
}


def deck(bench_path, header, netlist, code):
    return kit.bench_deck(bench_path, header, netlist, code)


def simulate(bench, header, netlist, code, folder):
    """One bench at one code, with its post figures."""
    return kit.run_bench(deck(ROOT / FINAL[bench], header, netlist, code), folder, post=bench)


def main(argv):
    if len(argv) != 2 or argv[1] not in FINAL:
        print(f"usage: trim.py {'|'.join(FINAL)}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        header, netlist, folder = kit.command_inputs()
        temp = float(kit.environment("SIGNOFF_TEMP"))
        vdd = float(kit.environment("SIGNOFF_VDD"))

        # search at 27 C and 1.8 V on this corner's models
        search = kit.retarget(header, temp=TRIM_TEMP, vdd=TRIM_VDD)

        def cutoff(code):
            return simulate("ac", search, netlist, code, folder / "search" / f"code_{code:02d}")["fc_hz"]

        code, found, table = measure.trim_search(cutoff, target=TARGET_HZ)
        for item, value in table.items():
            print(f"search code {item:2d}: {value:.6g} Hz")

        # the bench where the row asks, with the trimmed code
        here = kit.retarget(header, temp=temp, vdd=vdd)
        final = simulate(bench, here, netlist, code, folder / "final")
    except (kit.KitError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"fc_search_hz = {found:.6g}")
    for name, value in final.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ==================================================================================================
# trim.py  Trim search at 27 C and 1.8 V, then one bench
# ==================================================================================================

import os
import re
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


class TrimError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def flatten(path, netlist):
    """Deck text with its bench includes inlined; the IP's cells come from the sign-off netlist."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target == (ROOT / "ip" / "echtra.spice").resolve():
            lines.append(f".include {netlist}")
            lines += [item for item in target.read_text().splitlines()
                      if not re.match(r"(?i)^\.include\s", item)]
        elif target.parent == path.parent.resolve():
            lines += flatten(target, netlist).splitlines()
        else:
            raise TrimError(f"{path.name} includes {target}, which the trim search cannot place")
    return "\n".join(lines) + "\n"


def deck(bench_path, header, netlist, code):
    body = flatten(bench_path, netlist)
    body, count = re.subn(r"(?m)^\.param\s+code\s*=\s*\S+", f".param code = {code}", body)
    if count != 1:
        raise TrimError(f"{bench_path.name} sets no single trim code")
    return header.rstrip() + "\n" + body.partition("\n")[2]


def simulate(bench, header, netlist, code, folder):
    """One bench at one code, with its post figures."""
    return kit.run_bench(deck(ROOT / FINAL[bench], header, netlist, code), folder, post=bench)


def main(argv):
    if len(argv) != 2 or argv[1] not in FINAL:
        print(f"usage: trim.py {'|'.join(FINAL)}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))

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
    except (TrimError, kit.KitError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"fc_search_hz = {found:.6g}")
    for name, value in final.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

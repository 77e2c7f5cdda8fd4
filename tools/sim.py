#!/usr/bin/env python3
# ==================================================================================================
# sim.py  Whole ECHTRA at the typical corner
# ==================================================================================================

import re
import subprocess
import sys

CONFIG = "signoff/echtra.toml"

# bench, figure, label, unit, scale
FIGURES = [
    ("ac",   "fc_hz",       "cutoff",           "MHz", 1e-6),
    ("ac",   "gain_10k_db", "gain at 10 kHz",   "dB",  1.0),
    ("tran", "hd3_dbc",     "HD3, 200 kHz",     "dBc", 1.0),
    ("tran", "power_mw",    "power",            "mW",  1.0),
]


def bench_figures(bench):
    """Figures of one bench at tt, nominal, from signoff's design-time simulation."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("sim.py: signoff is not on PATH")
    output = done.stdout + done.stderr
    line = re.search(rf"(?m)^{bench} tt: (.*)$", output)
    if done.returncode != 0 or not line:
        sys.stderr.write(output)
        raise SystemExit(f"sim.py: bench {bench} gave no figures")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+\d.eE]+)", line.group(1))}


def main():
    results = {bench: bench_figures(bench) for bench in sorted({row[0] for row in FIGURES})}
    print("ECHTRA at tt, 1.8 V, 27 C, code 32 (extracted core, tuning block and buffer schematic)")
    for bench, name, label, unit, scale in FIGURES:
        if name not in results[bench]:
            raise SystemExit(f"sim.py: bench {bench} printed no {name}")
        print(f"  {label:<18s} {results[bench][name] * scale:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

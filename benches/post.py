#!/usr/bin/env python3
# ==================================================================================================
# post.py  Figures from the ECHTRA bench records
# ==================================================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kit  # noqa: E402
import measure  # noqa: E402
import numpy as np  # noqa: E402

FULL_SCALE_RMS = 0.4 / (2 * math.sqrt(2))
TONE_HZ        = 200e3
BLOCKER_HZ     = 4e6
RAMP_END       = 1e-6
LATE_END       = 21e-6
SETTLE_BAND    = 0.01
PD_WINDOW      = (100e-6, 119e-6)
PD_FALL        = 120e-6


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def show(name, value, digits=6):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# --------------------------------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------------------------------

def response(path, vectors):
    """Cutoff and 10 kHz gain of the first vector of an ac record; the record's vectors."""
    data = measure.read_wrdata(path, vectors, complex_data=True)
    gain = 20 * np.log10(np.abs(data[vectors[0]]))
    show("fc_hz", measure.cutoff(data["x"], gain))
    show("gain_10k_db", measure.gain_at(data["x"], gain, 10e3))
    return data


def ac(where):
    data = response(where / "ac.dat", ["vout", "vo"])

    # Q at the core's output, so the buffer's pole does not bias it
    f0, q = measure.resonance(data["x"], data["vo"])
    show("f0_hz", f0)
    show("q", q)


def core(where):
    response(where / "core.dat", ["vo"])


def tran(where):
    data = measure.read_wrdata(where / "tran.dat", ["vout", "vo"])
    for node, suffix in (("vout", ""), ("vo", "_vo")):
        for harmonic in (3, 2):
            show(f"hd{harmonic}{suffix}_dbc", measure.harmonic_dbc(data["x"], data[node], TONE_HZ,
                                                                  harmonic=harmonic, periods=2))


def settling(data, start):
    """vb and the replica's Vds1, each to 1% of its final value."""
    show("settle_us", 1e6 * measure.settle_time(data["x"], data["vb"], start, SETTLE_BAND))
    show("vds1_settle_us", 1e6 * measure.settle_time(data["x"], data["vds1"], start, SETTLE_BAND))


def function(where):
    data = measure.read_wrdata(where / "function.dat", ["vout", "vb", "vds1"])
    time = data["x"]

    # the 4 MHz blocker is the 20th multiple of the 200 kHz tone, so one coherent DFT takes both
    blocker = measure.harmonic_dbc(time, data["vout"], TONE_HZ, harmonic=round(BLOCKER_HZ / TONE_HZ),
                                   periods=2)
    show("reject_db", -blocker)
    settling(data, RAMP_END)


def late(where):
    settling(measure.read_wrdata(where / "late.dat", ["vb", "vds1"]), LATE_END)


def refs(where):
    """Supply current of each reference case over the normal current, from the deck's figures."""
    found = kit.figures((where / "run.log").read_text())
    normal = found.get("i_normal_ua")
    if normal is None or not normal > 0:
        raise measure.MeasureError("run.log holds no positive i_normal_ua")
    for case in ("vref_missing", "iref_missing", "vref_late"):
        value = found.get(f"i_{case}_ua")
        if value is None:
            raise measure.MeasureError(f"run.log holds no i_{case}_ua")
        show(f"{case}_ratio", value / normal)


def pd(where):
    data = measure.read_wrdata(where / "pd.dat", ["supply", "vb", "vo"])
    show("i_pd_ua", 1e6 * measure.window_mean(data["x"], data["supply"], *PD_WINDOW), 4)
    show("wake_vb_us", 1e6 * measure.settle_time(data["x"], data["vb"], PD_FALL, SETTLE_BAND))
    show("wake_vo_us", 1e6 * measure.settle_time(data["x"], data["vo"], PD_FALL, SETTLE_BAND))


def noise(where):
    log = (where / "noise.txt").read_text()
    total = re.findall(r"(?m)^onoise_total\s*=\s*([-+\d.eE]+)", log)
    if len(total) != 1:
        raise measure.MeasureError("noise.txt holds no single onoise_total")
    vn = float(total[0])
    if not vn > 0:
        raise measure.MeasureError("onoise_total is not positive")
    show("vn_uvrms", vn * 1e6)
    show("dr_db", 20 * math.log10(FULL_SCALE_RMS / vn))

    # device totals: integrated generators whose parent is no generator of its own
    found = dict((name, float(value)) for name, value in
                 re.findall(r"(?m)^onoise_total\.([\w.]+)\s*=\s*([-+\d.eE]+)", log))
    devices = {name: value ** 2 for name, value in found.items()
               if name.rpartition(".")[0] not in found}
    if not devices:
        raise measure.MeasureError("noise.txt holds no noise contributions")
    core = sum(power for name, power in devices.items() if ".xcore." in name)
    show("core_share_pct", 100 * core / vn ** 2, 4)
    for rank, (name, power) in enumerate(sorted(devices.items(), key=lambda item: -item[1])[:6], 1):
        print(f"contributor {rank}: {name} {100 * power / vn ** 2:.3g} %")


BENCHES = {"ac": ac, "core": core, "tran": tran, "function": function, "late": late,
           "noise": noise, "refs": refs, "pd": pd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder())
    except (measure.MeasureError, OSError) as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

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

# vb to 0.1% and the outputs to 1 mV, each final value the mean of a window well after its row's
# deadline
VB_BAND        = 1e-3
OUT_BAND       = 1e-3
RAMPS          = {"startup": (1e-6, (60e-6, 80e-6)), "startup_slow": (100e-6, (160e-6, 180e-6))}
WAKE_FALL      = 5e-6
WAKE_WINDOW    = (40e-6, 60e-6)
LATE_WINDOW    = (60e-6, 80e-6)
PD_OP_MAX_UA   = 5.0
CONTRIBUTORS   = 10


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


def settled(name, data, node, start, window, relative=None, band=None):
    """Time from start until a node stays within its band of the mean over a late window."""
    final = measure.window_mean(data["x"], data[node], *window)
    width = relative * abs(final) if relative is not None else band
    show(name, 1e6 * measure.settle_to(data["x"], data[node], start, width, final))
    return final


def asserted_level(signal):
    top = float(np.max(signal))
    if not top > 0:
        raise measure.MeasureError("hold never rises")
    return top


def function(where):
    data = measure.read_wrdata(where / "function.dat", ["vout", "vb"])
    time = data["x"]

    # the 4 MHz blocker is the 20th multiple of the 200 kHz tone, so one coherent DFT takes both
    blocker = measure.harmonic_dbc(time, data["vout"], TONE_HZ, harmonic=round(BLOCKER_HZ / TONE_HZ),
                                   periods=2)
    show("reject_db", -blocker)
    show("settle_us", 1e6 * measure.settle_time(time, data["vb"], RAMP_END, SETTLE_BAND))


def late(where):
    data = measure.read_wrdata(where / "late.dat", ["vb"])
    settled("vb_settle_us", data, "vb", LATE_END, LATE_WINDOW, relative=VB_BAND)


def ramp(where, bench):
    """vb's and the supply current's peaks over their final values, and settling, after a ramp."""
    data = measure.read_wrdata(where / f"{bench}.dat", ["vb", "vout", "hold", "supply"])
    end, window = RAMPS[bench]
    vb = settled("vb_settle_us", data, "vb", end, window, relative=VB_BAND)
    settled("vout_settle_us", data, "vout", end, window, band=OUT_BAND)
    supply = measure.window_mean(data["x"], data["supply"], *window)
    if not supply > 0:
        raise measure.MeasureError("final supply current is not positive")
    show("vb_over_mv", 1e3 * (measure.peak_after(data["x"], data["vb"], 0.0) - vb))
    show("supply_peak_ratio", measure.peak_after(data["x"], data["supply"], 0.0) / supply)
    show("supply_ua", 1e6 * supply)
    hold = measure.window_mean(data["x"], data["hold"], *window)
    if abs(hold) > 0.1:
        raise measure.MeasureError(f"hold is still asserted at {hold:.3g} V at the end")
    show("hold_edges", measure.crossings(data["x"], data["hold"], 0.5 * asserted_level(data["hold"])))


def startup(where):
    ramp(where, "startup")


def startup_slow(where):
    ramp(where, "startup_slow")


def wake(where):
    """Wake-up from the powered-down operating point: hold's edges and each net's settling."""
    found = kit.figures((where / "run.log").read_text())
    hold_op, supply_op = found.get("op_hold_v"), found.get("op_supply_ua")
    if hold_op is None or supply_op is None:
        raise measure.MeasureError("run.log holds no powered-down operating point")
    if not supply_op < PD_OP_MAX_UA:
        raise measure.MeasureError(f"the operating point draws {supply_op:.4g} uA, not power-down")
    data = measure.read_wrdata(where / "wake.dat", ["vb", "vo", "vout", "hold"])
    if not hold_op > 0.5 * asserted_level(data["hold"]):
        raise measure.MeasureError(f"hold is {hold_op:.3g} V at the operating point, not asserted")
    show("hold_edges", measure.crossings(data["x"], data["hold"], 0.5 * hold_op))
    settled("vb_us", data, "vb", WAKE_FALL, WAKE_WINDOW, relative=VB_BAND)
    settled("vo_us", data, "vo", WAKE_FALL, WAKE_WINDOW, band=OUT_BAND)
    settled("vout_us", data, "vout", WAKE_FALL, WAKE_WINDOW, band=OUT_BAND)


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
    data = measure.read_wrdata(where / "pd.dat", ["supply"])
    show("i_pd_ua", 1e6 * measure.window_mean(data["x"], data["supply"], *PD_WINDOW), 4)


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

    devices = contributors(log)
    core = sum(power for name, power in devices.items() if ".xcore." in name)
    show("core_share_pct", 100 * core / vn ** 2, 4)
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:CONTRIBUTORS]
    for rank, (name, power) in enumerate(ranked, 1):
        print(f"contributor {rank}: {name} {1e6 * math.sqrt(power):.4g} uVrms "
              f"{100 * power / vn ** 2:.3g} %")


def contributors(log):
    """Each device's integrated output noise power, transistors and resistors alike."""
    # transistors: integrated generators whose parent is no generator of its own
    found = dict((name, float(value)) for name, value in
                 re.findall(r"(?m)^onoise_total\.([\w.]+)\s*=\s*([-+\d.eE]+)", log))
    devices = {name: value ** 2 for name, value in found.items()
               if name.rpartition(".")[0] not in found}

    # resistors: the kit's resistor is a body and two heads inside x0, each printed with its
    # thermal and flicker parts, which the unsuffixed line already sums
    for name, value in re.findall(r"(?m)^onoise_total_(r[\w.]*)\s*=\s*([-+\d.eE]+)", log):
        if name.endswith(("_thermal", "_1overf")):
            continue
        device = name.rpartition(".")[0] if "." in name else name
        device = device[:-len(".x0")] if device.endswith(".x0") else device
        devices[device] = devices.get(device, 0.0) + float(value) ** 2

    if not devices:
        raise measure.MeasureError("noise.txt holds no noise contributions")
    return devices


BENCHES = {"ac": ac, "core": core, "tran": tran, "function": function, "late": late,
           "startup": startup, "startup_slow": startup_slow, "wake": wake,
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

#!/usr/bin/env python3
# ==================================================================================================
# plots.py  Datasheet curves from the sign-off run and the model records
# ==================================================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model_records as records  # noqa: E402

SIGNOFF_AC = ROOT / "build" / "signoff" / "echtra" / "spec" / "ac"
CORNERS = records.CORNERS
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.0, 3.8)
DPI = 100


class PlotError(Exception):
    pass


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# --------------------------------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------------------------------

def response(runs, out):
    """|vout/vin| at the untrimmed code at each corner, from the sign-off run's ac records."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = Path(runs) / corner / "ac.dat"
        try:
            data = measure.read_wrdata(path, ["vout", "vo"], complex_data=True)
        except measure.MeasureError as error:
            raise PlotError(f"{error} (run signoff run signoff/echtra.toml)") from error
        gain = 20 * np.log10(np.abs(data["vout"]))
        axes.semilogx(data["x"], gain, color=COLOURS[corner], label=corner)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Response at code 32, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, out)


def distortion(rows, out):
    """HD3 and HD2 against amplitude at 200 kHz, model, with the transistors' HD3."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model = records.pick(rows, record="amplitude", source="model", corner=corner)
        for figure_name, style, label in (("hd3_dbc", "-o", "HD3"), ("hd2_dbc", "--s", "HD2")):
            points = sorted((row["mvpp"], row["value"]) for row in model
                            if row["figure"] == figure_name and row["value"] is not None)
            if not points:
                raise PlotError(f"the records hold no {figure_name} at {corner}")
            axes.plot(*zip(*points), style, color=COLOURS[corner], markersize=3,
                      label=f"{label} {corner}")
        check = [(row["mvpp"], row["value"]) for row in records.pick(
            rows, record="amplitude", source="transistor", corner=corner, figure="hd3_dbc")
            if row["value"] is not None]
        if check:
            axes.plot(*zip(*check), "x", color=COLOURS[corner], markersize=8,
                      label=f"HD3 {corner}, transistors")
    axes.axhline(records.HD3_LIMIT_DBC, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("Input amplitude (mVpp)")
    axes.set_ylabel("Harmonic (dBc)")
    axes.set_title("Distortion at 200 kHz, model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, out)


def trim(rows, out):
    """Cutoff against the trim code at each corner and temperature, model."""
    figure, axes = plt.subplots(figsize=SIZE)
    model = records.pick(rows, record="codes", source="model", figure="fc_hz")
    styles = {-40.0: ":", 27.0: "-", 85.0: "--"}
    for corner in CORNERS:
        for temp in sorted({row["temp"] for row in model}):
            points = sorted((row["code"], row["value"] / 1e6) for row in model
                            if row["corner"] == corner and row["temp"] == temp
                            and row["value"] is not None)
            if not points:
                raise PlotError(f"the records hold no cutoff at {corner}, {temp:g} C")
            axes.plot(*zip(*points), styles.get(temp, "-"), color=COLOURS[corner],
                      label=f"{corner} {temp:g} C")
    axes.axhspan(records.TRIM_WINDOW[0] / 1e6, records.TRIM_WINDOW[1] / 1e6, color="grey",
                 alpha=0.2)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Cutoff (MHz)")
    axes.set_title("Cutoff against trim code, model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, out)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("curve", choices=("response", "distortion", "trim"))
    parser.add_argument("--runs", help="folder of the run's corners")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv[1:])
    try:
        if args.curve == "response":
            response(args.runs or SIGNOFF_AC, args.out)
        else:
            rows = records.read(args.runs or records.RUNS)
            (distortion if args.curve == "distortion" else trim)(rows, args.out)
    except (PlotError, records.RecordError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

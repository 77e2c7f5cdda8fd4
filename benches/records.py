#!/usr/bin/env python3
# ==================================================================================================
# records.py  Long records of one corner by the model
# ==================================================================================================

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit        # noqa: E402
import measure    # noqa: E402
import ota_model  # noqa: E402
from model_records import FIELDS  # noqa: E402

# distortion against amplitude, at every corner
AMPLITUDES_MVPP = (100, 200, 300, 400, 500, 600, 700, 800)
TONE_HZ         = 200e3

# distortion against frequency, at the typical corner
FREQUENCY_CORNERS = ("tt",)
FREQUENCIES_HZ    = (20e3, 50e3, 100e3, 150e3, 200e3, 300e3, 400e3)
FREQUENCY_MVPP    = 400

# the transistors' own figure beside the model's
CHECK_MVPP = 400

# cutoff against the trim code; the transistors at the checked codes
TEMPERATURES = (-40, 27, 85)
CODES        = range(kit.CODES)
CHECK_CODES  = (0, kit.MID_CODE, kit.CODES - 1)

# the filter settles from its operating point, then two whole periods are read
SETTLE  = 15e-6
PERIODS = 2



class RecordError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

def tone_deck(header, netlist, mvpp, tone_hz, code=kit.MID_CODE):
    stop = SETTLE + PERIODS / tone_hz
    source = f"VIN   src   cm dc 0 sin(0 {mvpp / 2000:g} {tone_hz:g})"
    control = ["save v(vout)", f"tran 2n {stop:.6g} 0 5n", "wrdata tone.dat v(vout)"]
    return kit.fixture_deck(header, netlist, source, control, code)


def harmonics(folder, tone_hz):
    data = measure.read_wrdata(Path(folder) / "tone.dat", ["vout"])
    return {f"hd{order}_dbc": measure.harmonic_dbc(data["x"], data["vout"], tone_hz,
                                                   harmonic=order, periods=PERIODS)
            for order in (2, 3)}


def model_tone(header, netlist, core, mvpp, tone_hz, folder):
    kit.run(ota_model.swap_core(tone_deck(header, netlist, mvpp, tone_hz), core), folder,
            name="tone")
    return harmonics(folder, tone_hz)


def transistor_tone(header, netlist, mvpp, tone_hz, folder):
    kit.run(tone_deck(header, netlist, mvpp, tone_hz), folder, name="tone")
    return harmonics(folder, tone_hz)


# --------------------------------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------------------------------

class Record:
    """Rows of the record file; a point that fails is kept with its reason."""

    def __init__(self, path, temp):
        self.path = path
        self.temp = temp
        self.rows = []
        self.failed = 0

    def point(self, record, source, run, temp=None, code=kit.MID_CODE, mvpp="", tone_hz=""):
        place = dict(record=record, source=source, temp=self.temp if temp is None else temp,
                     code=code, mvpp=mvpp, tone_hz=tone_hz)
        try:
            figures = run()
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise RecordError(f"{name} is not finite")
        except (RecordError, ota_model.ModelError, kit.KitError, measure.MeasureError, KeyError,
                OSError) as error:
            self.failed += 1
            self.rows.append(dict(place, figure="", value="", error=str(error)))
            print(f"{record} {source} {place}: failed: {error}", file=sys.stderr)
            self.write()
            return {}
        for name, value in figures.items():
            self.rows.append(dict(place, figure=name, value=f"{value:.6g}", error=""))
        self.write()
        return figures

    def write(self):
        with open(self.path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS)
            writer.writeheader()
            writer.writerows(self.rows)


def main(argv):
    if len(argv) != 1:
        print("usage: records.py (run by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              "SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = kit.command_inputs()
        corner = kit.environment("SIGNOFF_CORNER")
        temp = float(kit.environment("SIGNOFF_TEMP"))
        record = Record(folder / "records.csv", temp)

        # model terms at the untrimmed code at the corner's own temperature
        _, _, core = ota_model.filter_terms(header, netlist, folder / "terms", kit.MID_CODE)

        # distortion against amplitude, and the transistors' figure at one amplitude
        for mvpp in AMPLITUDES_MVPP:
            record.point("amplitude", "model",
                         lambda: model_tone(header, netlist, core, mvpp, TONE_HZ,
                                            folder / "amplitude" / f"{mvpp}mvpp"),
                         mvpp=mvpp, tone_hz=TONE_HZ)
        record.point("amplitude", "transistor",
                     lambda: transistor_tone(header, netlist, CHECK_MVPP, TONE_HZ,
                                             folder / "amplitude" / "transistor"),
                     mvpp=CHECK_MVPP, tone_hz=TONE_HZ)

        # distortion against frequency
        if corner in FREQUENCY_CORNERS:
            for tone_hz in FREQUENCIES_HZ:
                record.point("frequency", "model",
                             lambda: model_tone(header, netlist, core, FREQUENCY_MVPP, tone_hz,
                                                folder / "frequency" / f"{tone_hz / 1e3:g}khz"),
                             mvpp=FREQUENCY_MVPP, tone_hz=tone_hz)

        # cutoff at every trim code and temperature, with the model's terms taken again at each
        for point_temp in TEMPERATURES:
            here = kit.retarget(header, temp=point_temp)
            for code in CODES:
                where = folder / "codes" / f"temp_{point_temp}" / f"code_{code:02d}"
                record.point("codes", "model",
                             lambda: {"fc_hz": ota_model.model_ac(here, netlist, where,
                                                                  code)[2]["fc_hz"]},
                             temp=point_temp, code=code)
                if code in CHECK_CODES:
                    record.point("codes", "transistor",
                                 lambda: {"fc_hz": ota_model.transistor_ac(
                                     here, netlist, where / "transistor", code)["fc_hz"]},
                                 temp=point_temp, code=code)
        record.write()
    except (RecordError, ota_model.ModelError, kit.KitError, ValueError, OSError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    points = sum(1 for row in record.rows if not row["error"])
    print(f"record_points = {points}")
    print(f"record_failures = {record.failed}")
    return 1 if record.failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

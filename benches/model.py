#!/usr/bin/env python3
# ==================================================================================================
# model.py  Model filter against the transistor filter, one corner
# ==================================================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit        # noqa: E402
import measure    # noqa: E402
import ota_model  # noqa: E402

CODE = kit.MID_CODE


def main(argv):
    if len(argv) != 1:
        print("usage: model.py (run by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              "SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = kit.command_inputs()

        # the model filter, its OTA terms from the blocks at the loop's own operating point,
        # and the transistor filter, through one bench and one measurement
        point, terms, model = ota_model.model_ac(header, netlist, folder, CODE)
        transistor = ota_model.transistor_ac(header, netlist, folder / "transistor", CODE)
        fc_model, fc_transistor = model["fc_hz"], transistor["fc_hz"]
        if not (fc_model > 0 and fc_transistor > 0):
            raise ota_model.ModelError("a cutoff is not positive")
    except (ota_model.ModelError, kit.KitError, measure.MeasureError, KeyError, ValueError,
            OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    offset = 100 * (fc_model / fc_transistor - 1)
    for node in ("vb", "vbc", "vcp"):
        print(f"op_{node}_v = {point[node]:.6g}")
    for name in ota_model.OTAS:
        print(f"{name}_gp_us = {1e6 * terms[name]['gp']:.6g}")
        print(f"{name}_gn_us = {1e6 * terms[name]['gn']:.6g}")
        print(f"{name}_go_ns = {1e9 * terms[name]['go']:.6g}")
    print(f"q_model = {model['q']:.6g}")
    print(f"q_transistor = {transistor['q']:.6g}")
    print(f"fc_model_hz = {fc_model:.6g}")
    print(f"fc_transistor_hz = {fc_transistor:.6g}")
    print(f"fc_offset_pct = {offset:.4g}")
    print(f"fc_error_pct = {abs(offset):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

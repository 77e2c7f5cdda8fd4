#!/usr/bin/env python3
# ==================================================================================================
# plot_layout.py  PNG picture of a GDS layout
# ==================================================================================================
# Runs under a Python that has KLayout's module, such as /opt/eda/bin/python3. Only the drawn
# layers of LAYERS are shown, since cuts and implants grey the picture at this scale.

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# drawn layer: (GDS layer, datatype), fill colour, dither pattern
LAYERS = [
    ("nwell", (64, 20), 0xc8c8ff, 1),
    ("diff",  (65, 20), 0x3cb44b, 0),
    ("tap",   (65, 44), 0x9fd8a4, 0),
    ("poly",  (66, 20), 0xe6194b, 0),
    ("met1",  (68, 20), 0x4363d8, 5),
    ("met2",  (69, 20), 0xf58231, 5),
    ("met3",  (70, 20), 0x911eb4, 9),
    ("capm",  (89, 44), 0xbfbfbf, 0),
    ("met4",  (71, 20), 0x42d4f4, 13),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a PNG.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "echtra_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "echtra_core_layout.png"))
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).exists():
        print(f"plot_layout.py: error: {Path(args.gds).name} does not exist; run make layout first",
              file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    for name, (number, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    layout = view.cellview(0).layout()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 1, 2, 0, db.DBox(), False)
    shown = out.resolve().relative_to(ROOT) if out.resolve().is_relative_to(ROOT) else out.name
    print(f"wrote {shown}: {out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

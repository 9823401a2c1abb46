"""The routed logic's layout as a PNG, from the flow's final GDS (run with $PYTHON_EXE, which has klayout)."""
import argparse
from pathlib import Path

import klayout.lay as lay

# metal layers in drawing order
LAYERS = [
    ("M1", "19/0", 0xc8c8c8, 5),
    ("M2", "20/0", 0x2f6fd6, 5),
    ("M3", "30/0", 0xd23a2a, 5),
    ("M4", "40/0", 0x2a9a3a, 9),
    ("M5", "50/0", 0xe08a00, 9),
    ("M6", "60/0", 0x8a3ac0, 13),
]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--pixels", type=int, default=600)
args = parser.parse_args()
if not Path(args.gds).is_file():
    raise SystemExit(f"no GDS at {args.gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, False)
view.clear_layers()
for name, source, colour, pattern in LAYERS:
    layer = lay.LayerPropertiesNode()
    layer.name = name
    layer.source = source
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = pattern
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(args.png, args.pixels, args.pixels)

# Picture of the drawn core
#
# Draws doc/srd_biquad.png from build/gds/srd_biquad.gds with KLayout's LayoutView (make picture).

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/srd_biquad.gds"
PNG = ROOT / "doc/srd_biquad.png"

# layer, fill colour, dither pattern
STYLE = [
    ((31, 0), 0x8fb0d8, 1), ((1, 0), 0x40a040, 0), ((5, 0), 0xd03030, 0), ((8, 0), 0x3050c0, 0),
    ((10, 0), 0xc09030, 0), ((30, 0), 0x9040c0, 0), ((50, 0), 0x30a0a0, 1), ((67, 0), 0x808080, 2),
    ((126, 0), 0xe0a060, 3),
]

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make gds first")

# Load the layout and show the chosen layers only
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.max_hier()
for layer, colour, pattern in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer[0]}/{layer[1]}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture
view.save_image_with_options(str(PNG), 560, 650, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")

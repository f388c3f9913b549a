import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0),
         (50, 0), (10, 25), (50, 25)}

source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/colcore.gds")
image = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/colcore_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.load_layout(source, False)
view.load_layer_props(LAYERS)
view.max_hier()

# Only the drawn layers of the devices and the four metals are shown, so the picture stays
# readable and small.
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.zoom_fit()
view.save_image(image, 620, 1140)
print(f"wrote {image}, {os.path.getsize(image) // 1024} kB")

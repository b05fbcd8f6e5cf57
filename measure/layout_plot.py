"""Layout picture of OpampB for the documentation; run with the kit's KLayout Python."""

import os
import sys

import klayout.lay as lay

from measure import records

GDS = "build/layout/opampb.gds"
PNG = "doc/plots/opampb_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

try:
    records.stamped(os.path.dirname(GDS))
except records.ReadoutError as error:
    sys.exit(f"layout plot: {error}")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 870)
print(PNG, file=sys.stderr)

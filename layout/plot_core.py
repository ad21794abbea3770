# Picture of the drawn core for doc/core_layout.png: python layout/plot_core.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pacsi_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 1000, 700)
print(f"{png}: {os.path.getsize(png) // 1024} kB")

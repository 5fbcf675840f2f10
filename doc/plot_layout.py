"""Writes doc/core_layout.png, a picture of the drawn core, from the GDS that `make layout` builds
(build/layout/core.gds), with the kit's KLayout layer colours, or another drawn block's picture
at another size. Run with $PYTHON_EXE (it has the klayout module):
$PYTHON_EXE doc/plot_layout.py [GDS] [PNG] [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (700, 960)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    sys.exit(f"plot_layout: {gds} is missing: run make layout first")
if not os.path.exists(lyp):
    sys.exit(f"plot_layout: the kit's layer properties {lyp} are missing")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}")

# Layout snapshot
# Run as: klayout -zz -r layout/snapshot.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL.png
import os

import pya

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 600)
print(f"snapshot: wrote {png}")

# Writes the PNG of the drawn sensor core for the design notes (doc/sensor_core_layout.png).
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 640, 780)

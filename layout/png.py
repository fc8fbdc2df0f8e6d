# Generates doc/mixer-layout.png from build/layout/mixer.gds (make layout first).
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/mixer.gds", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/mixer-layout.png", 900, 820)

# PNG of the routed control block: klayout -zz -r flow/image.py -rd gds=GDS -rd png=PNG
import os

import pya

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(platform, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)

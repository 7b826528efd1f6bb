import os
import sys

import pya

source = os.environ.get("WEF_CORE_GDS", "build/layout/wef_core.gds")
target = os.environ.get("WEF_CORE_PNG", "doc/layout_wef_core.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 1100)
print(f"wrote {target}")

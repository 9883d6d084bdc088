# Phenda sampler layout picture

import os

import pya

LAYOUT = globals().get("layout", "build/gds/phenda_sampler.gds")
IMAGE = globals().get("image", "doc/phenda_sampler_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

print(f"drawing {LAYOUT}")
view = pya.LayoutView()
view.load_layout(LAYOUT, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(IMAGE, 1600, 400)
print(f"wrote {IMAGE}")

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Implants, markers and the PCells' own texts only clutter a picture this small.
hidden = {14, 7, 40, 51, 63, 32, 129}
for layer in view.each_layer():
    if layer.source_layer in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 700, 1300)  # noqa: F821 (set by -rd)

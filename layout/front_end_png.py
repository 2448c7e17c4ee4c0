# drum-gauge front end layout picture

import os

import pya

# Draw the whole cell in the kit's layer colours on white
view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 900)
print(f"wrote {png}")

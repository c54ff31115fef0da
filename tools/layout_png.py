# Layout picture of the core

import os

import pya

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
GDS = os.environ.get("LDO_CORE_GDS", "build/layout/ldo_core.gds")
PNG = os.environ.get("LDO_CORE_PNG", "doc/ldo_core.png")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide implants, fill markers and text so that the wiring reads
hidden = {7, 14, 28, 32, 63, 111, 128, 51, 52, 40}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer in hidden or props.source_datatype != 0:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# write a picture as tall as the core
box = view.active_cellview().cell.dbbox()
height = 1000
width = int(height * box.width() / box.height())
view.zoom_box(box)
print(f"writing {PNG}, {width} by {height} pixels")
view.save_image(PNG, width, height)

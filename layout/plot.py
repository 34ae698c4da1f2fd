import os

import pya

# gds and png are set by klayout -rd
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# markers and PCell texts
hidden = {(63, 0), (51, 0), (52, 0), (8, 2), (5, 2), (128, 0), (111, 0), (40, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.zoom_fit()
outline = view.cellview(0).layout().top_cell().dbbox()
width = 800
view.save_image(png, width, round(width * outline.height() / outline.width()))

# usage: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
# Draws the top cell of a GDS as a PNG with the kit's layer colours.

import os
import klayout.db as db
import klayout.lay as lay

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# fill and via layers blur the picture at this scale, so only wells, devices and metals are shown
shown = {(1, 0), (5, 0), (14, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(node, props)
    node.next()

bbox = view.cellview(0).layout().top_cell().dbbox()
view.zoom_fit()
view.save_image(png, 900, round(900 * bbox.height() / bbox.width()))

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# LAYER COLOURS
colours = {(1, 0): "#30a030", (5, 0): "#d02020", (8, 0): "#2040d0", (10, 0): "#c0a000",
           (30, 0): "#a040c0", (50, 0): "#40a0a0", (67, 0): "#c06020", (36, 0): "#202020",
           (126, 0): "#e080e0", (134, 0): "#606060", (31, 0): "#a0a0a0"}
layout = view.cellview(0).layout()
view.clear_layers()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in colours:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = int(colours[(info.layer, info.datatype)][1:], 16)
    props.frame_color = props.fill_color
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 640, 720)

# Renders a GDS to a PNG with KLayout's Python module: python3 plot_layout.py CELL.gds OUT.png [WIDTH]
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers and their colours, lowest first
LAYERS = [
    ((64, 20), 0x9fd39f, "nwell"),
    ((65, 20), 0x2e9e3c, "diff"),
    ((66, 20), 0xc03030, "poly"),
    ((67, 20), 0x5a5ad0, "li1"),
    ((68, 20), 0x3d8fd6, "met1"),
    ((69, 20), 0xd4a017, "met2"),
    ((70, 20), 0x9b45c4, "met3"),
    ((71, 20), 0xd87a2a, "met4"),
    ((72, 20), 0x707070, "met5"),
    ((89, 44), 0xe040e0, "capm"),
]

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 400

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
colours = {key: colour for key, colour, _ in LAYERS}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colours
    if props.visible:
        props.fill_color = props.frame_color = colours[key]
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
view.save_image(png, width, height)

# Draws a cell's or the block's GDS to a PNG, for the documents.
# klayout -zz -r doc/picture.py -rd gds=build/gds/weft_buf_1.gds -rd out=doc/weft_buf_1.png
import pya

# layer, colour, pattern; drawn bottom to top
LAYERS = [
    ((1, 0), 0x33AA33, 0),
    ((14, 0), 0xDDAA00, 5),
    ((28, 0), 0x885588, 9),
    ((5, 0), 0xCC2222, 0),
    ((6, 0), 0x000000, 0),
    ((8, 0), 0x2255DD, 2),
    ((19, 0), 0x000000, 0),
    ((10, 0), 0xBB44BB, 3),
    ((30, 0), 0x22AAAA, 4),
    ((50, 0), 0xEE8800, 6),
    ((189, 0), 0x000000, 1),
]
HOLLOW = [(189, 0)]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (number, datatype), colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = False
    if (number, datatype) in HOLLOW:
        node.dither_pattern = 1
        node.fill_color = 0xFFFFFF
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, int(globals().get("width", 900)), int(globals().get("height", 1000)))

# Writes a layout plot from the GDS, through KLayout in batch:
# klayout -zz -r layout/plot.py -rd gds=build/layout/sq_qdiv.gds -rd png=doc/layout_qdiv.png
import pya

# LAYERS SHOWN
# name, GDS layer and datatype, colour, dither pattern (0 solid, 2 dotted, 5 and 9 hatched)
LAYERS = [
    ("nwell", 64, 20, 0xc0e0c0, 2),
    ("diff", 65, 20, 0x40a040, 0),
    ("tap", 65, 44, 0x40a040, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("licon", 66, 44, 0x000000, 0),
    ("li", 67, 20, 0x8060c0, 5),
    ("mcon", 67, 44, 0x202020, 0),
    ("met1", 68, 20, 0x3070f0, 9),
    ("via", 68, 44, 0x000000, 0),
    ("met2", 69, 20, 0xe08020, 5),
    ("via2", 69, 44, 0x000000, 0),
    ("met3", 70, 20, 0x20a0a0, 9),
    ("via3", 70, 44, 0x000000, 0),
    ("capm", 89, 44, 0xc02080, 2),
    ("met4", 71, 20, 0x808000, 5),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for name, layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 600, 0, 2, 0, pya.DBox(), False)

"""Picture of the drawn slice for the documents.

Run with KLayout in batch:
  klayout -zz -r tools/plot_slice_layout.py -rd gds=build/slice/flash_slice.gds -rd png=doc/flash_slice_layout.png
"""
import pya

LAYERS = [  # GDS layer, datatype, colour, dither (0 solid, 5 hatched)
    (64, 20, 0xc8e0ff, 0),   # nwell
    (65, 20, 0x4fbf6f, 5),   # diffusion and taps
    (66, 20, 0xe04040, 5),   # poly
    (67, 20, 0x9090e0, 5),   # li
    (68, 20, 0x3050f0, 5),   # met1
    (69, 20, 0xd040d0, 5),   # met2
    (70, 20, 0xf0a000, 5),   # met3
    (71, 20, 0x20a0a0, 5),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
width = 2400
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)

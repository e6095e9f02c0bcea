# Renders the drawn core to a PNG: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py
import pya

# drawn layers only, bottom to top: (layer, datatype, colour)
layers = [
    (31, 0, 0xc8e6c9),   # NWell
    (1, 0, 0x2e7d32),    # Activ
    (5, 0, 0xc62828),    # GatPoly
    (128, 0, 0x6a1b9a),  # PolyRes
    (8, 0, 0x1565c0),    # Metal1
    (10, 0, 0xef6c00),   # Metal2
    (30, 0, 0x00838f),   # Metal3
    (50, 0, 0x6d4c41),   # Metal4
    (67, 0, 0x9e9d24),   # Metal5
    (36, 0, 0xad1457),   # MIM
    (126, 0, 0x455a64),  # TopMetal1
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for number, datatype, colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
# an optional window in um, -rd window=x1,y1,x2,y2, for a closer look
try:
    view.zoom_box(pya.DBox(*[float(value) for value in window.split(",")]))
except NameError:
    view.zoom_fit()
view.save_image(png, 1000, 1000)

import os

import pya

# LAYERS SHOWN
# Devices, the signal metals, the MIM units and the phase lines. Implants and markers are left out.
SHOWN = {
    (1, 0): ("#2ca02c", 5),     # Activ
    (5, 0): ("#d62728", 5),     # GatPoly
    (8, 0): ("#1f77b4", 9),     # Metal1
    (10, 0): ("#9467bd", 10),   # Metal2
    (30, 0): ("#17becf", 10),   # Metal3
    (134, 0): ("#ff7f0e", 11),  # TopMetal2
    (36, 0): ("#7f7f7f", 3),    # MIM
    (128, 0): ("#8c564b", 2),   # PolyRes, the resistor bodies
    (28, 0): ("#e377c2", 1),    # SalBlock
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(os.path.abspath(gds), 0)  # noqa: F821  gds and png come from -rd
view.max_hier()

layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), (colour, pattern) in SHOWN.items():
    properties = pya.LayerPropertiesNode()
    properties.source = "%d/%d@1" % (layer, datatype)
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
for datatype_pin in ((8, 2), (10, 2), (30, 2), (134, 2)):
    properties = pya.LayerPropertiesNode()
    properties.source = "%d/%d@1" % datatype_pin
    properties.frame_color = 0x000000
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
view.save_image(png, 900, 700)  # noqa: F821

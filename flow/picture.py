import os

import pya

# ARGUMENTS from klayout -rd. KLayout exits 0 on sys.exit, so errors are raised.
names = globals()
for name in ("gds", "layers", "out"):
    if name not in names:
        raise RuntimeError(f"picture: -rd {name}=... is missing")

# Layers drawn, bottom up: n-well, diffusion, poly, li1 and the metals with their vias
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (235, 4)}

view = pya.LayoutView()
view.load_layout(os.path.abspath(gds), False)
view.load_layer_props(os.path.abspath(layers))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.path.abspath(out), 640, 592)
print(f"picture: {out}")

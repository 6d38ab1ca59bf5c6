# ============================================================================
# plot.py  small PNG of the drawn core from its GDS
# ============================================================================
# KLayout's renderer is reached from Python only, so this one script is
# not Tcl. Magic's own plot draws this kit's layers without fill.
#   $PYTHON_EXE layout/plot.py build/layout/laitune_core.gds doc/laitune_core.png

import sys

import klayout.lay as lay

# layer, datatype and colour, drawn bottom to top
LAYERS = [
    (1, 0, 0x00b000),    # Activ
    (31, 0, 0xa0a0a0),   # NWell
    (5, 0, 0xd00000),    # GatPoly
    (8, 0, 0x0000e0),    # Metal1
    (10, 0, 0xc000c0),   # Metal2
    (30, 0, 0x00b0b0),   # Metal3
    (50, 0, 0xb0b000),   # Metal4
    (67, 0, 0x996633),   # Metal5
    (36, 0, 0x663399),   # MIM
    (126, 0, 0xff8800),  # TopMetal1
    (134, 0, 0x808080),  # TopMetal2
]

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")
source, target = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
for layer, datatype, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(target, 640, 640)

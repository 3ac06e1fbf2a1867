"""Writes doc/layout_core.png from build/gds/thembs_core.gds (make layout first)."""

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/gds/thembs_core.gds")
PNG = os.path.join(ROOT, "doc/layout_core.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers only, so the slices, plates and gate wiring stay readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1400, 660)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")

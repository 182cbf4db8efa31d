# ==============================================================================
# plot.py  Pictures of the drawn layouts for the datasheets
# ==============================================================================

import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# fill and frame only the layers that tell the floorplan
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "134/0", "31/0", "36/0", "128/0"}

# picture width in pixels, height from the cell's aspect
WIDTH = 1200

for cell in ("ptat_core", "sc_frontend", "ota", "comparator"):
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", False)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()

    bounds = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_fit()
    view.save_image(f"doc/{cell}_layout.png", WIDTH, max(200, round(WIDTH * bounds.height() / bounds.width() * 1.04)))

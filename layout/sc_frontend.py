# ==============================================================================
# sc_frontend.py  Layout of the integrator front end from SG13_dev PCells
# ==============================================================================

import os

import klayout.db as db

OUTPUT = os.environ.get("SC_FRONTEND_GDS", "build/gds/sc_frontend.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sc_frontend")

ACTIV = layout.layer(1, 0)
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL = dict(zip(LEVELS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]))
TEXT = {"Metal1": layout.layer(8, 25), "Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25),
        "Metal4": layout.layer(50, 25), "Metal5": layout.layer(67, 25), "TopMetal1": layout.layer(126, 25)}


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(level, x1, x2, y, width=0.3):
    box(METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(level, x, y1, y2, width=0.3):
    box(METAL[level], x - width / 2, y1, x + width / 2, y2)


pcells = {}


def device(name, x, y, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), trans))


def via(x, y, bottom, top_level):
    device("via_stack", x, y, b_layer=bottom, t_layer=top_level,
           vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)

    # pads on the levels passed through, for the minimum metal area
    for level in LEVELS[LEVELS.index(bottom) + 1:LEVELS.index(top_level)]:
        if level != "TopMetal1":
            box(METAL[level], x - 0.24, y - 0.24, x + 0.24, y + 0.24)


def label(name, x, y, level="Metal3"):
    top.shapes(TEXT[level]).insert(db.DText(name, db.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The switches, reset and vcm generator lie west of SWITCH_EAST and the
# capacitor array east of ARRAY_WEST. Each net between them crosses on one
# Metal3 line, 0.3 um wide, at the height given here.
SWITCH_EAST = 31.0
ARRAY_WEST = 32.0
CROSSINGS = {
    "vssa": 2.0,
    "out":  5.0,
    "bota": 8.0,
    "botv": 11.0,
    "topa": 20.0,
    "topv": 23.0,
    "inn":  28.0,
}


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

def draw_array():
    pass


# ------------------------------------------------------------------------------
# Switches, reset and vcm
# ------------------------------------------------------------------------------

def draw_switches():
    pass


draw_array()
draw_switches()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

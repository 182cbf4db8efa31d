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

# Units on a square pitch, a ring of dummies around the 7 x 3 array (top
# row first). V sits in the centre, the centroid of the nine A units on it
# and that of the ten I units within 0.1 pitch of it.
# The pitch leaves 3.8 um between Metal5 plates. At 2.8 um the fringe from
# the top plates to the bottom plates of the next group reached 0.22 fF,
# which the vssa Metal5 between them does not take.
UNIT = 4.0
PITCH = 9.0
ARRAY_PATTERN = [
    "I I D A A A I",
    "I A A V A I I",
    "I A I A A I I",
]
# room west of the ring for the TopMetal2 descents
ARRAY_X0 = 52.2
ARRAY_Y0 = 2.0

PLATES = {"A": ("topa", "bota"), "V": ("topv", "botv"), "I": ("inn", "out")}

TOPVIA1 = layout.layer(125, 0)
TOPVIA2 = layout.layer(133, 0)
TOPMETAL2 = layout.layer(134, 0)

# bottom-plate lines on Metal4 under each row, above the unit's origin
BOTTOM_LINES = {"out": 0.5, "bota": 1.5, "botv": 2.5}

# Metal3 risers of the bottom-plate nets under the west dummy column
BOTTOM_RISERS = {"botv": 0.5, "bota": 1.5, "out": 2.5}

# TopMetal2 tracks north of the ring, inside out, and where each turns
# south on the west side of the ring
CHANNEL = ["topa", "topv", "vssa_inner", "inn", "vssa_outer"]
CHANNEL_PITCH = 4.0
CHANNEL_FIRST = 11.0
DESCENT_X = {"topa": 49.5, "topv": 45.5, "vssa_inner": 41.5, "inn": 37.5, "vssa_outer": 33.5}


def unit_origin(column, row):
    """MIM lower left of a ring position, dummies in columns 0 and 8, rows 0 and 4."""
    return ARRAY_X0 + column * PITCH, ARRAY_Y0 + row * PITCH


def unit_centre(column, row):
    x, y = unit_origin(column, row)
    return x + UNIT / 2, y + UNIT / 2


def ring_kind(column, row):
    if column in (0, 8) or row in (0, 4):
        return "D"
    return ARRAY_PATTERN[3 - row].split()[column - 1]


def channel_y(track):
    return ARRAY_Y0 + 4 * PITCH + CHANNEL_FIRST + CHANNEL.index(track) * CHANNEL_PITCH


def top_h(x1, x2, y):
    box(TOPMETAL2, min(x1, x2) - 1.0, y - 1.0, max(x1, x2) + 1.0, y + 1.0)


def top_v(x, y1, y2):
    box(TOPMETAL2, x - 1.0, min(y1, y2) - 1.0, x + 1.0, max(y1, y2) + 1.0)


def topvia2(x, y):
    box(TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(TOPMETAL2, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def topvia1(x, y):
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def top_to_metal3(x, y):
    # TopMetal2 down to Metal3 through a TopMetal1 and Metal5 pad
    topvia2(x, y)
    box(TOPMETAL1, x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    topvia1(x, y)
    via(x, y, "Metal3", "Metal5")


def draw_array():
    plates = db.Region()

    # units, bottom-plate tabs and the Metal3 stubs under them
    for column in range(9):
        for row in range(5):
            kind = ring_kind(column, row)
            x, y = unit_origin(column, row)
            device("cmim", x, y, w="4u", l="4u")
            tab = db.DBox(x + 1.4, y - 1.3, x + 2.6, y - 0.6)
            box(METAL5, tab.left, tab.bottom, tab.right, tab.top)

            if kind == "D":
                # top plate tied down to the vssa Metal5 beside the tab
                box(TOPMETAL1, x + 1.18, y - 1.72, x + 2.82, y + 0.5)
                topvia1(x + 2.0, y - 1.09)
                continue

            plates.insert(db.DBox(x - 0.6, y - 0.6, x + 4.6, y + 4.6).to_itype(layout.dbu))
            plates.insert(tab.to_itype(layout.dbu))
            bottom = PLATES[kind][1]
            via(x + 2.0, y - 0.95, "Metal3", "Metal5")
            vwire("Metal3", x + 2.0, y - 1.1, y + 2.75)
            via(x + 2.0, y + BOTTOM_LINES[bottom], "Metal3", "Metal4")

    # vssa Metal5 in every gap, clear of the active plates
    x_low, y_low = unit_origin(0, 0)
    x_high, y_high = unit_origin(8, 4)
    ring = db.Region(db.DBox(x_low - 1.2, y_low - 1.9, x_high + 5.2, y_high + 5.2).to_itype(layout.dbu))
    shield = ring - plates.sized(int(0.24 / layout.dbu))
    top.shapes(METAL5).insert(shield)

    # bottom-plate lines along each row, down risers under the west dummies
    for row in (1, 2, 3):
        kinds = [ring_kind(column, row) for column in range(1, 8)]
        y = unit_origin(0, row)[1]
        for net, offset in BOTTOM_LINES.items():
            columns = [column + 1 for column, kind in enumerate(kinds) if kind != "D" and PLATES[kind][1] == net]
            if not columns:
                continue
            east = unit_origin(max(columns), row)[0] + 2.0
            west = unit_origin(0, row)[0] + BOTTOM_RISERS[net]
            hwire("Metal4", west - 0.15, east + 0.15, y + offset)
            via(west, y + offset, "Metal3", "Metal4")

    for net, offset in BOTTOM_RISERS.items():
        x = unit_origin(0, 0)[0] + offset
        rows = [row for row in (1, 2, 3) if net in
                [PLATES[kind][1] for kind in ARRAY_PATTERN[3 - row].split() if kind != "D"]]
        y_top = unit_origin(0, max(rows))[1] + BOTTOM_LINES[net]
        vwire("Metal3", x, CROSSINGS[net] - 0.15, y_top + 0.15)
        hwire("Metal3", SWITCH_EAST, x + 0.15, CROSSINGS[net])

    # vssa crossing up to the shield Metal5
    x = unit_origin(0, 0)[0] + 3.5
    hwire("Metal3", SWITCH_EAST, x + 0.15, CROSSINGS["vssa"])
    via(x, CROSSINGS["vssa"], "Metal3", "Metal5")

    # top plates up to TopMetal2, the same via at every unit's centre but
    # the one under the topv line
    for column in range(1, 8):
        for row in (1, 2, 3):
            if (column, row) == (4, 3):
                continue
            if ring_kind(column, row) != "D":
                topvia2(*unit_centre(column, row))

    # topa, with the unit over which topv leaves joined by TopMetal1
    top_v(unit_centre(5, 1)[0], unit_centre(5, 1)[1], channel_y("topa"))
    top_h(unit_centre(5, 3)[0], unit_centre(6, 3)[0], unit_centre(5, 3)[1])
    top_h(unit_centre(4, 1)[0], unit_centre(5, 1)[0], unit_centre(5, 1)[1])
    x3, y3 = unit_origin(4, 3)
    box(TOPMETAL1, x3 + 3.8, y3 + 1.18, x3 + PITCH + 0.2, y3 + 2.82)
    top_v(unit_centre(2, 1)[0], unit_centre(2, 1)[1], unit_centre(2, 2)[1])
    top_h(unit_centre(2, 2)[0], unit_centre(3, 2)[0], unit_centre(2, 2)[1])
    top_v(unit_centre(3, 2)[0], unit_centre(3, 2)[1], channel_y("topa"))
    top_h(DESCENT_X["topa"], unit_centre(5, 1)[0], channel_y("topa"))

    # topv north over the alpha unit above it, under the topa track on TopMetal1
    xv = unit_centre(4, 2)[0]
    y_jump = channel_y("topa")
    top_v(xv, unit_centre(4, 2)[1], y_jump - 4.0)
    topvia2(xv, y_jump - 4.0)
    box(TOPMETAL1, xv - 0.95, y_jump - 4.95, xv + 0.95, y_jump + 4.95)
    topvia2(xv, y_jump + 4.0)
    top_v(xv, y_jump + 4.0, channel_y("topv"))
    top_h(DESCENT_X["topv"], xv, channel_y("topv"))

    # inn, joined along the south dummy row and out by the east column
    top_v(unit_centre(1, 1)[0], unit_centre(1, 0)[1], unit_centre(1, 3)[1])
    top_h(unit_centre(1, 3)[0], unit_centre(2, 3)[0], unit_centre(1, 3)[1])
    top_h(unit_centre(1, 0)[0], unit_centre(7, 0)[0], unit_centre(1, 0)[1])
    top_v(unit_centre(3, 1)[0], unit_centre(3, 0)[1], unit_centre(3, 1)[1])
    top_v(unit_centre(7, 1)[0], unit_centre(7, 0)[1], channel_y("inn"))
    top_h(unit_centre(6, 2)[0], unit_centre(7, 2)[0], unit_centre(6, 2)[1])
    top_h(unit_centre(6, 1)[0], unit_centre(7, 1)[0], unit_centre(6, 1)[1])
    top_h(DESCENT_X["inn"], unit_centre(7, 1)[0], channel_y("inn"))

    # vssa tracks beside inn, tied to dummy top plates at their east ends
    for track, column in (("vssa_inner", 6), ("vssa_outer", 8)):
        x = unit_centre(column, 4)[0]
        top_h(DESCENT_X[track], x, channel_y(track))
        top_v(x, unit_centre(column, 4)[1], channel_y(track))
        topvia2(x, unit_centre(column, 4)[1])

    # descents on the west side to the Metal3 crossings
    for net in ("topa", "topv", "inn"):
        x = DESCENT_X[net]
        top_v(x, CROSSINGS[net], channel_y(net))
        top_to_metal3(x, CROSSINGS[net])
        hwire("Metal3", SWITCH_EAST, x, CROSSINGS[net])
    x = DESCENT_X["vssa_inner"]
    top_v(x, CROSSINGS["inn"] - 2.0, channel_y("vssa_inner"))

    # vssa over and beside the inn crossing
    x = DESCENT_X["vssa_outer"]
    y = CROSSINGS["inn"]
    top_v(x, y, channel_y("vssa_outer"))
    topvia2(x, y)
    box(TOPMETAL1, x - 0.95, y - 1.9, x + 0.95, y + 1.9)
    box(METAL5, x - 0.95, y - 1.2, x + 0.95, y + 1.2)
    for side in (-0.9, 0.9):
        topvia1(x, y + side)
        via(x, y + side, "Metal3", "Metal5")
        hwire("Metal3", ARRAY_WEST, DESCENT_X["inn"] + 1.0, y + side)


# ------------------------------------------------------------------------------
# Switches, reset and vcm
# ------------------------------------------------------------------------------

def draw_switches():
    pass


draw_array()
draw_switches()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

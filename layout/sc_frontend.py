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

# Clocks enter from the south edge on Metal4 and run east on a band of
# Metal3 lines, from which every gate takes its own Metal4 spine.
BAND = {
    "s1d":     13.4,
    "s1d_b":   14.0,
    "s2d":     14.6,
    "s2d_b":   15.2,
    "s1":      15.8,
    "rs_late": 16.4,
    "rs":      17.0,
    "s2a":     17.6,
    "s2v":     18.2,
}
CLOCK_PORTS_X = {"s1d": 11.6, "s1d_b": 12.2, "s2d": 12.8, "s2d_b": 13.4,
                 "s1": 14.0, "s2a": 14.6, "s2v": 15.2, "rs": 15.8}

SOUTH_TIE_Y = 0.2
NORTH_TIE_Y = 34.7
NORTH_EDGE = 35.6
VSSA_SPINE_X = 11.0
VDDA_BUS_Y = 11.2
VBP_Y = 9.2

# vcm generator
LONG_X = 1.2
LONG_PITCH = 1.35
LONG_Y = 1.6
DIODE_X = 8.8
DIODE_PITCH = 1.5
DIODE_Y = 20.2
SOURCE_X = 8.6
SOURCE_PITCH = 1.95
SOURCE_Y = 10.0
VCM_RISER_X = 8.3
VCM_STUB_X = 16.6
VCM_BUS_Y = 21.5
DECAP_X = 1.2
DECAP_Y = 20.6

# switch rows and groups
PLATE_ROWS = {"bota": 7.0, "botv": 10.0}
PLATE_X = {"D1P": 21.6, "D2P": 23.3, "D2N": 25.4, "D1N": 27.0}
GROUP_X = {"topa": 24.5, "topv": 28.5}
GROUP_Y = 23.15
RESET_X = 19.4
DUMMY_X = 21.4
INVERTER_X = 10.0
OUT_X = 17.6
SHIELD_EAST = 30.9
JOG_X = 30.4


def terminal(x, y, top_level):
    """Via from a device terminal, with Metal1 enough for the minimum area."""
    box(METAL1, x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    via(x, y, "Metal1", top_level)


def spine_via(x, y):
    via(x, y, "Metal1", "Metal4")


def gate_bar(x, y, stem_x1, stem_x2, poly_bottom, cont_x, bar_x1, bar_x2, depth=0.8):
    """Poly stem from a gate down to a bar below its device, contacted at cont_x."""
    cy = y - depth
    box(GATPOLY, x + stem_x1, y + poly_bottom, x + stem_x2, cy + 0.2)
    box(GATPOLY, x + bar_x1, cy - 0.22, x + bar_x2, cy + 0.22)
    box(CONT, x + cont_x - 0.08, cy - 0.08, x + cont_x + 0.08, cy + 0.08)
    box(METAL1, x + cont_x - 0.16, cy - 0.16, x + cont_x + 0.16, cy + 0.16)
    return x + cont_x, cy


def narrow_switch(x, y, cont_x, bar_x1, bar_x2, depth=0.8):
    """NMOS 0.15/0.13 with its gate contact on a bar below."""
    device("nmos", x, y, w="0.15u", l="0.13u")
    return gate_bar(x, y, 0.37, 0.5, -0.105, cont_x, bar_x1, bar_x2, depth)


def wide_switch(kind, x, y, cont_x, bar_x1, bar_x2, depth=0.8):
    """NMOS or PMOS 0.3/0.13 with its gate contact on a bar below."""
    device(kind, x, y, w="0.3u", l="0.13u")
    return gate_bar(x, y, 0.34, 0.47, -0.18, cont_x, bar_x1, bar_x2, depth)


spans = {}


def clock_spine(net, x, y):
    """Metal4 spine from the clock's band line to a gate contact."""
    spine_via(x, y)
    band = BAND[net]
    vwire("Metal4", x, min(band, y) - 0.1, max(band, y) + 0.1)
    via(x, band, "Metal3", "Metal4")
    spans.setdefault(net, []).append(x)


def draw_switches():
    # ------------------------------------------------------------------
    # substrate ties and vssa
    # ------------------------------------------------------------------
    device("ptap1", 0.3, SOUTH_TIE_Y, w="30.2u", l="0.78u")
    device("ptap1", 0.3, NORTH_TIE_Y, w="30.2u", l="0.78u")
    hwire("Metal3", 0.3, ARRAY_WEST, CROSSINGS["vssa"])
    for x in (3.0, 9.0, 17.0, 21.5, 24.0, 29.5):
        vwire("Metal1", x, SOUTH_TIE_Y + 0.4, CROSSINGS["vssa"] + 0.1)
        via(x, CROSSINGS["vssa"], "Metal1", "Metal3")
    via(VSSA_SPINE_X, CROSSINGS["vssa"], "Metal3", "Metal4")
    vwire("Metal4", VSSA_SPINE_X, CROSSINGS["vssa"] - 0.1, NORTH_TIE_Y + 0.5)
    spine_via(VSSA_SPINE_X, NORTH_TIE_Y + 0.39)

    # ------------------------------------------------------------------
    # one NWell at vdda
    # ------------------------------------------------------------------
    box(NWELL, 8.2, 8.6, 24.6, 12.8)
    box(NWELL, 21.2, 6.4, 24.6, 12.8)
    box(NWELL, 9.3, 12.8, 11.2, 14.8)
    hwire("Metal1", 0.3, 20.6, VDDA_BUS_Y)
    for x in (11.6, 15.5, 19.4):
        device("ntap1", x, VDDA_BUS_Y + 0.1, w="1u", l="1u")
    box(NWELL, 11.3, 11.0, 20.7, 12.8)

    # ------------------------------------------------------------------
    # vcm generator
    # ------------------------------------------------------------------

    # long bottom devices on their side, gates joined at mid height
    for index in range(6):
        x = LONG_X + index * LONG_PITCH
        device("nmos", x, LONG_Y, rotation=90, w="0.15u", l="32u")
        gy = LONG_Y + 16.37
        box(GATPOLY, x - 0.905, gy - 0.25, x - 0.405, gy + 0.25)
        box(CONT, x - 0.735, gy - 0.08, x - 0.575, gy + 0.08)
    last = LONG_X + 5 * LONG_PITCH
    gate_y = LONG_Y + 16.37
    hwire("Metal1", LONG_X - 0.805, VCM_RISER_X + 0.15, gate_y)
    hwire("Metal1", LONG_X - 0.28, last - 0.02, LONG_Y + 0.15, width=0.2)
    box(METAL1, LONG_X - 0.28, SOUTH_TIE_Y + 0.5, LONG_X - 0.02, LONG_Y + 0.25)
    box(METAL1, last - 0.28, SOUTH_TIE_Y + 0.5, last - 0.02, LONG_Y + 0.25)
    top_y = LONG_Y + 32.59
    hwire("Metal1", LONG_X - 0.28, VCM_RISER_X + 0.15, top_y, width=0.2)
    via(VCM_RISER_X, top_y, "Metal1", "Metal2")

    # diode-connected upper devices
    for index in range(6):
        x = DIODE_X + index * DIODE_PITCH
        y = DIODE_Y
        device("nmos", x, y, w="10u", l="0.5u")
        box(GATPOLY, x + 0.34, y - 0.68, x + 0.84, y - 0.18)
        box(CONT, x + 0.51, y - 0.51, x + 0.67, y - 0.35)
        box(METAL1, x + 0.44, y - 0.58, x + 1.11, y - 0.28)
        box(METAL1, x + 0.95, y - 1.2, x + 1.11, y + 10.0)
        box(METAL1, x + 0.07, y, x + 0.23, y + 10.8)
    diode_end = DIODE_X + 5 * DIODE_PITCH
    hwire("Metal1", VCM_RISER_X - 0.15, diode_end + 1.11, DIODE_Y - 1.05)
    hwire("Metal1", VCM_RISER_X - 0.15, diode_end + 0.23, DIODE_Y + 10.65)
    via(VCM_RISER_X, DIODE_Y - 1.05, "Metal1", "Metal2")
    via(VCM_RISER_X, DIODE_Y + 10.65, "Metal1", "Metal2")
    via(VCM_RISER_X, gate_y, "Metal1", "Metal2")
    vwire("Metal2", VCM_RISER_X, DIODE_Y + 10.55, top_y + 0.1)

    # PTAT current sources, gates on one poly bar to vbp
    for index in range(6):
        x = SOURCE_X + index * SOURCE_PITCH
        y = SOURCE_Y
        device("pmos", x, y, w="0.32u", l="1u")
        box(GATPOLY, x + 0.34, VBP_Y + 0.2, x + 1.34, y - 0.18)
        box(METAL1, x + 0.07, y + 0.2, x + 0.23, VDDA_BUS_Y)
        terminal(x + 1.53, y + 0.16, "Metal2")
    source_end = SOURCE_X + 5 * SOURCE_PITCH
    box(GATPOLY, SOURCE_X - 0.3, VBP_Y - 0.2, source_end + 1.34, VBP_Y + 0.2)
    box(CONT, SOURCE_X - 0.23, VBP_Y - 0.08, SOURCE_X - 0.07, VBP_Y + 0.08)
    hwire("Metal1", 0.3, SOURCE_X + 0.02, VBP_Y)
    hwire("Metal2", VCM_RISER_X - 0.15, source_end + 1.68, SOURCE_Y + 0.16)
    vwire("Metal2", VCM_RISER_X, SOURCE_Y + 0.06, DIODE_Y - 0.95)

    # vcm out to the switches, the decoupling and the north edge
    via(VCM_STUB_X, DIODE_Y - 1.05, "Metal1", "Metal2")
    vwire("Metal2", VCM_STUB_X, DIODE_Y - 1.05, VCM_BUS_Y)
    via(VCM_STUB_X, VCM_BUS_Y, "Metal2", "Metal3")
    vwire("Metal3", VCM_STUB_X, VCM_BUS_Y - 0.2, NORTH_EDGE, width=0.6)
    hwire("Metal3", VCM_STUB_X - 0.3, GROUP_X["topv"] + 0.45, VCM_BUS_Y, width=0.6)

    device("cmim", DECAP_X, DECAP_Y, w="11.5u", l="11.5u")
    via(15.2, 26.0, "Metal3", "TopMetal1")
    box(TOPMETAL1, DECAP_X + 11.3, 25.18, 16.02, 26.82)
    hwire("Metal3", 15.2, VCM_STUB_X, 26.0, width=0.6)
    via(VSSA_SPINE_X, DECAP_Y - 0.4, "Metal3", "Metal5")

    # ------------------------------------------------------------------
    # reset inverter, rs to rs_late
    # ------------------------------------------------------------------
    x = INVERTER_X
    device("pmos", x, 13.8, w="0.3u", l="0.13u")
    device("nmos", x, 16.6, w="0.15u", l="0.13u")
    box(GATPOLY, x + 0.34, 14.28, x + 0.5, 16.495)
    box(GATPOLY, x - 0.2, 14.95, x + 0.5, 15.45)
    box(CONT, x - 0.08, 15.12, x + 0.08, 15.28)
    box(METAL1, x - 0.16, 15.04, x + 0.16, 15.36)
    box(METAL1, x + 0.07, VDDA_BUS_Y, x + 0.23, 14.0)
    box(METAL1, x + 0.6, 13.8, x + 0.8, 16.88)
    via(x, 15.2, "Metal1", "Metal3")
    vwire("Metal3", x, 15.2, BAND["rs"] + 0.15)
    via(x + 0.7, 15.2, "Metal1", "Metal3")
    vwire("Metal3", x + 0.7, 15.2, BAND["rs_late"] + 0.15)
    box(METAL1, x + 0.07, 16.7, x + 0.23, 18.1)
    spine_via(x + 0.15, 18.0)
    hwire("Metal4", x + 0.15, VSSA_SPINE_X, 18.0)
    spans.setdefault("rs", []).append(x)
    spans.setdefault("rs_late", []).append(x + 0.7)

    # ------------------------------------------------------------------
    # bottom-plate switches, one row for each plate
    # ------------------------------------------------------------------
    inputs = {"bota": {"D1": "dvbe", "D2": "vssa"}, "botv": {"D1": "vssa", "D2": "vbe"}}
    clocks = {"D1N": "s1d", "D1P": "s1d_b", "D2N": "s2d", "D2P": "s2d_b"}
    for net, y in PLATE_ROWS.items():
        for name, x in PLATE_X.items():
            kind = "nmos" if name.endswith("N") else "pmos"
            gx, gy = wide_switch(kind, x, y, 0.8, 0.34, 1.05)
            spine_via(gx, gy)

            # plate side up to the row's Metal3 line
            terminal(x + 0.66, y + 0.15, "Metal2")
            vwire("Metal2", x + 0.66, y + 0.15, y + 1.0, width=0.2)
            via(x + 0.66, y + 1.0, "Metal2", "Metal3")

            # input side down to its line, on Metal2 for D1 and Metal1 for D2
            terminal(x + 0.15, y + 0.15, "Metal2")
            if name.startswith("D1"):
                vwire("Metal2", x + 0.15, y - 1.5, y + 0.15, width=0.2)
            else:
                vwire("Metal2", x + 0.15, y - 1.0, y + 0.15, width=0.2)
                via(x + 0.15, y - 1.0, "Metal1", "Metal2")
                vwire("Metal1", x + 0.15, y - 1.9, y - 1.0, width=0.16)
        hwire("Metal3", PLATE_X["D1P"] + 0.5, ARRAY_WEST, y + 1.0)
        hwire("Metal2", 20.45 if inputs[net]["D1"] == "dvbe" else PLATE_X["D1P"] + 0.05,
              PLATE_X["D1N"] + 0.25, y - 1.5)
        hwire("Metal1", 19.85 if inputs[net]["D2"] == "vbe" else PLATE_X["D2P"] + 0.07,
              PLATE_X["D2N"] + 0.6 if inputs[net]["D2"] == "vssa" else PLATE_X["D2N"] + 0.23,
              y - 1.9, width=0.2)

    for name, x in PLATE_X.items():
        net = clocks[name]
        x = x + 0.8
        vwire("Metal4", x, PLATE_ROWS["bota"] - 0.9, BAND[net] + 0.1)
        via(x, BAND[net], "Metal3", "Metal4")
        spans.setdefault(net, []).append(x)

    # inputs: dvbe and vbe to the south edge, vssa to the ties
    vwire("Metal2", 20.6, SOUTH_TIE_Y + 0.1, PLATE_ROWS["bota"] - 1.4)
    via(20.0, PLATE_ROWS["botv"] - 1.9, "Metal1", "Metal2")
    vwire("Metal2", 20.0, SOUTH_TIE_Y + 0.1, PLATE_ROWS["botv"] - 1.8)
    vwire("Metal1", PLATE_X["D2N"] + 0.5, SOUTH_TIE_Y + 0.4, PLATE_ROWS["bota"] - 1.8, width=0.2)
    vwire("Metal2", 28.4, CROSSINGS["vssa"], PLATE_ROWS["botv"] - 1.4)
    hwire("Metal2", PLATE_X["D1N"] + 0.1, 28.55, PLATE_ROWS["botv"] - 1.5)
    via(28.4, CROSSINGS["vssa"], "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # top-plate switches, one group for each top plate
    # ------------------------------------------------------------------
    # Both groups have the same shape, so their charge injection and
    # leakage match; topa's exit runs on Metal2 under a vssa strip, which
    # the topv group's clock spines cross.
    group_clocks = {"topa": ("s2v", "s1", "s2a"), "topv": ("s2a", "s1", "s2v")}
    for net, gx in GROUP_X.items():
        y = GROUP_Y
        hold, sample, transfer = group_clocks[net]
        clock_spine(hold, *narrow_switch(gx, y, -0.8, -1.1, 0.5))
        clock_spine(sample, *narrow_switch(gx, y + 1.9, -1.4, -1.7, 0.5))
        clock_spine(transfer, *narrow_switch(gx, y + 3.8, -2.0, -2.3, 0.5))

        # vcm side, the sources of the two lower devices
        box(METAL1, gx + 0.07, y + 0.02, gx + 0.23, y + 2.18)
        box(METAL1, gx + 0.07, VCM_BUS_Y, gx + 0.23, y + 0.1)
        via(gx + 0.15, VCM_BUS_Y, "Metal1", "Metal3")

        # top-plate node, drains of all three
        for dy in (0.0, 1.9, 3.8):
            terminal(gx + 0.72, y + dy + 0.15, "Metal2")
        exit_y = CROSSINGS[net]
        vwire("Metal2", gx + 0.8, exit_y - 0.15, y + 3.95 + 0.1)
        hwire("Metal2", gx + 0.65, JOG_X + 0.15, exit_y)
        via(JOG_X, exit_y, "Metal2", "Metal3")
        hwire("Metal3", JOG_X - 0.15, ARRAY_WEST, exit_y)

        # summing-node side of the transfer switch
        terminal(gx + 0.15, y + 3.95, "Metal2")
        vwire("Metal2", gx + 0.15, y + 3.95, CROSSINGS["inn"], width=0.2)
        via(gx + 0.15, CROSSINGS["inn"], "Metal2", "Metal3")

    hwire("Metal3", VSSA_SPINE_X - 0.2, JOG_X - 0.4, CROSSINGS["topa"], width=0.8)

    # ------------------------------------------------------------------
    # integrator reset and its dummy
    # ------------------------------------------------------------------
    y = GROUP_Y + 3.8
    clock_spine("rs", *wide_switch("nmos", RESET_X, y, -0.8, -1.1, 0.47))
    clock_spine("rs_late", *narrow_switch(DUMMY_X, y, -0.8, -1.1, 0.5))
    for x in (RESET_X + 0.66, DUMMY_X + 0.15, DUMMY_X + 0.72):
        terminal(x, y + 0.15, "Metal2")
        vwire("Metal2", x, y + 0.15, CROSSINGS["inn"], width=0.2)
        via(x, CROSSINGS["inn"], "Metal2", "Metal3")

    # out, from the reset switch to the north edge and down to its line
    terminal(RESET_X + 0.15, y + 0.15, "Metal2")
    hwire("Metal2", OUT_X - 0.15, RESET_X + 0.25, y + 0.15)
    vwire("Metal2", OUT_X, 12.6, NORTH_EDGE)
    via(OUT_X, 12.6, "Metal2", "Metal3")
    vwire("Metal3", OUT_X, CROSSINGS["out"] - 0.15, 12.6)
    hwire("Metal3", OUT_X - 0.15, ARRAY_WEST, CROSSINGS["out"])

    # ------------------------------------------------------------------
    # summing node, shielded by vssa on every side
    # ------------------------------------------------------------------
    inn_x = RESET_X + 0.66
    inn_y = CROSSINGS["inn"]
    hwire("Metal3", inn_x - 0.15, ARRAY_WEST, inn_y)
    vwire("Metal3", inn_x, inn_y, NORTH_EDGE)
    hwire("Metal3", inn_x - 0.85, SHIELD_EAST, inn_y - 0.7)
    hwire("Metal3", inn_x + 0.55, SHIELD_EAST, inn_y + 0.7)
    vwire("Metal3", inn_x - 0.7, inn_y - 0.85, NORTH_TIE_Y + 0.6)
    vwire("Metal3", inn_x + 0.7, inn_y + 0.55, NORTH_TIE_Y + 0.6)
    box(METAL4, inn_x - 0.85, inn_y - 0.85, SHIELD_EAST, inn_y + 0.85)
    box(METAL4, inn_x - 0.85, inn_y - 0.85, inn_x + 0.85, NORTH_TIE_Y + 0.6)
    for x, y in ((inn_x - 0.7, inn_y - 0.7), (SHIELD_EAST - 0.3, inn_y - 0.7),
                 (SHIELD_EAST - 0.3, inn_y + 0.7), (inn_x + 0.7, inn_y + 0.7)):
        via(x, y, "Metal3", "Metal4")
    via(inn_x - 0.7, NORTH_TIE_Y + 0.39, "Metal1", "Metal3")
    via(inn_x + 0.7, NORTH_TIE_Y + 0.39, "Metal1", "Metal3")

    # ------------------------------------------------------------------
    # clock band, from the south edge
    # ------------------------------------------------------------------
    for net, x in CLOCK_PORTS_X.items():
        vwire("Metal4", x, SOUTH_TIE_Y + 0.1, BAND[net] + 0.1)
        via(x, BAND[net], "Metal3", "Metal4")
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, BAND[net])

    # ------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------
    label("vssa", 0.5, CROSSINGS["vssa"], "Metal3")
    label("vdda", 0.5, VDDA_BUS_Y, "Metal1")
    label("vbp", 0.5, VBP_Y, "Metal1")
    label("vbe", 20.0, SOUTH_TIE_Y + 0.2, "Metal2")
    label("dvbe", 20.6, SOUTH_TIE_Y + 0.2, "Metal2")
    for net, x in CLOCK_PORTS_X.items():
        label(net, x, SOUTH_TIE_Y + 0.2, "Metal4")
    label("inn", inn_x, NORTH_EDGE - 0.1, "Metal3")
    label("out", OUT_X, NORTH_EDGE - 0.1, "Metal2")
    label("vcm", VCM_STUB_X, NORTH_EDGE - 0.1, "Metal3")


draw_array()
draw_switches()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

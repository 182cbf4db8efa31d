# ==============================================================================
# ptat_core.py  Layout of the PTAT core from SG13_dev PCells
# ==============================================================================

import os

import klayout.db as db

OUTPUT = os.environ.get("PTAT_CORE_GDS", "build/gds/ptat_core.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ptat_core")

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
METAL4_TEXT = layout.layer(50, 25)

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL = dict(zip(LEVELS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]))


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(level, x1, x2, y, width=0.4):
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


def label(name, x, y):
    top.shapes(METAL4_TEXT).insert(db.DText(name, db.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# bipolar array, column and row centres
ARRAY_X = 8.0
ARRAY_Y = 12.0
PITCH_X = 7.2
PITCH_Y = 8.0
ARRAY_COLUMNS = 7

# Substrate ties run in the gaps beside the first and last active columns,
# which are widened for them, because the middle columns lie more than 20 um
# from the ties at the edges (LU.b).
TIE_GAP = 1.2
TIE_AFTER = (0, ARRAY_COLUMNS - 2)


def unit_x(column):
    return ARRAY_X + column * PITCH_X + TIE_GAP * sum(column > gap for gap in TIE_AFTER)


TIES_X = [1.6] + [unit_x(gap) + 3.8 for gap in TIE_AFTER] + [unit_x(ARRAY_COLUMNS - 1) + 3.7]
EAST_TIE_X = TIES_X[-1]

# vertical Metal4 spines between the array and the MOS devices
SPINE_X0 = EAST_TIE_X + 2.0
SPINES = ["vssa", "vbe", "dvbe", "cb", "vbp", "ibias", "vcp", "vdda"]
SPINE_Y = (2.0, 64.5)


def spine(net):
    return SPINE_X0 + SPINES.index(net)


for net in SPINES:
    vwire("Metal4", spine(net), *SPINE_Y, width=0.4)


def to_spine(net, x, y):
    # Metal3 from a via at x to the net's spine
    hwire("Metal3", x, spine(net), y)
    via(spine(net), y, "Metal3", "Metal4")


# ------------------------------------------------------------------------------
# Bipolar array
# ------------------------------------------------------------------------------

# Qb sits in the centre of Qa's eight units. Q4's reference (R) and diverted
# (D) units are mirrored about both axes through that centre, so each share of
# four has its centroid there too.
ARRAY = [
    "- - - - - - -",
    "- - D R D - -",
    "- - A A A - -",
    "- R A B A R -",
    "- - A A A - -",
    "- - D R D - -",
    "- - - - - - -",
]

# terminal nets (collector, base, emitter)
NETS = {
    "A": ("vbe", "vbe", "dvbe"),
    "B": ("cb", "vbe", "vssa"),
    "R": ("vbp", "cb", "vssa"),
    "D": ("ibias", "cb", "vssa"),
}

# Metal3 tracks above and below a row centre, taken in order by the nets of
# that row
TRACKS_UP = [1.9, 2.6, 3.3, 4.0]
TRACKS_DOWN = [-1.9, -2.6, -3.3]


def row_tracks(kinds):
    """Track offset of each net above and below a row, by first use."""
    up, down = {}, {}

    def take(side, offsets, net):
        if net not in side:
            side[net] = offsets[len(side)]

    for kind in kinds:
        if kind == "-":
            take(up, TRACKS_UP, "vssa")
            continue
        collector, base, emitter = NETS[kind]
        take(up, TRACKS_UP, collector)
        if emitter == "vssa":
            take(up, TRACKS_UP, emitter)
        else:
            take(down, TRACKS_DOWN, emitter)
        take(down, TRACKS_DOWN, base)
    return up, down


for row, line in enumerate(ARRAY):
    uy = ARRAY_Y + row * PITCH_Y
    kinds = line.split()
    up, down = row_tracks(kinds)
    first = {}

    for column, kind in enumerate(kinds):
        ux = unit_x(column)
        device("npn13G2", ux, uy, Nx=1)

        if kind == "-":
            # dummy unit, every terminal at vssa
            box(METAL1, ux - 0.975, uy - 1.26, ux + 0.975, uy + 1.25)
            vwire("Metal2", ux, uy + 0.7, uy + up["vssa"] + 0.2)
            via(ux, uy + up["vssa"], "Metal2", "Metal3")
            first.setdefault(("vssa", up["vssa"]), ux)
            continue

        collector, base, emitter = NETS[kind]

        # collector, from the upper Metal1 strip
        y = up[collector]
        via(ux + 0.6, uy + 1.13, "Metal1", "Metal2")
        vwire("Metal2", ux + 0.6, uy + 1.03, uy + y + 0.2)
        via(ux + 0.6, uy + y, "Metal2", "Metal3")
        first.setdefault((collector, y), ux)

        # base, from the lower Metal1 strip
        y = down[base]
        via(ux - 0.6, uy - 1.14, "Metal1", "Metal2")
        vwire("Metal2", ux - 0.6, uy + y - 0.2, uy - 1.04)
        via(ux - 0.6, uy + y, "Metal2", "Metal3")
        first.setdefault((base, y), ux)

        # emitter, from the Metal2 plate
        if emitter == "vssa":
            y = up[emitter]
            vwire("Metal2", ux, uy + 0.7, uy + y + 0.2)
        else:
            y = down[emitter]
            vwire("Metal2", ux, uy + y - 0.2, uy - 0.7)
        via(ux, uy + y, "Metal2", "Metal3")
        first.setdefault((emitter, y), ux)

    for (net, offset), x in first.items():
        y = uy + offset
        start = 1.99 if net == "vssa" else x - 1.0
        hwire("Metal3", start, spine(net), y)
        via(spine(net), y, "Metal3", "Metal4")
        if net == "vssa":
            for tie in TIES_X:
                via(tie + 0.39, y, "Metal1", "Metal3")

# substrate ties beside and inside the array
for x in TIES_X:
    device("ptap1", x, 7.5, w="0.78u", l="56u")


# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------

# R1 lies on its side under the whole core, with both ends at the left
device("rppd", 4.0, 5.0, rotation=270, w="0.5u", l="130.5u", b=3)
via(3.72, 4.75, "Metal1", "Metal3")
to_spine("dvbe", 3.72, 4.75)
via(3.70, 2.71, "Metal1", "Metal3")
to_spine("vssa", 3.70, 2.71)


# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------

MOS_X = SPINE_X0 + 10.0

# NMOS stacks, rows from the top, each row one 0.15u/40u device in series
STACK_PITCH = 1.3
SENSE_STACK_Y = 9.6
CASCODE_STACK_Y = 22.0

# Metal3 tracks under the PMOS rows
TRACKS_Y = {"sense": 34.6, "vcp": 35.3, "vbe": 36.0, "cb": 36.7, "vbp": 37.4}

CASCODE_Y = 39.6
MIRROR_Y = 42.6
VDDA_BUS_Y = 45.3
COLUMN_PITCH = 2.6


def nmos_stack(base_y, drain_net, riser_x):
    for row in range(8):
        y = base_y + (7 - row) * STACK_PITCH
        device("nmos", MOS_X, y, w="0.15u", l="40u")

        # gate contact in the middle, tied to vdda
        box(GATPOLY, MOS_X + 20.0, y + 0.405, MOS_X + 20.5, y + 0.905)
        box(CONT, MOS_X + 20.17, y + 0.6, MOS_X + 20.33, y + 0.76)

        # series links, alternating ends
        if row < 7:
            x = MOS_X + (40.51 if row % 2 == 0 else 0.07)
            box(METAL1, x, y - STACK_PITCH + 0.02, x + 0.16, y + 0.28)

    top_y = base_y + 7 * STACK_PITCH
    box(METAL1, MOS_X + 20.1, base_y + 0.53, MOS_X + 20.4, top_y + 0.83)
    via(MOS_X + 20.25, top_y + 0.68, "Metal1", "Metal5")
    hwire("Metal5", spine("vdda"), MOS_X + 20.25, top_y + 0.68)
    via(spine("vdda"), top_y + 0.68, "Metal4", "Metal5")

    # drain of the top device up to its track
    box(METAL1, MOS_X + 0.0, top_y - 0.05, MOS_X + 0.3, top_y + 0.35)
    via(MOS_X + 0.15, top_y + 0.15, "Metal1", "Metal2")
    hwire("Metal2", riser_x - 0.15, MOS_X + 0.15, top_y + 0.15, width=0.3)
    vwire("Metal2", riser_x, top_y, TRACKS_Y[drain_net] + 0.2)
    via(riser_x, TRACKS_Y[drain_net], "Metal2", "Metal3")

    # source of the bottom device down to the substrate tie
    box(METAL1, MOS_X + 0.07, base_y - 1.2, MOS_X + 0.35, base_y + 0.28)


nmos_stack(SENSE_STACK_Y, "sense", MOS_X - 1.8)
nmos_stack(CASCODE_STACK_Y, "vcp", MOS_X - 1.0)

# substrate ties below, between and above the stacks, joined at the right
for y in (8.0, 20.3, 32.7):
    device("ptap1", MOS_X, y, w="40u", l="0.78u")
    box(METAL1, MOS_X + 39.5, y + 0.09, MOS_X + 41.6, y + 0.69)
box(METAL1, MOS_X + 41.3, 8.09, MOS_X + 41.6, 33.39)


# Mirror and cascode columns. Every branch is two halves placed about the
# centre of the row, so the reference and the outputs into B and CB share one
# centroid. The start-up copy takes the ends, and a dummy closes each row.
COLUMNS = [None, "sense", "vbe", "cb", "vbp", "vbp", "cb", "vbe", "sense", None]

UNIT_W = 0.5
UNIT_L = 1.08
GATE_X = 0.34 + UNIT_L / 2
DRAIN_X = 0.45 + UNIT_L


def column_x(column):
    return MOS_X + column * COLUMN_PITCH


def gap_x(column):
    # middle of the gap to the right of a column
    return column_x(column) + (DRAIN_X + 0.16 + COLUMN_PITCH + 0.07) / 2


for column, net in enumerate(COLUMNS):
    x = column_x(column)
    device("pmos", x, MIRROR_Y, w=f"{UNIT_W}u", l=f"{UNIT_L}u")
    device("pmos", x, CASCODE_Y, w=f"{UNIT_W}u", l=f"{UNIT_L}u")

    # gate contacts, above the mirror row and below the cascode row
    box(GATPOLY, x + GATE_X - 0.25, MIRROR_Y + UNIT_W + 0.18, x + GATE_X + 0.25, MIRROR_Y + UNIT_W + 0.75)
    box(CONT, x + GATE_X - 0.08, MIRROR_Y + UNIT_W + 0.45, x + GATE_X + 0.08, MIRROR_Y + UNIT_W + 0.61)
    box(GATPOLY, x + GATE_X - 0.25, CASCODE_Y - 0.75, x + GATE_X + 0.25, CASCODE_Y - 0.18)
    box(CONT, x + GATE_X - 0.08, CASCODE_Y - 0.61, x + GATE_X + 0.08, CASCODE_Y - 0.45)

    # mirror drain to cascode source
    box(METAL1, x + DRAIN_X, CASCODE_Y + UNIT_W - 0.1, x + DRAIN_X + 0.16, MIRROR_Y + 0.1)

    # dummies, every terminal at vdda
    if net is None:
        box(METAL1, x + 0.07, MIRROR_Y + UNIT_W - 0.1, x + DRAIN_X + 0.16, MIRROR_Y + UNIT_W + 0.75)
        box(METAL1, x + 0.07, CASCODE_Y - 0.75, x + DRAIN_X + 0.16, CASCODE_Y + 0.1)
        via(x + GATE_X, MIRROR_Y + UNIT_W + 0.5, "Metal1", "Metal2")
        vwire("Metal2", x + GATE_X, MIRROR_Y + UNIT_W + 0.4, VDDA_BUS_Y + 0.2)
        continue

    box(METAL1, x + GATE_X - 0.15, MIRROR_Y + UNIT_W + 0.38, x + GATE_X + 0.15, MIRROR_Y + UNIT_W + 0.68)
    box(METAL1, x + GATE_X - 0.15, CASCODE_Y - 0.68, x + GATE_X + 0.15, CASCODE_Y - 0.38)

    via(x + 0.15, MIRROR_Y + UNIT_W / 2, "Metal1", "Metal2")
    vwire("Metal2", x + 0.15, MIRROR_Y + UNIT_W / 2 - 0.1, VDDA_BUS_Y + 0.2)

    via(x + 0.15, CASCODE_Y + UNIT_W / 2, "Metal1", "Metal2")
    vwire("Metal2", x + 0.15, TRACKS_Y[net] - 0.2, CASCODE_Y + UNIT_W / 2 + 0.1)
    via(x + 0.15, TRACKS_Y[net], "Metal2", "Metal3")

first = column_x(1)
last = column_x(len(COLUMNS) - 2)

# gate straps
box(METAL1, first + GATE_X - 0.15, MIRROR_Y + UNIT_W + 0.38, last + GATE_X + 0.15, MIRROR_Y + UNIT_W + 0.68)
box(METAL1, first + GATE_X - 0.15, CASCODE_Y - 0.68, last + GATE_X + 0.15, CASCODE_Y - 0.38)

# mirror gates down to vbp between the reference halves
x = gap_x(4)
via(x, MIRROR_Y + UNIT_W + 0.53, "Metal1", "Metal2")
vwire("Metal2", x, TRACKS_Y["vbp"] - 0.2, MIRROR_Y + UNIT_W + 0.63)
via(x, TRACKS_Y["vbp"], "Metal2", "Metal3")

# cascode gates down to vcp, one gap to the right
x = gap_x(5)
via(x, CASCODE_Y - 0.53, "Metal1", "Metal2")
vwire("Metal2", x, TRACKS_Y["vcp"] - 0.2, CASCODE_Y - 0.43)
via(x, TRACKS_Y["vcp"], "Metal2", "Metal3")

# cascode bias diode, gate contact above and tied to its drain
DIODE_X = MOS_X + 26.3
x = DIODE_X
device("pmos", x, MIRROR_Y, w="0.15u", l="6u")
box(GATPOLY, x + 3.1, MIRROR_Y + 0.405, x + 3.6, MIRROR_Y + 0.95)
box(CONT, x + 3.27, MIRROR_Y + 0.65, x + 3.43, MIRROR_Y + 0.81)
box(METAL1, x + 3.2, MIRROR_Y + 0.58, x + 6.67, MIRROR_Y + 0.88)
box(METAL1, x + 6.51, MIRROR_Y + 0.02, x + 6.67, MIRROR_Y + 0.88)
box(METAL1, x + 0.0, MIRROR_Y - 0.05, x + 0.3, MIRROR_Y + 0.35)
via(x + 5.0, MIRROR_Y + 0.73, "Metal1", "Metal2")
vwire("Metal2", x + 5.0, TRACKS_Y["vcp"] - 0.2, MIRROR_Y + 0.83)
via(x + 5.0, TRACKS_Y["vcp"], "Metal2", "Metal3")
via(x + 0.15, MIRROR_Y + 0.15, "Metal1", "Metal2")
vwire("Metal2", x + 0.15, MIRROR_Y + 0.05, VDDA_BUS_Y + 0.2)

# start-up injector, gate contact below
INJECTOR_X = MOS_X + 34.3
x = INJECTOR_X
device("pmos", x, MIRROR_Y, w="0.15u", l="8u")
box(GATPOLY, x + 4.1, MIRROR_Y - 0.65, x + 4.6, MIRROR_Y - 0.105)
box(CONT, x + 4.27, MIRROR_Y - 0.51, x + 4.43, MIRROR_Y - 0.35)
box(METAL1, x + 4.2, MIRROR_Y - 0.58, x + 4.5, MIRROR_Y - 0.28)
box(METAL1, x + 0.0, MIRROR_Y - 0.05, x + 0.3, MIRROR_Y + 0.35)
box(METAL1, x + 8.44, MIRROR_Y - 0.05, x + 8.74, MIRROR_Y + 0.35)
via(x + 4.35, MIRROR_Y - 0.43, "Metal1", "Metal2")
vwire("Metal2", x + 4.35, TRACKS_Y["sense"] - 0.2, MIRROR_Y - 0.33)
via(x + 4.35, TRACKS_Y["sense"], "Metal2", "Metal3")
via(x + 8.59, MIRROR_Y + 0.15, "Metal1", "Metal2")
vwire("Metal2", x + 8.59, TRACKS_Y["cb"] - 0.2, MIRROR_Y + 0.25)
via(x + 8.59, TRACKS_Y["cb"], "Metal2", "Metal3")
via(x + 0.15, MIRROR_Y + 0.15, "Metal1", "Metal2")
vwire("Metal2", x + 0.15, MIRROR_Y + 0.05, VDDA_BUS_Y + 0.2)

# well ties under the supply bus
WELL_END = INJECTOR_X + 9.4
for x in (MOS_X + 2.0, MOS_X + 17.0, MOS_X + 32.0):
    device("ntap1", x, VDDA_BUS_Y - 0.5, w="1u", l="1u")
    via(x + 0.5, VDDA_BUS_Y, "Metal1", "Metal2")
box(NWELL, MOS_X - 0.8, CASCODE_Y - 1.3, WELL_END, VDDA_BUS_Y + 1.0)
hwire("Metal2", MOS_X - 0.8, WELL_END - 0.2, VDDA_BUS_Y)
via(MOS_X - 0.5, VDDA_BUS_Y, "Metal2", "Metal5")
hwire("Metal5", spine("vdda"), MOS_X - 0.5, VDDA_BUS_Y)
via(spine("vdda"), VDDA_BUS_Y, "Metal4", "Metal5")

# tracks out to the spines
ENDS = {"sense": INJECTOR_X + 4.65, "vcp": DIODE_X + 5.3, "vbe": column_x(7) + 0.45,
        "cb": INJECTOR_X + 8.89, "vbp": column_x(5) + 0.45}
hwire("Metal3", MOS_X - 2.1, ENDS["sense"], TRACKS_Y["sense"])
for net in ("vcp", "vbe", "cb", "vbp"):
    hwire("Metal3", MOS_X - 2.3, ENDS[net], TRACKS_Y[net])
    via(MOS_X - 2.3, TRACKS_Y[net], "Metal3", "Metal5")
    hwire("Metal5", spine(net), MOS_X - 2.3, TRACKS_Y[net])
    via(spine(net), TRACKS_Y[net], "Metal4", "Metal5")


# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------

CAP_X = MOS_X + 45.0
CAP_Y = 10.0
device("cmim", CAP_X, CAP_Y, w="51.5u", l="51.5u")

# top plate to cb on TopMetal1
via(spine("cb"), 50.0, "Metal4", "TopMetal1")
hwire("TopMetal1", spine("cb"), CAP_X + 5.0, 50.0, width=1.64)

# bottom plate to vssa on Metal5
via(MOS_X + 41.45, 8.39, "Metal1", "Metal5")
hwire("Metal5", spine("vssa"), CAP_X + 20.0, 8.39)
box(METAL5, CAP_X, 8.19, CAP_X + 20.0, CAP_Y)
via(spine("vssa"), 8.39, "Metal4", "Metal5")


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net in ("vdda", "vssa", "vbe", "dvbe", "vbp", "vcp", "ibias"):
    label(net, spine(net), SPINE_Y[1] - 0.5)

# CB is no port, but its label keeps the net's name, and Qb's, in an
# extraction that does not match, so the benches can still probe the core.
label("cb", spine("cb"), SPINE_Y[1] - 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

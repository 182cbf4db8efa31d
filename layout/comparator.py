# ==============================================================================
# comparator.py  Layout of the StrongARM comparator from SG13_dev PCells
# ==============================================================================

import os

import klayout.db as db

OUTPUT = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

# GDS layer numbers of SG13G2, drawing purpose 0 and text purpose 25
GATPOLY, CONT, NWELL, PSD = (layout.layer(number, 0) for number in (5, 6, 31, 14))
LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4"]
METAL_NUMBERS = dict(zip(LEVELS, (8, 10, 30, 50)))
METAL = {level: layout.layer(number, 0) for level, number in METAL_NUMBERS.items()}
TEXT = {level: layout.layer(number, 25) for level, number in METAL_NUMBERS.items()}
METAL1, METAL2 = METAL["Metal1"], METAL["Metal2"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Every x below is a distance u from the centre line. The two halves of the
# latch are drawn by one function with side = -1 (west, the p nets) and
# side = +1 (east, the n nets), so their wires are exact mirror images.
AXIS_X = 5.8


def box(layer, u1, y1, u2, y2):
    x1, x2 = AXIS_X + u1, AXIS_X + u2
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(level, u1, u2, y, width=0.2):
    box(METAL[level], u1, y - width / 2, u2, y + width / 2)


def vwire(level, u, y1, y2, width=0.2):
    box(METAL[level], u - width / 2, y1, u + width / 2, y2)


pcells = {}


def device(name, u, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(AXIS_X + u, y)))


def mos(kind, side, inner, y, width, **params):
    """A symmetric PCell whose active area starts a distance inner from the axis."""
    device(kind, inner if side > 0 else -inner - width, y, **params)


# pad shapes on the levels between a via's ends: tall, wide, or wide to
# the east or west of the via
PADS = {"tall": (-0.145, -0.25, 0.145, 0.25), "wide": (-0.25, -0.145, 0.25, 0.145),
        "east": (-0.145, -0.145, 0.355, 0.145), "west": (-0.355, -0.145, 0.145, 0.145)}


def via(u, y, bottom, top_level, pad="tall"):
    device("via_stack", u, y, b_layer=bottom, t_layer=top_level,
           vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
    between = LEVELS[LEVELS.index(bottom) + 1:LEVELS.index(top_level)]
    shapes = pad if isinstance(pad, tuple) else (pad,) * len(between)
    for level, shape in zip(between, shapes):
        u1, y1, u2, y2 = PADS[shape]
        box(METAL[level], u + u1, y + y1, u + u2, y + y2)


def terminal(u, y, top_level="Metal2"):
    """Via from a device terminal, with Metal1 enough for the minimum area."""
    box(METAL1, u - 0.145, y - 0.18, u + 0.145, y + 0.18)
    via(u, y, "Metal1", top_level)


def contact(u, y):
    """Poly contact with its Metal1 pad; the caller draws the poly under it."""
    box(CONT, u - 0.08, y - 0.08, u + 0.08, y + 0.08)
    box(METAL1, u - 0.15, y - 0.16, u + 0.15, y + 0.16)


def label(name, u, y, level):
    top.shapes(TEXT[level]).insert(db.DText(name, db.DTrans(AXIS_X + u, y)))


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# rows from south to north, each the bottom of its active area
SOUTH_EDGE = 0.0
NMOS_Y = 6.8
LATCH_PMOS_Y = NMOS_Y + 4.1
INPUT_LOW_Y = LATCH_PMOS_Y + 3.25
INPUT_HIGH_Y = INPUT_LOW_Y + 4.2
TAIL_Y = INPUT_HIGH_Y + 2.0
NORTH_EDGE = TAIL_Y + 2.6

# SR latch and strobe inverter under the vssa rail
SR_NMOS_Y, SR_PMOS_Y, INVERTER_PMOS_Y = (NMOS_Y - drop for drop in (2.55, 4.9, 5.2))

# rails, vdda straps and the precharge gate line
VSSA_Y, SOUTH_VDDA_Y, NORTH_VDDA_Y = NMOS_Y - 1.3, NMOS_Y - 6.0, TAIL_Y + 1.8
RAIL_HALF, STRAP_U = 5.55, 5.35
STROBE_B_Y = NMOS_Y - 0.55

# Each crossing of a p net with its n net is two lines 0.45 um apart
# between two shields at a supply, listed from the bottom shield up. Magic
# couples edges on one layer up to 8 um apart, and the offset moves by about
# 0.15 mV for each 0.01 fF of imbalance on a latch node, so the shields give
# the two lines, which sit at different heights, the same neighbours.
LATCH_CROSSING = [NMOS_Y + 1.45 + 0.45 * step for step in range(4)]
DRAIN_CROSSING = [LATCH_PMOS_Y + 1.45 + 0.45 * step for step in range(4)]
GATE_CROSSING = [INPUT_LOW_Y + 1.95 + 0.45 * step for step in range(4)]

LATCH_CONTACT_Y = NMOS_Y + 0.95
LATCH_NODE_Y = NMOS_Y + 3.3
JOG_Y = NMOS_Y + 3.7
DRAIN_JOIN_Y = LATCH_PMOS_Y + 1.0
GATE_LOW_Y = INPUT_LOW_Y + 1.45
GATE_HIGH_Y = INPUT_HIGH_Y - 0.45

# SR latch gate lines
HOLD_Y, QB_Y, Q_Y = (NMOS_Y - 2.95 - 0.55 * step for step in range(3))

# centres of terminals and lines, from the axis
INPUT_DRAIN_U = 0.88
INPUT_GATE_U = 0.44
INPUT_OUTER_U = 1.0
INPUT_PIN_U = 2.05
GATE_SHIELD_U = 1.5
PRECHARGE_U = 0.35
RISER_U = 1.70
LATCH_U = 2.21
GATE_CONTACT_U = 1.68
CROSS_U = 0.5
HOLD_U = 4.085
SPINE_U = 4.9


def shields(levels, reach, level, spine):
    """Lines under and over a crossing, on the vssa spine if spine is set."""
    for y in (levels[0], levels[3]):
        hwire(level, -reach, reach, y, width=0.24)
        if spine:
            via(0.0, y, "Metal1", level)


def crossing(levels, vertical_u, far_u, vertical, horizontal, span):
    """p net on the high line from vertical_u to far_u, n net its mirror image on the low line.

    Both verticals span both lines, so each net passes under the other once.
    """
    for u, end, y in ((vertical_u, far_u, levels[2]), (-vertical_u, -far_u, levels[1])):
        vwire(vertical, u, *span)
        via(u, y, vertical, horizontal)
        hwire(horizontal, u, end, y, width=0.24)


# ------------------------------------------------------------------------------
# Tail and input pair
# ------------------------------------------------------------------------------

# The tail's two fingers lie either side of the axis with the tail node
# between them.
device("pmos", -0.66, TAIL_Y, w="1u", l="0.13u", ng=2)
box(GATPOLY, -0.32, TAIL_Y + 0.62, 0.32, TAIL_Y + 1.04)
contact(0.0, TAIL_Y + 0.86)
via(0.0, TAIL_Y + 0.86, "Metal1", "Metal4", pad="wide")
for u in (-0.51, 0.51):
    box(METAL1, u - 0.08, TAIL_Y + 0.4, u + 0.08, NORTH_VDDA_Y)
via(0.0, TAIL_Y + 0.2, "Metal1", "Metal3")
vwire("Metal3", 0.0, INPUT_LOW_Y + 0.5, TAIL_Y + 0.2, width=0.3)

# Input pair as a cross-quad of 1u/0.5u fingers: inp west in the high row
# and east in the low row, inn the other way round. Each row is one PCell of
# two fingers around the tail node on the axis, with a dummy at each end.
# The quad then maps onto itself under the mirror that swaps the p and n
# nets, as the latch does.
for y in (INPUT_LOW_Y, INPUT_HIGH_Y):
    device("pmos", -1.03, y, w="2u", l="0.5u", ng=2)
    via(0.0, y + 0.5, "Metal1", "Metal3")

for side in (-1, 1):
    gate = side * INPUT_GATE_U

    # gate contacts, the high row's under it and the low row's over it
    box(GATPOLY, side * 0.19, GATE_HIGH_Y - 0.2, side * 0.69, INPUT_HIGH_Y)
    contact(gate, GATE_HIGH_Y)
    box(GATPOLY, side * 0.19, INPUT_LOW_Y + 1.0, side * 0.69, GATE_LOW_Y + 0.2)
    contact(gate, GATE_LOW_Y)

    # high row gates out to the pins on the north edge
    hwire("Metal1", gate, side * INPUT_PIN_U, GATE_HIGH_Y, width=0.3)
    via(side * INPUT_PIN_U, GATE_HIGH_Y, "Metal1", "Metal2")
    vwire("Metal2", side * INPUT_PIN_U, GATE_HIGH_Y - 0.1, NORTH_EDGE, width=0.3)
    vwire("Metal1", gate, GATE_LOW_Y, GATE_CROSSING[2] + 0.1)

    # dummies, every terminal at vdda: the high row's tied over it to the
    # well ties, the low row's under it to the strap
    for y, contact_y, plate in ((INPUT_HIGH_Y, INPUT_HIGH_Y + 1.35, (INPUT_HIGH_Y + 1.0, TAIL_Y + 0.1)),
                                (INPUT_LOW_Y, INPUT_LOW_Y - 0.35, (INPUT_LOW_Y - 0.6, INPUT_LOW_Y))):
        mos("pmos", side, 1.33, y, 1.18, w="1u", l="0.5u", ng=1)
        edge = y + 1.0 if contact_y > y else y
        box(GATPOLY, side * 1.67, min(contact_y - 0.17, edge), side * 2.17, max(contact_y + 0.17, edge))
        contact(side * 1.92, contact_y)
        box(METAL1, side * 1.40, plate[0], side * 2.44, plate[1])
    hwire("Metal1", side * 2.44, side * (STRAP_U + 0.15), INPUT_LOW_Y - 0.3, width=0.3)
    via(side * STRAP_U, INPUT_LOW_Y - 0.3, "Metal1", "Metal2")

    # gate shields tied up to the high row's dummy plate
    vwire("Metal2", side * GATE_SHIELD_U, GATE_CROSSING[0] - 0.12, INPUT_HIGH_Y + 1.3)
    via(side * GATE_SHIELD_U, INPUT_HIGH_Y + 1.3, "Metal1", "Metal2")

    # high row drains down on Metal3 to their own half's riser
    drain = side * INPUT_DRAIN_U
    via(drain, INPUT_HIGH_Y + 0.5, "Metal1", "Metal3")
    vwire("Metal3", drain, DRAIN_JOIN_Y - 0.12, INPUT_HIGH_Y + 0.5, width=0.24)
    hwire("Metal3", drain, side * RISER_U, DRAIN_JOIN_Y, width=0.24)
    via(side * RISER_U, DRAIN_JOIN_Y, "Metal2", "Metal3")

    # low row drains down on Metal1 to the drain crossing
    box(METAL1, drain - 0.08, DRAIN_CROSSING[1] - 0.3, drain + 0.08, INPUT_LOW_Y + 0.1)

# inp from the high row's west gate to the low row's east gate, inn the
# mirror image; Metal1 verticals, Metal2 lines, shields at vdda
shields(GATE_CROSSING, GATE_SHIELD_U, "Metal2", spine=False)
crossing(GATE_CROSSING, -INPUT_OUTER_U, INPUT_GATE_U, "Metal1", "Metal2",
         (GATE_CROSSING[1] - 0.1, GATE_HIGH_Y))
for side in (-1, 1):
    via(side * INPUT_GATE_U, GATE_CROSSING[2 if side > 0 else 1], "Metal1", "Metal2")

# drain_p from the low row's east drain to the west riser, drain_n the
# mirror image; Metal1 verticals, Metal2 lines
shields(DRAIN_CROSSING, RISER_U - 0.35, "Metal2", spine=True)
crossing(DRAIN_CROSSING, INPUT_DRAIN_U, -(RISER_U + 0.1), "Metal1", "Metal2",
         (DRAIN_CROSSING[1] - 0.3, DRAIN_CROSSING[2] + 0.1))


# ------------------------------------------------------------------------------
# Latch, precharge and buffers
# ------------------------------------------------------------------------------

def latch_half(side):
    # drain precharge, gate contact below under its drain
    mos("nmos", side, PRECHARGE_U, NMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    box(GATPOLY, side * 0.69, STROBE_B_Y, side * 0.82, NMOS_Y)
    box(GATPOLY, side * 0.69, STROBE_B_Y - 0.17, side * 1.16, STROBE_B_Y + 0.17)
    contact(side * 1.0, STROBE_B_Y)
    via(side * 1.0, STROBE_B_Y, "Metal1", "Metal3")
    box(METAL1, side * 0.42, VSSA_Y, side * 0.58, NMOS_Y + 0.1)

    # drain riser from the precharge drain through the cross-coupled PMOS
    # source up to the drain crossing
    terminal(side * 1.01, NMOS_Y + 0.15)
    vwire("Metal2", side * 1.01, NMOS_Y + 0.15, JOG_Y + 0.1)
    hwire("Metal2", side * 0.91, side * (RISER_U + 0.1), JOG_Y)
    vwire("Metal2", side * RISER_U, JOG_Y - 0.1, DRAIN_CROSSING[2] + 0.12)
    via(side * RISER_U, LATCH_PMOS_Y + 0.25, "Metal1", "Metal2")

    # cross-coupled inverter, sources inner and drains outer
    mos("nmos", side, 1.55, NMOS_Y, 0.81, w="0.5u", l="0.13u", ng=1)
    mos("pmos", side, 1.55, LATCH_PMOS_Y, 0.81, w="0.5u", l="0.13u", ng=1)
    box(GATPOLY, side * 1.89, NMOS_Y + 0.4, side * 2.02, LATCH_PMOS_Y)
    box(GATPOLY, side * 1.53, LATCH_CONTACT_Y - 0.16, side * 2.02, LATCH_CONTACT_Y + 0.16)
    contact(side * GATE_CONTACT_U, LATCH_CONTACT_Y)
    box(METAL1, side * 1.62, VSSA_Y, side * 1.78, NMOS_Y + 0.1)
    box(METAL1, side * 2.13, NMOS_Y + 0.4, side * 2.29, LATCH_PMOS_Y + 0.1)

    # this half's node out on its Metal3 line, the other half's node down
    # from the crossing on Metal2 to the gate
    via(side * LATCH_U, LATCH_NODE_Y, "Metal1", "Metal3")
    hwire("Metal3", side * LATCH_U, side * CROSS_U, LATCH_NODE_Y, width=0.24)
    via(side * CROSS_U, LATCH_NODE_Y, "Metal2", "Metal3")
    vwire("Metal2", side * GATE_CONTACT_U, LATCH_CONTACT_Y, LATCH_CROSSING[2] + 0.1)
    via(side * GATE_CONTACT_U, LATCH_CONTACT_Y, "Metal1", "Metal2")

    # latch precharge, gate contact below under its drain
    mos("nmos", side, 2.75, NMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    box(GATPOLY, side * 3.09, STROBE_B_Y, side * 3.22, NMOS_Y)
    box(GATPOLY, side * 3.09, STROBE_B_Y - 0.17, side * 3.56, STROBE_B_Y + 0.17)
    contact(side * 3.40, STROBE_B_Y)
    via(side * 3.40, STROBE_B_Y, "Metal1", "Metal3")
    box(METAL1, side * 2.82, VSSA_Y, side * 2.98, NMOS_Y + 0.1)
    box(METAL1, side * 3.33, NMOS_Y + 0.2, side * 3.49, LATCH_CONTACT_Y + 0.13)

    # buffer inverter, gate contact inner, hold node down to the SR latch
    mos("nmos", side, 3.92, NMOS_Y, 0.87, w="0.15u", l="0.13u", ng=1)
    mos("pmos", side, 3.95, LATCH_PMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    box(GATPOLY, side * 4.29, NMOS_Y + 0.3, side * 4.42, LATCH_PMOS_Y)
    box(GATPOLY, side * 3.90, LATCH_CONTACT_Y - 0.16, side * 4.42, LATCH_CONTACT_Y + 0.16)
    contact(side * 4.05, LATCH_CONTACT_Y)
    box(METAL1, side * 4.56, VSSA_Y, side * 4.72, NMOS_Y + 0.1)
    box(METAL1, side * 4.53, LATCH_PMOS_Y, side * (STRAP_U + 0.15), LATCH_PMOS_Y + 0.3)
    via(side * STRAP_U, LATCH_PMOS_Y + 0.15, "Metal1", "Metal2")
    terminal(side * 4.07, NMOS_Y + 0.15)
    terminal(side * 4.10, LATCH_PMOS_Y + 0.15)
    vwire("Metal2", side * HOLD_U, HOLD_Y, LATCH_PMOS_Y + 0.25, width=0.3)

    # latch node bar to the precharge drain and the buffer gate
    box(METAL1, side * 2.13, LATCH_CONTACT_Y - 0.13, side * 4.20, LATCH_CONTACT_Y + 0.13)


for side in (-1, 1):
    latch_half(side)

# latch_p from the west node to the east gate, latch_n the mirror image;
# Metal2 verticals, Metal3 lines
shields(LATCH_CROSSING, 1.85, "Metal3", spine=True)
crossing(LATCH_CROSSING, -CROSS_U, GATE_CONTACT_U, "Metal2", "Metal3",
         (LATCH_CROSSING[1] - 0.3, LATCH_NODE_Y))
for side in (-1, 1):
    via(side * GATE_CONTACT_U, LATCH_CROSSING[2 if side > 0 else 1], "Metal2", "Metal3")

# vssa spine on the axis from the rail up to the drain crossing's shields
vwire("Metal1", 0.0, VSSA_Y, DRAIN_CROSSING[3], width=0.16)

hwire("Metal3", -SPINE_U, SPINE_U, STROBE_B_Y, width=0.3)


# ------------------------------------------------------------------------------
# Strobe inverter and SR latch
# ------------------------------------------------------------------------------

# strobe inverter on the axis, output east of the gate
device("nmos", -0.405, SR_NMOS_Y, w="0.3u", l="0.13u", ng=1)
device("pmos", -0.405, INVERTER_PMOS_Y, w="0.6u", l="0.13u", ng=1)
box(GATPOLY, -0.065, INVERTER_PMOS_Y + 0.6, 0.065, SR_NMOS_Y)
box(GATPOLY, -0.41, HOLD_Y - 0.16, 0.065, HOLD_Y + 0.16)
contact(-0.25, HOLD_Y)
via(-0.25, HOLD_Y, "Metal1", "Metal2")
vwire("Metal2", -0.25, SOUTH_EDGE, HOLD_Y)
box(METAL1, -0.335, SR_NMOS_Y + 0.2, -0.175, VSSA_Y)
box(METAL1, -0.335, SOUTH_VDDA_Y, -0.175, INVERTER_PMOS_Y + 0.1)
box(METAL1, 0.175, INVERTER_PMOS_Y + 0.5, 0.335, SR_NMOS_Y + 0.1)

# strobe_b out to a Metal4 spine at each edge, up to the precharge line and
# the tail. Nothing on the axis carries it, so the crossings there see it
# alike from both halves.
via(0.255, HOLD_Y, "Metal1", "Metal4", pad=("tall", "east"))
hwire("Metal4", -SPINE_U - 0.15, SPINE_U + 0.15, HOLD_Y, width=0.3)
hwire("Metal4", -SPINE_U - 0.15, SPINE_U + 0.15, TAIL_Y + 0.86, width=0.3)
for side in (-1, 1):
    vwire("Metal4", side * SPINE_U, HOLD_Y - 0.15, TAIL_Y + 1.01, width=0.3)
    via(side * SPINE_U, STROBE_B_Y, "Metal3", "Metal4")


def nand_half(side):
    """NAND of the SR latch: hold input inner, cross input outer."""
    own_line = QB_Y if side < 0 else Q_Y
    other_line = Q_Y if side < 0 else QB_Y

    mos("nmos", side, 1.0, SR_NMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    mos("nmos", side, 2.2, SR_NMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    mos("pmos", side, 1.0, SR_PMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    mos("pmos", side, 2.2, SR_PMOS_Y, 0.81, w="0.3u", l="0.13u", ng=1)
    box(GATPOLY, side * 1.34, SR_PMOS_Y + 0.3, side * 1.47, SR_NMOS_Y)
    box(GATPOLY, side * 2.54, SR_PMOS_Y + 0.3, side * 2.67, SR_NMOS_Y)

    # series node between the NMOS, vssa from the outer one
    box(METAL1, side * 1.58, SR_NMOS_Y + 0.2, side * 1.74, NMOS_Y - 1.85)
    box(METAL1, side * 2.27, SR_NMOS_Y + 0.2, side * 2.43, NMOS_Y - 1.85)
    box(METAL1, side * 1.58, NMOS_Y - 2.1, side * 2.43, NMOS_Y - 1.85)
    box(METAL1, side * 2.78, SR_NMOS_Y + 0.2, side * 2.94, VSSA_Y)

    # PMOS sources down to the rail, output joined on Metal2
    box(METAL1, side * 1.58, SOUTH_VDDA_Y, side * 1.74, SR_PMOS_Y + 0.1)
    box(METAL1, side * 2.27, SOUTH_VDDA_Y, side * 2.43, SR_PMOS_Y + 0.1)
    box(METAL1, side * 1.07, SR_PMOS_Y + 0.2, side * 1.23, SR_NMOS_Y + 0.1)
    terminal(side * 1.15, SR_PMOS_Y + 0.15)
    terminal(side * 2.86, SR_PMOS_Y + 0.15)
    hwire("Metal2", side * 1.15, side * 2.86, SR_PMOS_Y + 0.15)
    vwire("Metal2", side * 1.15, SOUTH_EDGE, own_line, width=0.3)

    # hold input from the buffer
    box(GATPOLY, side * 1.34, HOLD_Y - 0.16, side * 1.73, HOLD_Y + 0.16)
    contact(side * 1.58, HOLD_Y)
    via(side * 1.58, HOLD_Y, "Metal1", "Metal3", pad="east" if side > 0 else "west")
    via(side * HOLD_U, HOLD_Y, "Metal2", "Metal3")
    hwire("Metal3", side * 1.58, side * HOLD_U, HOLD_Y, width=0.24)

    # output across to the other NAND's cross input
    via(side * 1.15, own_line, "Metal1", "Metal3", pad="wide")
    hwire("Metal3", side * 1.15, -side * 2.605, own_line, width=0.24)
    box(GATPOLY, side * 2.455, other_line - 0.16, side * 2.755, other_line + 0.16)
    contact(side * 2.605, other_line)
    via(side * 2.605, other_line, "Metal1", "Metal3")


for side in (-1, 1):
    nand_half(side)


# ------------------------------------------------------------------------------
# Rails, ties and wells
# ------------------------------------------------------------------------------

for y in (SOUTH_VDDA_Y, VSSA_Y, NORTH_VDDA_Y):
    hwire("Metal1", -RAIL_HALF, RAIL_HALF, y, width=0.6)

# vdda straps at both edges join the two PMOS rails
for side in (-1, 1):
    vwire("Metal2", side * STRAP_U, SOUTH_VDDA_Y, NORTH_VDDA_Y, width=0.38)
    via(side * STRAP_U, SOUTH_VDDA_Y, "Metal1", "Metal2")
    via(side * STRAP_U, NORTH_VDDA_Y, "Metal1", "Metal2")

# substrate tie under the vssa rail
device("ptap1", -RAIL_HALF + 0.2, VSSA_Y - 0.25, w=f"{2 * RAIL_HALF - 0.4:.2f}u", l="0.5u")
# The kit grows an nBuLay under every wide NWell, 1 um inside its edge. The
# north ties sit wholly inside that region, because a tie's own nBuLay
# across its edge leaves notches under 1.5 um (NBL.a, NBL.b).
for side in (-1, 1):
    device("ntap1", side * 2.5 - 0.5, TAIL_Y, w="1u", l="1u")
    box(METAL1, side * 2.08, TAIL_Y + 0.9, side * 2.92, NORTH_VDDA_Y)
for u in (-3.9, 3.9):
    device("ntap1", u - 0.5, SOUTH_VDDA_Y - 0.5, w="1u", l="1u")

box(NWELL, -5.8, NMOS_Y + 1.6, 5.8, NORTH_VDDA_Y + 0.75)
# the south well is kept under 2.99 um tall, so that no nBuLay grows in it
box(NWELL, -4.7, SOUTH_VDDA_Y - 0.75, 4.7, NMOS_Y - 4.1)

# one pSD over the SR latch PMOS, whose own implants lie closer than 0.31 um
box(PSD, -3.19, SR_PMOS_Y - 0.3, 3.19, SR_PMOS_Y + 0.6)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("inp", -INPUT_PIN_U, NORTH_EDGE - 0.1, "Metal2")
label("inn", INPUT_PIN_U, NORTH_EDGE - 0.1, "Metal2")
label("strobe", -0.25, SOUTH_EDGE + 0.1, "Metal2")
label("qb", -1.15, SOUTH_EDGE + 0.1, "Metal2")
label("q", 1.15, SOUTH_EDGE + 0.1, "Metal2")
label("vdda", 0.0, NORTH_VDDA_Y, "Metal1")
label("vssa", 0.0, VSSA_Y, "Metal1")

# The block is drawn with its centre line upright and placed a quarter turn
# anticlockwise, inputs on the west edge and strobe and outputs on the east,
# so that it lies wide like the other drawn blocks.
top.transform(db.DCplxTrans(1.0, 90, False, NORTH_EDGE, 0.0))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

# ==============================================================================
# ota.py  Layout of the folded-cascode OTA from SG13_dev PCells
# ==============================================================================

import functools
import os

import klayout.db as db

OUTPUT = os.environ.get("OTA_GDS", "build/gds/ota.gds")

LAYERS = {
    "NWell":     (31, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TEXT_PURPOSE = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def shapes(name, purpose=None):
    number, datatype = LAYERS[name]
    return top.shapes(layout.layer(number, datatype if purpose is None else purpose))


def box(name, x1, y1, x2, y2):
    shapes(name).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, x1, y1, x2, y2, width=0.3):
    """Straight wire from one point to another, along x or along y."""
    half = width / 2
    if y1 == y2:
        box(level, x1, y1 - half, x2, y1 + half)
    else:
        box(level, x1 - half, y1, x1 + half, y2)


@functools.cache
def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", dict(params)).cell_index()


def place(name, x, y, **params):
    top.insert(db.DCellInstArray(pcell(name, tuple(sorted(params.items()))), db.DTrans(x, y)))


def via(x, y, bottom, top_level):
    place("via_stack", x, y, b_layer=bottom, t_layer=top_level,
          vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)

    # pads on the levels passed through, for the minimum metal area
    for level in LEVELS[LEVELS.index(bottom) + 1:LEVELS.index(top_level)]:
        box(level, x - 0.24, y - 0.24, x + 0.24, y + 0.24)


def label(name, x, y, level):
    shapes(level, TEXT_PURPOSE).insert(db.DText(name, db.DTrans(x, y)))


def size(value):
    return f"{round(value, 3):g}u"


# ------------------------------------------------------------------------------
# Substrate and well ties
# ------------------------------------------------------------------------------

TIE_WIDTH = {"ptap1": 0.78, "ntap1": 1.0}

# Metal1 over the ties, at the PCells' least inset, so that it covers their
# own Metal1 whichever way a strip runs and leaves no notch at a corner
TIE_INSET = {"ptap1": 0.09, "ntap1": 0.03}


def tie(kind, x1, y1, x2, y2):
    place(kind, x1, y1, w=size(x2 - x1), l=size(y2 - y1))


def ring(kind, x1, y1, x2, y2):
    """Four tie strips under one Metal1 frame."""
    width = TIE_WIDTH[kind]
    tie(kind, x1, y1, x2, y1 + width)
    tie(kind, x1, y2 - width, x2, y2)
    tie(kind, x1, y1 + width, x1 + width, y2 - width)
    tie(kind, x2 - width, y1 + width, x2, y2 - width)
    inset = TIE_INSET[kind]
    frame = db.Region(db.DBox(x1 + inset, y1 + inset, x2 - inset, y2 - inset).to_itype(layout.dbu))
    frame -= db.Region(db.DBox(x1 + width - inset, y1 + width - inset,
                               x2 - width + inset, y2 - width + inset).to_itype(layout.dbu))
    shapes("Metal1").insert(frame)


def rung(x1, x2, y):
    """ptap1 strip across the outer ring, joined to it on Metal1."""
    width = TIE_WIDTH["ptap1"]
    inset = TIE_INSET["ptap1"]
    tie("ptap1", x1 + width, y, x2 - width, y + width)
    box("Metal1", x1 + inset, y + inset, x2 - inset, y + width - inset)


def well(x1, y1, x2, y2):
    """NWell with its ntap1 ring 0.3 um inside the edge."""
    ring("ntap1", x1 + WELL_INSET, y1 + WELL_INSET, x2 - WELL_INSET, y2 - WELL_INSET)
    box("NWell", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# MOS rows and their channels
# ------------------------------------------------------------------------------

X0          = 5.0
FINGER_GAP  = 0.7
GROUP_GAP   = 1.2
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_CLEAR = 1.0


class Mos:
    def __init__(self, kind, w, l, drain, gate, source):
        self.kind, self.w, self.l = kind, w, l
        self.nets = {"source": source, "gate": gate, "drain": drain}
        # PCells under 0.3 um width draw contact pads wider than the channel
        self.narrow = w < 0.3

    @property
    def height(self):
        return 0.3 if self.narrow else self.w

    @property
    def width(self):
        return self.l + (0.74 if self.narrow else 0.68)

    def terminals(self, x, y, facing):
        """Terminal contacts, at the edge of the device that faces its channel."""
        gate_x = x + (0.37 if self.narrow else 0.34) + self.l / 2
        drain_x = x + self.l + (0.59 if self.narrow else 0.53)
        if facing == "up":
            edge_y, gate_y = y + self.height - 0.15, y + self.height + 0.53
        else:
            edge_y, gate_y = y + 0.15, y - 0.53
        return [("source", x + 0.15, edge_y), ("gate", gate_x, gate_y), ("drain", drain_x, edge_y)]


class Row:
    """Devices side by side from X0, in groups, bottom-aligned."""

    def __init__(self, *groups):
        self.devices, x = [], X0
        for group in groups:
            for finger in group:
                self.devices.append((finger, x))
                x += finger.width + FINGER_GAP
            x += GROUP_GAP - FINGER_GAP
        self.end = x - GROUP_GAP
        self.height = max(finger.height for finger, _ in self.devices)

    def nets(self):
        return [finger.nets[name] for finger, _ in self.devices for name in ("source", "gate", "drain")]


def draw_row(row, y, facing, tracks, risers):
    for finger, x in row.devices:
        place(finger.kind, x, y, w=size(finger.w), l=size(finger.l))
        for name, tx, ty in finger.terminals(x, y, facing):
            net = finger.nets[name]
            track = tracks[net]
            risers.setdefault(net, []).append(tx)

            if name == "gate":
                # poly stub out of the channel side, contacted clear of the active
                stub = (y + finger.height, y + finger.height + 0.75) if facing == "up" else (y - 0.75, y)
                box("GatPoly", tx - 0.5, stub[0], tx + 0.5, stub[1])
                box("Cont", tx - 0.08, ty - 0.08, tx + 0.08, ty + 0.08)
                box("Metal1", tx - 0.15, ty - 0.15, tx + 0.15, ty + 0.15)
            elif finger.narrow:
                box("Metal1", tx - 0.15, ty - 0.15, tx + 0.15, ty + 0.15)
            via(tx, ty, "Metal1", "Metal2")
            wire("Metal2", tx, min(ty, track) - 0.1, tx, max(ty, track) + 0.1, width=0.2)
            via(tx, track, "Metal2", "Metal3")


def channel(lower, lower_y, upper, ties=(), order=()):
    """Tracks between a row facing up and a row facing down above it.

    Each net of the two rows gets one Metal3 track, those in order lowest
    and the rest as they first appear. A track runs out to the net's Metal4
    spine, and for each tie (net, x) to the tie ring at x. Returns the
    height at which the upper row is placed.
    """
    nets = list(order)
    for net in lower.nets() + upper.nets():
        if net not in nets:
            nets.append(net)
    y0 = lower_y + lower.height + TRACK_CLEAR
    tracks = {net: y0 + index * TRACK_PITCH for index, net in enumerate(nets)}
    upper_y = y0 + (len(nets) - 1) * TRACK_PITCH + TRACK_CLEAR

    risers = {}
    draw_row(lower, lower_y, "up", tracks, risers)
    draw_row(upper, upper_y, "down", tracks, risers)

    ties = dict(ties)
    for net, track in tracks.items():
        xs = list(risers[net])
        if net in SPINES:
            xs.append(SPINES[net])
            via(SPINES[net], track, "Metal3", "Metal4")
            spans.setdefault(net, []).append(track)
        if net in ties:
            xs.append(ties[net])
            via(ties[net], track, "Metal1", "Metal3")
        wire("Metal3", min(xs) - 0.3, track, max(xs) + 0.3, track, width=TRACK_WIDTH)
    return upper_y


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Fingers of the schematic's devices. Pairs are split into equal halves and
# placed ABBA, every finger in the same orientation.
XMIN = Mos("pmos", 4.0, 2.0, "folda", "inn", "tail")
XMIP = Mos("pmos", 4.0, 2.0, "foldb", "inp", "tail")
PAIR_DUMMY = Mos("pmos", 4.0, 2.0, "tail", "tail", "tail")

XMSTA = Mos("nmos", 4.5, 1.0, "folda", "nbias", "sinka")
XMSTB = Mos("nmos", 4.5, 1.0, "foldb", "nbias", "sinkb")
XMSBA = Mos("nmos", 1.1, 4.0, "sinka", "nbias", "vssa")
XMSBB = Mos("nmos", 1.1, 4.0, "sinkb", "nbias", "vssa")
XMCC = Mos("nmos", 2.0, 2.0, "casa", "ncas", "foldb")
XMCD = Mos("nmos", 2.0, 2.0, "casb", "ncas", "folda")
XMCA = Mos("nmos", 3.0, 1.0, "gate", "ncas", "casa")
XMCB = Mos("nmos", 3.0, 1.0, "out", "ncas", "casb")

XMNBT = Mos("nmos", 4.0, 1.0, "nbias", "nbias", "nbmid")
XMNBB = Mos("nmos", 1.0, 4.0, "nbmid", "nbias", "vssa")
XMKT = Mos("nmos", 3.6, 1.0, "ncas", "ncas", "nktop")
XMKU = Mos("nmos", 2.4, 2.0, "nktop", "ncas", "nkmid")
XMKB = Mos("nmos", 0.15, 30.0, "nkmid", "ncas", "vssa")

XMPA = Mos("pmos", 2.0, 1.0, "gate", "vcp", "loada")
XMPB = Mos("pmos", 2.0, 1.0, "out", "vcp", "loadb")
XMLA = Mos("pmos", 0.5, 2.0, "loada", "gate", "vdda")
XMLB = Mos("pmos", 0.5, 2.0, "loadb", "gate", "vdda")
XMT = Mos("pmos", 0.75, 1.0, "tail", "vbp", "vdda")
XMPR = Mos("pmos", 2.0, 4.0, "ibias", "ibias", "vdda")
XMPN = Mos("pmos", 0.5, 4.0, "nbias", "ibias", "vdda")
XMPK = Mos("pmos", 0.5, 8.0, "ncas", "ibias", "vdda")

# Rows from the south: the input pair, then the NMOS rows on either side of
# a substrate rung, then the PMOS row. The pair and the first NMOS row face
# one channel, the second NMOS row and the PMOS row another.
PAIR_ROW = Row([PAIR_DUMMY, XMIN, XMIP, XMIP, XMIN, PAIR_DUMMY])
FOLD_ROW = Row([XMSTA, XMSTB, XMSTB, XMSTA], [XMCC, XMCD, XMCD, XMCC],
               [XMCA, XMCB, XMCB, XMCA], [XMKT, XMKU], [XMNBT, XMNBB])
SINK_ROW = Row([XMSBA, XMSBB, XMSBB, XMSBA], [XMKB])
LOAD_ROW = Row([XMPA, XMPB, XMPB, XMPA], [XMLA, XMLB, XMLB, XMLA], [XMT], [XMPR, XMPN, XMPK])


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

RING        = TIE_WIDTH["ptap1"]
WELL_INSET  = 0.3
WELL_X1     = 2.0
WELL_MARGIN = 2.3
WIDTH       = max(row.end for row in (PAIR_ROW, FOLD_ROW, SINK_ROW, LOAD_ROW)) + 1.0 + RING

# ring strips on the west, where the rail tracks end
VSSA_X     = RING / 2
WELL_TIE_X = WELL_X1 + WELL_INSET + TIE_WIDTH["ntap1"] / 2

# compensation capacitor east of the pair
CC_X         = 29.0
CC_Y         = 2.2
CC_SIZE      = 10.0
OUT_ISLAND_X = 27.4
CC_TIE_X     = 35.0

# South pins west of the pair. The out pin runs east on Metal3 along the
# south edge, below the pair well, and rises at the capacitor, so that out
# keeps clear of inn.
SOUTH_PINS = {"inp": 3.6, "inn": 4.4, "out": 5.4}
OUT_JOG_Y  = 1.5
NORTH_PINS = ("vbp", "vcp", "ibias")

# Metal4 spines of the nets in both channels and of the pins
SPINE_ORDER = ["tail", "sinka", "sinkb", "nbias", "ncas", "nkmid", "gate", "vbp", "vcp", "ibias"]
SPINE_X0    = 6.0
SPINE_PITCH = 0.8
SPINES = {net: SPINE_X0 + index * SPINE_PITCH for index, net in enumerate(SPINE_ORDER)}
SPINES.update(inp=SOUTH_PINS["inp"], inn=SOUTH_PINS["inn"], out=OUT_ISLAND_X)
spans = {}


# ------------------------------------------------------------------------------
# Input pair and folding row
# ------------------------------------------------------------------------------

# The pair sits in its own well at tail. inn takes the lowest track, with
# only the tail ring under it and tail beside it.
pair_well_y1 = RING + 1.2
pair_y = pair_well_y1 + WELL_INSET + TIE_WIDTH["ntap1"] + 1.0
pair_well_y2 = pair_y + PAIR_ROW.height + 1.0 + TIE_WIDTH["ntap1"] + WELL_INSET
well(WELL_X1, pair_well_y1, PAIR_ROW.end + WELL_MARGIN, pair_well_y2)

# The rung keeps the folding row within 20 um of a tie (LU.b), since the
# side rings lie farther than that from the middle of the rows.
rung(0.0, WIDTH, pair_well_y2 + 1.0)

fold_y = channel(PAIR_ROW, pair_y, FOLD_ROW, ties=[("tail", WELL_TIE_X), ("vssa", VSSA_X)],
                 order=["inn", "tail", "inp"])


# ------------------------------------------------------------------------------
# Sink row and PMOS loads
# ------------------------------------------------------------------------------

rung_y = fold_y + FOLD_ROW.height + 1.0
rung(0.0, WIDTH, rung_y)
sink_y = rung_y + RING + 1.0

main_well_y1 = sink_y + SINK_ROW.height + 1.0
load_y = channel(SINK_ROW, sink_y, LOAD_ROW, ties=[("vssa", VSSA_X), ("vdda", WELL_TIE_X)])
main_well_y2 = load_y + LOAD_ROW.height + 1.0 + TIE_WIDTH["ntap1"] + WELL_INSET
well(WELL_X1, main_well_y1, LOAD_ROW.end + WELL_MARGIN, main_well_y2)
VDDA_RAIL_Y = main_well_y2 - WELL_INSET - TIE_WIDTH["ntap1"] / 2

HEIGHT = main_well_y2 + 1.0 + RING
ring("ptap1", 0.0, 0.0, WIDTH, HEIGHT)


# ------------------------------------------------------------------------------
# Spines and pins
# ------------------------------------------------------------------------------

for net, x in SPINES.items():
    low, high = min(spans[net]), max(spans[net])
    if net in ("inp", "inn"):
        low = 0.25
        label(net, x, low, "Metal4")
    if net == "out":
        low = OUT_JOG_Y
    if net in NORTH_PINS:
        high = HEIGHT - 0.25
        label(net, x, high, "Metal4")
    wire("Metal4", x, low - 0.15, x, high + 0.15)

label("vssa", WIDTH / 2, RING / 2, "Metal1")
label("vdda", WIDTH / 2, VDDA_RAIL_Y, "Metal1")


# ------------------------------------------------------------------------------
# Compensation capacitor
# ------------------------------------------------------------------------------

place("cmim", CC_X, CC_Y, w=size(CC_SIZE), l=size(CC_SIZE))

# top plate west to a Metal5 island at the foot of the out spine
via(OUT_ISLAND_X, OUT_JOG_Y, "Metal5", "TopMetal1")
via(OUT_ISLAND_X, OUT_JOG_Y, "Metal3", "Metal5")
box("TopMetal1", OUT_ISLAND_X - 0.82, OUT_JOG_Y - 0.82, CC_X + 2.0, CC_Y + 2.0)

# out pin, and east along the south edge on Metal3
x = SOUTH_PINS["out"]
wire("Metal4", x, 0.1, x, OUT_JOG_Y + 0.15)
via(x, OUT_JOG_Y, "Metal3", "Metal4")
wire("Metal3", x - 0.15, OUT_JOG_Y, OUT_ISLAND_X, OUT_JOG_Y)
label("out", x, 0.25, "Metal4")

# bottom plate down to the south ring
box("Metal5", CC_TIE_X - 0.5, RING / 2 - 0.3, CC_TIE_X + 0.5, CC_Y - 0.3)
via(CC_TIE_X, RING / 2, "Metal1", "Metal5")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

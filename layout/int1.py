import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Mos, box, finish, hwire, label, mim, ring, stack, start, tap, vwire  # noqa: E402

GDS = os.environ.get("INT1_GDS", "build/layout/int1.gds")
PNG = os.environ.get("INT1_PNG", "")

start("int1")


# Text on a metal's drawing layer names a net without making it a port.
def name(net, metal, x, y):
    layer = draw.layout.layer(draw.LAYERS[metal][0], 0)
    draw.top.shapes(layer).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# PLAN
# One array of 25.8 um units at a 28 um pitch, seven columns by four rows: the p row above the axis
# (y = 0), the n row below it, a dummy row outside each. Each active row is Ci Ci Cs Ci Ci between two
# dummies. A 7.3 um channel between each active row and its dummy row carries that side's x1 and
# sum buses; the side's switches sit beyond the dummy row. The n side is the p side mirrored in y,
# so every coordinate below is a distance v from the axis.
UNIT = 25.8
PITCH = 28.0
CI_COLUMNS = (1, 2, 4, 5)
CS_COLUMN = 3
ACTIVE_V = 1.1        # MIM of the active row
DUMMY_V = 35.4        # MIM of the dummy row
EDGE_LEFT = -99.5
BUNDLE_X = 99.5

SIDES = {
    1: dict(t1="t1p", b1="b1p", sum="sum1p", x1="x1p", vin="vinp", refp_gate="dpb", refn_gate="dn",
            bg="bgn", x2="x2n"),
    -1: dict(t1="t1n", b1="b1n", sum="sum1n", x1="x1n", vin="vinn", refp_gate="dnb", refn_gate="dp",
             bg="bgp", x2="x2p"),
}

# Nets shared by both sides run in one bundle of Metal3 lines right of the array.
BUNDLE = ["vss", "vdd", "vcmi", "vcmo", "vrefp", "vrefn", "p1", "p2", "p1d", "p1db", "p2d", "p2db"]
BUNDLE_AT = {net: BUNDLE_X + k for k, net in enumerate(BUNDLE)}


# Lower and upper y of a span given by its distances from the axis
def low(s, v1, v2):
    return min(s * v1, s * v2)


def high(s, v1, v2):
    return max(s * v1, s * v2)


def column_x(c):
    return (c - CS_COLUMN) * PITCH - UNIT / 2


# CAPACITOR ARRAY
def unit(s, c, v0):
    x0 = column_x(c)
    mim(UNIT, x0, v0 if s > 0 else -(v0 + UNIT))


# Dummies keep both plates on vss: neighbours share Metal5 and TopMetal1 bridges, and a TopVia1 in
# each bridge ties the top plates down, so LVS drops them as shorted.
def dummy_ties(s, dummies):
    Y = lambda v: s * v
    for c, v0 in dummies:
        x0 = column_x(c)
        if (c + 1, v0) in dummies:
            box("Metal5", x0 + UNIT + 0.6, Y(v0 - 0.6), x0 + PITCH - 0.6, Y(v0 + UNIT + 0.6))
            box("TopMetal1", x0 + UNIT - 0.3, Y(v0 + 0.3), x0 + PITCH + 0.3, Y(v0 + UNIT - 0.3))
            stack(x0 + UNIT + 1.1, Y(v0 + UNIT / 2), "Metal5", "TopMetal1")
    for c in (0, 6):
        x0 = column_x(c)
        box("Metal5", x0 - 0.6, Y(ACTIVE_V + UNIT + 0.6), x0 + UNIT + 0.6, Y(DUMMY_V - 0.6))
        if s > 0:
            box("Metal5", x0 - 0.6, -0.5, x0 + UNIT + 0.6, 0.5)
            box("TopMetal1", x0 + 0.3, -1.4, x0 + UNIT - 0.3, 1.4)
            stack(x0 + UNIT / 2, 0.0, "Metal5", "TopMetal1")


def array(s, nets):
    Y = lambda v: s * v
    top = ACTIVE_V + UNIT
    dummies = set()
    for c in range(7):
        unit(s, c, DUMMY_V)
        dummies.add((c, DUMMY_V))
        unit(s, c, ACTIVE_V)
        if c != CS_COLUMN and c not in CI_COLUMNS:
            dummies.add((c, ACTIVE_V))
    dummy_ties(s, dummies)

    # Ci: bottom plates grow into the x1 bar, top plates reach the sum bus by 4 um tabs
    for c in CI_COLUMNS:
        x0 = column_x(c)
        box("Metal5", x0 - 0.6, Y(top + 0.6), x0 + UNIT + 0.6, Y(29.6))
        box("TopMetal1", x0 + 10.9, Y(top - 0.3), x0 + 14.9, Y(31.1))
    left, right = column_x(1) - 0.6, column_x(5) + UNIT + 0.6
    box("Metal5", left, Y(29.6), right, Y(31.6))
    box("TopMetal1", left + 0.9, Y(31.1), right - 0.9, Y(32.74))

    # Cs: bottom plate by a Metal5 tab, top plate by a TopMetal1 tab, both dropped to Metal4
    box("Metal5", -6.0, Y(top + 0.6), -4.0, Y(28.6))
    stack(-5.0, Y(28.2), "Metal4", "Metal5")
    box("TopMetal1", 7.6, Y(top - 0.3), 9.24, Y(29.42))
    stack(8.42, Y(28.6), "Metal4", "TopMetal1")
    stack(6.67, Y(33.0), "Metal4", "TopMetal1")

    # Ports x1 and sum leave to the left under the dummy corner
    stack(left + 1.0, Y(30.6), "Metal4", "Metal5")
    hwire("Metal4", EDGE_LEFT, left + 1.0, Y(30.6))
    stack(left + 1.9, Y(33.0), "Metal3", "TopMetal1")
    hwire("Metal3", EDGE_LEFT, left + 1.9, Y(33.0))
    label(nets["x1"], "Metal4", EDGE_LEFT + 0.5, Y(30.6))
    label(nets["sum"], "Metal3", EDGE_LEFT + 0.5, Y(33.0))

    # Routes to the switches, under the dummy row
    vwire("Metal4", -5.0, Y(28.2), Y(V_HI))
    vwire("Metal4", 8.42, Y(28.6), Y(V_LO))
    vwire("Metal4", 6.67, Y(33.0), Y(V_HI))
    name(nets["b1"], "Metal4", -5.0, Y(48.0))
    name(nets["t1"], "Metal4", 8.42, Y(48.0))


# SWITCHES
# One row of devices beyond each dummy row, gates on the array side. Every two-terminal switch puts
# its drain strips on a Metal2 bus at V_LO and its source strips on a Metal3 bus at V_HI.
V_ROW = 67.5
V_GATE = V_ROW - 0.33
V_LO = 68.7
V_HI = 69.9
RAILS = ["p1d", "p1db", "p2", "p1", "p2d", "p2db", "refn_gate", "refp_gate"]
RAIL_V = {rail: 66.3 - 0.7 * k for k, rail in enumerate(RAILS)}
TRACK_V = {"vrefp": 78.0, "vrefn": 79.0, "vcmi": 80.0, "vcmo": 81.0}
V_EDGE = 82.5


def device(s, kind, w, l, ng, x0, rail):
    height = w / ng
    mos = Mos(kind, w, l, ng, x0, V_ROW if s > 0 else -(V_ROW + height))
    mos.gate(s * V_GATE)
    xg = sum(mos.fingers[ng // 2]) / 2
    vwire("Metal1", xg, s * V_GATE, s * RAIL_V[rail])
    stack(xg, s * RAIL_V[rail], "Metal1", "Metal2")
    return mos


def buses(s, mos, flip=False):
    low, high = (mos.even(), mos.odd()) if flip else (mos.odd(), mos.even())
    for strips, metal, v in ((low, "Metal2", V_LO), (high, "Metal3", V_HI)):
        if len(mos.strips) == 2:
            mos.extend(strips, s * v)
        for x in strips:
            stack(x, s * v, "Metal1", metal, m1=(0.21, 0.31))


def block(s, nets):
    Y = lambda v: s * v
    gates = {}

    # BOTTOM-PLATE SWITCHES
    srp = device(s, "pmos", 20, 0.13, 4, -15.0, "refp_gate")
    vin_p = device(s, "pmos", 30, 0.3, 6, -11.5, "p1db")
    vin_n = device(s, "nmos", 30, 0.3, 6, -3.5, "p1d")
    srn = device(s, "nmos", 12, 0.13, 4, 2.0, "refn_gate")
    for mos, flip in ((srp, True), (vin_p, False), (vin_n, False), (srn, True)):
        buses(s, mos, flip)
    hwire("Metal3", srp.odd()[0], srn.odd()[-1], Y(V_HI))
    hwire("Metal2", srp.even()[0], srp.even()[-1], Y(V_LO))
    hwire("Metal2", vin_p.odd()[0], vin_n.odd()[-1], Y(V_LO))
    hwire("Metal2", srn.even()[0], srn.even()[-1], Y(V_LO))
    stack(-5.0, Y(V_HI), "Metal3", "Metal4")

    # TOP-PLATE SWITCHES
    sts = device(s, "nmos", 16, 0.13, 4, 5.5, "p2")
    stc = device(s, "nmos", 16, 0.13, 4, 9.0, "p1")
    for mos in (sts, stc):
        buses(s, mos)
    hwire("Metal2", sts.odd()[0], 11.9, Y(V_LO))
    hwire("Metal3", sts.even()[0], sts.even()[-1], Y(V_HI))
    hwire("Metal3", stc.even()[0], stc.even()[-1], Y(V_HI))
    stack(8.42, Y(V_LO), "Metal2", "Metal4")
    stack(6.67, Y(V_HI), "Metal3", "Metal4")

    # RESONATOR CAPACITOR
    # Cg's top plate reaches the t1 bus by TopMetal1, its bottom plate the switches by a short
    # Metal5 tab and the Metal3 bus at V_HI; the array and its vss dummies lie towards the other side.
    mim(1.79, 13.54, Y(68.02) if s > 0 else Y(68.02 + 1.79))
    stack(11.9, Y(68.915), "Metal2", "TopMetal1")
    box("TopMetal1", 11.08, Y(68.095), 15.08, Y(69.735))
    box("Metal5", 15.93, Y(69.6), 16.6, Y(70.2))
    stack(16.4, Y(V_HI), "Metal3", "Metal5")
    cgc_n = device(s, "nmos", 0.5, 0.3, 1, 17.0, "p2d")
    cgx_n = device(s, "nmos", 0.5, 0.3, 1, 19.0, "p1d")
    cgx_p = device(s, "pmos", 0.5, 0.3, 1, 23.2, "p1db")
    cgc_p = device(s, "pmos", 0.5, 0.3, 1, 25.2, "p2db")
    for mos in (cgc_n, cgx_n, cgx_p, cgc_p):
        buses(s, mos)
    hwire("Metal3", 16.4, cgc_p.even()[0], Y(V_HI))
    hwire("Metal2", cgx_n.odd()[0], cgx_p.odd()[0], Y(V_LO))
    name(nets["bg"], "Metal3", 21.0, Y(V_HI))

    # WELLS AND TIES
    box("NWell", -17.24, Y(66.76), -4.88, Y(74.54))
    box("NWell", 21.0, Y(66.76), 28.44, Y(74.54))
    for x1, x2 in ((-17.0, -5.12), (21.24, 28.2)):
        tap(x1, low(s, 73.3, 74.3), x2, high(s, 73.3, 74.3), "n")
        tap(x1, low(s, 67.0, 74.3), x1 + 1, high(s, 67.0, 74.3), "n")
        tap(x2 - 1, low(s, 67.0, 74.3), x2, high(s, 67.0, 74.3), "n")
    ring(-19.5, low(s, 59.5, 76.5), 30.5, high(s, 59.5, 76.5), "p")
    stack(14.0, Y(60.0), "Metal1", "Metal5")

    # GATE RAILS
    for mos, rail in ((srp, "refp_gate"), (vin_p, "p1db"), (vin_n, "p1d"), (srn, "refn_gate"),
                      (sts, "p2"), (stc, "p1"), (cgc_n, "p2d"), (cgx_n, "p1d"), (cgx_p, "p1db"),
                      (cgc_p, "p2db")):
        gates.setdefault(rail, []).append(sum(mos.fingers[len(mos.fingers) // 2]) / 2)
    for rail, xs in gates.items():
        v = Y(RAIL_V[rail])
        if rail in BUNDLE_AT:
            hwire("Metal2", min(xs), BUNDLE_AT[rail], v)
            stack(BUNDLE_AT[rail], v, "Metal2", "Metal3")
        else:
            hwire("Metal2", EDGE_LEFT, max(xs), v)
            label(nets[rail], "Metal2", EDGE_LEFT + 0.5, v)

    # SUPPLIES AND REFERENCES
    for x in (-11.0, 24.7):
        stack(x, Y(73.8), "Metal1", "Metal2")
    hwire("Metal2", -11.0, BUNDLE_AT["vdd"], Y(73.8))
    stack(BUNDLE_AT["vdd"], Y(73.8), "Metal2", "Metal3")
    stack(30.0, Y(76.0), "Metal1", "Metal2")
    hwire("Metal2", 30.0, BUNDLE_AT["vss"], Y(76.0))
    stack(BUNDLE_AT["vss"], Y(76.0), "Metal2", "Metal3")
    stubs = [("vrefp", srp.even()[1], V_LO, "Metal2"), ("vrefn", srn.even()[1], V_LO, "Metal2"),
             ("vcmi", stc.even()[1], V_HI, "Metal3"), ("vcmo", cgc_n.odd()[0], V_LO, "Metal2"),
             ("vcmo", cgc_p.odd()[0], V_LO, "Metal2")]
    for net, x, v, metal in stubs:
        stack(x, Y(v), metal, "Metal4")
        vwire("Metal4", x, Y(v), Y(TRACK_V[net]))
        stack(x, Y(TRACK_V[net]), "Metal4", "Metal5")
    for net, v in TRACK_V.items():
        start_x = min(x for n, x, _, _ in stubs if n == net)
        hwire("Metal5", start_x, BUNDLE_AT[net], Y(v), width=0.5)
        stack(BUNDLE_AT[net], Y(v), "Metal3", "Metal5")

    # LOCAL PORTS
    for net, x in ((nets["vin"], vin_p.odd()[1]), (nets["x2"], 21.8)):
        stack(x, Y(V_LO), "Metal2", "Metal4")
        vwire("Metal4", x, Y(V_LO), Y(V_EDGE))
        label(net, "Metal4", x, Y(V_EDGE - 0.5))


for s, nets in SIDES.items():
    array(s, nets)
    block(s, nets)

# BUNDLE
for net, x in BUNDLE_AT.items():
    reach = {"vss": 76.0, "vdd": 73.8}.get(net) or TRACK_V.get(net) or RAIL_V[net]
    vwire("Metal3", x, -reach, reach)
    label(net, "Metal3", x, 0.0)

finish(GDS, PNG, size=(640, 520))
print(f"wrote {GDS}", file=sys.stderr)

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Mos, box, finish, hwire, label, mim, ring, stack, start, tap, vwire  # noqa: E402

GDS = os.environ.get("INT2_GDS", "build/layout/int2.gds")
PNG = os.environ.get("INT2_PNG", "")

# The p side is drawn once as int2_half, left of the axis x = 0, and placed again mirrored for
# the n side. Nets that both sides share run on to the axis and meet their mirror there; the
# nets of one side stop short of it.
EDGE = -74.0
UNIT = 12.8
COLUMNS = [-63.0, -45.0, -27.0, -9.0]  # dummy, Ci2, Cs2, Ci2
ROWS = {"bottom": 28.2, "middle": 46.2, "top": 64.2}
GAP_Y = 43.6  # centre of the gap under the middle row
HEIGHT = 80.6

CLOCKS = ["p1", "p2", "p1d", "p2d", "p1db", "p2db", "dn", "dpb"]
TRACKS = ["vrefn", "vrefp", "vcmi", "vcmo", "x1p", "d2p", "b2p", "t2p", "sum2p", "x2p"]
CLOCK_Y = {net: 2.0 + 0.8 * k for k, net in enumerate(CLOCKS)}
TRACK_Y = {net: 16.6 + 0.8 * k for k, net in enumerate(TRACKS)}
SHARED = {"p1", "p2", "p1d", "p2d", "p1db", "p2db", "vrefn", "vrefp", "vcmi", "vcmo"}

ends = {}
risers = []


# KLayout's -r ends quietly with status 0 on sys.exit(text): print the reason and exit with 1.
def fail(reason):
    print(f"int2.py: {reason}", file=sys.stderr)
    sys.exit(1)


def riser(net, x, y_from):
    y_to = TRACK_Y.get(net, CLOCK_Y.get(net))
    low, high = sorted((y_from, y_to))
    for other, xo, lo, hi in risers:
        if other != net and abs(xo - x) < 0.7 and lo < high + 0.4 and low < hi + 0.4:
            fail(f"Metal3 of {net} at x = {x:.2f} meets {other} at x = {xo:.2f}")
    risers.append((net, x, low, high))
    vwire("Metal3", x, y_from, y_to)
    stack(x, y_to, "Metal2", "Metal3")
    ends.setdefault(net, []).append(x)


start("int2_half")

# SWITCHES
# One row at y = 10.5: n-channel devices outside, p-channel devices in an n-well at the axis.
# Gates come out below to the clock tracks, channel terminals above to the net tracks; the
# terminal a of each subcircuit is the middle strip.
ROW_Y = 10.5
SWITCHES = [
    ("nmos", 6, 0.3, 2, -41.0, "x1p", "b2p", "p1d"),
    ("nmos", 6, 0.3, 2, -37.7, "vcmo", "b2p", "p2d"),
    ("nmos", 6, 0.3, 2, -34.4, "vcmo", "d2p", "p1d"),
    ("nmos", 2, 0.13, 1, -30.4, "d2p", "vrefn", "dn"),
    ("nmos", 4, 0.13, 2, -27.8, "t2p", "vcmi", "p1"),
    ("nmos", 4, 0.13, 2, -24.5, "t2p", "sum2p", "p2"),
    ("pmos", 6, 0.3, 2, -16.5, "x1p", "b2p", "p1db"),
    ("pmos", 6, 0.3, 2, -12.9, "vcmo", "b2p", "p2db"),
    ("pmos", 6, 0.3, 2, -9.3, "vcmo", "d2p", "p1db"),
    ("pmos", 4, 0.13, 2, -5.7, "d2p", "vrefp", "dpb"),
]
for kind, w, l, ng, x0, a, b, gate in SWITCHES:
    device = Mos(kind, w, l, ng, x0, ROW_Y)
    device.gate(ROW_Y - 0.33)
    centre = (device.fingers[0][0] + device.fingers[-1][1]) / 2
    if l < 0.3:
        box("Metal1", centre - 0.35, ROW_Y - 0.42, centre + 0.35, ROW_Y - 0.24)
    stack(centre, ROW_Y - 0.33, "Metal1", "Metal3")
    riser(gate, centre, ROW_Y - 0.33)
    low = ROW_Y + 0.4
    if ng == 2:
        device.drains(device.even(), low)
        x_b = device.strips[2] + 0.7
    else:
        stack(device.strips[0], low, "Metal1", "Metal2", m1=(0.21, 0.31))
        x_b = device.strips[0] - 0.7
    hwire("Metal2", device.strips[0], x_b, low)
    stack(x_b, low, "Metal2", "Metal3")
    riser(b, x_b, low)
    high = device.y1 - 0.4
    stack(device.strips[1], high, "Metal1", "Metal3", m1=(0.21, 0.31))
    riser(a, device.strips[1], high)

# CAPACITOR ARRAY
# Three rows of 12.8 um units; each side's Cs2 sits between its two Ci2 units in the middle row,
# the rest are dummies. Cd2 takes the bottom-row place under its Cs2.
dummies = [(x, ROWS["top"]) for x in COLUMNS] + [(COLUMNS[0], ROWS["middle"])]
dummies += [(x, ROWS["bottom"]) for x in (COLUMNS[0], COLUMNS[1], COLUMNS[3])]
for x, y in dummies + [(x, ROWS["middle"]) for x in COLUMNS[1:]]:
    mim(UNIT, x - UNIT / 2, y)

# Cd2, 9 um, centred in its place so that its plate keeps clear of the frame
CD_X, CD_Y = COLUMNS[2] - 4.5, ROWS["bottom"] + 1.9
mim(9.0, CD_X, CD_Y)

# DUMMY FRAME
# A Metal5 frame around the array joins every dummy bottom plate; each dummy top plate drops
# onto the frame through its own TopVia1, and the frame is tied down to the substrate ring.
bottom_frame = (ROWS["bottom"] - 3.6, ROWS["bottom"] - 0.6)
top_frame = (ROWS["top"] + 13.4, HEIGHT)
box("Metal5", EDGE, bottom_frame[0], 0.0, bottom_frame[1])
box("Metal5", EDGE, top_frame[0], 0.0, top_frame[1])
box("Metal5", EDGE, bottom_frame[0], COLUMNS[0] - 7.0, top_frame[1])
for x, y in dummies:
    if y == ROWS["top"]:
        tab_y = (top_frame[0] + top_frame[1]) / 2 - 0.3
        box("TopMetal1", x - 0.82, y + 12.3, x + 0.82, tab_y)
        stack(x, tab_y, "Metal5", "TopMetal1")
    elif y == ROWS["bottom"]:
        tab_y = sum(bottom_frame) / 2
        box("TopMetal1", x - 0.82, tab_y, x + 0.82, y + 0.5)
        stack(x, tab_y, "Metal5", "TopMetal1")
    else:
        tab_x = EDGE + 2.0
        box("TopMetal1", tab_x, y + 5.58, x - 6.0, y + 7.22)
        stack(tab_x, y + 6.4, "Metal5", "TopMetal1")
for y in (30.0, 40.0, 50.0, 60.0, 70.0):
    stack(EDGE + 0.5, y, "Metal1", "Metal5")
for x in (-54.0, -36.0, -18.0, -2.0):
    stack(x, HEIGHT - 0.5, "Metal1", "Metal5")

# PLATE CONNECTIONS
# Top plates leave on TopMetal1 and bottom plates on Metal5 into the gap under the middle row,
# then drop on Metal3 under the bottom row to their tracks.
def top_plate(x, net):
    box("TopMetal1", x - 0.82, GAP_Y - 0.82, x + 0.82, ROWS["middle"] + 0.5)
    stack(x, GAP_Y, "Metal3", "TopMetal1")
    riser(net, x, GAP_Y)


def bottom_plate(x, net):
    box("Metal5", x - 0.4, GAP_Y - 0.4, x + 0.4, ROWS["middle"] - 0.3)
    stack(x, GAP_Y, "Metal3", "Metal5")
    riser(net, x, GAP_Y)


for x in (COLUMNS[1], COLUMNS[3]):
    top_plate(x - 3.0, "sum2p")
    bottom_plate(x + 3.0, "x2p")

# Cs2 and Cd2 share t2p: one TopMetal1 strip joins the two top plates across the gap.
top_plate(COLUMNS[2] - 3.0, "t2p")
box("TopMetal1", COLUMNS[2] - 3.82, CD_Y + 8.5, COLUMNS[2] - 2.18, GAP_Y)
bottom_plate(COLUMNS[2] + 1.5, "b2p")
box("Metal5", CD_X + 9.4, CD_Y + 1.0, CD_X + 11.7, CD_Y + 2.2)
stack(CD_X + 11.3, CD_Y + 1.6, "Metal3", "Metal5")
riser("d2p", CD_X + 11.3, CD_Y + 1.6)

# TRACKS
for net, xs in ends.items():
    y = TRACK_Y.get(net, CLOCK_Y.get(net))
    right = 0.0 if net in SHARED else max(xs)
    hwire("Metal2", min(xs), right, y)

# TIES
# Substrate ring around the whole cell, n-well ring around the p-channel switches; both rings
# close on their mirror at the axis.
tap(EDGE, 0.0, 0.0, 1.0, "p")
tap(EDGE, HEIGHT - 1.0, 0.0, HEIGHT, "p")
tap(EDGE, 0.0, EDGE + 1.0, HEIGHT, "p")
box("NWell", -19.24, 7.96, 0.0, 15.74)
ring(-19.0, 8.2, 0.0, 15.5, "n")
box("Metal1", -0.8, 8.2, 0.0, 15.5)

half = draw.top
start("int2")
for transform in (db.DTrans(), db.DTrans(db.DTrans.M90)):
    draw.top.insert(db.DCellInstArray(half.cell_index(), transform))

# PORTS
label("vss", "Metal1", 0.0, 0.5)
label("vdd", "Metal1", 0.0, 12.0)
for net in SHARED:
    y = TRACK_Y.get(net, CLOCK_Y.get(net))
    label(net, "Metal2", 0.0, y)
SIDES = {"x1p": "x1n", "sum2p": "sum2n", "x2p": "x2n", "b2p": "b2n", "t2p": "t2n", "d2p": "d2n",
         "dn": "dp", "dpb": "dnb"}
for net, mirror in SIDES.items():
    y = TRACK_Y.get(net, CLOCK_Y.get(net))
    x = min(ends[net])
    label(net, "Metal2", x, y)
    label(mirror, "Metal2", -x, y)

finish(GDS, PNG, (900, 500))
print(f"wrote {GDS}", file=sys.stderr)

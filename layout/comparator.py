import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, box, finish, hwire, label, ring, stack, start, tap, vwire  # noqa: E402

GDS = os.environ.get("COMPARATOR_GDS", "build/layout/comparator.gds")
PNG = os.environ.get("COMPARATOR_PNG", "")

start("comparator")

# The p side (inp, dp, sp, q) is left of the axis x = 0 and the n side is its mirror. Every
# device sends its gate down and its channel terminals up on Metal3 to horizontal Metal2 tracks
# in three bands: below the n-channel row, between the rows, above the p-channel row.
N_ROW, P_ROW = 10.0, 22.4
RING_BOTTOM, RING_TOP = 0.5, 32.1


def band(start_y, keys):
    return {key: start_y + 0.8 * k for k, key in enumerate(keys)}


# A key is one net across the cell, or a pair of nets that share a height, one a side. The
# orders are chosen so that inp and inn, dp and dn, sp and sn have mirrored neighbours.
BANDS = {
    "low": band(2.0, [("spi", "sni"), "q", "sp", "inp", "clk", "inn", "sn", "qb", ("spo", "sno")]),
    "mid": band(12.6, ["tail", ("mgq", "mgqb"), "q", "dp", "sp", ("spi", "sni"), "sn", "dn", "qb",
                       ("spo", "sno"), "clk"]),
    "high": band(25.4, ["q", "sp", "dp", ("spo", "sno"), "dn", "sn", "qb", ("spi", "sni")]),
}
RAILS = {"vss": RING_BOTTOM, "vdd": RING_TOP}
TWIN = {"inp": "inn", "dp": "dn", "sp": "sn", "spi": "sni", "spo": "sno", "q": "qb", "mgq": "mgqb"}
TWIN.update({n: p for p, n in TWIN.items()})


def track_y(where, net):
    if net in RAILS:
        return RAILS[net]
    for key, y in BANDS[where].items():
        if net == key or (isinstance(key, tuple) and net in key):
            return y
    raise KeyError(f"{net} has no track in the {where} band")


ends = {}
verticals = []


# KLayout's -r ends quietly with status 0 on sys.exit(text): print the reason and exit with 1.
def fail(reason):
    print(f"comparator.py: {reason}", file=sys.stderr)
    sys.exit(1)


def free(x, low, high, net):
    return all((other == net and abs(xo - x) < 0.001) or abs(xo - x) >= 0.7 or lo >= high + 0.4
               or low >= hi + 0.4 for other, xo, lo, hi in verticals)


def riser(net, x, y_from, where):
    y_to = track_y(where, net)
    low, high = sorted((y_from, y_to))
    if not free(x, low, high, net):
        fail(f"Metal3 of {net} at x = {x:.2f}, y = {low:.2f} to {high:.2f} meets another line")
    verticals.append((net, x, low, high))
    vwire("Metal3", x, y_from, y_to)
    stack(x, y_to, "Metal1" if net in RAILS else "Metal2", "Metal3")
    if net not in RAILS:
        ends.setdefault((where, net), []).append(x)


def other(net, side):
    return net if side < 0 else TWIN.get(net, net)


# DEVICES
# a is the drain (inner strip, or middle strip of two fingers), b the source, whose riser steps
# outwards. n-channel gates go to the low band and channels to the middle band, except sources
# at vss, which drop to the ring; p-channel gates go to the middle band and channels to the high one.
def device(kind, w, l, ng, inner, side, a, b, gate):
    width = ng * (l + 0.38) + 0.3
    x0 = inner if side > 0 else -inner - width
    y0 = N_ROW if kind == "nmos" else P_ROW
    mos = Mos(kind, w, l, ng, x0, y0)
    down, up = ("low", "mid") if kind == "nmos" else ("mid", "high")
    a, b, gate = other(a, side), other(b, side), other(gate, side)

    mos.gate(y0 - 0.33)
    centre = (mos.fingers[0][0] + mos.fingers[-1][1]) / 2
    if l < 0.3:
        box("Metal1", centre - 0.35, y0 - 0.42, centre + 0.35, y0 - 0.24)
    stack(centre, y0 - 0.33, "Metal1", "Metal3")
    riser(gate, centre, y0 - 0.33, down)

    if ng == 2:
        drain, sources = mos.strips[1], mos.strips[0::2]
    elif side > 0:
        drain, sources = mos.strips[0], mos.strips[1:]
    else:
        drain, sources = mos.strips[1], mos.strips[:1]
    outer = sources[0] - 0.7 if side < 0 else sources[-1] + 0.7
    low = y0 + 0.4
    for x in sources:
        stack(x, low, "Metal1", "Metal2", m1=(0.21, 0.31))
    hwire("Metal2", min(sources + [outer]), max(sources + [outer]), low)
    stack(outer, low, "Metal2", "Metal3")
    riser(b, outer, low, "low" if b == "vss" else up)

    high = max(mos.y1 - 0.4, y0 + 1.3)
    if high > mos.y1:
        mos.extend([drain], high + 0.15)
    stack(drain, high, "Metal1", "Metal3", m1=(0.21, 0.31))
    riser(a, drain, high, up)
    return inner + width


# Input pair: one two-finger unit a side, common centroid A B | tail | B A. Each unit keeps its
# drains on its end strips, so dp and dn carry the same diffusion; the gates take separate heads.
def pair_unit(side, inner):
    width = 2 * 0.74 + 0.3
    x0 = inner if side > 0 else -inner - width
    mos = Mos("nmos", 4, 0.36, 2, x0, N_ROW)
    outer_first = side < 0
    gates = ["inp", "inn"] if outer_first else ["inn", "inp"]
    strips = ["dp", "tail", "dn"] if outer_first else ["dn", "tail", "dp"]
    for (left, right), net in zip(mos.fingers, gates):
        xc = (left + right) / 2
        box("GatPoly", left, N_ROW - 0.48, right, N_ROW - 0.18)
        box("Cont", xc - 0.08, N_ROW - 0.41, xc + 0.08, N_ROW - 0.25)
        box("Metal1", xc - 0.18, N_ROW - 0.48, xc + 0.18, N_ROW - 0.18)
        stack(xc, N_ROW - 0.33, "Metal1", "Metal3")
        riser(net, xc, N_ROW - 0.33, "low")
    for x, net in zip(mos.strips, strips):
        stack(x, mos.y1 - 0.4, "Metal1", "Metal3", m1=(0.21, 0.31))
        riser(net, x, mos.y1 - 0.4, "mid")
    return inner + width


def dummy(side, inner):
    x0 = inner if side > 0 else -inner - 1.04
    mos = Mos("nmos", 2, 0.36, 1, x0, N_ROW)
    mos.gate(N_ROW - 0.33, half=0.2, whole=True)
    stack(x0 + 0.52, N_ROW - 0.33, "Metal1", "Metal3")
    riser("vss", x0 + 0.52, N_ROW - 0.33, "low")


# N-CHANNEL ROW
# Tail at the axis, the pair, a dummy, then the latch, the isolation inverters and the NAND gate.
tail = Mos("nmos", 4, 0.13, 2, -0.66, N_ROW)
tail.gate(N_ROW - 0.33)
box("Metal1", -0.35, N_ROW - 0.42, 0.35, N_ROW - 0.24)
stack(0.0, N_ROW - 0.33, "Metal1", "Metal3")
riser("clk", 0.0, N_ROW - 0.33, "low")
stack(0.0, tail.y1 - 0.4, "Metal1", "Metal3", m1=(0.21, 0.31))
riser("tail", 0.0, tail.y1 - 0.4, "mid")
for side in (-1, 1):
    x = side * 0.51
    stack(x, N_ROW + 0.4, "Metal1", "Metal2", m1=(0.21, 0.31))
    hwire("Metal2", x, side * 1.3, N_ROW + 0.4)
    stack(side * 1.3, N_ROW + 0.4, "Metal2", "Metal3")
    riser("vss", side * 1.3, N_ROW + 0.4, "low")

N_DEVICES = [
    ("nmos", 2, 0.13, 1, "sp", "dp", "sn"),      # XM3
    ("nmos", 0.5, 0.13, 1, "spi", "vss", "sp"),  # XMNBP1
    ("nmos", 1, 0.13, 1, "spo", "vss", "spi"),   # XMNBP2
    ("nmos", 2, 0.13, 1, "q", "mgq", "spo"),     # XMNGQA
    ("nmos", 2, 0.13, 1, "mgq", "vss", "qb"),    # XMNGQB
]
P_DEVICES = [
    ("pmos", 2, 0.13, 1, "sp", "vdd", "sn"),     # XM5
    ("pmos", 1, 0.13, 1, "sp", "vdd", "clk"),    # XMR1
    ("pmos", 1, 0.13, 1, "dp", "vdd", "clk"),    # XMR3
    ("pmos", 1, 0.13, 1, "spi", "vdd", "sp"),    # XMPBP1
    ("pmos", 2, 0.13, 1, "spo", "vdd", "spi"),   # XMPBP2
    ("pmos", 2, 0.13, 1, "q", "vdd", "spo"),     # XMPGQA
    ("pmos", 2, 0.13, 1, "q", "vdd", "qb"),      # XMPGQB
]
for side in (-1, 1):
    edge = pair_unit(side, 2.6)
    dummy(side, edge + 0.6)
    inner = edge + 0.6 + 1.04 + 1.6
    for kind, w, l, ng, a, b, gate in N_DEVICES:
        inner = device(kind, w, l, ng, inner, side, a, b, gate) + 2.2
    n_edge = inner
    inner = 0.6
    for kind, w, l, ng, a, b, gate in P_DEVICES:
        inner = device(kind, w, l, ng, inner, side, a, b, gate) + 2.2
WIDTH = max(n_edge, inner) + 1.6

# BAND CONNECTORS
# A net with tracks in two neighbouring bands is joined by one Metal3 line a side, at the first
# place near its own devices where the line meets no other net. The clock line is kept at the
# cell's ends: placed at the axis it ran beside the inner dn strips of the pair only, and its
# edges gave 16 mV of offset.
CONNECT = [("sp", ["low", "mid", "high"]), ("spi", ["low", "mid", "high"]), ("spo", ["low", "mid", "high"]),
           ("q", ["low", "mid", "high"]), ("dp", ["mid", "high"]), ("clk", ["low", "mid"])]
for net, wheres in CONNECT:
    twin = TWIN.get(net, net)
    for lower, upper in zip(wheres, wheres[1:]):
        ys = [track_y(where, name) for where in (lower, upper) for name in (net, twin)]
        low, high = min(ys), max(ys)
        start_x = round(sum(abs(x) for x in ends[(lower, net)]) / len(ends[(lower, net)]), 2)
        if net == "clk":
            start_x = round(WIDTH - 2.0, 2)
        for step in range(400):
            x = round(start_x + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1), 2)
            if x > 1.0 and free(-x, low, high, net) and free(x, low, high, twin):
                break
        else:
            fail(f"no place for the {net} connector")
        for side in (-1, 1):
            name = other(net, side)
            riser(name, side * x, track_y(lower, name), upper)
            stack(side * x, track_y(lower, name), "Metal2", "Metal3")
            ends[(lower, name)].append(side * x)

# TRACKS
for (where, net), xs in ends.items():
    hwire("Metal2", min(xs), max(xs), track_y(where, net))

# TIES
tap(-WIDTH, 0.0, WIDTH, 1.0, "p")
tap(-WIDTH, 0.0, -WIDTH + 1.0, 20.0, "p")
tap(WIDTH - 1.0, 0.0, WIDTH, 20.0, "p")
tap(-WIDTH, 19.0, WIDTH, 20.0, "p")
box("NWell", -WIDTH - 0.24, 20.46, WIDTH + 0.24, RING_TOP + 0.74)
ring(-WIDTH, 20.7, WIDTH, RING_TOP + 0.5, "n")

# PORTS
label("vss", "Metal1", 0.0, RING_BOTTOM)
label("vdd", "Metal1", 0.0, RING_TOP)
for net in ("clk", "inp", "inn"):
    label(net, "Metal2", min(ends[("low", net)]), track_y("low", net))
for net in ("q", "qb", "sp", "sn", "dp", "dn"):
    label(net, "Metal2", min(ends[("mid", net)]), track_y("mid", net))

finish(GDS, PNG, (800, 520))
print(f"wrote {GDS}", file=sys.stderr)

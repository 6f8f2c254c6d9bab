import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import LAYERS, Mos, box, finish, gate_bar, hwire, label, mim, ring, rppd, stack, start, tap, vwire  # noqa: E402

# CELL AND OUTPUT
# klayout -rd cell=ota2 picks the OTA; OTA1_GDS (OTA2_GDS) or OTA_GDS, and the same for the PNG, set
# the files.
CELL = globals().get("cell", "ota1")
GDS = os.environ.get(f"{CELL.upper()}_GDS", os.environ.get("OTA_GDS", f"build/layout/{CELL}.gds"))
PNG = os.environ.get(f"{CELL.upper()}_PNG", os.environ.get("OTA_PNG", ""))

# SIZES AND ROWS
# Device sizes follow ip/CELL.sp. Each y is the lower edge of a row of diffusion, each x the left
# edge of a device, in um.
PLANS = {
    "ota1": {
        "rails": (0.0, 11.0, 17.5, 28.5, 41.2),
        "bleed_finger": 4,                    # NB1 and NB2 at l = 4u
        "bleed": [("drain1", 15, 1.6, "up", 0.5), ("drain2", 14, 6.4, "down", 11.5),
                  ("drain2", 15, 19.1, "up", 18.0), ("drain1", 14, 23.9, "down", 29.0)],
        "nbias": (8, 2),                      # XNR w, ng at l = 4u
        "mirror": (6, 1, 2, 30.1),            # w, l, ng, y
        "resistor": (5.4, 5.49, 34.6),        # l, x, y
        "cff": 16.5,
        "pair_unit": 20,                      # two fingers at l = 0.5u
        "pair_drains": {"A": 52.6, "B": 49.6},
        "tail": [(36, 61.34, 60.24, 63.84), (36, 67.14, 73.24, 69.64)],  # fingers, y, source rail, drains
        "nbias_source": (1, 71.5),            # tail row that holds XMR, y of its drain
        "straps": (-17.0, -9.0, 9.0, 17.0),
        "output": (28, 4),                    # XMO w, ng
        "boost": None,
        "nets": [],
    },
    "ota2": {
        "rails": (0.0, 11.0, 17.5, 27.5, 41.2),
        "bleed_finger": 3.5,
        "bleed": [("drain1", 2, 1.6, "up", 0.5), ("drain2", 2, 5.9, "down", 11.5),
                  ("drain2", 2, 19.1, "up", 18.0), ("drain1", 2, 23.4, "down", 28.0)],
        "nbias": (4, 1),
        "mirror": (2.6, 1.3, 1, 29.1),
        "resistor": (10, 13.0, 30.0),         # too long for the gap over the mirrors, so it stands aside
        "cff": 12,
        "pair_unit": 10,
        "pair_drains": {"A": 50.1, "B": 48.1},
        "tail": [(18, 61.34, 60.24, 63.84)],
        "nbias_source": (0, 65.5),
        "straps": (-9.0, -4.5, 4.5, 9.0),
        "output": (10, 2),
        "boost": {"unit": 4, "chain": 1.2, "y": 68.1},  # XPA and XPB, XPT1 to XPT6 at l = 1u
        "nets": ["ctrl", "drain1", "drain2", "gate1", "gate2", "tail"],
    },
}
PLAN = PLANS[CELL]

cell_top = start(CELL)


def pitch(l):
    return l + 0.38


def span(fingers, l):
    return fingers * pitch(l) + 0.3


# Sources and drains of a device whose drains face the pair's axis. A right-hand single finger
# takes its left strip as drain, so the two halves mirror.
def terminals(device, right=False):
    strips = device.strips[::-1] if right else device.strips
    return strips[0::2], strips[1::2]


# A gate bar's Metal1 stops at the outer finger centres. Reach beyond it where a net has to land.
def reach(fingers, x, y, half=0.15):
    left, right = fingers[0], fingers[-1]
    low, high = (left[0] + left[1]) / 2 - 0.2, (right[0] + right[1]) / 2 + 0.2
    if x < low:
        box("Metal1", x - 0.08, y - half + 0.06, low, y + half - 0.06)
    elif x > high:
        box("Metal1", high, y - half + 0.06, x + 0.08, y + half - 0.06)


# SUBSTRATE TIES
# One ladder of p+ strips ties the whole n-channel area: two columns and five rails, which also
# carry vss to the sources.
rails = PLAN["rails"]
for x in (-39.78, 38.78):
    tap(x, 0.0, x + 1, rails[-1] + 1, "p")
for y in rails:
    tap(-39.78, y, 39.78, y + 1, "p")

# BLEED ROWS
# NB1 and NB2 are split into four rows in the order NB1 NB2 NB2 NB1. The drain trunks run on Metal3
# at x = -5.49 (drain1) and x = 5.49 (drain2).
TRUNK = {"drain1": -5.49, "drain2": 5.49}
finger = PLAN["bleed_finger"]
widest = max(span(fingers, 4) for _, fingers, _, _, _ in PLAN["bleed"])
shared_gates = []
for net, fingers, y0, gate_side, source_y in PLAN["bleed"]:
    width = span(fingers, 4)
    row = Mos("nmos", finger * fingers, 4, fingers, -width / 2, y0)
    shared = y0 + finger + 0.4 if gate_side == "up" else y0 - 0.4
    shared_gates.append(shared)
    row.gate(shared, half=0.22)
    row.extend(row.even(), source_y)
    drains = row.odd()
    row.drains(drains, y0 + finger / 2)
    if not drains[0] <= TRUNK[net] <= drains[-1]:
        hwire("Metal2", drains[0], TRUNK[net], y0 + finger / 2)
    stack(TRUNK[net], y0 + finger / 2, "Metal2", "Metal3")
    for x0 in (-widest / 2 - 0.5 - span(1, 4), widest / 2 + 0.5):
        dummy = Mos("nmos", finger, 4, 1, x0, y0)
        dummy.gate(shared, half=0.22, whole=True)
        dummy.extend(dummy.strips, source_y)

# NBIAS DIODE
w, ng = PLAN["nbias"]
width = span(ng, 4)
y0 = rails[1] + 1.6
nbias_gate = y0 + w / ng + 0.33
reference = Mos("nmos", w, 4, ng, -width / 2, y0)
reference.gate(nbias_gate)
reference.extend(reference.even(), rails[1] + 0.5)
reference.extend(reference.odd(), nbias_gate)
reach(reference.fingers, reference.odd()[-1], nbias_gate)
for x0 in (-width / 2 - 0.5 - span(1, 4), width / 2 + 0.5):
    dummy = Mos("nmos", w / ng, 4, 1, x0, y0)
    dummy.gate(nbias_gate, whole=True)
    dummy.extend(dummy.strips, rails[1] + 0.5)

# MIRRORS
# Dummy, ND1, NM1, NM2, ND2, dummy; each diode and its mirror share one gate bar. The drains sit on
# the drain and output trunks.
w, l, ng, mirror_y = PLAN["mirror"]
mirror_gate = mirror_y + w / ng + 0.33
mirror_rail = rails[3] + 0.5
mirror = {}
for name, drain_x in (("dl", -9.15), ("nd1", -5.49), ("nm1", -1.83), ("nm2", 1.83), ("nd2", 5.49), ("dr", 9.15)):
    index = ng // 2 if drain_x > 0 else (ng + 1) // 2
    mirror[name] = Mos("nmos", w, l, ng, drain_x - 0.15 - index * pitch(l), mirror_y)
for name in ("nd1", "nm1", "nm2", "nd2"):
    sources, drains = terminals(mirror[name], right=name in ("nm2", "nd2"))
    mirror[name].extend(sources, mirror_rail)
    stack(drains[0], mirror_y + w / ng / 2, "Metal1", "Metal3", m1=(0.21, 0.31))
for name in ("dl", "dr"):
    mirror[name].gate(mirror_gate, whole=True)
    mirror[name].extend(mirror[name].strips, mirror_rail)
gate_bar(mirror["nd1"].fingers + mirror["nm1"].fingers, mirror_gate)
gate_bar(mirror["nm2"].fingers + mirror["nd2"].fingers, mirror_gate)

# MIRROR RESISTORS
# R1 and R2 stand over their diodes where they fit: the lower end meets the gate bar, the upper end
# the drain trunk. A longer resistor stands beside the mirrors and reaches both on jumpers.
l, offset, resistor_y = PLAN["resistor"]
for sign in (-1, 1):
    x, trunk = sign * offset, sign * 5.49
    rppd(x - 0.25, resistor_y, l)
    if x == trunk:
        box("Metal1", x - 0.23, mirror_gate - 0.12, x + 0.23, resistor_y - 0.13)
        stack(x, resistor_y + l + 0.28, "Metal1", "Metal3")
        continue
    bar = mirror["nd1" if sign < 0 else "nd2"].fingers[0]
    bar_x = (bar[0] + bar[1]) / 2
    stack(x, resistor_y - 0.22, "Metal1", "Metal2")
    vwire("Metal2", x, resistor_y - 0.22, mirror_gate)
    hwire("Metal2", bar_x, x, mirror_gate)
    stack(bar_x, mirror_gate, "Metal1", "Metal2")
    stack(x, resistor_y + l + 0.28, "Metal1", "Metal3")
    hwire("Metal3", trunk, x, resistor_y + l + 0.28)

# TRUNKS
# Drains, outputs and nbias run vertically on Metal3 along the axis of the pair.
drains = PLAN["pair_drains"]
nbias_row, nbias_y = PLAN["nbias_source"]
first_row = {net: min(y0 for name, _, y0, _, _ in PLAN["bleed"] if name == net) for net in TRUNK}
vwire("Metal3", -5.49, first_row["drain1"] + finger / 2, drains["A"])
vwire("Metal3", 5.49, first_row["drain2"] + finger / 2, drains["B"])
vwire("Metal3", -1.83, 22.0, 54.0)
vwire("Metal3", 1.83, 20.6, 54.0)
vwire("Metal3", 0.0, shared_gates[0], nbias_y)
for y in (shared_gates[0], nbias_gate, shared_gates[2]):
    stack(0.0, y, "Metal1", "Metal3")

# FEEDFORWARD CAPACITORS
# CF1 sits left of the axis over the drain1 trunk, CF2 mirrors it.
side = PLAN["cff"]
for sign, tab_y in ((-1, 20.6), (1, 22.0)):
    mim(side, -1.5 - side if sign < 0 else 1.5, 18.5 - side)
    box("TopMetal1", sign * 4.67, 17.0, sign * 6.31, 21.43)
    stack(sign * 5.49, 20.8, "Metal3", "TopMetal1")
    box("Metal5", sign * 2.1, 19.0, sign * 2.9, tab_y + 0.3)
    stack(sign * 2.5, tab_y, "Metal4", "Metal5")
    hwire("Metal4", sign * 2.5, -sign * 1.83, tab_y)
    stack(-sign * 1.83, tab_y, "Metal3", "Metal4")

# CMFB SWITCHES
# Each transmission gate has its n-channel half at y = 34 and its p-channel half straight above
# at y = 45, joined by one Metal3 line per terminal. The n side mirrors the p side.
SWITCHES = [(-37.0, "vcmo", "top", "p1"), (-33.0, "top", "out", "p2"),
            (-29.0, "ctrl", "bot", "p2"), (-25.0, "bot", "vbref", "p1")]
RUNS = {"vcmo": 46.0, "top": 46.0, "out": 54.0, "ctrl": 51.0, "bot": 46.0, "vbref": 66.74}
CLOCK_Y = {"p1": 38.0, "p2": 38.7, "p1b": 48.4, "p2b": 49.1}
w, ng = PLAN["output"]
for sign in (-1, 1):
    ends = {}
    for x0, left, right, clock in SWITCHES:
        xs = x0 if sign < 0 else -x0 - 1.68
        n = Mos("nmos", 2, 1, 1, xs, 34.0)
        p = Mos("pmos", 2, 1, 1, xs, 45.0)
        xg = xs + 0.84
        n.gate(36.33)
        p.gate(47.33)
        vwire("Metal1", xg, 36.33, CLOCK_Y[clock])
        stack(xg, CLOCK_Y[clock], "Metal1", "Metal2")
        vwire("Metal1", xg, 47.33, CLOCK_Y[clock + "b"])
        stack(xg, CLOCK_Y[clock + "b"], "Metal1", "Metal4")
        nets = (left, right) if sign < 0 else (right, left)
        for x, net in zip(n.strips, nets):
            stack(x, 35.0, "Metal1", "Metal3", m1=(0.21, 0.31))
            stack(x, 46.0, "Metal1", "Metal3", m1=(0.21, 0.31))
            ends.setdefault(net, []).append(x)
            vwire("Metal3", x, 35.0, RUNS[net])
    for net in ("top", "bot"):
        hwire("Metal2", ends[net][0], ends[net][1], 35.0)

    # CMFB CAPACITORS
    # Sense capacitor below, refresh capacitor above, both under their own switches.
    mim(11.5, -34.5 if sign < 0 else 23.0, 3.0)
    mim(5.8, -29.0 if sign < 0 else 23.2, 21.5)
    out, ctrl = sign * 31.47, sign * 28.85
    top_plate, bottom_plate = sign * 32.85, sign * 24.85
    box("TopMetal1", out - 0.82, 13.5, out + 0.82, 18.13)
    stack(out, 17.5, "Metal3", "TopMetal1")
    vwire("Metal3", out, 17.5, 35.0)
    stack(ctrl, 14.8, "Metal3", "Metal5")
    vwire("Metal3", ctrl, 14.8, 35.0)
    box("TopMetal1", sign * 27.0, 23.58, sign * 33.7, 25.22)
    stack(top_plate, 24.4, "Metal3", "TopMetal1")
    vwire("Metal3", top_plate, 24.4, 35.0)
    stack(bottom_plate, 21.2, "Metal3", "Metal5")
    vwire("Metal3", bottom_plate, 21.2, 35.0)

    # OUTPUT SOURCE
    # The outer drain finger sits under the output line of the CMFB switch.
    x0 = -31.47 - 0.15 - pitch(1) if sign < 0 else 31.47 - 0.15 - (ng - 1) * pitch(1)
    source = Mos("pmos", w, 1, ng, x0, 50.5)
    source.gate(50.17)
    reach(source.fingers, ctrl, 50.17)
    stack(ctrl, 50.17, "Metal1", "Metal3")
    source.extend(source.even(), 60.24)
    source.drains(source.odd(), 54.0)
    stack(out, 54.0, "Metal2", "Metal4")
    hwire("Metal4", out, sign * 1.83, 54.0)
    stack(sign * 1.83, 54.0, "Metal3", "Metal4")
    stack(ctrl, 51.0, "Metal3", "Metal4")
    stack(sign * 36.85, 39.4, "Metal2", "Metal3")
    stack(sign * 23.47, 66.74, "Metal1", "Metal3")

# CLOCK, CONTROL AND VCMO LINES
hwire("Metal2", -36.16, 36.16, CLOCK_Y["p1"])
hwire("Metal2", -36.16, 36.16, CLOCK_Y["p2"])
hwire("Metal4", -36.16, 36.16, CLOCK_Y["p1b"])
hwire("Metal4", -36.16, 36.16, CLOCK_Y["p2b"])
hwire("Metal4", -28.85, 28.85, 51.0)
hwire("Metal2", -36.85, 36.85, 39.4)

# WELL TIES
box("NWell", -19.51, 42.66, 19.51, 57.94)
ring(-19.27, 42.9, 19.27, 57.7, "n")
box("NWell", -40.24, 42.66, -21.0, 73.98)
box("NWell", 21.0, 42.66, 40.24, 73.98)
box("NWell", -40.24, 59.5, 40.24, 73.98)
for x1, x2 in ((-40.0, -21.24), (21.24, 40.0)):
    tap(x1, 42.9, x2, 43.9, "n")
for x in (-40.0, 39.0):
    tap(x, 42.9, x + 1, 73.74, "n")
for x in (-22.24, 21.24):
    tap(x, 42.9, x + 1, 60.74, "n")
tap(-40.0, 59.74, 40.0, 60.74, "n")
tap(-40.0, 72.74, 40.0, 73.74, "n")

# INPUT PAIR
# Twelve two-finger units in the order ABBAABBAABBA (A = M1) with a dummy at each end.
ORDER = "dABBAABBAABBAd"
INPUT_Y = {"A": 44.9, "B": 44.2}
unit = PLAN["pair_unit"]
for k, kind in enumerate(ORDER):
    device = Mos("pmos", unit, 0.5, 2, -17.67 + 2.56 * k, 46.1)
    if kind == "d":
        device.gate(45.77, whole=True)
        device.extend(device.strips, 57.2)
        continue
    device.gate(45.77)
    device.extend(device.even(), 57.2)
    x = device.odd()[0]
    vwire("Metal1", x, 45.77, INPUT_Y[kind])
    stack(x, INPUT_Y[kind], "Metal1", "Metal2")
    stack(x, drains[kind], "Metal1", "Metal2", m1=(0.21, 0.31))
box("pSD", -17.85, 45.8, 17.85, 46.1 + unit / 2 + 0.3)
first, last = -17.67 + 2.56 + 1.03, -17.67 + 2.56 * 12 + 1.03
for kind in "AB":
    hwire("Metal2", first, last, INPUT_Y[kind])
    hwire("Metal2", first, last, drains[kind])
stack(-5.49, drains["A"], "Metal2", "Metal3")
stack(5.49, drains["B"], "Metal2", "Metal3")

# TAIL AND BIAS MIRROR
# XMT is split into rows of equal fingers; the diode XMB and the nbias source XMR close the rows.
rows = []
for fingers, y0, _, _ in PLAN["tail"]:
    rows.append(Mos("pmos", 5 * fingers, 1, fingers, -span(fingers, 1) / 2, y0))
lower = rows[0]
diode = Mos("pmos", 20, 1, 4, lower.x0 - 0.6 - span(4, 1), 61.34)
_, nbias_y0, nbias_rail, _ = PLAN["tail"][nbias_row]
bleed_source = Mos("pmos", 10, 1, 2, -lower.x0 + 0.6, nbias_y0)
bias_fingers = diode.fingers + lower.fingers + bleed_source.fingers
gate_bar(bias_fingers, 66.74, half=0.22)
for x in (-23.47, 23.47):
    reach(bias_fingers, x, 66.74, half=0.22)
box("pSD", diode.x0 - 0.18, 61.04, bleed_source.x1 + 0.18, 72.44)
for row, (_, _, rail, drain_y) in zip(rows, PLAN["tail"]):
    row.extend(row.even(), rail)
    row.drains(row.odd(), drain_y)
diode.extend(diode.even(), 60.24)
diode.extend(diode.odd(), 66.74)
bleed_source.extend(bleed_source.even(), nbias_rail)
for x in PLAN["straps"]:
    stack(x, 57.2, "Metal1", "Metal3")
    for _, _, _, drain_y in PLAN["tail"]:
        stack(x, drain_y, "Metal2", "Metal3")
    vwire("Metal3", x, 57.2, PLAN["tail"][-1][3])
stack(bleed_source.odd()[0], nbias_y, "Metal1", "Metal2", m1=(0.21, 0.31))
hwire("Metal2", 0.0, bleed_source.odd()[0], nbias_y)
stack(0.0, nbias_y, "Metal2", "Metal3")

# POSITIVE-FEEDBACK LOAD
# XPA and XPB face each other about the axis between two dummies, with the six-unit tail to their
# left. Outputs come up on Metal5: outp at x = -2.5, outn at x = 2.5. Each gate bar sits on the
# side where its net arrives, XPA's below and XPB's above, so the two cross routes never meet.
boost = PLAN["boost"]
if boost:
    w, y0 = boost["unit"], boost["y"]
    xpa = Mos("pmos", w, 1, 1, -span(1, 1) - 0.25, y0)
    xpb = Mos("pmos", w, 1, 1, 0.25, y0)
    dummies = [Mos("pmos", w, 1, 1, x0, y0) for x0 in (xpa.x0 - 0.5 - span(1, 1), xpb.x1 + 0.5)]
    chain = Mos("pmos", 6 * boost["chain"], 1, 6, dummies[0].x0 - 0.5 - span(6, 1), y0)
    below, above = y0 - 0.33, y0 + w + 0.33
    for dummy in dummies:
        dummy.gate(below, whole=True)
        dummy.extend(dummy.strips, 73.24)
    xpa.gate(below)
    xpb.gate(above)
    chain.gate(below)
    chain.extend(chain.strips[:1], 73.24)

    # ptail joins the inner strips of the pair and the last strip of the chain
    tail_y = y0 + boost["chain"] / 2
    box("Metal1", xpa.strips[1] - 0.08, tail_y - 0.105, xpb.strips[0] + 0.08, tail_y + 0.105)
    stack(0.0, tail_y, "Metal1", "Metal2", m1=(0.31, 0.21))
    stack(chain.strips[-1], tail_y, "Metal1", "Metal2", m1=(0.21, 0.31))
    hwire("Metal2", chain.strips[-1], 0.0, tail_y)

    # outputs, drains and crossed gates
    drain_y = y0 + w / 2 + 0.4
    for sign, drain, gate_x, gate_y in ((-1, xpa.strips[0], xpb.fingers[0], above),
                                        (1, xpb.strips[1], xpa.fingers[0], below)):
        x = sign * 2.5
        stack(x, 54.0, "Metal4", "Metal5")
        vwire("Metal5", x, 54.0, max(drain_y, gate_y), width=0.3)
        stack(x, drain_y, "Metal2", "Metal5")
        hwire("Metal2", drain, x, drain_y)
        stack(drain, drain_y, "Metal1", "Metal2", m1=(0.21, 0.31))
        centre = (gate_x[0] + gate_x[1]) / 2
        stack(x, gate_y, "Metal3", "Metal5")
        hwire("Metal3", centre, x, gate_y)
        stack(centre, gate_y, "Metal1", "Metal3", m1=(0.5, 0.21))  # a lone finger's bar is under the M1 area

    # ctrl comes up from its Metal4 line to the middle of the chain's gate bar
    centre = sum(a + b for a, b in chain.fingers[2:4]) / 4
    stack(centre, 51.0, "Metal4", "Metal5")
    vwire("Metal5", centre, 51.0, below, width=0.3)
    stack(centre, below, "Metal1", "Metal5")

# PORTS
label("vss", "Metal1", 0.0, 0.5)
label("vdd", "Metal1", 0.0, 73.24)
label("ibias", "Metal1", -20.0, 66.74)
label("inp", "Metal2", -14.0, INPUT_Y["A"])
label("inn", "Metal2", -14.0, INPUT_Y["B"])
label("outp", "Metal4", -12.0, 54.0)
label("outn", "Metal4", 12.0, 54.0)
label("p1", "Metal2", -20.0, CLOCK_Y["p1"])
label("p2", "Metal2", -20.0, CLOCK_Y["p2"])
label("p1b", "Metal4", -20.0, CLOCK_Y["p1b"])
label("p2b", "Metal4", -20.0, CLOCK_Y["p2b"])
label("vcmo", "Metal2", -20.0, 39.4)

# PROBED NETS
# Text on a metal's text datatype (25) names a net for Magic without making it a port.
PROBES = {"ctrl": ("Metal4", -10.0, 51.0), "drain1": ("Metal3", -5.49, 45.0), "drain2": ("Metal3", 5.49, 45.0),
          "gate1": ("Metal1", -4.0, mirror_gate), "gate2": ("Metal1", 4.0, mirror_gate), "tail": ("Metal1", 0.0, 57.2)}
for net in PLAN["nets"]:
    metal, x, y = PROBES[net]
    cell_top.shapes(draw.layout.layer(LAYERS[metal][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

finish(GDS, PNG)
print(f"wrote {GDS}", file=sys.stderr)

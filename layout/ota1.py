import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, box, finish, gate_bar, hwire, label, mim, ring, rppd, stack, start, tap, vwire  # noqa: E402

GDS = os.environ.get("OTA1_GDS", "build/layout/ota1.gds")
PNG = os.environ.get("OTA1_PNG", "")

start("ota1")

# SUBSTRATE TIES
# One ladder of p+ strips ties the whole n-channel area: two columns and five rails, which also
# carry vss to the sources.
for x in (-39.78, 38.78):
    tap(x, 0.0, x + 1, 42.2, "p")
for y in (0.0, 11.0, 17.5, 28.5, 41.2):
    tap(-39.78, y, 39.78, y + 1, "p")

# BLEED ROWS
# NB1 and NB2 are split 15 + 14 fingers into four rows in the order NB1 NB2 NB2 NB1. The drain
# trunks run on Metal3 at x = -5.49 (drain1) and x = 5.49 (drain2).
TRUNK = {"drain1": -5.49, "drain2": 5.49}
bleed = [
    ("drain1", 15, 1.6, "up", 0.5),
    ("drain2", 14, 6.4, "down", 11.5),
    ("drain2", 15, 19.1, "up", 18.0),
    ("drain1", 14, 23.9, "down", 29.0),
]
for net, fingers, y0, gate_side, source_y in bleed:
    width = fingers * 4.38 + 0.3
    row = Mos("nmos", 4 * fingers, 4, fingers, -width / 2, y0)
    shared = y0 + 4.4 if gate_side == "up" else y0 - 0.4
    row.gate(shared, half=0.22)
    row.extend(row.even(), source_y)
    row.drains(row.odd(), y0 + 2)
    stack(TRUNK[net], y0 + 2, "Metal2", "Metal3")
    for x0 in (-38.18, 33.5):
        dummy = Mos("nmos", 4, 4, 1, x0, y0)
        dummy.gate(shared, half=0.22, whole=True)
        dummy.extend(dummy.strips, source_y)

# NBIAS DIODE
reference = Mos("nmos", 8, 4, 2, -4.53, 12.6)
reference.gate(16.93)
reference.extend(reference.even(), 11.5)
reference.extend(reference.odd(), 16.93)
for x0 in (-9.71, 5.03):
    dummy = Mos("nmos", 4, 4, 1, x0, 12.6)
    dummy.gate(16.93, whole=True)
    dummy.extend(dummy.strips, 11.5)

# MIRRORS
# Dummy, ND1, NM1, NM2, ND2, dummy; each diode and its mirror share one gate bar.
mirror = {}
for name, x0 in (("dl", -10.68), ("nd1", -7.02), ("nm1", -3.36), ("nm2", 0.30), ("nd2", 3.96), ("dr", 7.62)):
    mirror[name] = Mos("nmos", 6, 1, 2, x0, 30.1)
for name in ("nd1", "nm1", "nm2", "nd2"):
    mirror[name].extend(mirror[name].even(), 29.0)
    x = mirror[name].odd()[0]
    stack(x, 31.6, "Metal1", "Metal3", m1=(0.21, 0.31))
for name in ("dl", "dr"):
    mirror[name].gate(33.43, whole=True)
    mirror[name].extend(mirror[name].strips, 29.0)
gate_bar(mirror["nd1"].fingers + mirror["nm1"].fingers, 33.43)
gate_bar(mirror["nm2"].fingers + mirror["nd2"].fingers, 33.43)

# MIRROR RESISTORS
# R1 and R2 stand over their diodes: the lower end meets the gate bar, the upper end the drain trunk.
for sign in (-1, 1):
    x = sign * 5.49
    rppd(x - 0.25, 34.6)
    box("Metal1", x - 0.23, 33.31, x + 0.23, 34.47)
    stack(x, 40.28, "Metal1", "Metal3")

# TRUNKS
# Drains, outputs and nbias run vertically on Metal3 along the axis of the pair.
vwire("Metal3", -5.49, 3.6, 52.6)
vwire("Metal3", 5.49, 8.4, 49.6)
vwire("Metal3", -1.83, 22.0, 54.0)
vwire("Metal3", 1.83, 20.6, 54.0)
vwire("Metal3", 0.0, 6.0, 71.5)
for y in (6.0, 16.93, 23.5):
    stack(0.0, y, "Metal1", "Metal3")

# FEEDFORWARD CAPACITORS
# CF1 sits left of the axis over the drain1 trunk, CF2 mirrors it.
for sign, tab_y in ((-1, 20.6), (1, 22.0)):
    mim(16.5, -18.0 if sign < 0 else 1.5, 2.0)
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
    source = Mos("pmos", 28, 1, 4, -33.0 if sign < 0 else 27.18, 50.5)
    source.gate(50.17)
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
DRAIN_Y = {"A": 52.6, "B": 49.6}
for k, unit in enumerate(ORDER):
    device = Mos("pmos", 20, 0.5, 2, -17.67 + 2.56 * k, 46.1)
    if unit == "d":
        device.gate(45.77, whole=True)
        device.extend(device.strips, 57.2)
        continue
    device.gate(45.77)
    device.extend(device.even(), 57.2)
    x = device.odd()[0]
    vwire("Metal1", x, 45.77, INPUT_Y[unit])
    stack(x, INPUT_Y[unit], "Metal1", "Metal2")
    stack(x, DRAIN_Y[unit], "Metal1", "Metal2", m1=(0.21, 0.31))
box("pSD", -17.85, 45.8, 17.85, 56.4)
first, last = -17.67 + 2.56 + 1.03, -17.67 + 2.56 * 12 + 1.03
for unit in "AB":
    hwire("Metal2", first, last, INPUT_Y[unit])
    hwire("Metal2", first, last, DRAIN_Y[unit])
stack(-5.49, DRAIN_Y["A"], "Metal2", "Metal3")
stack(5.49, DRAIN_Y["B"], "Metal2", "Metal3")

# TAIL AND BIAS MIRROR
# XMT is split into two 36-finger rows; the diode XMB and the nbias source XMR close the rows.
lower = Mos("pmos", 180, 1, 36, -24.99, 61.34)
upper = Mos("pmos", 180, 1, 36, -24.99, 67.14)
diode = Mos("pmos", 20, 1, 4, -31.41, 61.34)
bleed_source = Mos("pmos", 10, 1, 2, 25.59, 67.14)
gate_bar(diode.fingers + lower.fingers + bleed_source.fingers, 66.74, half=0.22)
box("pSD", diode.x0 - 0.18, 61.04, bleed_source.x1 + 0.18, 72.44)
lower.extend(lower.even(), 60.24)
upper.extend(upper.even(), 73.24)
diode.extend(diode.even(), 60.24)
diode.extend(diode.odd(), 66.74)
bleed_source.extend(bleed_source.even(), 73.24)
lower.drains(lower.odd(), 63.84)
upper.drains(upper.odd(), 69.64)
for x in (-17.0, -9.0, 9.0, 17.0):
    stack(x, 57.2, "Metal1", "Metal3")
    stack(x, 63.84, "Metal2", "Metal3")
    stack(x, 69.64, "Metal2", "Metal3")
    vwire("Metal3", x, 57.2, 69.64)
stack(bleed_source.odd()[0], 71.5, "Metal1", "Metal2", m1=(0.21, 0.31))
hwire("Metal2", 0.0, bleed_source.odd()[0], 71.5)
stack(0.0, 71.5, "Metal2", "Metal3")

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

finish(GDS, PNG)
print(f"wrote {GDS}", file=sys.stderr)

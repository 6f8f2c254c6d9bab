import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
WIDTH = {"Metal1": 0.24, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3}


def start(name):
    global top
    top = layout.create_cell(name)
    return top


# DRAWING PRIMITIVES
def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=None):
    half = (width or WIDTH[name]) / 2
    box(name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(name, x, y1, y2, width=None):
    half = (width or WIDTH[name]) / 2
    box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


# Via stack from one metal to another at one point. Pads of 0.39 um meet the Metal2 to Metal5
# minimum area on their own; the Metal1 pad is longer across the via that it meets on a strip.
def stack(x, y, lower, upper, m1=(0.31, 0.21)):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = CUTS[level]
        half = 0.21 if cut == "TopVia1" else 0.095
        box(cut, x - half, y - half, x + half, y + half)
    for level in range(first, last + 1):
        metal = METALS[level]
        if metal == "Metal1":
            w, h = m1
        elif metal == "TopMetal1":
            w = h = 1.64
        elif metal == "Metal5" and last == 5:
            w = h = 0.62
        else:
            w = h = 0.39
        box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# Magic reads text on a metal's pin datatype (2) as a port.
def label(name, metal, x, y):
    number = LAYERS[metal][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# TAPS
# A strip of p+ or n+ diffusion under a Metal1 rail; kind None leaves the rail alone. Contacts sit
# on a fixed 0.5 um grid and keep 1.3 um from the strip ends, so crossing strips never clash.
def tap(x1, y1, x2, y2, kind):
    horizontal = x2 - x1 >= y2 - y1
    if horizontal:
        yc = (y1 + y2) / 2
        box("Metal1", x1, yc - 0.3, x2, yc + 0.3)
        start, end = x1, x2
    else:
        xc = (x1 + x2) / 2
        box("Metal1", xc - 0.3, y1, xc + 0.3, y2)
        start, end = y1, y2
    if kind is None:
        return
    box("Activ", x1, y1, x2, y2)
    if kind == "p":
        box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    for k in range(int(start * 2) - 1, int(end * 2) + 2):
        c = k / 2 + 0.25
        if start + 1.3 <= c <= end - 1.3:
            x, y = (c, yc) if horizontal else (xc, c)
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def ring(x1, y1, x2, y2, kind):
    tap(x1, y1, x2, y1 + 1, kind)
    tap(x1, y2 - 1, x2, y2, kind)
    tap(x1, y1, x1 + 1, y2, kind)
    tap(x2 - 1, y1, x2, y2, kind)


# DEVICES
class Mos:
    def __init__(self, kind, w, l, ng, x0, y0):
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
        pitch = l + 0.38
        self.x0, self.y0, self.l = x0, y0, l
        self.x1 = x0 + ng * pitch + 0.3
        self.y1 = y0 + w / ng
        self.strips = [round(x0 + 0.15 + i * pitch, 3) for i in range(ng + 1)]
        self.fingers = [(x0 + 0.34 + i * pitch, x0 + 0.34 + i * pitch + l) for i in range(ng)]

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]

    def extend(self, strips, y):
        for x in strips:
            edge = self.y0 if y < self.y0 else self.y1
            box("Metal1", x - 0.08, edge, x + 0.08, y)

    def drains(self, strips, y):
        for x in strips:
            stack(x, y, "Metal1", "Metal2", m1=(0.21, 0.31))
        if len(strips) > 1:
            hwire("Metal2", strips[0], strips[-1], y)

    def gate(self, y, half=0.15, whole=False):
        gate_bar(self.fingers, y, half)
        if whole:
            box("Metal1", self.x0, y - half + 0.06, self.x1, y + half - 0.06)
            self.extend(self.strips, y)


# A finger under 0.16 um is narrower than its contact, so the bar runs 0.1 um past the end fingers.
def gate_bar(fingers, y, half=0.15):
    reach = 0.1 if fingers[0][1] - fingers[0][0] < 0.16 else 0
    box("GatPoly", fingers[0][0] - reach, y - half, fingers[-1][1] + reach, y + half)
    centres = [(a + b) / 2 for a, b in fingers]
    for xc in centres:
        box("Cont", xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    box("Metal1", centres[0] - 0.2, y - half + 0.06, centres[-1] + 0.2, y + half - 0.06)


def mim(w, x0, y0, l=None):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l or w:g}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))


def rppd(x0, y0, l=5.4):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{l:g}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))


# OUTPUT
def finish(gds, png="", size=(720, 660)):
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    layout.write(gds)
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(gds)
        view.max_hier()
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.zoom_fit()
        view.save_image(png, *size)

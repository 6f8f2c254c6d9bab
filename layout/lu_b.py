import os
import sys

import klayout.db as db

REACH = 20.0  # um from N+ in the p-well to the nearest substrate tie


def shapes(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# The rule is judged on the layout that the netlist under sign-off was extracted from: both must
# hold the same number of gates (one finger a gate, counted by ng where fingers are merged).
def check_netlist(gates, path):
    devices = 0
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0][0] in "Xx" and any(w.startswith("sg13_lv_") for w in words):
                fingers = [w.split("=", 1)[1] for w in words if w.lower().startswith("ng=")]
                devices += int(float(fingers[0])) if fingers else 1
    if devices != gates:
        sys.exit(f"lu_b: the layout has {gates} gates and {path} has {devices} transistors")


def measure(path):
    if not os.path.isfile(path):
        sys.exit(f"lu_b: no layout at {path}")
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()

    # LAYERS (kit layer map)
    activ = shapes(layout, cell, 1, 0)
    nsd_block = shapes(layout, cell, 7, 21)
    psd = shapes(layout, cell, 14, 0)
    nwell = shapes(layout, cell, 31, 0)
    pwell_block = shapes(layout, cell, 46, 21)
    for name, region in (("Activ", activ), ("pSD", psd)):
        if region.is_empty():
            sys.exit(f"lu_b: no {name} shapes in {path}")

    # DERIVED AREAS, as the kit's deck derives them
    pwell = db.Region(cell.bbox()) - pwell_block - nwell
    n_active = (activ - psd - nsd_block) & pwell
    ties = activ & psd & pwell
    if n_active.is_empty():
        sys.exit("lu_b: no N+ active in the p-well")
    if ties.is_empty():
        sys.exit("lu_b: no substrate tie")

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        check_netlist((activ & shapes(layout, cell, 5, 0)).merged().count(), netlist)

    # REACH OF THE TIES
    # The 64-gon lies inside the circle, so the reach is never overestimated.
    radius = int(round(REACH / layout.dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    markers = (n_active - ties.minkowski_sum(circle)).merged()

    for polygon in list(markers.each())[:10]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"N+ beyond {REACH:g} um of a tie: {box}", file=sys.stderr)
    return markers.count()


gds = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota1.gds")
print(f"markers = {measure(gds)}")

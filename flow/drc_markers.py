import sys
import xml.etree.ElementTree as ElementTree

# The block is filled with the chip, so the deck's density and coverage rules are counted apart.
root = ElementTree.parse(sys.argv[1]).getroot()
density = set()
for category in root.iter("category"):
    name, description = category.find("name"), category.find("description")
    if name is not None and description is not None:
        text = (description.text or "").lower()
        if "density" in text or "coverage" in text:
            density.add(name.text)

items = root.find("items")
if items is None:
    sys.exit(f"{sys.argv[1]}: no items section")
rules = 0
fill = 0
for item in items.iter("item"):
    category = item.find("category").text.strip("'")
    if category in density:
        fill += 1
    else:
        rules += 1
print(f"klayout_drc = {rules}")
print(f"density_markers = {fill}")

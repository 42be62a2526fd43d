"""Add EXTBlock and nSD over every rhigh that Magic wrote, in place: python3 layout/rhigh_layers.py GDS

Magic draws rhigh with pSD alone. The kit's PCell covers the same area with nSD and EXTBlock as
well, and its DRC and LVS decks look for both.
"""

import sys

import klayout.db as db

PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.find_layer(*PSD)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh") or psd is None:
        continue
    region = db.Region(cell.shapes(psd))
    for layer, datatype in ADDED:
        cell.shapes(layout.layer(layer, datatype)).insert(region)
    count += 1
layout.write(path)
print(f"rhigh cells given nSD and EXTBlock: {count}")

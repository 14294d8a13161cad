# Adds EXTBlock (111/0) over every rppd that Magic wrote: python3 layout/extblock.py FILE.gds
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Magic has no EXTBlock layer, so the box of each resistor's pSD stands in for the PCell's own.
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        region = db.Region(cell.begin_shapes_rec(psd))
        if region.is_empty():
            sys.exit(f"extblock.py: {cell.name} has no pSD")
        cell.shapes(extblock).insert(region.bbox())
        count += 1

if count == 0:
    sys.exit(f"extblock.py: no rppd cell in {path}")
layout.write(path)
print(f"extblock.py: EXTBlock added to {count} resistor cells")

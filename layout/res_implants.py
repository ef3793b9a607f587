import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) off its rppd and rhigh resistors, and nSD
# (7/0) off rhigh as well. Both cover the body and its contact heads 0.18 um
# wide, as the kit's PCells draw them. Magic names each resistor's cell after
# its device, which is the only place where the two kinds differ in its GDS.
MISSING = {"rhigh": ((7, 0), (111, 0)), "rppd": ((111, 0),)}

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
um = int(round(1 / layout.dbu))
body_layer = layout.layer(128, 0)
contact_layer = layout.layer(5, 0)

for cell in layout.each_cell():
    device = cell.name.split("_")[0]
    if device not in MISSING:
        continue
    body = db.Region(cell.begin_shapes_rec(body_layer))
    if body.is_empty():
        sys.exit(f"{source}: resistor cell {cell.name} holds no body on 128/0")
    heads = db.Region(cell.begin_shapes_rec(contact_layer)).interacting(body.sized(1))
    cover = (body + heads).merged().sized(int(0.18 * um)).sized(int(0.155 * um)).sized(-int(0.155 * um))
    for number, datatype in MISSING[device]:
        cell.shapes(layout.layer(number, datatype)).insert(cover)

layout.write(target)

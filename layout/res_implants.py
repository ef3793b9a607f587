import sys

import klayout.db as db

# Magic leaves nSD (7/0) and EXTBlock (111/0) off its rhigh resistors. Both
# cover the body and its contact heads 0.18 um wide, as the kit's PCell
# draws them. rhigh is the only resistor in vco_core.
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
um = int(round(1 / layout.dbu))

body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    sys.exit(f"{source} holds no resistor body on 128/0")
heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(body.sized(1))
cover = (body + heads).merged().sized(int(0.18 * um)).sized(int(0.155 * um)).sized(-int(0.155 * um))
for number, datatype in ((7, 0), (111, 0)):
    top.shapes(layout.layer(number, datatype)).insert(cover)
layout.write(target)

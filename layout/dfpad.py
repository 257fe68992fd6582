# Widen dfpad to the pad's TopMetal2

import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
PASSIV = (9, 0)
DFPAD = (41, 0)
ENCLOSURE_UM = 2.1


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = 1 / layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # Magic writes dfpad as a copy of the opening, so the TopMetal2 rim around it counts as
    # a pad exit and fails Pad.fR. Cover the opening and its 2.1 um rim (Pas.c), as the kit's pads do.
    openings = region(PASSIV)
    dfpad = (openings.sized(round(ENCLOSURE_UM * um)) & region(TOPMETAL2)).merged()
    layer = layout.layer(*DFPAD)
    top.shapes(layer).clear()
    top.shapes(layer).insert(dfpad)
    layout.write(target)
    print(f"dfpad: {openings.count()} openings, {dfpad.count()} dfpad shapes, wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])

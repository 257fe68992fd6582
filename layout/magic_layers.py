# Add the layers that Magic leaves out of the GDS

import sys

import klayout.db as db

GATPOLY = (5, 0)
PASSIV = (9, 0)
SALBLOCK = (28, 0)
DFPAD = (41, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPMETAL2 = (134, 0)
EXTBLOCK_ENCLOSURE_UM = 0.18
DFPAD_ENCLOSURE_UM = 2.1


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = 1 / layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    def replace(layer, shapes):
        index = layout.layer(*layer)
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)

    # Find each rppd: PolyRes under SalBlock, with its GatPoly heads
    bodies = region(POLYRES).interacting(region(SALBLOCK))
    resistors = (bodies + region(GATPOLY).interacting(bodies)).merged()

    # Magic drops EXTBlock for rppd, so draw it 0.18 um around the whole poly (Rppd.d).
    extblock = (resistors.sized(round(EXTBLOCK_ENCLOSURE_UM * um)) + region(EXTBLOCK)).merged()
    replace(EXTBLOCK, extblock)

    # Magic writes dfpad as a copy of the opening, so the TopMetal2 rim around it counts as
    # a pad exit and fails Pad.fR. Cover the opening and its 2.1 um rim (Pas.c), as the kit's pads do.
    openings = region(PASSIV)
    if not openings.is_empty():
        replace(DFPAD, (openings.sized(round(DFPAD_ENCLOSURE_UM * um)) & region(TOPMETAL2)).merged())

    layout.write(target)
    print(f"magic_layers: {bodies.count()} rppd bodies, {extblock.count()} EXTBlock shapes,"
          f" {openings.count()} pad openings, wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])

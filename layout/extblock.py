# Add EXTBlock over rppd bodies

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = 1 / layout.dbu

    # Find each rppd: PolyRes under SalBlock, with its GatPoly heads
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    bodies = region(POLYRES).interacting(region(SALBLOCK))
    resistors = (bodies + region(GATPOLY).interacting(bodies)).merged()

    # Magic drops EXTBlock for rppd, so draw it 0.18 um around the whole poly (Rppd.d).
    extblock = (resistors.sized(round(ENCLOSURE_UM * um)) + region(EXTBLOCK)).merged()
    layer = layout.layer(*EXTBLOCK)
    top.shapes(layer).clear()
    top.shapes(layer).insert(extblock)
    layout.write(target)
    print(f"extblock: {bodies.count()} rppd bodies, {extblock.count()} EXTBlock shapes, wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""EXTBlock for Magic's rppd"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0

    # cover each resistor's poly, heads included, as the kit's PCell does
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).merged().interacting(bodies)
        block = (heads + bodies).merged().sized(int(round(0.18 / layout.dbu)))
        cell.shapes(extblock).insert(block)
        count += block.count()

    layout.write(path)
    print(f"extblock: {count} shapes added to {path}")
    if count == 0:
        sys.exit("extblock: no rppd found")


if __name__ == "__main__":
    main(sys.argv[1])

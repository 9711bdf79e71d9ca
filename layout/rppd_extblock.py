# EXTBlock for rppd resistors

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d asks for 0.18 um of EXTBlock around the whole poly, heads included.
ENCLOSURE_UM = 0.18
# Gaps below EXTB.b (0.31 um) between neighbouring resistors are closed.
CLOSE_UM = 0.155


def bodies_text(count):
    return f"{count} rppd {'body' if count == 1 else 'bodies'}"


def own_shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def extblock_for(layout, cell):
    # Find bodies: resistor poly under pSD and salicide block, without nSD
    body = (own_shapes(layout, cell, POLYRES)
            & own_shapes(layout, cell, PSD)
            & own_shapes(layout, cell, SALBLOCK))
    body -= own_shapes(layout, cell, NSD)
    if body.is_empty():
        return body, 0

    # Cover each poly piece that touches a body
    poly = own_shapes(layout, cell, GATPOLY) + own_shapes(layout, cell, POLYRES)
    pieces = poly.merged().interacting(body)
    close = round(CLOSE_UM / layout.dbu)
    block = pieces.sized(round(ENCLOSURE_UM / layout.dbu))
    block = block.sized(close).sized(-close)
    return block, body.merged().count()


def main(path):
    layout = db.Layout()
    layout.read(path)
    target = layout.layer(*EXTBLOCK)

    bodies = 0
    changed = False
    for cell in layout.each_cell():
        block, count = extblock_for(layout, cell)
        if count == 0:
            continue
        bodies += count
        present = db.Region(cell.shapes(target))
        if (block - present).is_empty():
            print(f"rppd_extblock: {cell.name}: {bodies_text(count)}, already covered")
            continue
        merged = (present + block).merged()
        cell.shapes(target).clear()
        cell.shapes(target).insert(merged)
        changed = True
        print(f"rppd_extblock: {cell.name}: {bodies_text(count)} covered")

    if changed:
        layout.write(path)
    print(f"rppd_extblock: {path}: {bodies_text(bodies)} in cell definitions, "
          f"{'rewritten' if changed else 'unchanged'}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rppd_extblock.py FILE.gds")
    main(sys.argv[1])

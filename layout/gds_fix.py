import sys

import klayout.db as db

SALBLOCK, GATPOLY, EXTBLOCK, NSD = (28, 0), (5, 0), (111, 0), (7, 0)
MARGIN_UM = 0.18


def mend(path):
    """Add the resistor layers that Magic leaves out of its GDS: EXTBlock on rppd and rhigh, nSD on rhigh.

    Each box follows the kit's own PCell: SalBlock's width, and the poly's length with 0.18 um at each end.
    """
    layout = db.Layout()
    layout.read(path)
    layers = {name: layout.layer(*pair) for name, pair in
              (("salblock", SALBLOCK), ("poly", GATPOLY), ("extblock", EXTBLOCK), ("nsd", NSD))}
    mended = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        blocks = db.Region(cell.shapes(layers["salblock"]))
        poly = db.Region(cell.shapes(layers["poly"]))
        if blocks.is_empty() or poly.is_empty():
            raise SystemExit(f"gds_fix: {cell.name} has no SalBlock or poly")
        margin = int(round(MARGIN_UM / layout.dbu))
        for block in blocks.each():
            body = poly.interacting(db.Region(block)).bbox()
            box = db.Box(block.bbox().left, body.bottom - margin, block.bbox().right, body.top + margin)
            cell.shapes(layers["extblock"]).insert(box)
            if kind == "rhigh":
                cell.shapes(layers["nsd"]).insert(box.enlarged(margin - (block.bbox().width() - body.width()) // 2, 0))
            mended += 1
    if not mended:
        raise SystemExit(f"gds_fix: {path} holds no rppd or rhigh cell")
    layout.write(path)
    print(f"gds_fix: {mended} resistors mended in {path}")


if __name__ == "__main__":
    mend(sys.argv[1])

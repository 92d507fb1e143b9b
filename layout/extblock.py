# Adds EXTBlock to each rppd of a GDS written by Magic, which writes none for
# rppd although the kit's LVS deck needs it to find the resistor. EXTBlock
# covers the resistor's poly, body and heads, by 0.18 um (Rppd.d), as the
# kit's rppd PCell draws it.
# Run as: klayout -zz -r extblock.py -rd gds=CELL.gds

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLY_RES = (128, 0)
ENCLOSURE_UM = 0.18


def main(path: str) -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    bodies = (region(POLY_RES) & region(PSD) & region(SALBLOCK)) - region(NSD)
    if bodies.is_empty():
        print(f"extblock: {path} has no rppd body (PolyRes in pSD and SalBlock, outside nSD)", file=sys.stderr)
        return 1
    poly = (region(GATPOLY).interacting(bodies) + bodies).merged()
    grown = poly.sized(int(round(ENCLOSURE_UM / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown.merged())
    layout.write(path)
    print(f"extblock: {bodies.count()} rppd bodies in {path}")
    return 0


sys.exit(main(gds))  # noqa: F821 (set by klayout -rd)

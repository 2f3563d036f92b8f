#!/usr/bin/env python3
"""Add EXTBlock over every rppd body of a GDS written by Magic."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE_UM = 0.18              # Rppd.d


def add_extblock(layout):
    """Draw EXTBlock in every cell that holds a resistor body, and count those cells."""
    poly = layout.layer(*GAT_POLY)
    body = layout.layer(*POLY_RES)
    block = layout.layer(*EXT_BLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    cells = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        # The heads are GatPoly and the body is PolyRes, so the resistor is
        # their union wherever it touches a body.
        resistors = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(block).insert(resistors.sized(grow).merged())
        cells += 1
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="rewritten in place")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"extblock: {args.gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
    except RuntimeError as error:
        sys.exit(f"extblock: {args.gds}: {error}")
    cells = add_extblock(layout)
    if cells == 0:
        sys.exit(f"extblock: {args.gds} holds no rppd body")
    layout.write(str(args.gds))
    print(f"extblock: {args.gds}: EXTBlock in {cells} cell(s)")


if __name__ == "__main__":
    main()

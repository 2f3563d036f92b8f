#!/usr/bin/env python3
"""Pre-trim INL and DNL of the array bench from the cell currents it wrote and,
with --reference, the mean unit current against the reference branch's."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError, inl_dnl, levels_from_cells  # noqa: E402
from azocaldac.waves import read_values  # noqa: E402

UNARY = [f"tu{k}" for k in range(15)]
BINARY = ["tb0", "tb1", "tb2", "tb3"]
CELLS = UNARY + BINARY + ["tsp"]
FILE_NAME = "cells.txt"
REFERENCE_FILE = "reference.txt"
# units of each cell: 16 a unary cell, 2^k binary cell k, one the spare
UNITS = {**{name: 16 for name in UNARY}, **{f"tb{k}": 1 << k for k in range(4)}, "tsp": 1}


def read_cells(path):
    """Cell currents in amperes by name, each of the 20 cells exactly once."""
    return read_values(path, CELLS, "cell", "current")


def read_reference(path):
    """(current in amperes, width in units) of the reference branch."""
    values = read_values(path, ("current", "units"), "reference", "value")
    return values["current"], values["units"]

def unit_offset_pct(currents, reference_current, reference_units):
    """Mean unit current of all 256 units over the reference's current a unit, less one, in percent."""
    mean = sum(currents[name] for name in CELLS) / sum(UNITS.values())
    return 100.0 * (mean * reference_units / reference_current - 1.0)


def pretrim(currents):
    """Largest |INL| and |DNL| in LSB over the 256 levels, spare cell left out."""
    levels = levels_from_cells([currents[name] for name in UNARY],
                               [currents[name] for name in BINARY])
    inl, dnl = inl_dnl(levels)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", action="store_true",
                        help=f"also read {REFERENCE_FILE} and print unit_vs_reference_pct")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("array_post: SIGNOFF_DIR is not set, so there is no run to read")
    try:
        currents = read_cells(Path(folder) / FILE_NAME)
        inl, dnl = pretrim(currents)
        if args.reference:
            offset = unit_offset_pct(currents, *read_reference(Path(folder) / REFERENCE_FILE))
    except MeasureError as error:
        sys.exit(f"array_post: {error}")
    print(f"inl_pretrim_lsb = {inl:.4f}")
    print(f"dnl_pretrim_lsb = {dnl:.4f}")
    if args.reference:
        print(f"unit_vs_reference_pct = {offset:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])

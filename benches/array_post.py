#!/usr/bin/env python3
"""Pre-trim INL and DNL of the array bench from the cell currents it wrote."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError, inl_dnl, levels_from_cells  # noqa: E402

UNARY = [f"tu{k}" for k in range(15)]
BINARY = ["tb0", "tb1", "tb2", "tb3"]
CELLS = UNARY + BINARY + ["tsp"]
FILE_NAME = "cells.txt"


def read_cells(path):
    """Cell currents in amperes by name, each of the 20 cells exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the deck did not reach its cell currents")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a cell name and a current, got {line!r}")
        name, text = fields
        if name not in CELLS:
            raise MeasureError(f"{path}:{number}: unknown cell {name!r}")
        if name in currents:
            raise MeasureError(f"{path}:{number}: cell {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: {name} carries {text} A, not a positive current")
        currents[name] = value
    missing = [name for name in CELLS if name not in currents]
    if missing:
        raise MeasureError(f"{path}: no current for {', '.join(missing)}")
    return currents


def pretrim(currents):
    """Largest |INL| and |DNL| in LSB over the 256 levels, spare cell left out."""
    levels = levels_from_cells([currents[name] for name in UNARY],
                               [currents[name] for name in BINARY])
    inl, dnl = inl_dnl(levels)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("array_post: SIGNOFF_DIR is not set, so there is no run to read")
    try:
        inl, dnl = pretrim(read_cells(Path(folder) / FILE_NAME))
    except MeasureError as error:
        sys.exit(f"array_post: {error}")
    print(f"inl_pretrim_lsb = {inl:.4f}")
    print(f"dnl_pretrim_lsb = {dnl:.4f}")


if __name__ == "__main__":
    main()

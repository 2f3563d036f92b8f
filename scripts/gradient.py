#!/usr/bin/env python3
"""Pre-trim INL and DNL of the drawn array's placement under 1% process gradients.

Reads the placement lists (quadrant_rows and centre_rows) of the layout script,
places them on the grid as the script does, gives each unit a current of
1 + g at its site and prints the largest |INL| and |DNL| in LSB for each
gradient g: 1% linear in x, in y and at 45 degrees (1% from one side or corner
of the core to the opposite one), and a bowl 1% low at the corners of the core.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azocaldac.measure import inl_dnl, levels_from_cells  # noqa: E402

SIZE = 18          # sites a side, dummy ring included
CORE = SIZE - 2    # the common-centroid core
UNARY = [f"tu{k}" for k in range(15)]
BINARY = ["tb0", "tb1", "tb2", "tb3"]
UNITS = {**{name: 16 for name in UNARY}, **{name: 1 << k for k, name in enumerate(BINARY)}, "tsp": 1}
SCRIPT = ROOT / "layout" / "cell_array.tcl"


class PlacementError(ValueError):
    """A placement that cannot be read or is not the common-centroid grid."""


def tcl_list(text, name):
    """The rows of the Tcl list `set NAME { {a b} {c d} }` as lists of words."""
    match = re.search(r"^\s*set\s+" + name + r"\s+\{", text, re.MULTILINE)
    if not match:
        raise PlacementError(f"no 'set {name} {{...}}' in the layout script")
    depth, start = 1, match.end()
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    else:
        raise PlacementError(f"{name}: unbalanced braces")
    body = text[start:end]
    if re.sub(r"\{[^{}]*\}", "", body).strip():
        raise PlacementError(f"{name}: expected a list of braced rows")
    return [row.split() for row in re.findall(r"\{([^{}]*)\}", body)]


def owners(text):
    """{(row, column): cell} of the core, placed as the layout script places it."""
    quadrant_rows = tcl_list(text, "quadrant_rows")
    centre_rows = tcl_list(text, "centre_rows")
    if len(quadrant_rows) != CORE // 2 or any(len(row) != CORE // 2 for row in quadrant_rows):
        raise PlacementError("quadrant_rows: expected 8 rows of 8 entries")
    if len(centre_rows) != 2 or any(len(row) != 8 for row in centre_rows):
        raise PlacementError("centre_rows: expected 2 rows of 8 entries")
    owner = {}
    for qr, row in enumerate(quadrant_rows):
        for qc, cell in enumerate(row):
            if cell == "-":
                continue
            for grid_row in (16 - qr, 1 + qr):
                for column in (1 + qc, 16 - qc):
                    owner[grid_row, column] = cell
    for cr, row in enumerate(centre_rows):
        for cc, cell in enumerate(row):
            if (9 - cr, 5 + cc) in owner:
                raise PlacementError(f"centre_rows: site ({9 - cr}, {5 + cc}) is taken twice")
            owner[9 - cr, 5 + cc] = cell
    check(owner)
    return owner


def check(owner):
    """Every cell has its number of units and the core is full. The mirroring above
    puts the centroid of every unary cell at the centre, whatever the lists hold."""
    counts = {name: 0 for name in UNITS}
    for cell in owner.values():
        if cell not in counts:
            raise PlacementError(f"unknown cell {cell!r}")
        counts[cell] += 1
    wrong = [f"{name} has {counts[name]}" for name in UNITS if counts[name] != UNITS[name]]
    if wrong:
        raise PlacementError("units: " + ", ".join(wrong) + " (16 a unary cell, 2^k tbk, 1 tsp)")
    if len(owner) != CORE * CORE:
        raise PlacementError(f"{len(owner)} of the {CORE * CORE} core sites are placed")


# u and v run from -1 to 1 over the core, column and row
GRADIENTS = {
    "x": lambda u, v: 0.005 * u,
    "y": lambda u, v: 0.005 * v,
    "45 degrees": lambda u, v: 0.0025 * (u + v),
    "bowl": lambda u, v: -0.005 * (u * u + v * v),
}


def cell_currents(owner, gradient):
    """Current of every cell in units, each unit 1 + gradient(u, v) at its site."""
    half = (CORE - 1) / 2
    centre = (SIZE - 1) / 2
    currents = {name: 0.0 for name in UNITS}
    for (row, column), cell in owner.items():
        currents[cell] += 1.0 + gradient((column - centre) / half, (row - centre) / half)
    return currents


def linearity(owner, gradient):
    """Largest |INL| and |DNL| in LSB before calibration, spare cell left out."""
    currents = cell_currents(owner, gradient)
    levels = levels_from_cells([currents[name] for name in UNARY], [currents[name] for name in BINARY])
    inl, dnl = inl_dnl(levels)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def table(owner):
    return {name: linearity(owner, gradient) for name, gradient in GRADIENTS.items()}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("script", type=Path, nargs="?", default=SCRIPT,
                        help="layout script with the placement lists (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        owner = owners(args.script.read_text())
    except (OSError, PlacementError) as error:
        sys.exit(f"gradient: {args.script}: {error}")
    print(f"placement of {args.script}, before calibration, in LSB")
    print(f"{'1% gradient':<12} {'INL':>7} {'DNL':>7}")
    for name, (inl, dnl) in table(owner).items():
        print(f"{name:<12} {inl:7.4f} {dnl:7.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
"""Bit-weight errors of the CALDAC bench from the bit currents it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError  # noqa: E402
from azocaldac.waves import read_values  # noqa: E402

BITS = [f"tc{k}" for k in range(7)]
WEIGHTS = np.array([1 << k for k in range(7)], dtype=float)
FILE_NAME = "bits.txt"


def read_bits(path):
    """Bit currents in amperes, bit 0 first, each of the seven bits exactly once."""
    currents = read_values(path, BITS, "bit", "current")
    return np.array([currents[name] for name in BITS])


def bit_errors(currents):
    """The unit current of a least-squares fit of every bit to 2^k units, and
    each bit's difference from its weight in codes of that unit."""
    currents = np.asarray(currents, dtype=float)
    unit = float(np.dot(WEIGHTS, currents) / np.dot(WEIGHTS, WEIGHTS))
    return unit, (currents - WEIGHTS * unit) / unit


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("caldac_array_post: SIGNOFF_DIR is not set, so there is no run to read")
    try:
        unit, errors = bit_errors(read_bits(Path(folder) / FILE_NAME))
    except MeasureError as error:
        sys.exit(f"caldac_array_post: {error}")
    print(f"unit_ua = {unit * 1e6:.5f}")
    for name, error in zip(BITS, errors):
        print(f"error_{name}_codes = {error:.4f}")
    print(f"bit_error_codes = {np.max(np.abs(errors)):.4f}")


if __name__ == "__main__":
    main()

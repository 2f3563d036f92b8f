#!/usr/bin/env python3
"""Figures of the supply step testbench from the waveforms it wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError, worst  # noqa: E402
from azocaldac.stimulus import AVERAGE_NS  # noqa: E402
from azocaldac.waves import post, window_mean  # noqa: E402

NS = 1e-9
COLUMNS = ["out", "supply", "vdrv", "vbn"]
STEP_V = 0.05
LOWER_CODE, UPPER_CODE = 128, 255

# Code, direction of the vdd step, its start and the next event (ns)
STEPS = (
    (LOWER_CODE, "up", 3005.0, 3405.0),
    (LOWER_CODE, "down", 3405.0, 3800.0),
    (UPPER_CODE, "up", 4205.0, 4605.0),
    (UPPER_CODE, "down", 4605.0, 5005.0),
)
RAIL_AFTER_NS = 100.0            # rail movement read this long after a step


def before(table, name, instant):
    """Mean of a column over the AVERAGE_NS that end at instant."""
    return window_mean(table, name, instant - AVERAGE_NS * NS, instant)


def signed_peak(table, name, start, stop, level):
    """Largest distance of a column from level between start and stop, with its sign."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{name}: fewer than two samples between {start:.4g} and {stop:.4g} s")
    return worst(table[name][inside] - level)


def figures(table):
    result = {}
    if STEPS[-1][3] * NS > table["time"][-1]:
        raise MeasureError(f"out: the record ends before {STEPS[-1][3]} ns")

    # LSB from the two codes at nominal vdd, each before its first step
    lower = before(table, "out", STEPS[0][2] * NS)
    upper = before(table, "out", STEPS[2][2] * NS)
    if not upper > lower:
        raise MeasureError(f"out: code {UPPER_CODE} does not sit above code {LOWER_CODE}")
    lsb = (upper - lower) / (UPPER_CODE - LOWER_CODE)
    result["lsb_mv"] = lsb / 1e-3

    errors, late_errors = [], []
    for code, direction, edge_ns, end_ns in STEPS:
        edge, end = edge_ns * NS, end_ns * NS
        label = f"{code}_{direction}"

        # The supply must have moved by its step, or the run shows nothing
        moved = before(table, "supply", end) - before(table, "supply", edge)
        sign = 1 if direction == "up" else -1
        if abs(moved - sign * STEP_V) > STEP_V / 5:
            raise MeasureError(f"supply: moved {moved / 1e-3:.1f} mV at {edge_ns} ns, "
                               f"{sign * STEP_V / 1e-3:.0f} mV expected")

        # OUTPUT
        level = before(table, "out", edge)
        error = signed_peak(table, "out", edge, end, level) / lsb
        late = (before(table, "out", end) - level) / lsb
        result[f"error_{label}_lsb"] = error
        result[f"error_{label}_late_lsb"] = late
        errors.append(error)
        late_errors.append(late)

        # RAIL AND BIAS
        rail = before(table, "vdrv", edge)
        result[f"vdrv_{label}_peak_mv"] = signed_peak(table, "vdrv", edge, end, rail) / 1e-3
        result[f"vdrv_{label}_after_mv"] = (
            float(np.interp(edge + RAIL_AFTER_NS * NS, table["time"], table["vdrv"])) - rail) / 1e-3
        bias = before(table, "vbn", edge)
        result[f"vbn_{label}_peak_uv"] = signed_peak(table, "vbn", edge, end, bias) / 1e-6

    result["error_lsb"] = abs(worst(errors))
    result["error_late_lsb"] = abs(worst(late_errors))
    return result


def main():
    post("supply_post", "supply_wave.txt", COLUMNS, figures)


if __name__ == "__main__":
    main()

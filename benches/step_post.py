#!/usr/bin/env python3
"""Figures of the step testbench from the waveforms it wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError, excursion, settling  # noqa: E402
from azocaldac.waves import post, window_mean  # noqa: E402

NS = 1e-9
CODES = 255
COLUMNS = ["out", "vdrv"]

# Falling clk edges (source at mid-swing) that switch the drivers, and the end of the run
UP_EDGE_NS = 3020.1
DOWN_EDGE_NS = 3180.1
STOP_NS = 3340.0
QUIET_NS = 80.0                  # last part of a hold, where a code counts as settled


def quiet_window(end_ns):
    """(start, stop) in seconds of the settled part of a hold that ends at end_ns."""
    return (end_ns - QUIET_NS) * NS, end_ns * NS


def droop(table, name, before, edge, stop):
    """Fall of a column below its mean over the window `before` (start, stop), from edge to stop."""
    level = window_mean(table, name, *before)
    time, value = table["time"], table[name]
    after = (time >= edge) & (time <= stop)
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"{name}: fewer than two points between {edge:.4g} and {stop:.4g} s")
    return level - float(np.min(value[after]))


def step_settling(table, old_window, edge, stop, lsb):
    """(delay, settling) of the output from edge to the end of the hold at stop.

    The new level is the mean over the settled part of this hold, so a clock
    kick anywhere in the hold that leaves the 0.5 LSB band extends the settling
    time up to that kick.
    """
    old = window_mean(table, "out", *old_window)
    new = window_mean(table, "out", *quiet_window(stop / NS))
    chosen = (table["time"] >= edge - NS) & (table["time"] <= stop)
    return settling(table["time"][chosen], table["out"][chosen], edge, old, new, lsb / 2)


def figures(table):
    result = {}
    first_zero = quiet_window(UP_EDGE_NS)
    full = quiet_window(DOWN_EDGE_NS)
    last_zero = quiet_window(STOP_NS)

    # LEVELS
    low = window_mean(table, "out", *first_zero)
    high = window_mean(table, "out", *full)
    if not high > low:
        raise MeasureError("out: code 255 does not sit above code 0")
    lsb = (high - low) / CODES
    result["fullscale_mv"] = (high - low) / 1e-3
    result["lsb_mv"] = lsb / 1e-3

    # SETTLING
    up_delay, up = step_settling(table, first_zero, UP_EDGE_NS * NS, DOWN_EDGE_NS * NS, lsb)
    down_delay, down = step_settling(table, full, DOWN_EDGE_NS * NS, STOP_NS * NS, lsb)
    result["settle_up_ns"] = up / NS
    result["settle_down_ns"] = down / NS
    result["settle_ns"] = max(up, down) / NS
    result["clock_to_output_ns"] = max(up_delay, down_delay) / NS

    # DRIVER RAIL
    droop_up = droop(table, "vdrv", first_zero, UP_EDGE_NS * NS, DOWN_EDGE_NS * NS)
    droop_down = droop(table, "vdrv", full, DOWN_EDGE_NS * NS, STOP_NS * NS)
    result["vdrv_v"] = window_mean(table, "vdrv", *first_zero)
    result["vdrv_droop_up_mv"] = droop_up / 1e-3
    result["vdrv_droop_down_mv"] = droop_down / 1e-3
    result["vdrv_droop_mv"] = max(droop_up, droop_down) / 1e-3

    # CLOCK FEEDTHROUGH
    kicks = [excursion(table["time"], table["out"], *window, window_mean(table, "out", *window))
             for window in (first_zero, full, last_zero)]
    result["feedthrough_lsb"] = max(kicks) / lsb
    return result


def main():
    post("step_post", "step_wave.txt", COLUMNS, figures)


if __name__ == "__main__":
    main()

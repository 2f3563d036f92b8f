#!/usr/bin/env python3
"""Figures of the step testbench from the waveforms it wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError, excursion, settling  # noqa: E402
from azocaldac.stimulus import AVERAGE_NS, CLOCK_NS  # noqa: E402
from azocaldac.waves import post, window_mean  # noqa: E402

NS = 1e-9
UV = 1e-6
CODES = 255
COLUMNS = ["out", "clk", "vdrv", "vbn", "vbc", "follower_gate", "replica"]

# Falling clk edges (source at mid-swing) that switch the drivers, and the end of the run
UP_EDGE_NS = 3020.1
DOWN_EDGE_NS = 3180.1
STOP_NS = 3340.0
EDGE_SEARCH_NS = 1.0             # the edge at the pin must lie this close to the source's


def settled_window(end):
    """(start, stop) in seconds of the settled end of a hold that ends at `end` seconds."""
    return end - AVERAGE_NS * NS, end


def pin_edge(table, nominal):
    """Falling crossing of half the clock's high level at the clk pin, near `nominal` seconds."""
    time, clock = table["time"], table["clk"]
    high = float(np.max(clock))
    if not high > 0:
        raise MeasureError("clk: never rises")
    near = np.nonzero((time >= nominal - EDGE_SEARCH_NS * NS) & (time <= nominal + EDGE_SEARCH_NS * NS))[0]
    if near.size < 2:
        raise MeasureError(f"clk: no samples around {nominal:.4g} s")
    above = clock[near] > high / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size != 1:
        raise MeasureError(f"clk: {falls.size} falling edges around {nominal:.4g} s, one expected")
    first, second = near[falls[0]], near[falls[0] + 1]
    share = (clock[first] - high / 2) / (clock[first] - clock[second])
    return float(time[first] + share * (time[second] - time[first]))


def droop(table, name, before, edge, stop):
    """Fall of a column below its mean over the window `before` (start, stop), from edge to stop."""
    level = window_mean(table, name, *before)
    time, value = table["time"], table[name]
    after = (time >= edge) & (time <= stop)
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"{name}: fewer than two points between {edge:.4g} and {stop:.4g} s")
    return level - float(np.min(value[after]))


def held_step(table, edge, stop, lsb):
    """Delay, settling and feedthrough of the step at `edge` whose code is held to `stop`.

    Settling runs to the end of the hold, so a clock kick anywhere in it that
    leaves the 0.5 LSB band counts. Feedthrough is the largest distance from
    the settled level between one clock period after the edge and the end of
    the hold.
    """
    old = window_mean(table, "out", *settled_window(edge))
    new = window_mean(table, "out", *settled_window(stop))
    chosen = (table["time"] >= edge - NS) & (table["time"] <= stop)
    delay, settle = settling(table["time"][chosen], table["out"][chosen], edge, old, new, lsb / 2)
    feedthrough = excursion(table["time"], table["out"], edge + CLOCK_NS * NS, stop, new)
    return delay, settle, feedthrough / lsb


def bias_kick(table, name, edge, stop):
    """Largest distance of a bias node from its level before the edge, over the hold, and
    its distance from the settled level one clock period after the edge."""
    before = window_mean(table, name, *settled_window(edge))
    settled = window_mean(table, name, *settled_window(stop))
    kick = excursion(table["time"], table[name], edge, stop, before)
    late = float(np.interp(edge + CLOCK_NS * NS, table["time"], table[name])) - settled
    return kick, abs(late)


def figures(table):
    result = {}

    # The steps are timed from the falling clk edge at the pin, which is when the
    # drivers take the code. The output crossing would hide the clock-to-output delay.
    up_edge = pin_edge(table, UP_EDGE_NS * NS)
    down_edge = pin_edge(table, DOWN_EDGE_NS * NS)
    stop = STOP_NS * NS
    if stop > table["time"][-1]:
        raise MeasureError(f"out: the record ends before {STOP_NS} ns")

    # LEVELS
    low = window_mean(table, "out", *settled_window(up_edge))
    high = window_mean(table, "out", *settled_window(down_edge))
    if not high > low:
        raise MeasureError("out: code 255 does not sit above code 0")
    lsb = (high - low) / CODES
    result["fullscale_mv"] = (high - low) / 1e-3
    result["lsb_mv"] = lsb / 1e-3

    # SETTLING AND FEEDTHROUGH
    up_delay, up, up_feedthrough = held_step(table, up_edge, down_edge, lsb)
    down_delay, down, down_feedthrough = held_step(table, down_edge, stop, lsb)
    result["settle_up_ns"] = up / NS
    result["settle_down_ns"] = down / NS
    result["settle_ns"] = max(up, down) / NS
    result["settle_clock_ns"] = max(up_delay + up, down_delay + down) / NS
    result["clock_to_output_ns"] = max(up_delay, down_delay) / NS
    result["feedthrough_up_lsb"] = up_feedthrough
    result["feedthrough_down_lsb"] = down_feedthrough
    result["feedthrough_lsb"] = max(up_feedthrough, down_feedthrough)

    # DRIVER RAIL
    droop_up = droop(table, "vdrv", settled_window(up_edge), up_edge, down_edge)
    droop_down = droop(table, "vdrv", settled_window(down_edge), down_edge, stop)
    result["vdrv_v"] = window_mean(table, "vdrv", *settled_window(up_edge))
    result["vdrv_droop_up_mv"] = droop_up / 1e-3
    result["vdrv_droop_down_mv"] = droop_down / 1e-3
    result["vdrv_droop_mv"] = max(droop_up, droop_down) / 1e-3

    # BIAS NODES
    # The tail after the settling is carried by the bias nodes that the
    # switching kicks, so each prints its kick and what is left of it when the
    # feedthrough window opens.
    for name, unit, scale in (("vbn", "uv", UV), ("vbc", "uv", UV), ("vdrv", "mv", 1e-3),
                              ("follower_gate", "mv", 1e-3)):
        up_kick, up_late = bias_kick(table, name, up_edge, down_edge)
        down_kick, down_late = bias_kick(table, name, down_edge, stop)
        result[f"{name}_kick_up_{unit}"] = up_kick / scale
        result[f"{name}_kick_down_{unit}"] = down_kick / scale
        result[f"{name}_after_clock_{unit}"] = max(up_late, down_late) / scale
    result["replica_v"] = window_mean(table, "replica", *settled_window(up_edge))
    result["follower_gate_v"] = window_mean(table, "follower_gate", *settled_window(up_edge))
    return result


def main():
    post("step_post", "step_wave.txt", COLUMNS, figures)


if __name__ == "__main__":
    main()

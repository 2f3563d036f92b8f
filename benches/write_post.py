#!/usr/bin/env python3
"""Figures of the write testbench from the waveforms it wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac.measure import MeasureError  # noqa: E402
from azocaldac.waves import post  # noqa: E402

NS = 1e-9
EDGES = 6                        # falling clk edges in the record, the first one presets
CHECK_NS = 9.0                   # from a falling edge to the look at the gates, before the next rise
FOOT_ON_V = 0.5                  # lowest HV NMOS threshold over the box, where a latch foot starts to conduct

# Each latch and the data source that feeds it
DRIVERS = {
    **{f"u{index}": "even" if index % 2 == 0 else "odd" for index in range(15)},
    "b0": "odd", "b1": "even", "b2": "odd", "b3": "even", "sp": "odd",
    **{f"c{index}": "even" if index % 2 == 0 else "odd" for index in range(7)},
}
ENABLES = {"pre_en": "odd", "latch_en": "odd"}
COLUMNS = ["clk", "even", "odd", "vdrv", "ck", "ckb", *DRIVERS, *ENABLES]


def falling_edges(time, value, threshold):
    """Times at which a column falls through threshold."""
    above = value > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (value[index] - threshold) / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def rising_overlap(time, ck, ckb):
    """Longest time that ckb stays above FOOT_ON_V after ck rises past it.

    Master and slave are both open then. The feet conduct from their
    threshold, not from half swing, so both clocks are judged there. The
    overlap at the falling edge, where ckb rises before ck falls, is left out,
    because the data is steady there.
    """
    if not float(np.max(ck)) > 2 * FOOT_ON_V or not float(np.max(ckb)) > 2 * FOOT_ON_V:
        raise MeasureError(f"ck or ckb: never rises above {2 * FOOT_ON_V:g} V")
    both = (ck > FOOT_ON_V) & (ckb > FOOT_ON_V)
    starts = np.nonzero(~both[:-1] & both[1:])[0] + 1
    longest = 0.0
    for start in starts:
        if ck[start - 1] > FOOT_ON_V:
            continue
        stop = start + int(np.argmax(~both[start:])) if not both[start:].all() else time.size - 1
        longest = max(longest, float(time[stop] - time[start]))
    return longest


def margins(table, edges, name, source, threshold):
    """Gate difference of one latch after each edge, and the least of it until the next, signed to be positive when right.

    After an edge the gates must show the data taken at it, and a driver must
    hold it until the next falling edge although the data changes at the
    rising edge between them, so a driver that passes data on the rising edge,
    even for a moment, shows up there. The enable shifters are not clocked and
    follow their data at once.
    """
    time = table["time"]
    data = np.interp(edges, time, table[source]) > threshold
    if data.all() or not data.any() or not np.any(data[:-1] & ~data[1:]) or not np.any(~data[:-1] & data[1:]):
        raise MeasureError(f"{name}: its data does not change both ways between the edges")
    after = np.interp(edges + CHECK_NS * NS, time, table[name])
    held = []
    for start, stop in zip(edges[:-1] + CHECK_NS * NS, edges[1:]):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"{name}: fewer than two points between {start:.4g} and {stop:.4g} s")
        held.append((float(np.min(table[name][window])), float(np.max(table[name][window]))))
    held = np.array(held)
    return np.where(data, after, -after), np.where(data[:-1], held[:, 0], -held[:, 1])


def check(table):
    """Figures of the run, and the names of the latches that missed a write."""
    time = table["time"]
    threshold = float(np.max(table["clk"])) / 2
    if not threshold > 0.3:
        raise MeasureError("clk: never rises above 0.6 V")
    edges = falling_edges(time, table["clk"], threshold)
    if edges.size != EDGES:
        raise MeasureError(f"clk: {edges.size} falling edges, {EDGES} expected")
    if edges[-1] + CHECK_NS * NS > time[-1]:
        raise MeasureError("the record stops before the last look at the gates")

    drivers = {name: margins(table, edges, name, source, threshold) for name, source in DRIVERS.items()}
    enables = {name: margins(table, edges, name, source, threshold) for name, source in ENABLES.items()}
    latches = {**drivers, **enables}
    unwritten = [name for name, (after, _) in latches.items() if np.min(after) <= 0]
    raced = [name for name, (_, before) in drivers.items() if np.min(before) <= 0]
    return {
        "unwritten": len(unwritten),
        "raced": len(raced),
        "gate_margin_v": float(min(np.min(after) for after, _ in drivers.values())),
        "enable_margin_v": float(min(np.min(after) for after, _ in enables.values())),
        "vdrv_v": float(np.interp(edges[0], time, table["vdrv"])),
        "rising_overlap_ns": rising_overlap(time, table["ck"], table["ckb"]) / NS,
        "switch_delay_ns": max(switch_delay(table, edges, name, source, threshold)
                               for name, source in DRIVERS.items()) / NS,
    }, unwritten


def switch_delay(table, edges, name, source, threshold):
    """Longest time from a falling edge to the crossing of a driver's two gates, over the edges that change its data."""
    time, gates = table["time"], table[name]
    data = np.interp(edges, time, table[source]) > threshold
    longest = 0.0
    for edge, before, after in zip(edges[1:], data[:-1], data[1:]):
        if before == after:
            continue
        window = (time > edge) & (time < edge + CHECK_NS * NS)
        signed = gates[window] if after else -gates[window]
        index = int(np.argmax(signed > 0))
        if index == 0:
            continue             # never switched, or switched before the edge: counted elsewhere
        stamps = time[window]
        share = -signed[index - 1] / (signed[index] - signed[index - 1])
        longest = max(longest, float(stamps[index - 1] + share * (stamps[index] - stamps[index - 1]) - edge))
    return longest


def figures(table):
    result, unwritten = check(table)
    if unwritten:
        print("missed a write: " + " ".join(unwritten))
    return result


def main():
    post("write_post", "write_wave.txt", COLUMNS, figures)


if __name__ == "__main__":
    main()

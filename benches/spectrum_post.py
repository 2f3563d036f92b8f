#!/usr/bin/env python3
"""Figures of the spectrum testbench from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac import spectrum  # noqa: E402
from azocaldac.dynamic import as_sampled, dynamic_error, settled_samples  # noqa: E402
from azocaldac.measure import MeasureError, held_levels  # noqa: E402
from azocaldac.waves import post, window_mean  # noqa: E402

NS = 1e-9
COLUMNS = ["out", "tone", "carry"]


def tone_bin(table):
    """The tone that the deck chose, which must be one that its data file holds."""
    chosen = float(np.median(table["tone"]))
    found = int(round(chosen))
    if abs(chosen - found) > 1e-3 or found not in spectrum.TONES:
        raise MeasureError(f"tone: the deck chose bin {chosen:g}, not one of {spectrum.TONES}")
    told = os.environ.get("SIGNOFF_TONE_BIN")
    if told is not None and abs(float(told) - found) > 1e-3:
        raise MeasureError(f"tone: the deck ran bin {found}, but bin {told} was asked for")
    return found


def figures(table):
    result = {}
    chosen = tone_bin(table)
    result["tone_bin"] = chosen
    time, out = table["time"], table["out"]

    # STATIC LEVELS
    held = {code: window_mean(table, "out", start * NS, stop * NS)
            for code, start, stop in spectrum.staircase_windows(chosen)}
    levels = held_levels(held)
    lsb = (levels[-1] - levels[0]) / 255
    if not lsb > 0:
        raise MeasureError("out: code 255 does not sit above code 0")
    result["lsb_mv"] = lsb / 1e-3

    # AS SAMPLED
    codes, edges = spectrum.tone_edges(chosen)
    edges = np.array(edges) * NS
    record = spectrum.TONE_LEAD
    samples = settled_samples(time, out, edges[record:], spectrum.SETTLED_NS * NS)
    result["sfdr_db"], result["sfdr_spur_bin"], result["sfdr_floor_db"] = as_sampled(
        samples, chosen, spectrum.TONE_PHASE)

    # DYNAMIC ERROR
    last_code = list(spectrum.staircase_windows(chosen))[-1][0]
    start_level = held[last_code]
    found = dynamic_error(time, out, edges, codes, levels, start_level, record, chosen)
    result["dynamic_spur_dbc"] = found.spur_dbc
    result["dynamic_spur_bin"] = found.spur_bin
    result["dynamic_carrier_dbc"] = found.carrier_dbc
    result["dynamic_rms_lsb"] = found.residual_rms / lsb
    result["tau_ns"] = found.tau_ns
    result["delay_ns"] = found.delay_ns

    # The table's entries straddle zero, so the CALDAC's top bit must switch in the tone
    inside = time >= edges[record]
    high = table["carry"][inside] > np.max(table["carry"]) / 2
    result["carry_switches"] = int(np.count_nonzero(np.diff(high.astype(int))))
    if result["carry_switches"] == 0:
        raise MeasureError("carry: the CALDAC's top bit never switched during the tone")
    return result


def main():
    post("spectrum_post", "spectrum_wave.txt", COLUMNS, figures)


if __name__ == "__main__":
    main()

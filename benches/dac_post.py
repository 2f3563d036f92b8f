#!/usr/bin/env python3
"""Figures of the whole-circuit testbench from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from azocaldac import agreement, stimulus  # noqa: E402
from azocaldac.measure import (MeasureError, NotSettled, excursion, inl_dnl, resample,  # noqa: E402
                               held_levels, settling, sfdr_db, tone_codes, worst)
from azocaldac.waves import first_rise, post, read_log, window_mean  # noqa: E402

NS = 1e-9
CAL_CYCLE_NS = 2 * stimulus.CLOCK_NS
AVERAGE_NS = stimulus.AVERAGE_NS
CAL_BITS = [f"c{bit}" for bit in range(7)]
LEVEL_COLUMNS = ["transistors", "model", "model_untrimmed"]
LOAD_RESISTANCES = ["rload_p_ohm", "rload_n_ohm"]
COLUMNS = ["outp", "outn", "vdd", "vdig", "rst_n", "cal_done", "cal_err",
           "isup", "idig", "iloadp", "iloadn", *CAL_BITS]


def held_windows(segment):
    """(code, start, stop) in seconds of the last 10 ns of each held code at the outputs."""
    for name, _, code, start, hold in stimulus.schedule():
        if name == segment:
            stop = stimulus.output_time(start + hold)
            yield code, (stop - AVERAGE_NS) * NS, stop * NS


def caldac_code(table, start, stop):
    vdig = window_mean(table, "vdig", start, stop)
    bits = [window_mean(table, name, start, stop) > vdig / 2 for name in CAL_BITS]
    return sum(bit << index for index, bit in enumerate(bits)) - 64


def figures(table, log_text, curves=None):
    """Figures of one run from its waveforms and the currents printed in its log.

    curves, a dict, receives the 256 levels of the transistors and of the model.
    """
    result = {}
    table["out"] = table["outn"] - table["outp"]
    table["idiff"] = table["iloadp"] - table["iloadn"]
    vdig = float(np.median(table["vdig"][table["time"] > stimulus.RAMP_NS * NS]))

    # CALIBRATION
    reset = first_rise(table, "rst_n", vdig / 2)
    done = first_rise(table, "cal_done", vdig / 2, after=reset)
    result["cal_cycles"] = (done - reset) / (CAL_CYCLE_NS * NS)
    result["cal_err"] = int(table["cal_err"][-1] > vdig / 2)

    # STAIRCASE
    levels, entries = {}, {}
    for code, start, stop in held_windows("staircase"):
        levels[code] = window_mean(table, "out", start, stop)
        if code % 16 == 0:
            # The logic launches the next code's entry half a clock period before
            # the switches take it, so the bits are read early in the hold.
            entries[code // 16] = caldac_code(table, stop - 2 * AVERAGE_NS * NS, start)
    staircase = held_levels(levels)
    inl, dnl = inl_dnl(staircase)
    result["inl_lsb"] = abs(worst(inl))
    result["dnl_lsb"] = abs(worst(dnl))
    lsb = (staircase[-1] - staircase[0]) / 255
    for k in range(1, 16):
        result[f"table{k}"] = entries[k]

    # MODEL AGAINST THE TRANSISTORS
    # The cell currents are read at the switch pairs in one held code, the
    # loads from the same window, and the model builds its levels from the
    # table that the logic wrote.
    start, stop = (edge * NS for edge in stimulus.held_window("staircase", stimulus.MODEL_CODE))
    currents = agreement.read_printed(log_text, [name for name, _ in stimulus.CELLS])
    # The load currents are only as good as the resistances the deck measured,
    # so a run that did not print both is refused.
    loads = agreement.read_printed(log_text, LOAD_RESISTANCES)
    if not all(value > 0 for value in loads.values()):
        raise MeasureError(f"load resistances must be positive: {loads}")
    held = {name: window_mean(table, name, start, stop)
            for name in ("outp", "outn", "iloadp", "iloadn", "vdd")}
    sample = agreement.measured_sample(currents, held["outp"], held["outn"], held["iloadp"],
                                       held["iloadn"], held["vdd"])
    cycles = agreement.cycle_codes(table, reset, done, vdig)
    found = agreement.agreement(staircase, [entries[k] for k in range(16)], sample, cycles)
    if curves is not None:
        curves["transistors"] = staircase
        curves["model"] = found.levels
        curves["model_untrimmed"] = found.levels_before
    result["model_inl_error_lsb"] = found.inl_error_lsb
    result["model_inl_lsb"] = found.inl_lsb
    result["model_inl_before_lsb"] = found.inl_before_lsb
    result["model_current_balance_ua"] = (
        held["iloadp"] + held["iloadn"] - sum(currents.values())) / 1e-6
    if found.replay_error:
        print(f"dac_post: the searches were not replayed: {found.replay_error}", file=sys.stderr)
    else:
        result["model_offset_mv"] = found.offset_mv
        result["model_table_mismatches"] = found.table_mismatches
        result["model_correction_mismatches"] = found.correction_mismatches
        result["model_replay_inl_lsb"] = found.replay_inl_lsb

    # FULL SCALE
    steps = list(held_windows("step"))
    currents = {}
    for code, start, stop in steps:
        currents.setdefault(code, window_mean(table, "idiff", start, stop))
    result["fullscale_ua"] = (currents[255] - currents[0]) / 2 / 1e-6

    # SPECTRUM
    tone = [start for name, _, _, start, _ in stimulus.schedule() if name == "tone"]
    switched = stimulus.output_time(tone[stimulus.TONE_LEAD]) * NS
    begin = switched + stimulus.CLOCK_NS * NS / 32
    record = resample(table["time"], table["out"], begin, stimulus.CLOCK_NS * NS,
                      stimulus.TONE_SAMPLES, 16)
    result["sfdr_db"], result["sfdr_spur_bin"] = sfdr_db(record, stimulus.TONE_BIN)
    codes = tone_codes(stimulus.TONE_SAMPLES, stimulus.TONE_BIN, stimulus.TONE_PHASE)
    result["sfdr_ideal_db"] = sfdr_db(codes, stimulus.TONE_BIN)[0]

    # POWER
    start, stop = begin, begin + stimulus.TONE_SAMPLES * stimulus.CLOCK_NS * NS
    table["power"] = -(table["vdd"] * table["isup"] + table["vdig"] * table["idig"])
    result["power_mw"] = window_mean(table, "power", start, stop) / 1e-3

    # SETTLING
    # Each step is followed to the end of its hold, so a clock kick late in
    # the hold counts. The row times settling from the moment the output
    # leaves its old level; the clock-referred figure adds the delay from the
    # falling clk edge at the pin. Feedthrough is read from one clock period
    # after the step, when the output has long settled.
    settle, delay, feedthrough = [], [], []
    for (_, old_start, edge), (_, new_start, new_stop) in zip(steps, steps[1:]):
        old = window_mean(table, "out", old_start, edge)
        new = window_mean(table, "out", new_start, new_stop)
        chosen = (table["time"] >= edge - NS) & (table["time"] <= new_stop)
        try:
            leave, settle_time = settling(table["time"][chosen], table["out"][chosen],
                                          edge, old, new, lsb / 2)
        except NotSettled as unsettled:
            leave = unsettled.delay
            settle_time = new_stop - edge - leave
        delay.append(leave / NS)
        settle.append(settle_time / NS)
        feedthrough.append(excursion(table["time"], table["out"],
                                     edge + stimulus.CLOCK_NS * NS, new_stop, new) / lsb)
    result["settle_ns"] = max(settle)
    result["settle_clock_ns"] = max(d + t for d, t in zip(delay, settle))
    result["clock_to_output_ns"] = max(delay)
    result["feedthrough_lsb"] = max(feedthrough)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    curves = {}
    post("dac_post", "dac_wave.txt", COLUMNS,
         lambda table: figures(table, read_log(folder / "run.log"), curves))
    np.savetxt(folder / "dac_levels.txt",
               np.column_stack([np.arange(256)] + [curves[name] for name in LEVEL_COLUMNS]),
               header="code " + " ".join(LEVEL_COLUMNS), comments="")


if __name__ == "__main__":
    main()

"""The model against the transistors, from one whole-circuit run."""
import math
import re
from dataclasses import dataclass, replace

import numpy as np

from azocaldac import model, stimulus
from azocaldac.measure import MeasureError, inl_dnl

UNARY = 15
SEARCH_STEPS = 7                 # set-up and six trial bits
SAMPLE_AFTER_EDGE_NS = 10.0      # reads each code mid-cycle, away from its edge


# PRINTED FIGURES

def read_printed(text, names):
    """Values of lines 'name = number' in an ngspice log, each printed exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name}: printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name}: '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: not a finite number")
        values[name] = value
    return values


# SAMPLE OF THE RUN

def measured_sample(currents, v_outp, v_outn, i_outp, i_outn, vdd):
    """The model's array built from the currents and loads measured in the run.

    currents: amperes by the names of stimulus.CELLS. The output voltages and
    load currents are those of the same window. The cells are taken as ideal
    sources there, because they are read at the levels they carry in operation.
    """
    if not (i_outp > 0 and i_outn > 0):
        raise MeasureError("load currents must be positive")
    try:
        microamps = {name: currents[name] / 1e-6 for name, _ in stimulus.CELLS}
        return model.Sample(
            unary_ua=[microamps[f"icell_u{k}"] for k in range(UNARY)],
            binary_ua=[microamps[f"icell_b{k}"] for k in range(4)],
            spare_ua=microamps["icell_sp"],
            caldac_ua=[microamps[f"ical_c{k}"] for k in range(7)],
            load_p_ohm=(vdd - v_outp) / i_outp,
            load_n_ohm=(vdd - v_outn) / i_outn,
            offset_mv=0.0,
            unit_rout_mohm=math.inf,
            reference_v=(v_outp + v_outn) / 2,
            vdd_v=vdd,
        )
    except KeyError as error:
        raise MeasureError(f"no current for {error}") from None
    except model.ModelError as error:
        raise MeasureError(f"measured sample: {error}") from None


# SEARCHES OF THE RUN

def trial_codes(codes):
    """Trial codes of the 30 searches from the CALDAC code read once a clock cycle.

    codes: signed CALDAC codes (cal - 64) of every clock cycle from the rise of
    rst_n on. A search holds each of its seven steps for two cycles: set-up
    and first trial at 0, then five trials that each move by 16, 8, 4, 2 and 1.
    Returns an array (30, 6) of the six trials of each search.
    """
    codes = np.asarray(codes, dtype=int)
    moved = np.nonzero(codes != 0)[0]
    if moved.size == 0:
        raise MeasureError("calibration: the CALDAC code never left zero")
    first = moved[0] - 2 * 2              # set-up of the first search
    trials = np.empty((2 * UNARY, 6), dtype=int)
    for search in range(2 * UNARY):
        steps = first + 2 * (SEARCH_STEPS * search + np.arange(SEARCH_STEPS)) + 1
        if steps[0] < 0 or steps[-1] >= codes.size:
            raise MeasureError("calibration: the record ends inside a search")
        read = codes[steps]
        moves = np.abs(np.diff(read[1:]))
        if read[0] != 0 or read[1] != 0 or list(moves) != [16, 8, 4, 2, 1]:
            raise MeasureError(f"calibration: search {search} does not step as a "
                               f"successive approximation ({list(read)})")
        trials[search] = read[1:]
    return trials


def search_results(trials, table):
    """Half-sums of the two searches of each cell, in codes.

    A search ends at its last trial or one code below it, and its last
    decision shows only in the table, whose step for cell j is a_p - a_n.
    Whichever pair of last decisions fits that step, the half-sum is taken as
    the last trials' half-sum less half a code, which is exact when the two
    decisions differ and half a code off when they are alike.
    """
    last = trials[:, -1]
    halves = np.empty(UNARY)
    for cell in range(UNARY):
        outp, outn = last[2 * cell], last[2 * cell + 1]
        kept = (table[cell + 1] - table[cell]) - (outp - outn)
        if kept not in (-1, 0, 1):
            raise MeasureError(f"calibration: cell {cell} searches do not give its table step")
        halves[cell] = (outp + outn - 1) / 2
    return halves


def fitted_offset(sample, half_sum, limit_mv=40.0):
    """Comparator offset (mV) whose replayed searches give the run's mean half-sum."""
    def mean_half(offset):
        results, _ = model.calibration_trace(replace(sample, offset_mv=offset))
        return float(np.mean(results)) - half_sum

    low, high = -limit_mv, limit_mv
    at_low, at_high = mean_half(low), mean_half(high)
    if at_low * at_high > 0:
        raise MeasureError("calibration: no comparator offset within "
                           f"{limit_mv} mV replays the run's searches")
    for _ in range(40):
        middle = (low + high) / 2
        at_middle = mean_half(middle)
        if at_middle * at_low > 0:
            low, at_low = middle, at_middle
        else:
            high = middle
    return (low + high) / 2


# AGREEMENT

@dataclass
class Agreement:
    inl_error_lsb: float         # largest |INL model - INL transistors| over the 256 codes
    inl_lsb: float               # the model's own largest |INL| after calibration
    inl_before_lsb: float        # the model's largest |INL| with the table at zero
    offset_mv: float             # comparator offset that replays the run's searches
    table_mismatches: int        # entries where the model's replay differs from the logic's table
    correction_mismatches: int   # cells whose replayed correction differs, each moving every later entry
    replay_inl_lsb: float        # the model's largest |INL| with its own replayed table
    replay_error: str            # why the searches could not be replayed, if they could not
    levels: np.ndarray           # the model's 256 levels with the logic's table
    levels_before: np.ndarray    # the model's 256 levels with the table at zero


def agreement(levels, table, sample, codes):
    """The model's INL against the staircase INL of the same run.

    levels: the 256 staircase levels of the transistors. table: the 16 entries
    the logic wrote. sample: measured_sample of the run. codes: the CALDAC
    code of every clock cycle of the calibration, for the replay.
    """
    try:
        return _agreement(levels, table, sample, codes)
    except model.ModelError as error:
        raise MeasureError(f"model: {error}") from None


def _agreement(levels, table, sample, codes):
    table = [int(entry) for entry in table]
    if len(table) != 16 or table[0] != 0:
        raise MeasureError("table: expected 16 entries, the first at zero")
    inl_transistors, _ = inl_dnl(levels)
    levels_model = model.levels_v(sample, table)
    levels_before = model.levels_v(sample, model.UNTRIMMED)
    inl_model, _ = inl_dnl(levels_model)
    before, _ = inl_dnl(levels_before)

    replay_error = ""
    try:
        offset = fitted_offset(sample, float(np.mean(search_results(trial_codes(codes), table))))
        replay = model.calibrate(replace(sample, offset_mv=offset))
        mismatches = sum(int(a != b) for a, b in zip(replay.table, table))
        corrections = int(np.count_nonzero(np.diff(replay.table) != np.diff(table)))
        replay_inl = model.inl_lsb(model.levels_v(sample, replay.table))
    except MeasureError as error:
        # a failed calibration leaves no searches to replay, and the figures say so
        offset, mismatches, corrections, replay_error = math.nan, -1, -1, str(error)
        replay_inl = math.nan

    return Agreement(
        inl_error_lsb=float(np.max(np.abs(inl_model - inl_transistors))),
        inl_lsb=float(np.max(np.abs(inl_model))),
        inl_before_lsb=float(np.max(np.abs(before))),
        offset_mv=offset,
        table_mismatches=mismatches,
        correction_mismatches=corrections,
        replay_inl_lsb=replay_inl,
        replay_error=replay_error,
        levels=levels_model,
        levels_before=levels_before,
    )


def cycle_codes(table_of_waves, reset, done, vdig):
    """Signed CALDAC code of every clock cycle from reset to done, read mid-cycle."""
    edges = stimulus.FIRST_RISE_NS + stimulus.CLOCK_NS * np.arange(
        math.ceil((reset / 1e-9 - stimulus.FIRST_RISE_NS) / stimulus.CLOCK_NS),
        math.floor((done / 1e-9 - stimulus.FIRST_RISE_NS) / stimulus.CLOCK_NS))
    instants = (edges + SAMPLE_AFTER_EDGE_NS) * 1e-9
    time = table_of_waves["time"]
    code = np.zeros(instants.size, dtype=int)
    for bit in range(7):
        high = np.interp(instants, time, table_of_waves[f"c{bit}"]) > vdig / 2
        code += high.astype(int) << bit
    return code - 64

import math
from dataclasses import replace

import numpy as np
import pytest

from azocaldac import agreement, model, stimulus
from azocaldac.measure import MeasureError

VDD = 3.3
LOAD = 1000.0
VDIG = 1.2


def spread_sample(offset_mv=0.0, seed=3):
    rng = np.random.default_rng(seed)
    cells = 64.0 * (1 + 0.0075 * rng.standard_normal(15))
    return model.Sample(unary_ua=cells, binary_ua=[4.02, 7.97, 16.05, 31.9], spare_ua=3.98,
                        caldac_ua=0.5 * 2.0 ** np.arange(7), load_p_ohm=LOAD, load_n_ohm=LOAD,
                        offset_mv=offset_mv, unit_rout_mohm=math.inf, reference_v=2.76,
                        vdd_v=VDD)


def cycle_sequence(sample, idle=9, after=6):
    """CALDAC code of every clock cycle of a calibration, as the controller steps it."""
    _, inputs = model.calibration_trace(sample)
    codes = [0] * idle
    for cell in range(15):
        for side in range(2):
            code = 32
            trials = []
            for step in range(6):
                bit = 5 - step
                trials.append(code - 32)
                if inputs[cell, side, step] <= 0:
                    code &= ~(1 << bit)
                if bit > 0:
                    code |= 1 << (bit - 1)
            for trial in [0] + trials:
                codes += [trial, trial]
    return np.array(codes + [0] * after)


def printed_log(sample):
    lines = [f"icell_u{k} = {current * 1e-6:.6e}" for k, current in enumerate(sample.unary_ua)]
    lines += [f"icell_b{k} = {current * 1e-6:.6e}" for k, current in enumerate(sample.binary_ua)]
    lines += [f"icell_sp = {sample.spare_ua * 1e-6:.6e}"]
    lines += [f"ical_c{k} = {current * 1e-6:.6e}" for k, current in enumerate(sample.caldac_ua)]
    return "\n".join(lines) + "\n"


def window(sample, table):
    """Output voltages and load currents of the staircase code the run reads."""
    cal = table[stimulus.MODEL_CODE >> 4] + 64
    pattern = model.OPERATION_PATTERN[stimulus.MODEL_CODE]
    v_outp, v_outn = model.outputs_v(sample, pattern[:15], pattern[15:19], pattern[19], cal)
    return v_outp, v_outn, (VDD - v_outp) / LOAD, (VDD - v_outn) / LOAD, VDD


# PRINTED CURRENTS

def test_printed_values_are_read_and_meas_lines_ignored():
    text = ("icell_u3            =  6.401212e-05 from=  2.2e-06 to=  2.25e-06\n"
            "icell_u3 = 6.40121E-05\nicell_u4 = 6.3E-05\n")
    assert agreement.read_printed(text, ["icell_u3", "icell_u4"]) == {
        "icell_u3": pytest.approx(6.40121e-05), "icell_u4": pytest.approx(6.3e-05)}


@pytest.mark.parametrize("text", ["icell_u4 = 1e-5\n", "icell_u3 = 1e-5\nicell_u3 = 2e-5\n",
                                  "icell_u3 = abc\n", "icell_u3 = nan\n"])
def test_missing_twice_or_garbled_current_fails(text):
    with pytest.raises(MeasureError):
        agreement.read_printed(text, ["icell_u3"])


# SAMPLE

def test_measured_sample_takes_loads_from_the_window():
    sample = agreement.measured_sample(
        agreement.read_printed(printed_log(spread_sample()), [n for n, _ in stimulus.CELLS]),
        2.8, 2.7, 0.5e-3, 0.6e-3, VDD)
    assert sample.load_p_ohm == pytest.approx(1000.0)
    assert sample.load_n_ohm == pytest.approx(1000.0)
    assert sample.unary_ua[0] == pytest.approx(spread_sample().unary_ua[0], rel=1e-6)
    assert sample.reference_v == pytest.approx(2.75)


def test_sample_without_a_current_fails():
    currents = {name: 1e-6 for name, _ in stimulus.CELLS}
    del currents["ical_c6"]
    with pytest.raises(MeasureError):
        agreement.measured_sample(currents, 2.8, 2.7, 0.5e-3, 0.6e-3, VDD)


# SEARCHES

def test_trial_codes_follow_the_controller():
    sample = spread_sample(offset_mv=2.3)
    trials = agreement.trial_codes(cycle_sequence(sample))
    results = model.calibration_trace(sample)[0].reshape(30)
    assert trials.shape == (30, 6)
    assert np.all(trials[:, 0] == 0)
    assert np.all((results == trials[:, -1]) | (results == trials[:, -1] - 1))


@pytest.mark.parametrize("damage", ["garbled", "short", "zero"])
def test_damaged_calibration_record_fails(damage):
    codes = cycle_sequence(spread_sample())
    if damage == "garbled":
        codes[60] += 3
    elif damage == "short":
        codes = codes[:300]
    else:
        codes[:] = 0
    with pytest.raises(MeasureError):
        agreement.trial_codes(codes)


def test_half_sums_within_half_a_code():
    sample = spread_sample(offset_mv=-4.6)
    calibration = model.calibrate(sample)
    halves = agreement.search_results(agreement.trial_codes(cycle_sequence(sample)),
                                      calibration.table)
    true = (calibration.outp + calibration.outn) / 2
    assert np.all(np.abs(halves - true) <= 0.5)
    assert np.mean(true) < -2          # the offset's sign shows


def test_searches_against_a_foreign_table_fail():
    sample = spread_sample()
    table = model.calibrate(sample).table.copy()
    table[5:] += 3
    with pytest.raises(MeasureError):
        agreement.search_results(agreement.trial_codes(cycle_sequence(sample)), table)


@pytest.mark.parametrize("offset", [3.7, -6.2])
def test_offset_is_fitted_with_its_sign(offset):
    sample = spread_sample(offset_mv=offset)
    calibration = model.calibrate(sample)
    half = float(np.mean((calibration.outp + calibration.outn) / 2))
    fitted = agreement.fitted_offset(replace(sample, offset_mv=0.0), half)
    assert fitted == pytest.approx(offset, abs=0.6)


# AGREEMENT

def agreement_of(measured, true, offset=1.5):
    true = replace(true, offset_mv=offset)
    calibration = model.calibrate(true)
    levels = model.levels_v(true, calibration.table)
    return agreement.agreement(levels, calibration.table, measured, cycle_sequence(true))


def test_the_same_array_agrees_and_replays_the_table():
    sample = spread_sample()
    found = agreement_of(sample, sample)
    assert found.inl_error_lsb == pytest.approx(0.0, abs=1e-9)
    assert found.table_mismatches == 0
    assert found.correction_mismatches == 0
    assert found.replay_inl_lsb == pytest.approx(found.inl_lsb, abs=1e-9)
    assert found.replay_error == ""
    assert found.inl_before_lsb > found.inl_lsb


def test_one_cell_misread_by_one_microamp_shows_a_quarter_lsb():
    true = spread_sample()
    measured = replace(true, offset_mv=0.0)
    measured.unary_ua = true.unary_ua.copy()
    measured.unary_ua[9] += 1.0
    found = agreement_of(measured, true)
    # The cell is steered, so 1 uA moves the levels from code 160 on by 2 uA of
    # an 8 uA LSB, and the endpoint fit leaves 159/255 of that at code 159.
    assert found.inl_error_lsb == pytest.approx(0.25 * 159 / 255, abs=0.003)


def test_one_flipped_correction_moves_every_later_entry():
    true = spread_sample()
    calibration = model.calibrate(replace(true, offset_mv=1.5))
    table = calibration.table.copy()
    table[4:] += 1
    levels = model.levels_v(true, table)
    found = agreement.agreement(levels, table, true,
                                cycle_sequence(replace(true, offset_mv=1.5)))
    assert found.replay_error == ""
    assert (found.correction_mismatches, found.table_mismatches) == (1, 12)


def test_a_calibration_that_cannot_be_replayed_says_so():
    sample = spread_sample()
    levels = model.levels_v(sample, model.calibrate(sample).table)
    found = agreement.agreement(levels, model.calibrate(sample).table, sample,
                                np.zeros(500, dtype=int))
    assert found.replay_error and found.table_mismatches == -1
    assert found.inl_error_lsb == pytest.approx(0.0, abs=1e-9)


def test_cycle_codes_read_the_caldac_bits_mid_cycle():
    codes = np.array([0, 0, 5, 5, -16, -16, 31, 31, -32])
    first_edge = stimulus.FIRST_RISE_NS + stimulus.CLOCK_NS * 200
    time = np.arange(0, (first_edge + 20 * codes.size + 40) * 10) * 0.1e-9
    cycle = np.clip(((time / 1e-9 - first_edge) // stimulus.CLOCK_NS).astype(int), -1, codes.size)
    value = np.where((cycle >= 0) & (cycle < codes.size),
                     codes[np.clip(cycle, 0, codes.size - 1)], 0) + 64
    table = {"time": time}
    for bit in range(7):
        table[f"c{bit}"] = VDIG * ((value >> bit) & 1)
    read = agreement.cycle_codes(table, (first_edge - 1) * 1e-9,
                                 (first_edge + 20 * codes.size + 1) * 1e-9, VDIG)
    assert list(read) == list(codes)

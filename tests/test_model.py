import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from azocaldac import model
from azocaldac.measure import inl_dnl, sfdr_db

TYPICAL = model.Parameters(
    corner="tt", netlist="schematic", vdd_v=3.3, reference_v=2.75, unit_ua=4.0, unit_sigma=0.03,
    unit_rout_mohm=400.0, caldac_ua=[0.5 * 2 ** k for k in range(7)], caldac_sigma=0.03,
    load_ohm=1000.0, load_sigma=0.005, offset_sigma_mv=4.0, noise_uv=150.0)


def ideal(**changes):
    return replace(model.nominal(TYPICAL), unit_rout_mohm=math.inf, **changes)


def one_cell_high(cell=5, error_ua=4.0, **changes):
    unary = np.full(15, 64.0)
    unary[cell] += error_ua
    return ideal(unary_ua=unary, **changes)


# CALIBRATION

def test_one_cell_one_lsb_high_steps_the_table_by_minus_8():
    sample = one_cell_high()
    assert model.search(sample, 5, on_outn=False) == -5
    assert model.search(sample, 5, on_outn=True) == 3

    calibration = model.calibrate(sample)
    assert calibration.outp[5] == -5 and calibration.outn[5] == 3
    assert list(calibration.table) == [0] * 6 + [-8] * 10
    assert not calibration.cal_err


def test_search_pattern_splits_the_others_seven_to_each_side():
    pattern = model.search_pattern(13, on_outn=False)
    assert list(np.nonzero(pattern[:15])[0]) == [0, 1, 2, 3, 4, 5, 13, 14]
    assert not pattern[15:].any()
    pattern = model.search_pattern(13, on_outn=True)
    assert list(np.nonzero(pattern[:15])[0]) == [0, 1, 2, 3, 4, 5, 14]
    assert pattern[15:].all()


def test_noise_acts_on_its_own_decision():
    # Ideal array: every decision is 1 below c = 0, so the search ends at -1.
    sample = ideal()
    assert model.search(sample, 0, False) == -1
    assert model.search(sample, 0, False, noise_mv=[2.0, 0, 0, 0, 0, 0]) == 0
    assert model.search(sample, 0, False, noise_mv=[0, 0, 0, 0, 0, -1.0]) == -2
    with pytest.raises(model.ModelError):
        model.search(sample, 0, False, noise_mv=[0.0] * 5)


@pytest.mark.parametrize("offset_mv, rail", [(40.0, 31), (-40.0, -32)])
def test_large_offset_rails_every_search(offset_mv, rail):
    calibration = model.calibrate(ideal(offset_mv=offset_mv))
    assert np.all(calibration.outp == rail) and np.all(calibration.outn == rail)
    assert list(calibration.table) == [0] * 16
    assert calibration.cal_err


def test_running_sum_saturates_and_sets_cal_err():
    sample = ideal(unary_ua=np.full(15, 72.0))
    calibration = model.calibrate(sample)
    assert np.all(calibration.outp - calibration.outn == -16)
    assert list(calibration.table) == [0, -16, -32, -48] + [-64] * 12
    assert calibration.cal_err


# LEVELS

def test_one_code_in_a_table_entry_moves_inl_by_an_eighth_lsb():
    sample = ideal()
    table = np.zeros(16, dtype=int)
    planted = table.copy()
    planted[6] += 1
    before, _ = inl_dnl(model.levels_v(sample, table))
    after, _ = inl_dnl(model.levels_v(sample, planted))
    moved = after - before

    entry = slice(6 * 16, 7 * 16)
    assert np.allclose(moved[entry], 0.125, atol=1e-9)
    assert np.allclose(np.delete(moved, np.arange(96, 112)), 0.0, atol=1e-9)


def test_ideal_array_has_no_inl_before_or_after_calibration():
    sample = ideal()
    calibration = model.calibrate(sample)
    assert not calibration.cal_err
    assert model.inl_lsb(model.levels_v(sample, model.UNTRIMMED)) < 1e-9
    assert model.inl_lsb(model.levels_v(sample, calibration.table)) < 1e-9


def test_full_scale_output_follows_the_unit_output_resistance():
    # 255 units on outp at 5 MOhm each, with the CALDAC's 32 uA at midscale
    sample = replace(model.nominal(TYPICAL), unit_rout_mohm=5.0)
    v_outp, v_outn = model.outputs_v(sample, [True] * 15, [True] * 4, False, 64)
    current = (255 * 4.0 + 32.0 + 255 * (3.3 - 2.75) / 5.0) / (1 + 255 * 1e-3 / 5.0)
    assert v_outp == pytest.approx(3.3 - 1e-3 * current, abs=1e-12)


def test_low_output_resistance_shrinks_the_swing_and_adds_inl():
    stiff = ideal()
    soft = replace(model.nominal(TYPICAL), unit_rout_mohm=5.0)
    stiff_levels = model.levels_v(stiff, model.UNTRIMMED)
    soft_levels = model.levels_v(soft, model.UNTRIMMED)
    assert np.ptp(soft_levels) < np.ptp(stiff_levels) - 0.02
    assert model.inl_lsb(soft_levels) > 0.02
    assert model.inl_lsb(soft_levels) > model.inl_lsb(stiff_levels) + 0.02


@pytest.mark.parametrize("table", [
    np.zeros(15, dtype=int), np.full(16, 64), np.full(16, 0.5), np.full(16, np.nan), ["0"] * 16,
])
def test_unusable_table_is_refused(table):
    with pytest.raises(model.ModelError):
        model.levels_v(ideal(), table)


# SPECTRUM

def test_ideal_array_has_the_sfdr_of_an_ideal_quantizer():
    n = np.arange(8192)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 2731 * n / 8192))
    quantizer, _ = sfdr_db(codes, tone_bin=2731, last_bin=4095)
    assert model.sfdr_fs3_db(ideal(), model.UNTRIMMED) == pytest.approx(quantizer, abs=1e-6)


# DRAWS

def test_cell_spread_scales_with_the_root_of_its_units():
    rng = np.random.default_rng(3)
    draws = [model.draw(TYPICAL, rng) for _ in range(4000)]
    unary = np.array([sample.unary_ua for sample in draws]) / 64.0
    binary = np.array([sample.binary_ua for sample in draws]) / (4.0 * np.array([1, 2, 4, 8]))
    caldac = np.array([sample.caldac_ua for sample in draws]) / (0.5 * 2.0 ** np.arange(7))
    offsets = np.array([sample.offset_mv for sample in draws])

    assert np.std(unary) == pytest.approx(0.03 / 4, rel=0.05)
    assert np.std(binary, axis=0) == pytest.approx(0.03 / np.sqrt([1, 2, 4, 8]), rel=0.1)
    assert np.std(caldac, axis=0) == pytest.approx(0.03 / np.sqrt(2.0 ** np.arange(7)), rel=0.1)
    assert np.std(offsets) == pytest.approx(4.0, rel=0.1)


def test_monte_carlo_repeats_for_a_fixed_seed():
    first = model.monte_carlo(TYPICAL, samples=20, seed=5)
    second = model.monte_carlo(TYPICAL, samples=20, seed=5)
    other = model.monte_carlo(TYPICAL, samples=20, seed=6)
    assert set(first) == {"inl_before", "inl_after", "cal_err", "sfdr_fs3_db"}
    for key in first:
        assert first[key].shape == (20,)
        assert np.array_equal(first[key], second[key])
    assert not np.array_equal(first["inl_before"], other["inl_before"])


def test_calibration_improves_typical_samples():
    result = model.monte_carlo(TYPICAL, samples=100, seed=1)
    assert not result["cal_err"].any()
    assert np.median(result["inl_after"]) < 0.7 * np.median(result["inl_before"])


# PARAMETER FILES

def write(path, data):
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.save_parameters(TYPICAL, path)
    assert model.load_parameters(path) == TYPICAL


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ['{"corner": "tt",', "[1, 2]", ""])
def test_garbled_parameter_file_is_refused(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.load_parameters(write(tmp_path / "params.json", text))


@pytest.mark.parametrize("key", ["noise_uv", "corner", "caldac_ua"])
def test_parameter_file_without_a_key_is_refused(tmp_path, key):
    data = asdict(TYPICAL)
    del data[key]
    with pytest.raises(model.ModelError):
        model.load_parameters(write(tmp_path / "params.json", data))


@pytest.mark.parametrize("key, value", [
    ("offset_sigma_mv", "NaN"), ("unit_rout_mohm", "Infinity"), ("load_ohm", "-Infinity"),
    ("unit_ua", "1e999"), ("caldac_ua", "[0.5, 1, 2, 4, 8, 16, NaN]"),
])
def test_non_finite_parameter_is_refused(tmp_path, key, value):
    text = json.dumps(asdict(TYPICAL)).replace(f'"{key}": {json.dumps(getattr(TYPICAL, key))}',
                                               f'"{key}": {value}')
    assert value in text
    with pytest.raises(model.ModelError):
        model.load_parameters(write(tmp_path / "params.json", text))


@pytest.mark.parametrize("key, value", [
    ("unit_ua", "4.0"), ("unit_sigma", True), ("corner", 3), ("caldac_ua", [0.5, 1.0]),
    ("load_ohm", -1000.0), ("extra", 1.0),
])
def test_wrong_parameter_is_refused(tmp_path, key, value):
    data = asdict(TYPICAL)
    data[key] = value
    with pytest.raises(model.ModelError):
        model.load_parameters(write(tmp_path / "params.json", data))

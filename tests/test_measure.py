import numpy as np
import pytest

from azocaldac.measure import (MeasureError, NotSettled, excursion, inl_dnl,
                               levels_from_cells, resample, settling, sfdr_db,
                               staircase_levels, tone_codes, worst)

WORST_PHASE = 1.965 * np.pi / 256


# LINEARITY

def one_high_cell(cell=5, error=1.0):
    unary = np.full(15, 16.0)
    unary[cell] += error
    return levels_from_cells(unary, [1.0, 2.0, 4.0, 8.0])


def test_one_unary_cell_one_lsb_high():
    inl, dnl = inl_dnl(one_high_cell())
    # Full scale is 256 over 255 steps; the cell turns on at code 96
    assert worst(inl) == pytest.approx(159 / 256, abs=1e-9)
    assert np.argmax(np.abs(inl)) == 96
    assert inl[95] == pytest.approx(-95 / 256, abs=1e-9)
    assert worst(dnl) == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    assert np.argmax(np.abs(dnl)) + 1 == 96


def test_one_unary_cell_one_lsb_low_has_the_other_sign():
    inl, dnl = inl_dnl(one_high_cell(error=-1.0))
    assert worst(inl) == pytest.approx(-159 / 254, abs=1e-9)
    assert worst(dnl) == pytest.approx(-1.0, abs=1e-9)


def test_ideal_levels_are_linear():
    inl, dnl = inl_dnl(np.arange(256) * 8e-3 + 0.1)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_falling_output_is_refused():
    with pytest.raises(MeasureError):
        inl_dnl(-one_high_cell())


@pytest.mark.parametrize("values", [[0.2, -0.5], [-0.5, 0.2], [0.5, -0.2], [-0.2, 0.5]])
def test_worst_picks_the_largest_magnitude_in_either_order(values):
    expected = max(values, key=abs)
    assert worst(values) == expected


def test_staircase_rebuilds_all_levels():
    levels = one_high_cell(cell=9, error=0.7)
    binary = levels[:16]
    carries = [(levels[16 * k - 1], levels[16 * k]) for k in range(1, 16)]
    assert np.allclose(staircase_levels(binary, carries), levels)


def test_staircase_keeps_measured_carry_codes():
    levels = one_high_cell()
    binary = levels[:16]
    carries = np.array([(levels[16 * k - 1], levels[16 * k]) for k in range(1, 16)])
    carries[2, 0] += 0.25
    rebuilt = staircase_levels(binary, carries)
    assert rebuilt[47] == pytest.approx(levels[47] + 0.25)
    assert rebuilt[48] == pytest.approx(levels[48])


@pytest.mark.parametrize("binary, carries", [
    (np.arange(15.0), np.zeros((15, 2))),
    (np.arange(16.0), np.zeros((14, 2))),
    (np.r_[np.arange(15.0), np.nan], np.zeros((15, 2))),
])
def test_staircase_refuses_missing_or_garbled_levels(binary, carries):
    with pytest.raises(MeasureError):
        staircase_levels(binary, carries)


def test_levels_with_nan_are_refused():
    levels = one_high_cell()
    levels[40] = np.nan
    with pytest.raises(MeasureError):
        inl_dnl(levels)


# SPECTRUM

def test_ideal_quantizer_at_the_favourable_phase():
    sfdr, _ = sfdr_db(tone_codes(phase=np.pi / 256))
    assert sfdr == pytest.approx(61.32, abs=0.02)


def test_ideal_quantizer_at_the_worst_phase():
    sfdr, _ = sfdr_db(tone_codes(phase=WORST_PHASE))
    assert sfdr == pytest.approx(56.31, abs=0.02)


def test_known_spur_is_found():
    n = np.arange(2048)
    record = np.sin(2 * np.pi * 13 * n / 2048) + 1e-3 * np.sin(2 * np.pi * 39 * n / 2048)
    sfdr, spur_bin = sfdr_db(record)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert spur_bin == 39


def test_spur_above_the_searched_bins_is_ignored():
    n = np.arange(2048)
    record = (np.sin(2 * np.pi * 13 * n / 2048) + 1e-2 * np.sin(2 * np.pi * 100 * n / 2048)
              + 1e-4 * np.sin(2 * np.pi * 26 * n / 2048))
    sfdr, spur_bin = sfdr_db(record)
    assert spur_bin == 26 and sfdr == pytest.approx(80.0, abs=0.01)


def test_resampled_zero_order_hold():
    codes = tone_codes(phase=np.pi / 256)
    period = 20e-9
    starts = np.arange(128) * period
    time = np.column_stack((starts, starts + period - 1e-13)).ravel()
    value = np.repeat(codes, 2).astype(float)
    record = resample(time, value, start=period / 32, period=period)
    assert record.size == 2048
    sfdr, _ = sfdr_db(record)
    assert sfdr == pytest.approx(62.32, abs=0.05)


def test_short_waveform_is_refused():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        resample(time, np.sin(time), start=0.0, period=20e-9)


# SETTLING

def rc_step(old, new, tau, edge, delay, stop=40e-9, points=40001):
    time = np.linspace(0, stop, points)
    start = edge + delay
    value = np.where(time < start, old,
                     new + (old - new) * np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


@pytest.mark.parametrize("old, new", [(0.0, 255.0), (255.0, 0.0)])
def test_rc_step_settles_in_ln510_tau(old, new):
    tau = 1.36e-9
    time, value = rc_step(old, new, tau, edge=10e-9, delay=1e-9)
    delay, settle = settling(time, value, edge=10e-9, old=old, new=new, band=0.5)
    assert settle == pytest.approx(tau * (np.log(510) - np.log(255 / 254.5)), rel=2e-3)
    assert delay == pytest.approx(1e-9 + tau * np.log(255 / 254.5), rel=2e-3)


def test_step_that_never_settles_is_refused():
    time, value = rc_step(0.0, 255.0, 5e-9, edge=10e-9, delay=1e-9, stop=30e-9)
    with pytest.raises(MeasureError):
        settling(time, value, edge=10e-9, old=0.0, new=255.0, band=0.5)


def test_step_that_never_moves_is_refused():
    time = np.linspace(0, 40e-9, 1001)
    with pytest.raises(MeasureError):
        settling(time, np.zeros_like(time), edge=10e-9, old=0.0, new=255.0, band=0.5)


def test_unsettled_step_keeps_its_delay():
    time, value = rc_step(0.0, 255.0, 5e-9, edge=10e-9, delay=1e-9, stop=30e-9)
    with pytest.raises(NotSettled) as caught:
        settling(time, value, edge=10e-9, old=0.0, new=255.0, band=0.5)
    assert caught.value.delay == pytest.approx(1e-9 + 5e-9 * np.log(255 / 254.5), rel=2e-3)


# EXCURSION

def kicks(first, second):
    time = np.linspace(0, 100e-9, 10001)
    value = np.full(time.size, 10.0)
    value[(time > 30e-9) & (time < 31e-9)] += first
    value[(time > 70e-9) & (time < 71e-9)] += second
    return time, value


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3), (-0.3, 0.1)])
def test_excursion_is_the_largest_kick_in_either_order(first, second):
    time, value = kicks(first, second)
    assert excursion(time, value, 20e-9, 100e-9, 10.0) == pytest.approx(0.3)


def test_excursion_ignores_kicks_outside_the_window():
    time, value = kicks(0.6, 0.2)
    assert excursion(time, value, 50e-9, 100e-9, 10.0) == pytest.approx(0.2)


def test_excursion_against_the_given_level():
    time, value = kicks(0.0, 0.0)
    assert excursion(time, value, 0.0, 100e-9, 9.5) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(200e-9, 300e-9), (50e-9, 50.001e-9)])
def test_excursion_of_an_empty_window_fails(start, stop):
    time, value = kicks(0.1, 0.1)
    with pytest.raises(MeasureError):
        excursion(time, value, start, stop, 10.0)


def test_excursion_of_garbled_values_fails():
    time, value = kicks(0.1, 0.1)
    value[5000] = np.nan
    with pytest.raises(MeasureError):
        excursion(time, value, 0.0, 100e-9, 10.0)

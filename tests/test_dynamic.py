import numpy as np
import pytest

from azocaldac import dynamic
from azocaldac.measure import MeasureError, held_levels, tone_codes

NS = 1e-9
PERIOD = 20 * NS
SAMPLES = 256
LEAD = 4
LSB = 8e-3
TAU = 1.3 * NS
DELAY = 0.9 * NS
PHASE = np.pi / 256


def ideal_levels(bow_lsb=0.0):
    codes = np.arange(256)
    return -1.02 + LSB * (codes + bow_lsb * (1 - ((codes - 127.5) / 127.5) ** 2))


def tone_run(tone_bin=83, harmonic_lsb=0.0, bow_lsb=0.0, tau=TAU, delay=DELAY, step=0.05 * NS):
    """A one-pole output of a quantized tone, with a held third harmonic added to each sample."""
    codes = tone_codes(SAMPLES, tone_bin, PHASE)
    codes = np.concatenate((codes[-LEAD:], codes))
    edges = 100 * NS + np.arange(codes.size) * PERIOD
    levels = ideal_levels(bow_lsb)
    n = np.arange(codes.size) - LEAD
    harmonic = harmonic_lsb * LSB * np.cos(3 * (2 * np.pi * tone_bin * n / SAMPLES + PHASE))
    targets = levels[codes] + harmonic
    time = np.arange(0, edges[-1] + 2 * PERIOD, step)
    start = levels[128]
    value = dynamic.linear_response(time, edges, targets, start, tau, delay)
    return time, value, edges, codes, levels, start


def expected_dbc(harmonic_lsb, tone_bin, tau=TAU):
    """Harmonic over tone at the output, each through the hold and the pole."""
    def gain(bin_):
        f = bin_ / SAMPLES / PERIOD
        return abs(np.sinc(f * PERIOD)) / np.hypot(1, 2 * np.pi * f * tau)
    alias = min(3 * tone_bin % SAMPLES, SAMPLES - 3 * tone_bin % SAMPLES)
    return 20 * np.log10(harmonic_lsb * gain(alias) / (127.5 * gain(tone_bin))), alias


def measure(run, tone_bin=83):
    time, value, edges, codes, levels, start = run
    return dynamic.dynamic_error(time, value, edges, codes, levels, start, LEAD, tone_bin)


def test_linear_response_settles_to_each_level_after_the_delay():
    edges = np.array([10, 30]) * NS
    instants = np.array([9, 10.5, 10 + 0.5 + 1.3, 29.9, 80]) * NS
    value = dynamic.linear_response(instants, edges, [1.0, 3.0], 0.0, 1.3 * NS, 0.5 * NS)
    assert value == pytest.approx([0, 0, 1 - np.exp(-1), 1, 3], abs=1e-6)


def test_the_fit_finds_tau_and_delay():
    found = measure(tone_run(tau=1.7 * NS, delay=1.4 * NS))
    assert found.tau_ns == pytest.approx(1.7, rel=1e-3)
    assert found.delay_ns == pytest.approx(1.4, abs=2e-3)
    assert found.residual_rms < 1e-4 * LSB


@pytest.mark.parametrize("tone_bin", [83, 27])
def test_a_third_harmonic_is_found_at_its_alias(tone_bin):
    found = measure(tone_run(tone_bin, harmonic_lsb=0.05), tone_bin)
    level, alias = expected_dbc(0.05, tone_bin)
    assert found.spur_bin == alias
    assert found.spur_dbc == pytest.approx(level, abs=0.2)


def test_twice_the_harmonic_reads_6_db_higher():
    once = measure(tone_run(harmonic_lsb=0.05)).spur_dbc
    twice = measure(tone_run(harmonic_lsb=0.1)).spur_dbc
    assert twice - once == pytest.approx(6.02, abs=0.1)


def test_static_levels_leave_no_dynamic_error():
    # A bow of 2 LSB in the static levels is in the levels, not in the error
    found = measure(tone_run(harmonic_lsb=0.05, bow_lsb=2.0))
    assert found.spur_dbc == pytest.approx(expected_dbc(0.05, 83)[0], abs=0.2)
    assert found.carrier_dbc < -100


def test_a_static_bow_shows_in_the_sfdr_as_sampled():
    time, value, edges, codes, levels, start = tone_run(bow_lsb=2.0)
    samples = dynamic.settled_samples(time, value, edges[LEAD:], 19.5 * NS)
    sfdr, spur, floor = dynamic.as_sampled(samples, 83, PHASE)
    clean_time, clean_value, *_ = tone_run()
    clean = dynamic.as_sampled(dynamic.settled_samples(clean_time, clean_value, edges[LEAD:], 19.5 * NS),
                               83, PHASE)
    assert clean[0] == pytest.approx(floor, abs=0.05)
    assert sfdr < floor - 3


def test_the_quantization_floor_is_the_same_at_every_odd_bin():
    floors = [dynamic.as_sampled(tone_codes(SAMPLES, tone_bin, PHASE) * 1.0, tone_bin, PHASE)[2]
              for tone_bin in (5, 27, 53, 83, 113)]
    assert floors == pytest.approx([floors[0]] * 5, abs=1e-9)
    assert 61 < floors[0] < 63


def test_a_gain_error_lands_on_the_carrier():
    time, value, edges, codes, levels, start = tone_run()
    found = dynamic.dynamic_error(time, value, edges, codes, levels * 1.01 - 0.01 * levels[128], start,
                                  LEAD, 83)
    # The fit takes up a little of the gain in tau, so the carrier reads near -40 dBc
    assert found.carrier_dbc == pytest.approx(-40.0, abs=0.5)
    assert found.spur_dbc < -80


def test_a_record_that_stops_early_fails():
    time, value, edges, codes, levels, start = tone_run()
    cut = time < edges[-1]
    with pytest.raises(MeasureError):
        dynamic.dynamic_error(time[cut], value[cut], edges, codes, levels, start, LEAD, 83)


def test_samples_beyond_the_record_fail():
    time, value, edges, *_ = tone_run()
    with pytest.raises(MeasureError):
        dynamic.settled_samples(time, value, edges + 40 * NS, 19.5 * NS)


def test_a_staircase_without_a_carry_code_fails():
    held = {code: code * LSB for code in list(range(16)) + [16 * k - 1 for k in range(1, 16)]}
    with pytest.raises(MeasureError, match="code"):
        held_levels(held)

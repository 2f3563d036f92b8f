"""Spectrum of a tone as sampled, and of its dynamic error against the static levels."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from azocaldac.measure import MeasureError, largest_spur, magnitudes, resample, sfdr_db, tone_codes

NS = 1e-9
POINTS = 16                      # resampled points a sample
TAU_NS = (0.05, 10.0)            # bounds of the fit
DELAY_NS = (0.0, 10.0)


@dataclass(frozen=True)
class Dynamic:
    tau_ns: float
    delay_ns: float
    spur_dbc: float
    spur_bin: int
    carrier_dbc: float
    residual_rms: float          # rms of the error, in the unit of the output


def settled_samples(time, value, edges, after):
    """The output at a fixed time after each switching edge."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    instants = np.asarray(edges, dtype=float) + after
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("time: the waveform does not cover every sample")
    return np.interp(instants, time, value)


def as_sampled(samples, tone_bin, phase):
    """(SFDR, its spur's bin, the ideal quantizer's SFDR) of a record taken once a sample."""
    last_bin = len(samples) // 2
    sfdr, spur_bin = sfdr_db(samples, tone_bin, last_bin)
    floor = sfdr_db(tone_codes(len(samples), tone_bin, phase), tone_bin, last_bin)[0]
    return sfdr, spur_bin, floor


def linear_response(instants, edges, targets, start_level, tau, delay):
    """A sequence of levels through a one-pole response after a delay.

    edges[k] is when the output is switched to targets[k], and start_level is
    the settled output before the first edge.
    """
    steps = np.diff(np.concatenate(([start_level], np.asarray(targets, dtype=float))))
    age = np.asarray(instants)[:, None] - np.asarray(edges)[None, :] - delay
    settled = -np.expm1(-np.clip(age, 0.0, None) / tau)
    return start_level + settled @ steps


def fit_response(instants, wave, edges, targets, start_level):
    """(tau, delay) in seconds of the one-pole response that fits the wave best."""
    def residual(parameters):
        tau, delay = parameters * NS
        return linear_response(instants, edges, targets, start_level, tau, delay) - wave

    # coarse grid, then least squares from its best point
    grid = [(tau, delay) for tau in (0.3, 0.7, 1.5, 3.0) for delay in np.arange(0.0, 6.0, 0.5)]
    start = min(grid, key=lambda guess: np.sum(residual(np.array(guess)) ** 2))
    fitted = least_squares(residual, np.array(start), bounds=([TAU_NS[0], DELAY_NS[0]],
                                                               [TAU_NS[1], DELAY_NS[1]]),
                           x_scale=[0.1, 0.1], xtol=1e-12, ftol=1e-12)
    if not fitted.success:
        raise MeasureError(f"the linear response did not fit: {fitted.message}")
    return tuple(fitted.x * NS)


def dynamic_error(time, value, edges, codes, levels, start_level, record, tone_bin):
    """The error of the output against its fitted linear response, over the record.

    edges and codes cover the lead-in and the record. record is the index of
    the first recorded sample in them. The error is resampled at POINTS a
    sample over exactly the recorded samples, and its spectrum is searched in
    bins 1 to half the sample count, relative to the output's tone.
    """
    edges = np.asarray(edges, dtype=float)
    samples = edges.size - record
    if samples < 4 or record < 0:
        raise MeasureError("tone: fewer than four recorded samples")
    periods = np.diff(edges[record:])
    period = float(np.mean(periods))
    if not np.allclose(periods, period, rtol=1e-6):
        raise MeasureError("tone: the samples are not evenly spaced")

    wave = resample(time, value, edges[record], period, samples, POINTS)
    instants = edges[record] + np.arange(samples * POINTS) * period / POINTS
    targets = np.asarray(levels, dtype=float)[np.asarray(codes)]
    tau, delay = fit_response(instants, wave, edges, targets, start_level)
    error = wave - linear_response(instants, edges, targets, start_level, tau, delay)

    output = magnitudes(wave, "output")
    spectrum = magnitudes(error, "error")
    if not output[tone_bin] > 0:
        raise MeasureError("output: no tone")
    spur_bin = largest_spur(spectrum, tone_bin, samples // 2, "error")
    return Dynamic(
        tau_ns=tau / NS,
        delay_ns=delay / NS,
        spur_dbc=20 * np.log10(spectrum[spur_bin] / output[tone_bin]),
        spur_bin=spur_bin,
        carrier_dbc=20 * np.log10(spectrum[tone_bin] / output[tone_bin]),
        residual_rms=float(np.sqrt(np.mean((error - error.mean()) ** 2))),
    )

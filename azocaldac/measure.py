"""Linearity, spectrum and settling measurements of the DAC output."""
import numpy as np

CODES = 256
SEGMENT = 16


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


class NotSettled(MeasureError):
    """A step still outside its band at the end of the record."""

    def __init__(self, message, delay):
        super().__init__(message)
        self.delay = delay       # edge to leaving the old level


def _finite(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: expected a list of at least two numbers")
    if size is not None and array.size != size:
        raise MeasureError(f"{name}: expected {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not a finite number")
    return array


# LINEARITY

def inl_dnl(levels):
    """Endpoint INL and DNL in LSB (Marin et al., section 3, equations 2 to 5).

    DNL(C) is the step from C - 1 to C over the endpoint LSB, less one LSB,
    so that INL(C) is the running sum of DNL as equation 5 requires.
    """
    levels = _finite(levels, "levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise MeasureError("levels: the output must rise from the first code to the last")
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def worst(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def staircase_levels(binary, carries):
    """All 256 levels from codes 0 to 15 and the two codes of every unary carry.

    binary holds the levels of codes 0 to 15. carries[k - 1] holds the levels of
    codes 16 k - 1 and 16 k for k = 1 to 15. A code 16 k + b is built as level
    16 k plus the step of the binary segment from 0 to b, which is exact while
    the outputs superpose. Measured levels are kept as measured.
    """
    binary = _finite(binary, "binary", SEGMENT)
    carries = np.asarray(carries, dtype=float)
    if carries.shape != (SEGMENT - 1, 2) or not np.all(np.isfinite(carries)):
        raise MeasureError("carries: expected 15 pairs of finite levels")

    levels = np.empty(CODES)
    levels[:SEGMENT] = binary
    for k in range(1, SEGMENT):
        base = SEGMENT * k
        levels[base:base + SEGMENT] = carries[k - 1, 1] + binary - binary[0]
        levels[base - 1] = carries[k - 1, 0]
    return levels


def held_levels(held):
    """All 256 levels from a dict of held staircase levels by code."""
    try:
        binary = [held[code] for code in range(SEGMENT)]
        carries = [(held[SEGMENT * k - 1], held[SEGMENT * k]) for k in range(1, SEGMENT)]
    except KeyError as missing:
        raise MeasureError(f"staircase: no level for code {missing}") from None
    return staircase_levels(binary, carries)


def levels_from_cells(unary, binary_weights, offset=0.0):
    """Levels built from the currents of the cells (pre-trim superposition).

    unary: the 15 unary cell currents in thermometer order. binary_weights: the
    four binary cell currents, weight 1, 2, 4 and 8. offset: a correction per
    unary count (16 values) added to each level, zero when untrimmed.
    """
    unary = _finite(unary, "unary", SEGMENT - 1)
    binary_weights = _finite(binary_weights, "binary_weights", 4)
    offset = np.broadcast_to(np.asarray(offset, dtype=float), (SEGMENT,))
    codes = np.arange(CODES)
    segment_sum = np.concatenate(([0.0], np.cumsum(unary)))
    bits = (codes[:, None] >> np.arange(4)) & 1
    return segment_sum[codes >> 4] + offset[codes >> 4] + bits @ binary_weights


# SPECTRUM

def tone_codes(samples=128, tone_bin=13, phase=0.0):
    """Offset-binary codes of a full-scale tone, coherent in the record."""
    n = np.arange(samples)
    ideal = (CODES - 1) / 2 * (1.0 + np.sin(2 * np.pi * tone_bin * n / samples + phase))
    return np.clip(np.round(ideal), 0, CODES - 1).astype(int)


def resample(time, value, start, period, samples=128, points=16):
    """The waveform at `points` even instants of each sample period."""
    time = _finite(time, "time")
    value = _finite(value, "value", time.size)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time: not in rising order")
    instants = start + np.arange(samples * points) * period / points
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("time: the waveform does not cover the whole record")
    return np.interp(instants, time, value)


def magnitudes(record, name="record"):
    """Magnitude of every bin of a coherent record, its mean taken out."""
    record = _finite(record, name)
    return np.abs(np.fft.rfft(record - record.mean()))


def largest_spur(spectrum, tone_bin, last_bin, name="record"):
    """Bin of the largest magnitude in bins 1 to last_bin, the tone's bin left out."""
    if last_bin >= spectrum.size or not 0 < tone_bin <= last_bin:
        raise MeasureError(f"{name}: too short for the bins searched")
    bins = np.arange(1, last_bin + 1)
    spurs = bins[bins != tone_bin]
    return int(spurs[np.argmax(spectrum[spurs])])


def sfdr_db(record, tone_bin=13, last_bin=64):
    """SFDR of a coherent record in dB, searching bins 1 to last_bin.

    Returns the SFDR and the bin of the largest spur.
    """
    spectrum = magnitudes(record)
    spur_bin = largest_spur(spectrum, tone_bin, last_bin)
    if spectrum[tone_bin] <= 0 or spectrum[spur_bin] <= 0:
        raise MeasureError("record: no tone or no spur to compare")
    return 20 * np.log10(spectrum[tone_bin] / spectrum[spur_bin]), spur_bin


# SETTLING

def settling(time, value, edge, old, new, band):
    """Settling of a step from `old` to `new`, both times in the unit of `time`.

    The delay runs from the clock edge to the moment the output leaves the
    band around its old level. Settling runs from that moment to the last
    moment the output is outside the band around the new level.
    """
    time = _finite(time, "time")
    value = _finite(value, "value", time.size)
    if not band > 0 or abs(new - old) <= 2 * band:
        raise MeasureError("settling: the step is not larger than the band")
    after = time >= edge
    if not np.any(after):
        raise MeasureError("settling: no samples after the clock edge")
    t, v = time[after], value[after]

    left = np.nonzero(np.abs(v - old) > band)[0]
    if left.size == 0:
        raise MeasureError("settling: the output never left its old level")
    start = _crossing(t, v, left[0], old, band)
    outside = np.nonzero(np.abs(v - new) > band)[0]
    if outside[-1] == v.size - 1:
        raise NotSettled("settling: the output has not settled by the end of the record",
                         start - edge)

    end = _crossing(t, v, outside[-1] + 1, new, band)
    return start - edge, end - start


def _crossing(t, v, index, level, band):
    # Interpolate to the instant |v - level| crossed the band, between index - 1 and index
    if index == 0:
        return t[0]
    before, after = abs(v[index - 1] - level) - band, abs(v[index] - level) - band
    if before == after:
        return t[index]
    share = before / (before - after)
    return t[index - 1] + share * (t[index] - t[index - 1])


def excursion(time, value, start, stop, level):
    """Largest |value - level| from start to stop, in the unit of `value`."""
    time = _finite(time, "time")
    value = _finite(value, "value", time.size)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("excursion: fewer than two samples in the window")
    return float(np.max(np.abs(value[inside] - level)))

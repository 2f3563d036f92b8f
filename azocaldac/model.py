import json
import math
from dataclasses import asdict, dataclass, fields
from functools import lru_cache
from pathlib import Path

import numpy as np

from azocaldac.measure import CODES, SEGMENT, MeasureError, inl_dnl, sfdr_db, tone_codes

UNARY_CELLS = 15
UNARY_UNITS = 16
BINARY_UNITS = (1, 2, 4, 8)
CALDAC_BITS = 7
CALDAC_MIDSCALE = 64
SEARCH_BITS = 6
SEARCH_MIDSCALE = 32             # the 6-bit search code is c + 32
SEARCH_LOW, SEARCH_HIGH = -32, 31
TABLE_LOW, TABLE_HIGH = -64, 63
OTHERS_ON_OUTP = 7               # cells j+1 .. j+7 during the searches of cell j
RECORD_SAMPLES = 8192

# unary cells, binary cells, spare
CELL_UNITS = np.array([UNARY_UNITS] * UNARY_CELLS + list(BINARY_UNITS) + [1], dtype=float)
TOTAL_UNITS = float(CELL_UNITS.sum())


class ModelError(ValueError):
    """A parameter file or sample that can't be used."""


# PARAMETERS

@dataclass
class Parameters:
    corner: str
    netlist: str
    vdd_v: float
    reference_v: float
    unit_ua: float
    unit_sigma: float
    unit_rout_mohm: float
    caldac_ua: list
    caldac_sigma: float
    load_ohm: float
    load_sigma: float
    offset_sigma_mv: float
    noise_uv: float

    def __post_init__(self):
        for name in ("corner", "netlist"):
            if not isinstance(getattr(self, name), str):
                raise ModelError(f"{name}: expected a string")
        for name in ("vdd_v", "reference_v", "unit_ua", "unit_rout_mohm", "load_ohm"):
            if _number(self, name) <= 0:
                raise ModelError(f"{name}: must be positive")
        for name in ("unit_sigma", "caldac_sigma", "load_sigma", "offset_sigma_mv", "noise_uv"):
            if _number(self, name) < 0:
                raise ModelError(f"{name}: must not be negative")

        bits = self.caldac_ua
        if not isinstance(bits, (list, tuple)) or len(bits) != CALDAC_BITS:
            raise ModelError(f"caldac_ua: expected a list of {CALDAC_BITS} numbers")
        if not all(_is_number(bit) and math.isfinite(bit) and bit > 0 for bit in bits):
            raise ModelError("caldac_ua: every bit must be a positive finite number")
        self.caldac_ua = [float(bit) for bit in bits]


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(params, name):
    value = getattr(params, name)
    if not _is_number(value) or not math.isfinite(value):
        raise ModelError(f"{name}: expected a finite number, got {value!r}")
    value = float(value)
    setattr(params, name, value)
    return value


def _refuse_constant(name):
    raise ModelError(f"{name} is not a finite number")


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from error
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from error
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: expected one JSON object")

    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    extra = sorted(set(data) - set(names))
    if missing or extra:
        raise ModelError(f"{path}: missing keys {missing}, unknown keys {extra}")
    try:
        return Parameters(**data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def save_parameters(params, path):
    Path(path).write_text(json.dumps(asdict(params), indent=2, allow_nan=False) + "\n")


# ARRAY

@dataclass
class Sample:
    unary_ua: np.ndarray         # thermometer order, 16 units each
    binary_ua: np.ndarray        # 1, 2, 4, 8 units
    spare_ua: float              # 1 unit, on outn in operation
    caldac_ua: np.ndarray
    load_p_ohm: float
    load_n_ohm: float
    offset_mv: float             # added to V(outp) - V(outn) before the sign
    unit_rout_mohm: float        # math.inf for ideal sources
    reference_v: float
    vdd_v: float

    def __post_init__(self):
        for name, size in (("unary_ua", UNARY_CELLS), ("binary_ua", len(BINARY_UNITS)),
                           ("caldac_ua", CALDAC_BITS)):
            values = np.array(getattr(self, name), dtype=float)
            if values.shape != (size,) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name}: expected {size} finite currents")
            setattr(self, name, values)
        for name in ("spare_ua", "load_p_ohm", "load_n_ohm", "offset_mv", "reference_v", "vdd_v"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise ModelError(f"{name}: not a finite number")
            setattr(self, name, value)
        self.unit_rout_mohm = float(self.unit_rout_mohm)
        if not (self.load_p_ohm > 0 and self.load_n_ohm > 0 and self.unit_rout_mohm > 0):
            raise ModelError("loads and unit output resistance must be positive")

    @property
    def cell_ua(self):
        return np.concatenate((self.unary_ua, self.binary_ua, [self.spare_ua]))


def nominal(params):
    return Sample(
        unary_ua=np.full(UNARY_CELLS, UNARY_UNITS * params.unit_ua),
        binary_ua=np.array(BINARY_UNITS, dtype=float) * params.unit_ua,
        spare_ua=params.unit_ua,
        caldac_ua=np.array(params.caldac_ua),
        load_p_ohm=params.load_ohm,
        load_n_ohm=params.load_ohm,
        offset_mv=0.0,
        unit_rout_mohm=params.unit_rout_mohm,
        reference_v=params.reference_v,
        vdd_v=params.vdd_v,
    )


def draw(params, rng):
    """One array as built: a cell of n units has sigma(I)/I = unit_sigma / sqrt(n)."""
    ideal = nominal(params)
    cells = ideal.cell_ua * (1 + params.unit_sigma / np.sqrt(CELL_UNITS)
                             * rng.standard_normal(CELL_UNITS.size))
    caldac_units = 2.0 ** np.arange(CALDAC_BITS)
    caldac = ideal.caldac_ua * (1 + params.caldac_sigma / np.sqrt(caldac_units)
                                * rng.standard_normal(CALDAC_BITS))
    loads = params.load_ohm * (1 + params.load_sigma * rng.standard_normal(2))
    offset = params.offset_sigma_mv * rng.standard_normal()

    return Sample(
        unary_ua=cells[:UNARY_CELLS],
        binary_ua=cells[UNARY_CELLS:UNARY_CELLS + len(BINARY_UNITS)],
        spare_ua=cells[-1],
        caldac_ua=caldac,
        load_p_ohm=loads[0],
        load_n_ohm=loads[1],
        offset_mv=offset,
        unit_rout_mohm=ideal.unit_rout_mohm,
        reference_v=ideal.reference_v,
        vdd_v=ideal.vdd_v,
    )


# OUTPUTS

def _node_v(sample, load_ohm, source_ua, units):
    # I = source + units (V - reference) / rout and V = vdd - load I, solved for V
    conductance = units / sample.unit_rout_mohm          # uA/V
    drop = load_ohm * 1e-6                                # V/uA
    return ((sample.vdd_v - drop * (source_ua - conductance * sample.reference_v))
            / (1 + drop * conductance))


def _outputs(sample, on_outp, cal):
    """Both output voltages for cells on outp (..., 20) and CALDAC codes (...)."""
    caldac_on_outp = (cal[..., None] >> np.arange(CALDAC_BITS)) & 1
    caldac_p = caldac_on_outp @ sample.caldac_ua
    caldac_n = sample.caldac_ua.sum() - caldac_p

    source_p = on_outp @ sample.cell_ua + caldac_p
    source_n = ~on_outp @ sample.cell_ua + caldac_n
    units_p = on_outp @ CELL_UNITS
    units_n = TOTAL_UNITS - units_p

    return (_node_v(sample, sample.load_p_ohm, source_p, units_p),
            _node_v(sample, sample.load_n_ohm, source_n, units_n))


def outputs_v(sample, u, b, sp, cal):
    """V(outp) and V(outn), cells on outp where True and bit k of cal on outp when set.

    Every argument may carry leading dimensions, which broadcast.
    """
    u = np.asarray(u, dtype=bool)
    b = np.asarray(b, dtype=bool)
    sp = np.asarray(sp, dtype=bool)[..., None]
    if u.shape[-1:] != (UNARY_CELLS,) or b.shape[-1:] != (len(BINARY_UNITS),):
        raise ModelError("outputs_v: expected 15 unary and 4 binary switch settings")
    cal = _whole(cal, 0, 2 ** CALDAC_BITS - 1, "outputs_v: CALDAC codes")

    lead = np.broadcast_shapes(u.shape[:-1], b.shape[:-1], sp.shape[:-1], cal.shape)
    on_outp = np.concatenate([np.broadcast_to(part, lead + part.shape[-1:]) for part in (u, b, sp)],
                             axis=-1)
    return _outputs(sample, on_outp, np.broadcast_to(cal, lead))


# CALIBRATION

@dataclass
class Calibration:
    outp: np.ndarray             # search results with the cell on outp
    outn: np.ndarray             # search results with the cell on outn
    table: np.ndarray            # entry 0 = 0, entry k = clipped sum over cells 1 .. k
    cal_err: bool


def search_pattern(cell, on_outn):
    """Cells on outp while unary cell `cell` is searched, in the order of Sample.cell_ua."""
    cell = np.asarray(cell)
    on_outn = np.asarray(on_outn, dtype=bool)
    after = (np.arange(UNARY_CELLS) - cell[..., None]) % UNARY_CELLS
    unary = ((after >= 1) & (after <= OTHERS_ON_OUTP)) | ((after == 0) & ~on_outn[..., None])
    reference = np.repeat(on_outn[..., None], len(BINARY_UNITS) + 1, axis=-1)
    return np.concatenate((unary, reference), axis=-1)


def _decisions(sample, cell, on_outn, noise_mv):
    """Successive approximation over c + 32, bit 5 first, as the controller runs it.

    Returns the results c and the comparator input of every decision (V). Searches
    share nothing, so any number of them run side by side.
    """
    pattern = search_pattern(cell, on_outn)
    code = np.full(pattern.shape[:-1], SEARCH_MIDSCALE)
    inputs = np.empty(code.shape + (SEARCH_BITS,))

    for step in range(SEARCH_BITS):
        bit = SEARCH_BITS - 1 - step
        v_outp, v_outn = _outputs(sample, pattern, code - SEARCH_MIDSCALE + CALDAC_MIDSCALE)
        inputs[..., step] = v_outp - v_outn + (sample.offset_mv + noise_mv[..., step]) * 1e-3

        # a 1 keeps the trial bit
        code = np.where(inputs[..., step] > 0, code, code & ~(1 << bit))
        if bit > 0:
            code = code | (1 << (bit - 1))

    return code - SEARCH_MIDSCALE, inputs


def _noise(noise_mv, shape):
    if noise_mv is None:
        return np.zeros(shape)
    noise = np.asarray(noise_mv, dtype=float)
    if noise.shape != shape or not np.all(np.isfinite(noise)):
        raise ModelError(f"noise_mv: expected finite values of shape {shape}")
    return noise


def search_trace(sample, cell, on_outn, noise_mv=None):
    """Result of one search and the comparator input of each of its six decisions (V)."""
    if not 0 <= cell < UNARY_CELLS:
        raise ModelError(f"search: no unary cell {cell}")
    result, inputs = _decisions(sample, np.array(cell), np.array(bool(on_outn)),
                                _noise(noise_mv, (SEARCH_BITS,)))
    return int(result), inputs


def search(sample, cell, on_outn, noise_mv=None):
    return search_trace(sample, cell, on_outn, noise_mv)[0]


def calibration_trace(sample, noise_mv=None):
    """Results (15, 2) and comparator inputs (15, 2, 6) of every search, side 0 on outp."""
    cells = np.repeat(np.arange(UNARY_CELLS)[:, None], 2, axis=1)
    on_outn = np.broadcast_to([False, True], cells.shape)
    return _decisions(sample, cells, on_outn, _noise(noise_mv, (UNARY_CELLS, 2, SEARCH_BITS)))


def calibrate(sample, noise_mv=None):
    results, _ = calibration_trace(sample, noise_mv)
    outp, outn = results[:, 0], results[:, 1]

    # a_p - a_n whole codes per cell, summed exactly, clipped on writing
    sums = np.cumsum(outp - outn)
    table = np.concatenate(([0], np.clip(sums, TABLE_LOW, TABLE_HIGH)))

    railed = np.any((results == SEARCH_LOW) | (results == SEARCH_HIGH))
    saturated = np.any(np.abs(sums) > TABLE_HIGH)
    return Calibration(outp=outp, outn=outn, table=table, cal_err=bool(railed or saturated))


# LEVELS

def _whole(values, low, high, name):
    values = np.asarray(values)
    if (values.dtype == bool or not np.issubdtype(values.dtype, np.number)
            or not np.all(np.isfinite(values)) or np.any(values != np.round(values))
            or np.any((values < low) | (values > high))):
        raise ModelError(f"{name}: expected whole numbers from {low} to {high}")
    return values.astype(int)


def _operation_pattern():
    codes = np.arange(CODES)
    unary = np.arange(UNARY_CELLS) < (codes >> 4)[:, None]
    binary = ((codes[:, None] >> np.arange(len(BINARY_UNITS))) & 1).astype(bool)
    spare = np.zeros((CODES, 1), dtype=bool)
    return np.concatenate((unary, binary, spare), axis=1)


OPERATION_PATTERN = _operation_pattern()


def levels_v(sample, table):
    """V(outn) - V(outp) of all 256 codes with the CALDAC at table[code >> 4] + 64."""
    table = _whole(table, TABLE_LOW, TABLE_HIGH, "table")
    if table.shape != (SEGMENT,):
        raise ModelError("table: expected 16 entries")
    cal = table[np.arange(CODES) >> 4] + CALDAC_MIDSCALE
    v_outp, v_outn = _outputs(sample, OPERATION_PATTERN, cal)
    return v_outn - v_outp


UNTRIMMED = np.zeros(SEGMENT, dtype=int)


def inl_lsb(levels):
    inl, _ = inl_dnl(levels)
    return float(np.max(np.abs(inl)))


# SPECTRUM

def _prime(n):
    return n > 1 and all(n % k for k in range(2, math.isqrt(n) + 1))


@lru_cache
def tone_bin(samples):
    """The prime bin nearest samples / 3 (2731 of 8192), so the tone visits every code."""
    nearest = sorted(range(2, samples // 2), key=lambda n: (abs(n - samples / 3), n))
    return next(n for n in nearest if _prime(n))


@lru_cache
def _tone(samples):
    codes = tone_codes(samples, tone_bin(samples))
    codes.flags.writeable = False
    return codes


def _sfdr_of_levels(levels, samples):
    try:
        return sfdr_db(levels[_tone(samples)], tone_bin(samples), samples // 2 - 1)[0]
    except MeasureError as error:
        raise ModelError(f"sfdr: {error}") from error


def sfdr_fs3_db(sample, table, samples=RECORD_SAMPLES):
    """SFDR (dB) of a full-scale coherent tone near fs/3 at the static levels.

    The model has no dynamics, so this is the spur of the static nonlinearity only
    (mismatch, output impedance and what the table leaves), without settling,
    glitches or clock feedthrough.
    """
    return _sfdr_of_levels(levels_v(sample, table), samples)


# MONTE CARLO

def comparator_noise(params, rng):
    """Noise of every decision of one calibration (15, 2, 6), in mV."""
    return rng.normal(0.0, params.noise_uv * 1e-3, (UNARY_CELLS, 2, SEARCH_BITS))


def monte_carlo(params, samples=1000, seed=1):
    rng = np.random.default_rng(seed)
    inl_before = np.empty(samples)
    inl_after = np.empty(samples)
    cal_err = np.empty(samples, dtype=bool)
    sfdr = np.empty(samples)

    for index in range(samples):
        sample = draw(params, rng)
        calibration = calibrate(sample, comparator_noise(params, rng))
        trimmed = levels_v(sample, calibration.table)
        inl_before[index] = inl_lsb(levels_v(sample, UNTRIMMED))
        inl_after[index] = inl_lsb(trimmed)
        cal_err[index] = calibration.cal_err
        sfdr[index] = _sfdr_of_levels(trimmed, RECORD_SAMPLES)

    return {"inl_before": inl_before, "inl_after": inl_after, "cal_err": cal_err,
            "sfdr_fs3_db": sfdr}

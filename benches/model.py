#!/usr/bin/env python3
"""Block simulations at the sign-off corner and sample, then the model over many mismatch samples."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azocaldac import model  # noqa: E402

BENCHES = ROOT / "benches"
PARAMETER_FILE = "model_parameters.json"
SAMPLES_FILE = "model_samples.txt"
MONTE_CARLO_SAMPLES = 1000

ARRAY_COPIES = 8
CALDAC_COPIES = 12
LOAD_PAIRS = 20
PREAMP_COPIES = 32
CELL_UNITS = {**{f"u{k}": 16 for k in range(15)}, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "sp": 1}
CALDAC_BITS = 7
MIDSCALE_LOAD_A = 540e-6         # sink of each load in model_midscale.sp
UNARY_UNITS = 16                 # units of tu0, whose resistance model_rout.sp measures
ROUT_STEP_V = 0.05               # tu0 from 1.1 V to 1.15 V in model_rout.sp

SWEEP_POINTS = 81                # -40 mV to 40 mV in 1 mV steps in model_offset.sp

# Rows of each analysis in the order that the deck runs it. noise writes two plots.
ANALYSES = {
    "model_midscale": [1],
    "model_rout": [1, 1],
    "model_offset": [SWEEP_POINTS],
    "model_noise": [101, 1, 1],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_FINITE = r"[-+]?(?:nan|inf)\w*"
PRINTED = re.compile(rf"^([A-Za-z_][\w.#()]*) = ({NUMBER}|{NOT_FINITE})\s*$", re.I)
ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$")
CONTROL_DONE = "Note: Simulation executed from .control section"
# What ngspice reports when it did not do what the deck asked: an error, a vector that a
# print or let did not find, or an analysis that stopped. Convergence warnings are not here,
# because an analysis that ends is judged by its rows and its values.
FAILURE = re.compile(r"^\s*(?:error\b|fatal\b|warning from checkvalid|doanalyses:|undefined parameter)|"
                     r"simulation\(s\) aborted|simulation interrupted", re.I)
STEPPING = re.compile(r"^Note: Starting (?:dynamic gmin|true gmin|source) stepping", re.M)


class BenchError(Exception):
    """A simulation, or a number read from it, that the figures cannot rest on."""


# ENVIRONMENT

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set, so this is not a run of signoff")
    return value


def mismatch_seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text:
        raise BenchError("SIGNOFF_SEED is empty: the block decks have no mismatch to measure "
                         "a spread from, so run the bench with 2 or more samples")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"SIGNOFF_SEED is {text!r}, not a positive integer")
    return int(text)


def netlist_kind(netlist):
    """'extracted' when signoff gave the drawn array, else 'schematic'."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt cell_array\b", text, re.M | re.I):
        raise BenchError(f"{netlist} holds no cell_array")
    return "extracted" if re.search(r"^\* cell_array, extracted", text, re.M) else "schematic"


# SIMULATION

def compose(template, header, netlist):
    """The deck with signoff's models and cells included under its title line."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in "*.":
        raise BenchError("a block deck must begin with its title line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def analyses(log):
    """Rows of each analysis that ended, in order, and whether the control block ran to its end."""
    rows, ended = [], False
    for line in log.splitlines():
        match = ROWS.match(line.strip())
        if match:
            if ended:
                raise BenchError("an analysis ran after the control block")
            rows.append(int(match[1]))
        elif line.strip() == CONTROL_DONE:
            ended = True
    return rows, ended


def judge(name, log, expected):
    """Raise unless every analysis of the deck ended with its rows and ngspice reported no failure."""
    found = failures(log)
    if found:
        raise BenchError(f"{name}: ngspice failed ({found[0]})")
    rows, ended = analyses(log)
    if rows != expected:
        raise BenchError(f"{name}: analyses ended with rows {rows}, expected {expected}")
    if not ended:
        raise BenchError(f"{name}: the control block did not run to its end")


def stepped(log):
    """True when an operating point of the deck needed gmin or source stepping."""
    return bool(STEPPING.search(log))


def simulate(name, folder, header, netlist):
    """Run benches/NAME.sp at the corner and sample in folder and return its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(compose((BENCHES / f"{name}.sp").read_text(), header, netlist))
    log_file = Path(folder) / f"{name}.log"
    log_file.unlink(missing_ok=True)

    # ngspice writes its output and its warnings to one file in the order they happen. Read
    # from two pipes, the warnings were appended behind the output and seemed to follow the
    # control block.
    done = subprocess.run(["ngspice", "-b", "-o", log_file.name, deck.name], cwd=folder,
                          capture_output=True, text=True)
    if not log_file.exists():
        raise BenchError(f"{name}: ngspice wrote no log ({(done.stderr or done.stdout).strip()[-200:]})")
    log = log_file.read_text()
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log_file}")
    try:
        judge(name, log, ANALYSES[name])
    except BenchError as error:
        raise BenchError(f"{error}; see {log_file}") from None
    return log


# READING THE LOGS

def printed(log):
    """Values of the 'name = number' lines that ngspice's print writes, by lower-case name."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name = match[1].lower()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{name} is {match[2]}")
        values[name] = value
    return values


def value(values, name):
    if name not in values:
        raise BenchError(f"no value printed for {name}")
    return values[name]


def sweeps(log, tag):
    """Rows of numbers that the deck echoed after tag, by the label that follows it.

    ngspice quotes an echoed line that holds a vector, so the quotes are dropped.
    """
    rows = {}
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != tag:
            continue
        label = words[1] if len(words) > 1 and tag == "sweep_out" else ""
        numbers = words[2:] if label else words[1:]
        if label in rows:
            raise BenchError(f"{tag} {label} is echoed twice".rstrip())
        try:
            row = np.array([float(word) for word in numbers])
        except ValueError:
            raise BenchError(f"{tag} {label}: a value that is not a number") from None
        if row.size < 2 or not np.all(np.isfinite(row)):
            raise BenchError(f"{tag} {label}: expected a sweep of finite numbers")
        rows[label] = row
    return rows


# BLOCK FIGURES

def midscale(values):
    """Unit current and spread, CALDAC bits and spread, loads and spread from model_midscale.sp."""
    currents, units = [], []
    for copy in range(1, ARRAY_COPIES + 1):
        for cell, size in CELL_UNITS.items():
            currents.append(value(values, f"v.xa{copy}.v{cell}#branch"))
            units.append(size)
    currents, units = np.array(currents), np.array(units)
    if np.any(currents <= 0):
        raise BenchError("a cell carries no current into its output")
    unit = currents.sum() / units.sum()
    spread = (currents / (units * unit) - 1) * np.sqrt(units)

    bits = np.array([[value(values, f"v.xc{copy}.vc{bit}#branch") for bit in range(CALDAC_BITS)]
                     for copy in range(1, CALDAC_COPIES + 1)])
    if np.any(bits <= 0):
        raise BenchError("a CALDAC bit carries no current into its output")
    weights = bits.mean(axis=0)
    bit_spread = (bits / weights - 1) * np.sqrt(2.0 ** np.arange(CALDAC_BITS))

    vdd = value(values, "vdd")
    loads = np.array([(vdd - value(values, f"xl{copy}.{side}")) / MIDSCALE_LOAD_A
                      for copy in range(1, LOAD_PAIRS + 1) for side in ("outp", "outn")])
    if np.any(loads <= 0):
        raise BenchError("a load has no voltage across it")

    return {
        "vdd_v": vdd,
        "reference_v": value(values, "out"),
        "unit_ua": unit * 1e6,
        # The pooled mean takes one degree of freedom, and each bit mean one more.
        "unit_sigma": math.sqrt(np.sum(spread ** 2) / (spread.size - 1)),
        "unit_samples": spread.size,
        "caldac_ua": [float(weight) * 1e6 for weight in weights],
        "caldac_sigma": math.sqrt(np.sum(bit_spread ** 2) / (bit_spread.size - CALDAC_BITS)),
        "caldac_samples": bit_spread.size,
        "load_ohm": float(loads.mean()),
        "load_sigma": float(loads.std(ddof=1) / loads.mean()),
        "load_samples": loads.size,
    }


def rout(values):
    """DC output resistance of one unit in MOhm from model_rout.sp."""
    step = value(values, "tail_high") - value(values, "tail_low")
    if not step > 0:
        raise BenchError(f"tu0 current does not rise with its tail voltage ({step:g} A)")
    return UNARY_UNITS * ROUT_STEP_V / step / 1e6


def crossing(vin, vout):
    """Input (V) where a rising transfer crosses zero, and the slope there."""
    if vin.shape != vout.shape or np.any(np.diff(vin) <= 0):
        raise BenchError("the sweep input does not rise from point to point")
    if np.any(np.diff(vout) <= 0):
        raise BenchError("a preamp output does not rise with its input")
    if not vout[0] < 0 < vout[-1]:
        raise BenchError("a preamp offset lies outside the sweep")
    index = int(np.searchsorted(vout, 0.0))
    slope = (vout[index] - vout[index - 1]) / (vin[index] - vin[index - 1])
    return float(vin[index - 1] - vout[index - 1] / slope), float(slope)


def offset(log):
    """Offset sigma (mV, about zero) and mean gain of the preamp copies of model_offset.sp."""
    vin = sweeps(log, "sweep_in").get("")
    if vin is None:
        raise BenchError("no sweep input echoed")
    if vin.size != SWEEP_POINTS:
        raise BenchError(f"the sweep input has {vin.size} points, not {SWEEP_POINTS}")
    outputs = sweeps(log, "sweep_out")
    missing = [str(copy) for copy in range(1, PREAMP_COPIES + 1) if str(copy) not in outputs]
    if missing or len(outputs) != PREAMP_COPIES:
        raise BenchError(f"expected {PREAMP_COPIES} preamp sweeps, missing {', '.join(missing)}")
    found = np.array([crossing(vin, outputs[str(copy)]) for copy in range(1, PREAMP_COPIES + 1)])
    offsets, gains = found[:, 0], found[:, 1]
    return math.sqrt(np.mean(offsets ** 2)) * 1e3, float(gains.mean())


def noise(values):
    """Input-referred rms noise in uV and the preamp gain from model_noise.sp."""
    output, gain = value(values, "onoise_total"), value(values, "gain")
    if not (output > 0 and gain > 0):
        raise BenchError("the noise or the gain of the comparator is not positive")
    return output / gain * 1e6, gain


# MODEL

def parameters(corner, kind, blocks, rout_mohm, offset_mv, noise_uv):
    return model.Parameters(
        corner=corner, netlist=kind, vdd_v=blocks["vdd_v"], reference_v=blocks["reference_v"],
        unit_ua=blocks["unit_ua"], unit_sigma=blocks["unit_sigma"], unit_rout_mohm=rout_mohm,
        caldac_ua=blocks["caldac_ua"], caldac_sigma=blocks["caldac_sigma"],
        load_ohm=blocks["load_ohm"], load_sigma=blocks["load_sigma"],
        offset_sigma_mv=offset_mv, noise_uv=noise_uv)


def statistics(results):
    for name in ("inl_before", "inl_after", "sfdr_fs3_db"):
        values = np.asarray(results[name], dtype=float)
        if values.shape != (MONTE_CARLO_SAMPLES,) or not np.all(np.isfinite(values)):
            raise BenchError(f"the model returned no {MONTE_CARLO_SAMPLES} finite values of {name}")
    return {
        "inl_before_worst_lsb": float(np.max(results["inl_before"])),
        "inl_before_p999_lsb": float(np.percentile(results["inl_before"], 99.9)),
        "inl_worst_lsb": float(np.max(results["inl_after"])),
        "inl_p999_lsb": float(np.percentile(results["inl_after"], 99.9)),
        "cal_err_samples": int(np.count_nonzero(results["cal_err"])),
        "sfdr_fs3_db": float(np.min(results["sfdr_fs3_db"])),
        "sfdr_fs3_median_db": float(np.median(results["sfdr_fs3_db"])),
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder, header, netlist = setting("DIR"), setting("HEADER"), setting("NETLIST")
    corner, seed = setting("CORNER"), mismatch_seed()
    kind = netlist_kind(netlist)

    # BLOCK DECKS
    logs = {name: simulate(name, folder, header, netlist) for name in ANALYSES}
    blocks = midscale(printed(logs["model_midscale"]))
    rout_mohm = rout(printed(logs["model_rout"]))
    offset_mv, preamp_gain = offset(logs["model_offset"])
    noise_uv, noise_gain = noise(printed(logs["model_noise"]))

    # PARAMETER FILE
    path = Path(folder) / PARAMETER_FILE
    model.save_parameters(parameters(corner, kind, blocks, rout_mohm, offset_mv, noise_uv), path)
    params = model.load_parameters(path)

    # MONTE CARLO
    # The model's draws follow signoff's seed, so every mismatch sample repeats exactly.
    results = model.monte_carlo(params, samples=MONTE_CARLO_SAMPLES, seed=seed)
    figures = statistics(results)
    np.savetxt(Path(folder) / SAMPLES_FILE,
               np.column_stack([results["inl_before"], results["inl_after"],
                                results["sfdr_fs3_db"], results["cal_err"]]),
               header="inl_before_lsb inl_after_lsb sfdr_fs3_db cal_err", comments="")

    # FROM THE BLOCK DECKS
    # model_rout.sp
    print(f"rout_unit_mohm = {rout_mohm:.6g}")

    # model_midscale.sp
    print(f"unit_ua = {blocks['unit_ua']:.6g}")
    print(f"unit_sigma_pct = {blocks['unit_sigma'] * 100:.6g}")
    print(f"unit_samples = {blocks['unit_samples']}")
    print(f"caldac_lsb_ua = {sum(blocks['caldac_ua']) / 127:.6g}")
    print(f"caldac_sigma_pct = {blocks['caldac_sigma'] * 100:.6g}")
    print(f"caldac_samples = {blocks['caldac_samples']}")
    print(f"load_ohm = {blocks['load_ohm']:.6g}")
    print(f"load_sigma_pct = {blocks['load_sigma'] * 100:.6g}")
    print(f"load_samples = {blocks['load_samples']}")

    # model_offset.sp
    print(f"offset_sigma_mv = {offset_mv:.6g}")
    print(f"offset_samples = {PREAMP_COPIES}")
    print(f"preamp_gain = {preamp_gain:.6g}")

    # model_noise.sp
    print(f"noise_uv = {noise_uv:.6g}")
    print(f"noise_gain = {noise_gain:.6g}")

    # FROM THE MODEL
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    print(f"model_seed = {seed}")
    print(f"stepped_decks = {sum(stepped(log) for log in logs.values())}")
    print(f"cpu_s = {cpu_seconds():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError) as error:
        sys.exit(f"model: {error}")

"""Reading the waveform tables and logs that the testbenches write."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from azocaldac.measure import MeasureError


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names asked for (and "time").
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")

    try:
        data = np.array([[float(word) for word in row.split()] for row in rows if row.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a line that is not all numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a finite number")

    table = {name: data[:, header.index(name)] for name in ["time", *names]}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise from row to row")
    return table


def read_values(path, names, noun, quantity):
    """Positive values by name from a file of 'name value' lines, each name
    exactly once. noun and quantity name an entry in the messages (cell, current)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the deck did not reach its {noun} {quantity}s")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a {noun} name and a {quantity}, got {line!r}")
        name, text = fields
        if name not in names:
            raise MeasureError(f"{path}:{number}: unknown {noun} {name!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {noun} {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: {name} is {text}, not a positive {quantity}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {quantity} for {', '.join(missing)}")
    return values

def window_mean(table, name, start, stop):
    """Time average of one column between start and stop."""
    time, value = table["time"], table[name]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / (stop - start))


def first_rise(table, name, threshold, after=0.0):
    """Time the column first rises through threshold after a given time."""
    time, value = table["time"], table[name]
    above = (value > threshold) & (time > after)
    index = int(np.argmax(above))
    if not above[index]:
        raise MeasureError(f"{name}: never rises through {threshold:.3g}")
    if index == 0:
        return float(time[0])
    share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def read_log(log):
    try:
        return Path(log).read_text(errors="replace")
    except OSError:
        raise MeasureError(f"{log}: cannot be read") from None


def cpu_seconds(log):
    """Analysis time that ngspice reported in the run log."""
    text = read_log(log)
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)
    if not found:
        raise MeasureError(f"{log}: ngspice reported no analysis time")
    return float(found[-1])


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def deck_lines(path):
    """Lines of a deck and the files it includes by a relative path, continuations joined."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise MeasureError(f"{path}: cannot be read") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2 and not words[1].startswith("/"):
            expanded.extend(deck_lines(path.parent / words[1].strip("'\"")))
        else:
            expanded.append(line)
    return expanded


def mos_count(deck):
    """MOS instances of the flattened circuit, each m-multiplied instance once.

    A merged device with m=16 is one device evaluation a time step, which is
    what the count is for.
    """
    bodies, top, current = {}, [], None
    for line in deck_lines(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"{deck}: subcircuit in a subcircuit or without a name")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{deck}: .ends without .subckt")
            current = None
        elif keyword == ".control":
            break
        elif keyword.startswith("x"):
            names = [word.lower() for word in words[1:] if "=" not in word]
            if not names:
                raise MeasureError(f"{deck}: instance without a subcircuit: {line}")
            (top if current is None else bodies[current]).append(names[-1])
    if current is not None:
        raise MeasureError(f"{deck}: subcircuit {current} is never ended")

    counts = {}

    def count(name, path):
        if name in MOS_MODELS:
            return 1
        if name in path:
            raise MeasureError(f"{deck}: subcircuit {name} instantiates itself")
        if name not in bodies:
            return 0
        if name not in counts:
            counts[name] = sum(count(child, path + (name,)) for child in bodies[name])
        return counts[name]

    total = sum(count(name, ()) for name in top)
    if total == 0:
        raise MeasureError(f"{deck}: no MOS device in the circuit")
    return total


def post(script, wave_file, columns, figures):
    """Print the figures of one testbench run in $SIGNOFF_DIR, or exit with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / wave_file, columns)
        result = figures(table)
        result["cpu_s"] = cpu_seconds(folder / "run.log")
        result["mos_count"] = mos_count(folder / "run.sp")
    except MeasureError as error:
        sys.exit(f"{script}: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

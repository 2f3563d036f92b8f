#!/usr/bin/env python3
"""Table of the model testbench's runs over corners and mismatch samples."""
import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

COLUMNS = ("offset_sigma_mv", "preamp_gain", "noise_uv", "inl_worst_lsb", "sfdr_fs3_db")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class SweepError(Exception):
    """A run folder that the table cannot be made from."""


def figures(path):
    """The 'name = number' lines of one run's command log, or the reason the run failed."""
    if not path.exists():
        raise SweepError(f"{path} is missing")
    text = path.read_text()
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SweepError(f"{path}: {match[1]} is {match[2]!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: {match[1]} is {match[2]}")
        values[match[1]] = value
    if not values:
        return None, (text.strip().splitlines() or ["empty command log"])[-1]
    missing = [name for name in ("stepped_decks", *COLUMNS) if name not in values]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return values, ""


def stepped_decks(run, count):
    """Names of the decks of a run whose operating point needed stepping, checked against its count."""
    names = []
    for name in bench.ANALYSES:
        log = run / f"{name}.log"
        if not log.exists():
            raise SweepError(f"{log} is missing")
        if bench.stepped(log.read_text()):
            names.append(name)
    if len(names) != count:
        raise SweepError(f"{run}: {len(names)} deck logs show stepping, the testbench counted {count:g}")
    return names


def table(folder, corners, samples, direct):
    """Rows of corner, sample, verdict and figures, and the number of runs that break the rule."""
    rows, bad = [], 0
    for corner in corners:
        for sample in range(1, samples + 1):
            run = Path(folder) / f"{corner}_sample_{sample}"
            values, reason = figures(run / "command.log")
            if values is None:
                rows.append([corner, str(sample), f"failed: {reason}"])
                bad += 1
                continue
            names = stepped_decks(run, values["stepped_decks"])
            verdict = "stepped: " + ", ".join(names) if names else "converged"
            bad += any(name in direct for name in names)
            rows.append([corner, str(sample), verdict, *(f"{values[name]:.4g}" for name in COLUMNS)])
    return rows, bad


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the model folder of a signoff sim run")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--direct", default="model_offset",
                        help="decks that must converge without gmin or source stepping")
    arguments = parser.parse_args(argv)
    direct = arguments.direct.split(",")
    unknown = [name for name in direct if name not in bench.ANALYSES]
    if unknown:
        sys.exit(f"model_sweep: no deck {', '.join(unknown)}")

    try:
        rows, bad = table(arguments.folder, arguments.corners.split(","), arguments.samples, direct)
    except SweepError as error:
        sys.exit(f"model_sweep: {error}")

    print("| corner | sample | verdict | " + " | ".join(COLUMNS) + " |")
    print("|---" * (3 + len(COLUMNS)) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    clean = sum(row[2] == "converged" for row in rows)
    print(f"{clean} of {len(rows)} runs converged without gmin or source stepping in every deck")
    print(f"{len(rows) - bad} of {len(rows)} runs ran and needed no stepping in {', '.join(direct)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

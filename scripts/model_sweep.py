#!/usr/bin/env python3
"""Table of the model testbench's runs over corners and mismatch samples."""
import argparse
import math
import re
import sys
from pathlib import Path

COLUMNS = ("stepped_decks", "offset_sigma_mv", "preamp_gain", "noise_uv", "inl_worst_lsb", "sfdr_fs3_db")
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
    missing = [name for name in COLUMNS if name not in values]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return values, ""


def table(folder, corners, samples):
    """Rows of corner, sample, verdict and figures, and the number of runs that did not pass."""
    rows, bad = [], 0
    for corner in corners:
        for sample in range(1, samples + 1):
            values, reason = figures(Path(folder) / f"{corner}_sample_{sample}" / "command.log")
            if values is None:
                verdict, numbers = f"failed: {reason}", []
            else:
                verdict = "converged" if values["stepped_decks"] == 0 else "stepped"
                numbers = [f"{values[name]:.4g}" for name in COLUMNS]
            bad += verdict != "converged"
            rows.append([corner, str(sample), verdict, *numbers])
    return rows, bad


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the model folder of a signoff sim run")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--samples", type=int, default=20)
    arguments = parser.parse_args(argv)

    try:
        rows, bad = table(arguments.folder, arguments.corners.split(","), arguments.samples)
    except SweepError as error:
        sys.exit(f"model_sweep: {error}")

    print("| corner | sample | verdict | " + " | ".join(COLUMNS) + " |")
    print("|---" * (3 + len(COLUMNS)) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print(f"{len(rows) - bad} of {len(rows)} runs converged without gmin or source stepping")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

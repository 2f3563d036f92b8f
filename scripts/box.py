#!/usr/bin/env python3
"""Run the switch and write testbenches (or others) at every extreme of the specification's box."""
import argparse
import itertools
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/azocaldac.toml"
BENCHES = ("switch", "write", "step")
DEFAULT_BENCHES = ("switch", "write")

PROCESSES = ("ss", "ff", "sf", "fs")
SUPPLIES = (3.0, 3.6)
LOGIC_SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 105)
PASSIVES = ("wcs", "bcs")

# Figure, bench, and whether its worst value is the smallest
FIGURES = (
    ("margin_mv", "switch", True),
    ("unwritten", "write", False),
    ("raced", "write", False),
    ("gate_margin_v", "write", True),
    ("enable_margin_v", "write", True),
    ("rising_overlap_ns", "write", False),
    ("switch_delay_ns", "write", False),
    ("vdrv_droop_mv", "step", False),
    ("feedthrough_lsb", "step", False),
    ("feedthrough_up_lsb", "step", False),
    ("feedthrough_down_lsb", "step", False),
    ("vbn_after_clock_uv", "step", False),
    ("settle_ns", "step", False),
    ("settle_clock_ns", "step", False),
)
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def corner_name(process, vdd, temp, passive):
    supply = f"{vdd:.1f}".replace(".", "v")
    return f"box_{process}_{supply}_{'m' if temp < 0 else 'p'}{abs(temp)}c_{passive}"


def corners(processes=PROCESSES):
    for process, vdd, temp, passive in itertools.product(processes, SUPPLIES, TEMPERATURES, PASSIVES):
        yield corner_name(process, vdd, temp, passive), process, vdd, temp, passive


def write_config(path, chosen):
    lines = [f'include = "{CONFIG}"', ""]
    for name, process, vdd, temp, passive in chosen:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passive}"',
            f'cap = "{passive}"',
            f'hbt = "{passive}"',
            f"params = {{vdig = {LOGIC_SUPPLIES[0]}}}",
            "",
        ]
    path.write_text("\n".join(lines))


def figures_of(run):
    """Figures printed by one run, from its simulator and post-processor logs."""
    found = {}
    for log in ("run.log", "post.log"):
        if (run / log).exists():
            found.update((name, float(value)) for name, value in FIGURE_LINE.findall((run / log).read_text(errors="replace")))
    return found


def summary(outs, expected, benches=DEFAULT_BENCHES):
    """Worst value of each figure of the benches run and where, and the runs that printed no figure."""
    rows, missing = [], []
    for figure, bench, smallest in FIGURES:
        if bench not in benches:
            continue
        values = []
        for out in outs:
            runs = sorted((out / "spec" / bench).glob("*")) if (out / "spec" / bench).is_dir() else []
            if len(runs) != expected:
                missing.append(f"{out.name}/{bench}: {len(runs)} runs, {expected} expected")
            for run in runs:
                value = figures_of(run).get(figure)
                if value is None:
                    missing.append(f"{out.name}/{bench}/{run.name}: no {figure}")
                else:
                    values.append((value, f"{run.name} ({out.name})"))
        if values:
            value, where = (min if smallest else max)(values)
            rows.append(f"| {figure} | {bench} | {value:.6g} | {where} | {len(values)} |")
    table = ["| figure | bench | worst | where | runs |", "|---|---|---|---|---|", *rows]
    return table, sorted(set(missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=list(PROCESSES), choices=PROCESSES)
    parser.add_argument("--corner", nargs="+", help="only these generated corners (for a short check)")
    parser.add_argument("--bench", nargs="+", default=list(DEFAULT_BENCHES), choices=BENCHES)
    parser.add_argument("--supply", nargs="+", type=float, default=list(SUPPLIES),
                        help="only these vdd extremes")
    parser.add_argument("--vdig", nargs="+", type=float, default=list(LOGIC_SUPPLIES))
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/box")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    chosen = [c for c in corners(args.process)
              if (not args.corner or c[0] in args.corner) and c[2] in args.supply]
    if not chosen:
        sys.exit("box: no corner chosen")
    config = out / "box.toml"
    write_config(config, chosen)

    # The logic supply is set by --at, which also overrides the write row's own point
    outs = []
    for vdig in args.vdig:
        run_out = out / f"vdig_{vdig:.2f}"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *args.bench,
                   "--corner", ",".join(c[0] for c in chosen), "--samples", str(args.samples),
                   "--at", f"vdig={vdig}", "-j", str(args.jobs), "--out", str(run_out.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        with open(out / f"vdig_{vdig:.2f}.log", "w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        outs.append(run_out)

    # samples 0 is one run without mismatch a corner
    table, missing = summary(outs, len(chosen) * max(args.samples, 1), args.bench)
    text = "\n".join(table) + "\n"
    if missing:
        text += "\nRuns without a figure:\n\n" + "\n".join(f"- {line}" for line in missing) + "\n"
    (out / "summary.md").write_text(text)
    print(text, end="")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

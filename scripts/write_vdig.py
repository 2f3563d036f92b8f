#!/usr/bin/env python3
"""Lowest vdig at which every driver latch and enable shifter still writes, over the write row's samples and corners."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/azocaldac.toml"
CORNERS = ("write_ss", "write_sf")
UNWRITTEN = re.compile(r"^unwritten = (\d+)\s*$", re.M)


def unwritten_counts(out, expected):
    """Unwritten latches of every write run under out; a run that printed none stops the search."""
    runs = sorted((out / "spec" / "write").glob("*"))
    if len(runs) != expected:
        sys.exit(f"write_vdig: {out} holds {len(runs)} runs, {expected} expected")
    counts = {}
    for run in runs:
        log = run / "post.log"
        found = UNWRITTEN.findall(log.read_text(errors="replace")) if log.exists() else []
        if len(found) != 1:
            sys.exit(f"write_vdig: {run} printed no unwritten count")
        counts[run.name] = int(found[0])
    return counts


def writes(vdig, samples, jobs, out):
    """True when no run at this vdig left a latch unwritten."""
    folder = out / f"vdig_{vdig:.3f}_samples_{samples}"
    command = ["signoff", "sim", CONFIG, "write", "--corner", ",".join(CORNERS), "--samples", str(samples),
               "--at", f"vdig={vdig:.3f}", "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    with open(str(folder) + ".log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    counts = unwritten_counts(folder, samples * len(CORNERS))
    failed = sorted(name for name, count in counts.items() if count)
    print(f"vdig {vdig:.3f} V, {samples} samples: " + (f"missed in {', '.join(failed)}" if failed else "every latch written"),
          flush=True)
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low", type=float, default=0.80)
    parser.add_argument("--high", type=float, default=1.08)
    parser.add_argument("--step", type=float, default=0.02, help="resolution of the search in V")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--screen", type=int, default=2, help="samples of the bisection's cheap look at each point")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/write_vdig")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # Bisect on a few samples, then confirm the point found on all of them,
    # stepping up while the confirmation fails
    low, high, low_failed = args.low, args.high, False
    while high - low > args.step + 1e-9:
        middle = round((low + high) / 2, 3)
        if writes(middle, args.screen, args.jobs, out):
            high = middle
        else:
            low, low_failed = middle, True
    while not writes(high, args.samples, args.jobs, out):
        low, high, low_failed = high, round(high + args.step, 3), True
        if high > args.high + 1e-9:
            print(f"write_vdig_v: above {args.high:.3f}")
            return 1
    below = f"fails at {low:.3f}" if low_failed else f"{low:.3f} was not run, so the lowest point may lie below"
    print(f"write_vdig_v = {high:.3f}\n{below}")
    (out / "summary.txt").write_text(f"write_vdig_v = {high:.3f}\n{below}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
DESIGN = "azocaldac_logic"
STAGES = Path("ihp-sg13g2") / DESIGN / "base"
RESULTS = BUILD / "results" / STAGES
LOGS = BUILD / "logs" / STAGES
REPORTS = BUILD / "reports" / STAGES
TONE_BENCH = ROOT / "tests" / "logic" / "tone_activity.sv"
TONE_SCOPE = "tone_activity/dut"
CORES = 2                                  # CI runs the flow beside six ngspice runs
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
LEAST_ANNOTATED = 0.95                     # share of pins with activity from the simulation


class FlowError(Exception):
    pass


# PARSING

def last_number(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    try:
        value = float(found[-1])
    except ValueError:
        raise FlowError(f"{what}: '{found[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {found[-1]}")
    return value


def worst_slacks(text):
    """(setup, hold) in ns from report_worst_slack."""
    setup = last_number(r"^worst slack max (\S+)\s*$", text, "worst setup slack")
    hold = last_number(r"^worst slack min (\S+)\s*$", text, "worst hold slack")
    return setup, hold


def unannotated_nets(text):
    return int(last_number(r"^unannotated_nets = (\d+)\s*$", text, "count of nets without parasitics"))


def drc_violations(report, log):
    """Violations listed in the router's final report, which must agree with its log."""
    listed = len(re.findall(r"^violation type:", report, flags=re.MULTILINE))
    counted = int(last_number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log,
                              "violation count in the route log"))
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the route log counts {counted}")
    return listed


def antenna_violations(log):
    return int(last_number(r"\[INFO ANT-0002\] Found (\d+) net violations", log,
                           "antenna check in the route log"))


def unrouted_nets(log):
    return int(last_number(r"^Unrouted nets: (\d+)\s*$", log, "unrouted net count in the route log"))


def total_power_mw(text):
    watts = last_number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", text, "total power")
    return 1e3 * watts


def annotated_share(text):
    annotated = last_number(r"^vcd\s+(\d+)\s*$", text, "pins annotated from the VCD")
    missing = last_number(r"^unannotated\s+(\d+)\s*$", text, "unannotated pins")
    if annotated + missing == 0:
        raise FlowError("the activity report counts no pins")
    return annotated / (annotated + missing)


def tone_mismatches(text):
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    if failed:
        raise FlowError("the tone testbench failed: " + failed[0])
    last_number(r"^tone_cycles = (\d+)\s*$", text, "tone length")
    return int(last_number(r"^mismatches = (\d+)\s*$", text, "output check of the tone"))


# STEPS

def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        sys.stderr.write("\n".join(text.splitlines()[-30:]) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")
    return text


def tool_folder(name, default):
    folder = Path(os.environ.get(name, default))
    if not folder.is_dir():
        raise FlowError(f"{name} ({folder}) is not a folder")
    return folder


def run_flow(flow_home, pdk_root):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), FLOW_HOME=str(flow_home))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={CORES}", "finish"]
    run(command, BUILD / "flow.log", env)


def simulate_tone(liberty):
    folder = BUILD / "tone"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.v"
    image = folder / "tone_activity.vvp"
    vcd = folder / "tone_activity.vcd"

    # The kit's cell models use specify constructs that Icarus rejects, so the
    # netlist is simulated with models that Yosys writes from the Liberty functions.
    run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr {cells}"],
        folder / "cells.log")
    run(["iverilog", "-g2012", "-s", "tone_activity", "-o", str(image),
         str(TONE_BENCH), str(RESULTS / "6_final.v"), str(cells)], folder / "compile.log")
    log = run(["vvp", "-n", str(image), f"+vcd={vcd}"], folder / "tone.log", cwd=folder)
    mismatches = tone_mismatches(log)
    if mismatches:
        raise FlowError(f"the routed netlist gave {mismatches} wrong samples in the tone")
    return vcd


def opensta(script, name, **settings):
    folder = BUILD / "sta" / name
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_NETLIST=str(RESULTS / "6_final.v"), FLOW_SPEF=str(RESULTS / "6_final.spef"),
               FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_REPORTS=str(folder),
               **{f"FLOW_{key.upper()}": str(value) for key, value in settings.items()})
    return run(["sta", "-no_splash", "-exit", str(FLOW / script)], folder / "sta.log", env), folder


def corner_timing(corner, liberty):
    log, folder = opensta("timing.tcl", corner, liberty=liberty)
    if unannotated := unannotated_nets(log):
        raise FlowError(f"{corner}: {unannotated} driven nets have no parasitics")
    warnings = (folder / "check_setup.rpt").read_text().strip()
    if warnings:
        raise FlowError(f"{corner}: check_setup warns: {warnings.splitlines()[0]}")
    return worst_slacks(log)


def violations():
    log = (LOGS / "5_2_route.log").read_text(errors="replace")
    report = (REPORTS / "5_route_drc.rpt").read_text(errors="replace")
    return drc_violations(report, log) + antenna_violations(log) + unrouted_nets(log)


def logic_power(liberty, vcd):
    log, _ = opensta("power.tcl", "power", liberty=liberty, vcd=vcd, scope=TONE_SCOPE)
    share = annotated_share(log)
    if share < LEAST_ANNOTATED:
        raise FlowError(f"only {100 * share:.1f}% of pins have activity from the tone")
    return total_power_mw(log)


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the logic and its figures.")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the last run in build/flow again without running the flow")
    args = parser.parse_args()

    for tool in ("make", "yosys", "openroad", "sta", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = tool_folder("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = tool_folder("PDK_ROOT", "/opt/pdk")
    libraries = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: libraries / name for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    start = time.monotonic()
    if not args.measure_only:
        run_flow(flow_home, pdk_root)
    flow_seconds = time.monotonic() - start
    for folder in ("sta", "tone"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)

    # TIMING, ONE CORNER AT A TIME
    slacks = [corner_timing(corner, liberty[corner]) for corner in ("slow", "fast")]
    for corner, (setup, hold) in zip(("slow", "fast"), slacks):
        sys.stderr.write(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns\n")

    # ROUTING
    count = violations()

    # POWER OF THE TONE
    power = logic_power(liberty["typical"], simulate_tone(liberty["typical"]))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"flow {flow_seconds:.0f} s, all {time.monotonic() - start:.0f} s, "
                     f"CPU {usage.ru_utime + usage.ru_stime:.0f} s\n")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print(f"violations = {count}")
    print(f"logic_power_mw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)

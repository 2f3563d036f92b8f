#!/usr/bin/env python3

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
COSIM = "azocaldac_cosim.sv"


class BenchError(Exception):
    pass


def sources():
    files = sorted(path for path in RTL.glob("*.sv") if path.name != COSIM)
    if not files:
        raise BenchError(f"no RTL in {RTL}")
    return files


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def compile_and_run(top, files, folder, plusargs=()):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files], folder)
    return run(["vvp", "-n", str(image)] + list(plusargs), folder)


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not CASES.is_file():
        raise BenchError(f"no cases file {CASES}")

    with tempfile.TemporaryDirectory(prefix="logic_") as name:
        folder = Path(name)

        # COSIM WRAPPER
        compile_target = folder / "azocaldac_cosim.vvp"
        run(["iverilog", "-g2012", "-s", "azocaldac_cosim", "-o", str(compile_target)]
            + [str(path) for path in sources()] + [str(RTL / COSIM)], folder)

        # SELF-CHECKING BENCH
        bench_log = compile_and_run("logic_bench", sources() + [TESTS / "logic_bench.sv"], folder,
                                    [f"+cases={CASES}"])
        failures = figure(bench_log, "failures")
        checks = figure(bench_log, "checks")
        if checks == 0:
            raise BenchError("the logic bench made no checks")

        # RESET TEST
        reset_log = compile_and_run("reset_test", sources() + [TESTS / "reset_test.sv"], folder)
        unknowns = figure(reset_log, "reset_unknowns")

    failed = [line for line in (bench_log + reset_log).splitlines() if line.startswith("FAIL")]
    for line in failed[:40]:
        sys.stderr.write(line + "\n")
    if len(failed) > 40:
        sys.stderr.write(f"{len(failed) - 40} more failure lines\n")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.stderr.write(f"logic bench: {error}\n")
        sys.exit(1)

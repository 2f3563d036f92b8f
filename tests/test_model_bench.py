import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UNIT = 4e-6
CELLS = bench.CELL_UNITS


def print_line(name, value):
    return f"{name} = {value:.10e}"


def midscale_log(cells=None, bits=None, loads=None, vdd=3.3):
    """The print lines of model_midscale.sp, ideal unless given."""
    lines = ["No. of Data Rows : 1", print_line("out", vdd - 0.54), print_line("vdd", vdd)]
    for copy in range(1, bench.ARRAY_COPIES + 1):
        for cell, units in CELLS.items():
            current = (cells or {}).get((copy, cell), units * UNIT)
            lines.append(print_line(f"v.xa{copy}.v{cell}#branch", current))
    for copy in range(1, bench.CALDAC_COPIES + 1):
        for bit in range(bench.CALDAC_BITS):
            current = (bits or {}).get((copy, bit), 0.5e-6 * 2 ** bit)
            lines.append(print_line(f"v.xc{copy}.vc{bit}#branch", current))
    for copy in range(1, bench.LOAD_PAIRS + 1):
        for side in ("outp", "outn"):
            ohm = (loads or {}).get((copy, side), 1000.0)
            lines.append(print_line(f"xl{copy}.{side}", vdd - ohm * bench.MIDSCALE_LOAD_A))
    return "\n".join(lines) + "\n"


def offset_log(offsets, gain=14.0):
    vin = np.arange(-40, 41) * 1e-3
    lines = ['"sweep_in ' + " ".join(f"{v:g}" for v in vin) + '"']
    for copy, offset in enumerate(offsets, 1):
        vout = gain * (vin - offset)
        lines.append(f'"sweep_out {copy} ' + " ".join(f"{v:g}" for v in vout) + '"')
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

def test_printed_reads_ngspice_print_lines():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 1\n"
           "v.xa1.vu0#branch = 6.3455381530e-05\n"
           "xl3.outp = 2.4118118135e+00\n"
           "onoise_total = 2.0591260658e-03\n"
           "Note: Simulation executed from .control section \n")
    assert bench.printed(log) == {"v.xa1.vu0#branch": 6.3455381530e-05,
                                  "xl3.outp": 2.4118118135,
                                  "onoise_total": 2.0591260658e-03}


def test_ideal_midscale_gives_exact_figures():
    blocks = bench.midscale(bench.printed(midscale_log()))
    assert blocks["unit_ua"] == pytest.approx(4.0)
    assert blocks["unit_sigma"] == pytest.approx(0, abs=1e-9)
    assert blocks["caldac_ua"] == pytest.approx([0.5 * 2 ** k for k in range(7)])
    assert blocks["load_ohm"] == pytest.approx(1000)
    assert blocks["reference_v"] == pytest.approx(2.76)
    assert (blocks["unit_samples"], blocks["caldac_samples"], blocks["load_samples"]) == (160, 84, 40)


def test_unit_spread_is_scaled_to_one_unit():
    # one unary cell 1% high and one 1% low: two samples of +-0.04 in a pooled mean of 4 uA
    cells = {(3, "u5"): 16 * UNIT * 1.01, (3, "u6"): 16 * UNIT * 0.99}
    blocks = bench.midscale(bench.printed(midscale_log(cells=cells)))
    assert blocks["unit_ua"] == pytest.approx(4.0)
    assert blocks["unit_sigma"] == pytest.approx(math.sqrt(2 * 0.04 ** 2 / 159))


def test_caldac_spread_is_about_each_bit_mean():
    bits = {(1, 3): 4e-6 * 1.02, (2, 3): 4e-6 * 0.98}
    blocks = bench.midscale(bench.printed(midscale_log(bits=bits)))
    assert blocks["caldac_ua"][3] == pytest.approx(4.0)
    assert blocks["caldac_sigma"] == pytest.approx(math.sqrt(2 * (0.02 * math.sqrt(8)) ** 2 / 77))


def test_load_spread():
    loads = {(1, "outp"): 1010.0, (7, "outn"): 990.0}
    blocks = bench.midscale(bench.printed(midscale_log(loads=loads)))
    assert blocks["load_ohm"] == pytest.approx(1000)
    assert blocks["load_sigma"] == pytest.approx(math.sqrt(200 / 39) / 1000)


def test_rout_of_one_unit():
    log = "tail_low = 6.3000000000e-05\ntail_high = 6.3002000000e-05\n"
    assert bench.rout(bench.printed(log)) == pytest.approx(16 * 0.05 / 2e-9 / 1e6)


def test_crossing_of_a_linear_preamp():
    vin = np.arange(-40, 41) * 1e-3
    offset, slope = bench.crossing(vin, 14 * (vin - 2.5e-3))
    assert offset == pytest.approx(2.5e-3)
    assert slope == pytest.approx(14)


def test_offset_sigma_from_echoed_sweeps():
    offsets = [(-1) ** copy * 3e-3 for copy in range(bench.PREAMP_COPIES)]
    sigma_mv, gain = bench.offset(offset_log(offsets))
    assert sigma_mv == pytest.approx(3.0, rel=1e-4)
    assert gain == pytest.approx(14, rel=1e-4)


def test_noise_referred_to_the_input():
    noise_uv, gain = bench.noise(bench.printed("onoise_total = 2.1e-03\ngain = 1.4e+01\n"))
    assert noise_uv == pytest.approx(150)
    assert gain == 14


def test_statistics_of_the_monte_carlo():
    samples = bench.MONTE_CARLO_SAMPLES
    ramp = np.arange(samples) / samples
    results = {"inl_before": ramp, "inl_after": ramp / 2, "cal_err": ramp > 0.997,
               "sfdr_fs3_db": 60 + ramp}
    figures = bench.statistics(results)
    assert figures["inl_before_worst_lsb"] == pytest.approx(0.999)
    assert figures["inl_before_p999_lsb"] == pytest.approx(np.percentile(ramp, 99.9))
    assert figures["inl_worst_lsb"] == pytest.approx(0.4995)
    assert figures["cal_err_samples"] == 2
    assert figures["sfdr_fs3_db"] == pytest.approx(60)
    assert figures["sfdr_fs3_median_db"] == pytest.approx(60.4995)


def test_compose_puts_the_includes_under_the_title():
    deck = bench.compose("title line\nR1 a 0 1k\n.end\n", "/run/header.spice", "/run/cells.spice")
    assert deck.splitlines() == ["title line", '.include "/run/header.spice"',
                                 '.include "/run/cells.spice"', "R1 a 0 1k", ".end"]


def test_seed_comes_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert bench.mismatch_seed() == 2


def test_netlist_kind(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cell_array, extracted by the project\n.subckt cell_array vss\n.ends\n")
    assert bench.netlist_kind(path) == "extracted"
    path.write_text("* cell_array\n.subckt cell_array vss\n.ends\n")
    assert bench.netlist_kind(path) == "schematic"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_simulate_returns_the_log(tmp_path, monkeypatch):
    (tmp_path / "divider.sp").write_text(
        "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint b\n.endc\n.end\n")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    monkeypatch.setitem(bench.ANALYSES, "divider", [1])
    empty = tmp_path / "empty.spice"
    log = bench.simulate("divider", tmp_path, empty, empty)
    assert bench.value(bench.printed(log), "b") == pytest.approx(0.5)


FLOATING = "floating node\nV1 a 0 1\nR1 a b 1k\nC1 b c 1p\nC2 c 0 1p\n.control\nop\nprint b\n.endc\n.end\n"
LOOP = "voltage loop\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.control\nop\nprint a\n.endc\n.end\n"


def run_deck(tmp_path, monkeypatch, name, text, rows):
    (tmp_path / f"{name}.sp").write_text(text)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    monkeypatch.setitem(bench.ANALYSES, name, rows)
    empty = tmp_path / "empty.spice"
    return bench.simulate(name, tmp_path, empty, empty)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_operating_point_found_by_stepping_counts(tmp_path, monkeypatch):
    # The floating node makes the matrix singular until source stepping ends in a transient op.
    log = run_deck(tmp_path, monkeypatch, "floating", FLOATING, [1])
    assert bench.value(bench.printed(log), "b") == pytest.approx(1, abs=1e-5)
    assert bench.stepped(log)
    lines = log.splitlines()
    singular = next(k for k, line in enumerate(lines) if "singular matrix" in line)
    assert singular < lines.index("No. of Data Rows : 1")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_operating_point_that_fails_voids_the_deck(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="loop"):
        run_deck(tmp_path, monkeypatch, "loop", LOOP, [1])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_with_fewer_analyses_than_declared_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match=r"rows \[1\], expected \[1, 1\]"):
        run_deck(tmp_path, monkeypatch, "floating", FLOATING, [1, 1])


# JUDGING THE ANALYSES

def offset_deck_log(offsets, warnings=""):
    """The log of model_offset.sp as ngspice writes it, its warnings in place."""
    return ("Circuit: azocaldac model bench\nUsing KLU as Direct Linear Solver\n" + warnings
            + f"No. of Data Rows : {bench.SWEEP_POINTS}\n" + offset_log(offsets)
            + bench.CONTROL_DONE + " \n")


SINGULAR = ("Warning: singular matrix:  check node n.xbias.xmfollower_sink.nsg13_hv_nmos#GP\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n")


def test_sweep_after_a_singular_matrix_is_judged_by_its_rows():
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES, SINGULAR)
    bench.judge("model_offset", log, [bench.SWEEP_POINTS])
    assert bench.stepped(log)
    assert bench.offset(log)[0] == pytest.approx(2.0, rel=1e-4)


def test_deck_without_stepping():
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES)
    bench.judge("model_offset", log, [bench.SWEEP_POINTS])
    assert not bench.stepped(log)


def test_aborted_sweep_fails():
    # An aborted sweep prints the rows it has, but writes no row count.
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES)
    log = log.replace(f"No. of Data Rows : {bench.SWEEP_POINTS}\n", "dc simulation(s) aborted\n")
    with pytest.raises(bench.BenchError, match="aborted"):
        bench.judge("model_offset", log, [bench.SWEEP_POINTS])
    with pytest.raises(bench.BenchError, match=r"rows \[\]"):
        bench.judge("model_offset", log.replace("dc simulation(s) aborted\n", ""), [bench.SWEEP_POINTS])


def test_short_sweep_fails():
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES).replace("Data Rows : 81", "Data Rows : 40")
    with pytest.raises(bench.BenchError, match=r"rows \[40\], expected \[81\]"):
        bench.judge("model_offset", log, [bench.SWEEP_POINTS])


def test_truncated_log_fails():
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES)
    cut = log[:log.index('"sweep_out 20 ')]
    with pytest.raises(bench.BenchError, match="did not run to its end"):
        bench.judge("model_offset", cut, [bench.SWEEP_POINTS])
    with pytest.raises(bench.BenchError, match="missing 20"):
        bench.offset(cut)


def test_analysis_after_the_control_block_fails():
    log = offset_deck_log([2e-3] * bench.PREAMP_COPIES) + SINGULAR + "No. of Data Rows : 1\n"
    with pytest.raises(bench.BenchError, match="after the control block"):
        bench.judge("model_offset", log, [bench.SWEEP_POINTS])


def test_second_operating_point_missing_fails():
    log = ("No. of Data Rows : 1\ntail_low = 6.3e-05\nError: The operating point could not be simulated "
           "successfully.\ntail_high = 6.3e-05\n" + bench.CONTROL_DONE + "\n")
    with pytest.raises(bench.BenchError, match="operating point could not"):
        bench.judge("model_rout", log, [1, 1])
    with pytest.raises(bench.BenchError, match=r"rows \[1\], expected \[1, 1\]"):
        bench.judge("model_rout", log.replace("Error: The", "The"), [1, 1])


def test_missing_vector_fails():
    log = ("No. of Data Rows : 1\nWarning from checkvalid: vector gain is not available or has zero length.\n"
           + bench.CONTROL_DONE + "\n")
    with pytest.raises(bench.BenchError, match="vector gain"):
        bench.judge("model_noise", log, [1])


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(text):
    with pytest.raises(bench.BenchError, match=f"gain is {text}"):
        bench.printed(f"onoise_total = 2.0e-03\ngain = {text}\n")


def test_sweep_with_a_nan_fails():
    log = offset_log([1e-3] * bench.PREAMP_COPIES)
    line = next(line for line in log.splitlines() if line.startswith('"sweep_out 5 '))
    words = line.split()
    words[10] = "nan"
    with pytest.raises(bench.BenchError, match="sweep_out 5"):
        bench.offset(log.replace(line, " ".join(words)))


# MISSING OR GARBLED OUTPUT

def test_missing_cell_current_fails():
    log = midscale_log().replace("v.xa5.vb2#branch", "v.xa5.vb2_garbled")
    with pytest.raises(bench.BenchError, match="v.xa5.vb2#branch"):
        bench.midscale(bench.printed(log))


def test_garbled_number_fails():
    log = midscale_log().replace("xl4.outn = 2.7", "xl4.outn = 2.7x")
    with pytest.raises(bench.BenchError, match="xl4.outn"):
        bench.midscale(bench.printed(log))


def test_value_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.printed("gain = 1.0e+01\ngain = 1.1e+01\n")


def test_cell_without_current_fails():
    with pytest.raises(bench.BenchError, match="no current"):
        bench.midscale(bench.printed(midscale_log(cells={(1, "u0"): -1e-9})))


def test_rout_that_does_not_rise_fails():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.rout(bench.printed("tail_low = 6.3e-05\ntail_high = 6.3e-05\n"))


def test_missing_preamp_sweep_fails():
    log = offset_log([1e-3] * bench.PREAMP_COPIES)
    log = "\n".join(line for line in log.splitlines() if not line.startswith('"sweep_out 7 '))
    with pytest.raises(bench.BenchError, match="missing 7"):
        bench.offset(log)


def test_garbled_sweep_fails():
    log = offset_log([1e-3] * bench.PREAMP_COPIES).replace("sweep_out 3 ", "sweep_out 3 oops ")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.offset(log)


def test_offset_outside_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="outside the sweep"):
        bench.offset(offset_log([50e-3] * bench.PREAMP_COPIES))


def test_missing_noise_fails():
    with pytest.raises(bench.BenchError, match="onoise_total"):
        bench.noise(bench.printed("gain = 1.4e+01\n"))


@pytest.mark.parametrize("line", [
    "Error: no such device or model name n.x1.nsg13_hv_nmos",
    "Warning from checkvalid: vector q is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 3.37e-06",
    "Error: Could not find include file build/bulk/model_rout.cir",
])
def test_ngspice_failures_are_seen(line):
    assert bench.failures(f"No. of Data Rows : 1\n{line}\n") == [line]


def test_clean_log_has_no_failures():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Using KLU as Direct Linear Solver\nNo. of Data Rows : 1\n")
    assert bench.failures(log) == []


def test_empty_seed_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(bench.BenchError, match="no mismatch"):
        bench.mismatch_seed()


def test_statistics_with_a_missing_sample_fail():
    samples = bench.MONTE_CARLO_SAMPLES
    results = {"inl_before": np.zeros(samples), "inl_after": np.zeros(samples - 1),
               "cal_err": np.zeros(samples, dtype=bool), "sfdr_fs3_db": np.zeros(samples)}
    with pytest.raises(bench.BenchError, match="inl_after"):
        bench.statistics(results)


def test_bench_outside_signoff_exits_non_zero():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

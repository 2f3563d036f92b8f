import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac_post  # noqa: E402
from azocaldac import stimulus  # noqa: E402
from azocaldac.measure import MeasureError, resample, sfdr_db, tone_codes  # noqa: E402
from azocaldac.waves import cpu_seconds  # noqa: E402

NS = 1e-9
TAU = 1.36e-9
VDD, VDIG = 3.3, 1.2
RESET_NS, DONE_NS = 3001.0, 3001.0 + 213 * 40.0
HIGH_CELL_CODE = 96
DELAY_NS = 1.0                   # clock edge to output


def level(code, error):
    """Output level in LSB with one cell `error` LSB high from code 96."""
    return code + error * (code >= HIGH_CELL_CODE)


def synthetic(error=0.25, step_ns=0.1):
    """Waveforms of an ideal DAC with one high cell and a first-order output."""
    time = np.arange(0.0, stimulus.stop_ns() + 20.0, step_ns) * NS
    target = np.full(time.size, level(0, error))
    out = target.copy()
    code_at = np.zeros(time.size, dtype=int)
    for _, _, code, start, _ in stimulus.schedule():
        switch = (stimulus.output_time(start) + DELAY_NS) * NS
        after = time >= switch
        begin = np.interp(switch, time, out)
        target[after] = level(code, error)
        code_at[after] = code
        out[after] = target[after] + (begin - target[after]) * np.exp(-(time[after] - switch) / TAU)

    idiff = (8 * target - 1024) * 1e-6
    table = {
        "time": time,
        "outp": VDD - 1.2 - 4e-3 * out,
        "outn": VDD - 3.2 + 4e-3 * out,
        "vdd": np.full(time.size, VDD),
        "vdig": np.full(time.size, VDIG),
        "rst_n": np.where(time > RESET_NS * NS, VDIG, 0.0),
        "cal_done": np.where(time > DONE_NS * NS, VDIG, 0.0),
        "cal_err": np.zeros(time.size),
        "isup": np.full(time.size, -2e-3),
        "idig": np.full(time.size, -0.1e-3),
        "iloadp": 0.5e-3 + idiff / 2,
        "iloadn": 0.5e-3 - idiff / 2,
    }
    # The logic's outputs lead the switches by half a clock period
    lead = int(round(stimulus.CLOCK_NS / 2 / step_ns))
    entries = -(np.concatenate((code_at[lead:], np.full(lead, code_at[-1]))) >> 4) + 64
    for bit in range(7):
        table[f"c{bit}"] = VDIG * ((entries >> bit) & 1)
    return table


def cell_log(error=0.25, misread_ua=0.0):
    """Currents printed by the run, for the same DAC with the CALDAC left out.

    The synthetic outputs carry no table, so the CALDAC bits print no current.
    """
    unary = [64.0 + 8 * error / 2 * (k == HIGH_CELL_CODE // 16 - 1) for k in range(15)]
    unary[10] += misread_ua
    lines = [f"icell_u{k} = {current * 1e-6:.6e}" for k, current in enumerate(unary)]
    lines += [f"icell_b{k} = {4e-6 * 2 ** k:.6e}" for k in range(4)]
    lines += ["icell_sp = 4e-06"] + [f"ical_c{k} = 0" for k in range(7)]
    lines += ["rload_p_ohm = 1000.0", "rload_n_ohm = 1000.0"]
    return "\n".join(lines) + "\n"


def run(table, log=None):
    return dac_post.figures(table, cell_log() if log is None else log)


@pytest.fixture(scope="module")
def figures():
    return run(synthetic())


def test_calibration_cycles_and_error(figures):
    assert figures["cal_cycles"] == pytest.approx(213.0, abs=0.01)
    assert figures["cal_err"] == 0


def test_linearity_of_one_high_cell(figures):
    lsb = 255.25 / 255
    assert figures["inl_lsb"] == pytest.approx(96.25 / lsb - 96, abs=2e-3)
    assert figures["dnl_lsb"] == pytest.approx(1.25 / lsb - 1, abs=2e-3)


def test_table_entries_are_read_from_the_caldac_bits(figures):
    assert [figures[f"table{k}"] for k in range(1, 16)] == [-k for k in range(1, 16)]


def test_full_scale_current(figures):
    assert figures["fullscale_ua"] == pytest.approx(4 * 255.25, rel=1e-3)


def test_settling_of_a_first_order_output(figures):
    assert figures["settle_ns"] == pytest.approx(TAU * 1e9 * np.log(510), rel=0.01)
    assert figures["clock_to_output_ns"] == pytest.approx(DELAY_NS, abs=0.05)
    assert figures["settle_clock_ns"] == pytest.approx(DELAY_NS + TAU * 1e9 * np.log(510), rel=0.01)


def full_scale_hold():
    """Start and stop in seconds of the held code 255 of the step segment at the outputs."""
    rows = [row for row in stimulus.schedule() if row[0] == "step"]
    start = stimulus.output_time(rows[1][3])
    return start * NS, (start + rows[1][4]) * NS


def add_kick(table, at, size_lsb, width=0.5 * NS):
    """A square kick on the differential output, size in LSB of 8 mV."""
    kicked = dict(table)
    inside = (table["time"] >= at) & (table["time"] < at + width)
    kicked["outp"] = table["outp"] - 4e-3 * size_lsb * inside
    kicked["outn"] = table["outn"] + 4e-3 * size_lsb * inside
    return kicked


def test_first_order_output_has_no_feedthrough(figures):
    assert figures["feedthrough_lsb"] < 0.01


@pytest.mark.parametrize("size", [0.3, -0.3])
def test_small_kick_is_feedthrough_not_settling(size):
    start, stop = full_scale_hold()
    result = run(add_kick(synthetic(), start + 50 * NS, size))
    assert result["feedthrough_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["settle_ns"] == pytest.approx(TAU * 1e9 * np.log(510), rel=0.01)


def test_kick_late_in_the_hold_counts_in_settling():
    start, stop = full_scale_hold()
    result = run(add_kick(synthetic(), start + 60 * NS, 0.8))
    assert result["settle_ns"] == pytest.approx(60.5 - DELAY_NS, abs=0.05)
    assert result["settle_clock_ns"] == pytest.approx(60.5, abs=0.05)
    assert result["feedthrough_lsb"] == pytest.approx(0.8, abs=0.01)


def test_step_unsettled_at_the_end_of_its_hold_takes_the_whole_hold():
    start, stop = full_scale_hold()
    result = run(add_kick(synthetic(), stop - 0.3 * NS, 0.8, width=NS))
    assert result["settle_ns"] == pytest.approx((stop - start) / NS - DELAY_NS, abs=0.05)


def test_power(figures):
    assert figures["power_mw"] == pytest.approx(VDD * 2 + VDIG * 0.1, rel=1e-6)


def test_spectrum_matches_the_ideal_held_codes():
    table = synthetic(error=0.0)
    result = run(table, cell_log(error=0.0))
    codes = tone_codes(stimulus.TONE_SAMPLES, stimulus.TONE_BIN, stimulus.TONE_PHASE)
    starts = np.arange(codes.size) * 20e-9
    held = resample(np.column_stack((starts, starts + 20e-9 - 1e-13)).ravel(),
                    np.repeat(codes, 2).astype(float), 20e-9 / 32, 20e-9)
    assert result["sfdr_ideal_db"] == pytest.approx(56.31, abs=0.02)
    assert result["sfdr_db"] == pytest.approx(sfdr_db(held)[0], abs=0.5)


def test_model_builds_the_same_levels_from_the_printed_currents(figures):
    lsb = 255.25 / 255
    assert figures["model_inl_error_lsb"] < 0.005
    assert figures["model_inl_lsb"] == pytest.approx(96.25 / lsb - 96, abs=5e-3)
    # no searches in the synthetic record, so none are replayed
    assert "model_table_mismatches" not in figures


def test_a_misread_cell_shows_in_the_model_agreement():
    result = run(synthetic(), cell_log(misread_ua=1.0))
    assert result["model_inl_error_lsb"] == pytest.approx(0.25 * 175 / 255, abs=0.01)


def test_a_log_without_the_cell_currents_fails():
    with pytest.raises(MeasureError):
        run(synthetic(), "icell_u0 = 6.4e-05\n")


def test_a_log_without_the_load_resistances_fails():
    log = "".join(line + "\n" for line in cell_log().splitlines() if "rload_n_ohm" not in line)
    with pytest.raises(MeasureError, match="rload_n_ohm"):
        run(synthetic(), log)


def test_a_negative_load_resistance_fails():
    with pytest.raises(MeasureError, match="positive"):
        run(synthetic(), cell_log().replace("rload_p_ohm = 1000.0", "rload_p_ohm = -1000.0"))


def test_the_script_writes_figures_and_levels_from_a_run_folder(tmp_path):
    table = synthetic(step_ns=0.2)
    names = ["time", *dac_post.COLUMNS]
    np.savetxt(tmp_path / "dac_wave.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    (tmp_path / "run.log").write_text(cell_log() + "Total analysis time (seconds) = 12.5\n")
    (tmp_path / "run.sp").write_text("deck\nXm d g s b sg13_hv_nmos w=1u l=1u\n.end\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/dac_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cpu_s = 12.5" in result.stdout.splitlines()
    levels = np.loadtxt(tmp_path / "dac_levels.txt", skiprows=1)
    assert levels.shape == (256, 4)


def test_missing_waveform_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/dac_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dac_wave.txt" in result.stderr
    assert " = " not in result.stdout


def test_cpu_seconds_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nTotal analysis time (seconds) = 1234.5\nmore\n")
    assert cpu_seconds(log) == pytest.approx(1234.5)


def test_log_without_analysis_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Timestep too small\n")
    with pytest.raises(MeasureError):
        cpu_seconds(log)

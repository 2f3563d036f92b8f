import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_post  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

NS = 1e-9
LSB = 8e-3
LEVELS = {128: 0.004, 255: 0.004 + 127 * LSB}
VDD = 3.3
VDRV = 2.66
VBN = 0.91
TAU_NS = 60.0
COLUMNS = ["out", "supply", "vdrv", "vbn"]


def response(time, edge, size, tau, late=0.0):
    """A jump of size decaying to late with time constant tau, from the end of the
    1 ns supply edge that starts at edge."""
    shape = np.zeros(time.size)
    start = edge + 1.0
    after = time >= start
    shape[after] = late + (size - late) * np.exp(-(time[after] - start) / tau)
    return shape


def synthetic(errors=(0.02, -0.02, 0.25, -0.22), lates=(0.0, 0.0, 0.07, -0.07),
              rails=(0.03, -0.018, 0.03, -0.018), kicks=(100e-6, -80e-6, 200e-6, -150e-6),
              step_ns=0.1):
    """Held codes with a response (LSB) to each vdd step. A step back starts from where
    the first step of its code left the output."""
    time = np.arange(2900.0, 5010.0, step_ns)
    switched = 3801.0
    out = np.where(time < switched, LEVELS[128], LEVELS[255])
    supply = np.full(time.size, VDD)
    vdrv = np.full(time.size, VDRV)
    vbn = np.full(time.size, VBN)
    carry = 0.0
    for (_, direction, edge, end), error, late, rail, kick in zip(
            supply_post.STEPS, errors, lates, rails, kicks):
        inside = (time >= edge) & (time < end)
        sign = 1 if direction == "up" else -1
        supply[time >= edge] += sign * 0.05 * np.clip((time[time >= edge] - edge) / 1.0, 0, 1)
        out[inside] += carry + response(time, edge, error * LSB, TAU_NS, late * LSB)[inside]
        carry = late_value(error, late, edge, end) * LSB if direction == "up" else 0.0
        vdrv[time >= edge] += response(time, edge, rail, 200.0)[time >= edge]
        vbn[inside] += response(time, edge, kick, 40.0)[inside]
    return {"time": time * NS, "out": out, "supply": supply, "vdrv": vdrv, "vbn": vbn}


def late_value(error, late, edge, end):
    # mean over the last 10 ns of the window of late + (error - late) exp(-t / tau)
    t0, t1 = end - 10.0 - edge - 1.0, end - edge - 1.0
    share = TAU_NS / 10.0 * (np.exp(-t0 / TAU_NS) - np.exp(-t1 / TAU_NS))
    return late + (error - late) * share


def test_errors_of_each_step_with_their_sign():
    errors, lates = (0.02, -0.03, 0.25, -0.22), (0.0, 0.01, 0.07, -0.05)
    result = supply_post.figures(synthetic(errors, lates))
    assert result["lsb_mv"] == pytest.approx(8.0, rel=1e-3)
    for (code, direction, edge, end), error, late in zip(supply_post.STEPS, errors, lates):
        assert result[f"error_{code}_{direction}_lsb"] == pytest.approx(error, abs=0.002)
        assert result[f"error_{code}_{direction}_late_lsb"] == pytest.approx(
            late_value(error, late, edge, end), abs=0.001)
    assert result["error_lsb"] == pytest.approx(0.25, abs=0.002)


@pytest.mark.parametrize("errors", [(0.02, -0.02, 0.25, -0.31), (0.02, -0.02, -0.31, 0.25)])
def test_the_worst_error_is_found_in_either_order(errors):
    result = supply_post.figures(synthetic(errors=errors))
    assert result["error_lsb"] == pytest.approx(0.31, abs=0.002)


def test_rail_and_bias_movement():
    rails, kicks = (0.03, -0.018, 0.035, -0.02), (100e-6, -80e-6, 380e-6, -150e-6)
    result = supply_post.figures(synthetic(rails=rails, kicks=kicks))
    # the rail responses overlap, so each is read against the level just before its step
    time = np.arange(2900.0, 5010.0, 0.1)
    vdrv = np.full(time.size, VDRV)
    for (_, _, edge, _), rail in zip(supply_post.STEPS, rails):
        vdrv += response(time, edge, rail, 200.0)
    for (code, direction, edge, _), rail, kick in zip(supply_post.STEPS, rails, kicks):
        label = f"{code}_{direction}"
        level = np.mean(vdrv[(time > edge - 10.0) & (time < edge)])
        after = np.interp(edge + 100.0, time, vdrv)
        assert result[f"vdrv_{label}_after_mv"] == pytest.approx((after - level) / 1e-3, abs=0.3)
        assert result[f"vdrv_{label}_peak_mv"] == pytest.approx(rail / 1e-3, abs=0.3)
        assert result[f"vbn_{label}_peak_uv"] == pytest.approx(kick / 1e-6, rel=0.01)


def test_a_supply_that_did_not_step_is_refused():
    table = synthetic()
    table["supply"] = np.full(table["time"].size, VDD)
    with pytest.raises(MeasureError, match="supply"):
        supply_post.figures(table)


def test_a_supply_step_of_the_wrong_sign_is_refused():
    table = synthetic()
    table["supply"] = 2 * VDD - table["supply"]
    with pytest.raises(MeasureError, match="supply"):
        supply_post.figures(table)


def test_codes_in_the_wrong_order_are_refused():
    table = synthetic()
    table["out"] = -table["out"]
    with pytest.raises(MeasureError):
        supply_post.figures(table)


def test_a_record_that_stops_early_is_refused():
    table = synthetic()
    keep = table["time"] < 4900 * NS
    with pytest.raises(MeasureError):
        supply_post.figures({name: values[keep] for name, values in table.items()})


def write_wave(folder, table, columns, garble=False):
    lines = [" ".join(["time", *columns])]
    for row in zip(table["time"], *(table[name] for name in columns)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "supply_wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, columns=COLUMNS, garble=False):
    write_wave(folder, synthetic(step_ns=0.5), columns, garble)
    (folder / "run.log").write_text("Total analysis time (seconds) = 300.5\n")
    (folder / "run.sp").write_text("supply\nxm out in 0 0 sg13_hv_nmos w=1u l=1u\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py")],
                          env=env, capture_output=True, text=True)


def test_the_script_prints_every_figure(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["error_255_up_lsb"]) == pytest.approx(0.25, abs=0.005)
    assert float(printed["error_255_down_lsb"]) == pytest.approx(-0.22, abs=0.005)
    assert float(printed["cpu_s"]) == pytest.approx(300.5)
    assert set(printed) >= {"error_lsb", "error_late_lsb", "vdrv_128_up_after_mv", "vbn_255_down_peak_uv"}


@pytest.mark.parametrize("left_out", ["supply", "vbn"])
def test_the_script_fails_without_a_column(tmp_path, left_out):
    done = run_post(tmp_path, [name for name in COLUMNS if name != left_out])
    assert done.returncode != 0
    assert left_out in done.stderr


def test_the_script_fails_on_a_garbled_line(tmp_path):
    done = run_post(tmp_path, garble=True)
    assert done.returncode != 0

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import step_post  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

NS = 1e-9
LSB = 8e-3
LOW, HIGH = -1.02, -1.02 + 255 * LSB
DELAY_NS = 1.0                   # clock edge to output
VDRV = 2.714
BAND = 0.5


def settle_time(tau_ns):
    """Exact settling of a first-order step of 255 LSB to 0.5 LSB, from leaving the old band."""
    return tau_ns * (np.log(255 / BAND) + np.log(1 - BAND / 255))


def synthetic(tau_up=1.0, tau_down=2.0, kicks=(), dips=(0.0, 0.0), step_ns=0.02):
    """A first-order step 0 -> 255 -> 0 with kicks (time ns, LSB, width ns) and vdrv dips (V)."""
    time = np.arange(step_post.UP_EDGE_NS - 220.0, step_post.STOP_NS + 1.0, step_ns)
    out = np.full(time.size, LOW)
    up = time >= step_post.UP_EDGE_NS + DELAY_NS
    down = time >= step_post.DOWN_EDGE_NS + DELAY_NS
    t_up = time[up] - step_post.UP_EDGE_NS - DELAY_NS
    out[up] = HIGH + (LOW - HIGH) * np.exp(-t_up / tau_up)
    at_down = HIGH + (LOW - HIGH) * np.exp(-(step_post.DOWN_EDGE_NS - step_post.UP_EDGE_NS) / tau_up)
    t_down = time[down] - step_post.DOWN_EDGE_NS - DELAY_NS
    out[down] = LOW + (at_down - LOW) * np.exp(-t_down / tau_down)
    for at, size, width in kicks:
        out += size * LSB * np.exp(-0.5 * ((time - at) / width) ** 2)

    vdrv = np.full(time.size, VDRV)
    for edge, dip in zip((step_post.UP_EDGE_NS, step_post.DOWN_EDGE_NS), dips):
        after = time >= edge + DELAY_NS
        vdrv[after] -= dip * np.exp(-(time[after] - edge - DELAY_NS) / 10.0)
    return {"time": time * NS, "out": out, "vdrv": vdrv}


def test_settling_of_a_clean_step_up_and_down():
    result = step_post.figures(synthetic(tau_up=1.0, tau_down=2.0))
    assert result["lsb_mv"] == pytest.approx(8.0, rel=1e-4)
    assert result["fullscale_mv"] == pytest.approx(255 * 8.0, rel=1e-4)
    assert result["settle_up_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["settle_down_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["clock_to_output_ns"] == pytest.approx(DELAY_NS, abs=0.05)
    assert result["feedthrough_lsb"] < 1e-3


def test_slower_edge_is_reported_whichever_way_it_goes():
    result = step_post.figures(synthetic(tau_up=2.0, tau_down=1.0))
    assert result["settle_up_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_down_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["settle_ns"] == pytest.approx(settle_time(2.0), abs=0.02)


def test_a_kick_late_in_the_hold_counts_in_settling():
    # 0.8 LSB, 0.3 ns wide, 30 ns before the end of the code 255 hold
    kick_ns = step_post.DOWN_EDGE_NS - 30.0
    result = step_post.figures(synthetic(kicks=[(kick_ns, 0.8, 0.3)]))
    start = step_post.UP_EDGE_NS + DELAY_NS
    assert result["settle_up_ns"] == pytest.approx(kick_ns - start, abs=0.5)
    assert result["settle_down_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["feedthrough_lsb"] == pytest.approx(0.8, abs=0.01)


def test_a_kick_inside_the_band_leaves_settling_alone():
    kick_ns = step_post.DOWN_EDGE_NS - 30.0
    result = step_post.figures(synthetic(kicks=[(kick_ns, 0.3, 0.3)]))
    assert result["settle_up_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["feedthrough_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("first, last", [(0.2, -0.35), (-0.35, 0.2)])
def test_feedthrough_is_the_worst_hold_in_either_order(first, last):
    kicks = [(step_post.UP_EDGE_NS - 20.0, first, 0.3), (step_post.STOP_NS - 20.0, last, 0.3)]
    result = step_post.figures(synthetic(kicks=kicks))
    assert result["feedthrough_lsb"] == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("up, down", [(10e-3, 6e-3), (6e-3, 10e-3)])
def test_droop_of_each_step_and_the_worst(up, down):
    result = step_post.figures(synthetic(dips=(up, down)))
    assert result["vdrv_v"] == pytest.approx(VDRV, abs=1e-6)
    assert result["vdrv_droop_up_mv"] == pytest.approx(up / 1e-3, abs=0.05)
    assert result["vdrv_droop_down_mv"] == pytest.approx(down / 1e-3, abs=0.05)
    assert result["vdrv_droop_mv"] == pytest.approx(10.0, abs=0.05)


def test_an_output_of_the_wrong_sign_is_refused():
    table = synthetic()
    table["out"] = -table["out"]
    with pytest.raises(MeasureError):
        step_post.figures(table)


def test_a_record_that_stops_early_is_refused():
    table = synthetic()
    keep = table["time"] < (step_post.STOP_NS - 40.0) * NS
    with pytest.raises(MeasureError):
        step_post.figures({name: values[keep] for name, values in table.items()})


def test_an_output_that_never_settles_is_refused():
    # a kick in the last 0.1 ns of the code 0 hold leaves no settled sample after it
    table = synthetic()
    end = table["time"] > (step_post.STOP_NS - 0.1) * NS
    table["out"][end] += 2 * LSB
    with pytest.raises(MeasureError):
        step_post.figures(table)


def write_wave(folder, table, columns):
    lines = [" ".join(["time", *columns])]
    for row in zip(table["time"], *(table[name] for name in columns)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (folder / "step_wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")],
                          env=env, capture_output=True, text=True)


def test_the_script_prints_every_figure(tmp_path):
    write_wave(tmp_path, synthetic(step_ns=0.05), ["out", "vdrv"])
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 181.5\n")
    (tmp_path / "run.sp").write_text("step\nxm out in 0 0 sg13_hv_nmos w=1u l=1u\n")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["cpu_s"]) == pytest.approx(181.5)
    assert int(printed["mos_count"]) == 1
    assert float(printed["settle_down_ns"]) == pytest.approx(settle_time(2.0), abs=0.05)
    assert set(printed) >= {"settle_ns", "vdrv_droop_mv", "feedthrough_lsb", "clock_to_output_ns"}


def test_the_script_fails_without_the_rail_column(tmp_path):
    write_wave(tmp_path, synthetic(step_ns=0.05), ["out"])
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 181.5\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "vdrv" in done.stderr


def test_the_script_fails_without_a_cpu_time(tmp_path):
    write_wave(tmp_path, synthetic(step_ns=0.05), ["out", "vdrv"])
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert run_post(tmp_path).returncode != 0

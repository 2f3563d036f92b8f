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
VDIG = 1.08
VDRV = 2.714
VBN = 0.912
BAND = 0.5
BIAS_TAU_NS = 40.0
EDGES = (step_post.UP_EDGE_NS, step_post.DOWN_EDGE_NS)


def settle_time(tau_ns):
    """Exact settling of a first-order step of 255 LSB to 0.5 LSB, from leaving the old band."""
    return tau_ns * (np.log(255 / BAND) + np.log(1 - BAND / 255))


def clock(time):
    """clk at the pin: high from 10 ns + n 20 ns for 10 ns, with 0.2 ns edges."""
    phase = np.mod(time - 3010.0, 20.0)
    rise = np.clip(phase / 0.2, 0, 1)
    fall = np.clip((phase - 10.0) / 0.2, 0, 1)
    return VDIG * (rise - fall)


def decay(time, edge, size, tau):
    """size exp(-(t - start) / tau) from the output's start DELAY_NS after edge, 0 before."""
    start = edge + DELAY_NS
    shape = np.zeros(time.size)
    after = time >= start
    shape[after] = size * np.exp(-(time[after] - start) / tau)
    return shape


def synthetic(tau_up=1.0, tau_down=2.0, kicks=(), dips=(0.0, 0.0), tails=(0.0, 0.0), tail_tau=30.0,
              vbn_kicks=(0.0, 0.0), step_ns=0.02):
    """A first-order step 0 -> 255 -> 0 with kicks (time ns, LSB, width ns), exponential tails
    after each step (LSB), vdrv dips (V) and vbn kicks (V)."""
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
    vbn = np.full(time.size, VBN)
    for edge, dip, tail, kick in zip(EDGES, dips, tails, vbn_kicks):
        out += decay(time, edge, tail * LSB, tail_tau)
        vdrv -= decay(time, edge, dip, 10.0)
        vbn += decay(time, edge, kick, BIAS_TAU_NS)
    return {"time": time * NS, "out": out, "clk": clock(time), "vdrv": vdrv, "vbn": vbn,
            "vbc": np.full(time.size, 1.6), "follower_gate": np.full(time.size, 3.23),
            "replica": np.full(time.size, 2.58)}


def tail_feedthrough(size, tau, edge, stop):
    """Expected feedthrough of a tail: its value one clock after the edge less its mean
    over the last 10 ns of the hold."""
    start = edge + DELAY_NS
    early = size * np.exp(-(edge + 20.0 - start) / tau)
    late = size * tau / 10.0 * (np.exp(-(stop - 10.0 - start) / tau) - np.exp(-(stop - start) / tau))
    return early - late


def test_settling_of_a_clean_step_up_and_down():
    result = step_post.figures(synthetic(tau_up=1.0, tau_down=2.0))
    assert result["lsb_mv"] == pytest.approx(8.0, rel=1e-4)
    assert result["fullscale_mv"] == pytest.approx(255 * 8.0, rel=1e-4)
    assert result["settle_up_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["settle_down_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_clock_ns"] == pytest.approx(DELAY_NS + settle_time(2.0), abs=0.03)
    assert result["clock_to_output_ns"] == pytest.approx(DELAY_NS, abs=0.05)
    # what is left of the 2 ns step one clock period after its edge
    assert result["feedthrough_down_lsb"] == pytest.approx(255 * np.exp(-(20.0 - DELAY_NS) / 2.0),
                                                           rel=0.01)
    assert result["feedthrough_up_lsb"] < 1e-3


def test_slower_edge_is_reported_whichever_way_it_goes():
    result = step_post.figures(synthetic(tau_up=2.0, tau_down=1.0))
    assert result["settle_up_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_down_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["settle_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["settle_clock_ns"] == pytest.approx(DELAY_NS + settle_time(2.0), abs=0.03)


def test_a_kick_late_in_the_hold_counts_in_settling():
    # 0.8 LSB, 0.3 ns wide, 30 ns before the end of the code 255 hold
    kick_ns = step_post.DOWN_EDGE_NS - 30.0
    result = step_post.figures(synthetic(kicks=[(kick_ns, 0.8, 0.3)]))
    start = step_post.UP_EDGE_NS + DELAY_NS
    assert result["settle_up_ns"] == pytest.approx(kick_ns - start, abs=0.5)
    assert result["settle_down_ns"] == pytest.approx(settle_time(2.0), abs=0.02)
    assert result["feedthrough_up_lsb"] == pytest.approx(0.8, abs=0.01)
    assert result["feedthrough_lsb"] == pytest.approx(0.8, abs=0.01)


def test_a_kick_inside_the_band_leaves_settling_alone():
    kick_ns = step_post.DOWN_EDGE_NS - 30.0
    result = step_post.figures(synthetic(kicks=[(kick_ns, 0.3, 0.3)]))
    assert result["settle_up_ns"] == pytest.approx(settle_time(1.0), abs=0.02)
    assert result["feedthrough_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("first, last", [(0.2, -0.35), (-0.35, 0.2)])
def test_feedthrough_is_the_worst_hold_in_either_order(first, last):
    kicks = [(step_post.DOWN_EDGE_NS - 40.0, first, 0.3), (step_post.STOP_NS - 40.0, last, 0.3)]
    result = step_post.figures(synthetic(kicks=kicks))
    assert result["feedthrough_up_lsb"] == pytest.approx(abs(first), abs=0.01)
    assert result["feedthrough_down_lsb"] == pytest.approx(abs(last), abs=0.01)
    assert result["feedthrough_lsb"] == pytest.approx(0.35, abs=0.01)


def test_kicks_outside_the_held_codes_window_do_not_count():
    # one in the hold before the first step, one inside the first clock period after each step
    kicks = [(step_post.UP_EDGE_NS - 40.0, 0.3, 0.3), (step_post.UP_EDGE_NS + 12.0, 0.3, 0.3),
             (step_post.DOWN_EDGE_NS + 12.0, 0.3, 0.3)]
    result = step_post.figures(synthetic(tau_down=1.0, kicks=kicks))
    assert result["feedthrough_lsb"] < 1e-3


@pytest.mark.parametrize("up, down", [(0.2, -0.12), (-0.12, 0.2)])
def test_a_tail_after_each_step_is_read_from_one_clock_period_on(up, down):
    # A 30 ns tail is 0.1 LSB one clock period after the step and has gone by the
    # last four periods of the hold, where the feedthrough used to be read.
    result = step_post.figures(synthetic(tau_down=1.0, tails=(up, down)))
    up_expected = tail_feedthrough(abs(up), 30.0, step_post.UP_EDGE_NS, step_post.DOWN_EDGE_NS)
    down_expected = tail_feedthrough(abs(down), 30.0, step_post.DOWN_EDGE_NS, step_post.STOP_NS)
    assert up_expected > 0.05 or down_expected > 0.05
    assert result["feedthrough_up_lsb"] == pytest.approx(up_expected, rel=0.01)
    assert result["feedthrough_down_lsb"] == pytest.approx(down_expected, rel=0.01)
    assert result["feedthrough_lsb"] == pytest.approx(max(up_expected, down_expected), rel=0.01)


def test_the_settled_level_is_the_end_of_the_hold():
    # A slow tail that has not died by the end of the hold is measured against the
    # level it reaches there, not against the code's ideal level.
    result = step_post.figures(synthetic(tails=(0.3, 0.0), tail_tau=200.0))
    expected = tail_feedthrough(0.3, 200.0, step_post.UP_EDGE_NS, step_post.DOWN_EDGE_NS)
    assert result["feedthrough_up_lsb"] == pytest.approx(expected, rel=0.01)
    assert 0.1 < expected < 0.3


@pytest.mark.parametrize("up, down", [(10e-3, 6e-3), (6e-3, 10e-3)])
def test_droop_of_each_step_and_the_worst(up, down):
    result = step_post.figures(synthetic(dips=(up, down)))
    assert result["vdrv_v"] == pytest.approx(VDRV, abs=1e-6)
    assert result["vdrv_droop_up_mv"] == pytest.approx(up / 1e-3, abs=0.05)
    assert result["vdrv_droop_down_mv"] == pytest.approx(down / 1e-3, abs=0.05)
    assert result["vdrv_droop_mv"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("up, down", [(380e-6, -150e-6), (-150e-6, 380e-6)])
def test_kick_of_vbn_at_each_step(up, down):
    result = step_post.figures(synthetic(vbn_kicks=(up, down)))
    assert result["vbn_kick_up_uv"] == pytest.approx(abs(up) / 1e-6, rel=0.01)
    assert result["vbn_kick_down_uv"] == pytest.approx(abs(down) / 1e-6, rel=0.01)
    left = 380.0 * np.exp(-(20.0 - DELAY_NS) / BIAS_TAU_NS)
    assert result["vbn_after_clock_uv"] == pytest.approx(left, rel=0.05)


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


def test_a_clock_without_the_switching_edge_is_refused():
    table = synthetic()
    table["clk"] = np.full(table["time"].size, VDIG)
    with pytest.raises(MeasureError):
        step_post.figures(table)


COLUMNS = ["out", "clk", "vdrv", "vbn", "vbc", "follower_gate", "replica"]


def write_wave(folder, table, columns, garble=False):
    lines = [" ".join(["time", *columns])]
    for row in zip(table["time"], *(table[name] for name in columns)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "step_wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")],
                          env=env, capture_output=True, text=True)


def prepare(folder, columns=COLUMNS, log="Total analysis time (seconds) = 181.5\n", garble=False):
    write_wave(folder, synthetic(tau_down=1.0, step_ns=0.05, tails=(0.2, -0.1)), columns, garble)
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text("step\nxm out in 0 0 sg13_hv_nmos w=1u l=1u\n")


def test_the_script_prints_every_figure(tmp_path):
    prepare(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["cpu_s"]) == pytest.approx(181.5)
    assert int(printed["mos_count"]) == 1
    assert float(printed["clock_to_output_ns"]) == pytest.approx(DELAY_NS, abs=0.05)
    expected = tail_feedthrough(0.2, 30.0, step_post.UP_EDGE_NS, step_post.DOWN_EDGE_NS)
    assert float(printed["feedthrough_lsb"]) == pytest.approx(expected, rel=0.02)
    assert set(printed) >= {"settle_ns", "settle_clock_ns", "vdrv_droop_mv", "feedthrough_up_lsb",
                            "feedthrough_down_lsb", "clock_to_output_ns", "vbn_kick_up_uv"}


@pytest.mark.parametrize("left_out", ["vdrv", "vbn", "clk"])
def test_the_script_fails_without_a_column(tmp_path, left_out):
    prepare(tmp_path, [name for name in COLUMNS if name != left_out])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert left_out in done.stderr


def test_the_script_fails_on_a_garbled_line(tmp_path):
    prepare(tmp_path, garble=True)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not all numbers" in done.stderr


def test_the_script_fails_without_a_cpu_time(tmp_path):
    prepare(tmp_path, log="doAnalyses: TRAN:  Timestep too small\n")
    assert run_post(tmp_path).returncode != 0

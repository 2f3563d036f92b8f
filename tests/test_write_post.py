import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import write_post  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

NS = 1e-9
VDIG = 1.0
SWING = 2.9
FIRST_RISE_NS = 300.0
EVEN = [0, 1, 0, 1, 0, 1]
ODD = [0, 1, 0, 0, 1, 0]


def synthetic(stuck=(), late=(), weak=None, early=(), step_ns=0.05):
    """A run in which every latch follows its data 1.5 ns after each falling edge.

    stuck: latches that keep their first value; late: latches that switch
    only at the next rising edge; weak: (name, volts) for a latch whose gates
    end that far apart.
    """
    time = np.arange(0.0, 420.0, step_ns)
    phase = np.mod(time - FIRST_RISE_NS, 20.0)
    clk = np.where((time >= FIRST_RISE_NS) & (phase < 10.0), VDIG, 0.0)
    cycle = np.clip(np.floor((time - FIRST_RISE_NS - 0.2) / 20.0), -1, 5).astype(int)
    table = {"time": time * NS, "clk": clk, "vdrv": np.full(time.size, SWING)}
    # ckb falls 0.3 ns after ck rises and rises 0.2 ns before ck falls
    ck_high = (time >= FIRST_RISE_NS + 0.5) & (np.mod(time - FIRST_RISE_NS - 0.5, 20.0) < 10.0)
    ckb_low = (time >= FIRST_RISE_NS + 0.8) & (np.mod(time - FIRST_RISE_NS - 0.8, 20.0) < 9.5)
    table["ck"] = np.where(ck_high, 3.3, 0.0)
    table["ckb"] = np.where(ckb_low, 0.0, 3.3)
    for source, pattern in (("even", EVEN), ("odd", ODD)):
        table[source] = np.where(cycle >= 0, np.array(pattern)[np.maximum(cycle, 0)], 0) * VDIG
    shown = np.clip(np.floor((time - FIRST_RISE_NS - 11.5) / 20.0), -1, 5).astype(int)
    for name, source in {**write_post.DRIVERS, **write_post.ENABLES}.items():
        pattern = np.array(EVEN if source == "even" else ODD)
        index = shown
        if name in late:
            index = np.clip(np.floor((time - FIRST_RISE_NS - 20.5) / 20.0), -1, 5).astype(int)
        if name in early:
            index = np.clip(np.floor((time - FIRST_RISE_NS - 0.5) / 20.0), -1, 5).astype(int)
        level = np.where(index >= 0, pattern[np.maximum(index, 0)], 1)
        if name in stuck:
            level = np.ones(time.size)
        gates = np.where(level > 0, SWING, -SWING)
        if weak and weak[0] == name:
            gates = np.sign(gates) * weak[1]
        table[name] = gates
    return table


def test_every_latch_written():
    result, unwritten = write_post.check(synthetic())
    assert result["unwritten"] == 0
    assert result["raced"] == 0
    assert unwritten == []
    assert result["gate_margin_v"] == pytest.approx(SWING)
    assert result["enable_margin_v"] == pytest.approx(SWING)
    assert result["vdrv_v"] == pytest.approx(SWING)
    assert result["rising_overlap_ns"] == pytest.approx(0.3, abs=0.06)
    assert result["switch_delay_ns"] == pytest.approx(1.5, abs=0.06)


def test_no_overlap_when_ckb_falls_first():
    table = synthetic()
    table["ckb"] = np.roll(table["ckb"], -int(0.5 / 0.05))
    result, _ = write_post.check(table)
    assert result["rising_overlap_ns"] == 0.0


def test_delay_is_the_slowest_driver():
    table = synthetic()
    table["b3"] = np.roll(table["b3"], int(0.8 / 0.05))
    result, _ = write_post.check(table)
    assert result["switch_delay_ns"] == pytest.approx(2.3, abs=0.06)


def test_stuck_latches_are_counted_and_named():
    result, unwritten = write_post.check(synthetic(stuck=("b1", "c3", "latch_en")))
    assert result["unwritten"] == 3
    assert unwritten == ["b1", "c3", "latch_en"]
    assert result["gate_margin_v"] == pytest.approx(-SWING)
    assert result["enable_margin_v"] == pytest.approx(-SWING)


def test_a_latch_that_switches_a_cycle_late_is_unwritten():
    result, unwritten = write_post.check(synthetic(late=("u7",)))
    assert unwritten == ["u7"]


def test_a_latch_that_passes_data_on_the_rising_edge_has_raced():
    result, unwritten = write_post.check(synthetic(early=("b2", "c5", "pre_en")))
    assert result["raced"] == 2
    assert result["unwritten"] == 0


def test_smallest_margin_is_the_weakest_latch_whichever_comes_first():
    for name in ("u0", "c6"):
        result, _ = write_post.check(synthetic(weak=(name, 0.4)))
        assert result["unwritten"] == 0
        assert result["gate_margin_v"] == pytest.approx(0.4)
        assert result["enable_margin_v"] == pytest.approx(SWING)


def test_missing_column_fails(tmp_path):
    table = synthetic()
    names = ["clk", "even", "odd", "vdrv", "ck", "ckb", *[n for n in write_post.DRIVERS if n != "u3"],
             *write_post.ENABLES]
    path = tmp_path / "write_wave.txt"
    data = np.column_stack([table["time"], *[table[n] for n in names]])
    np.savetxt(path, data, header=" ".join(["time", *names]), comments="")
    from azocaldac.waves import read_table
    with pytest.raises(MeasureError, match="u3"):
        read_table(path, write_post.COLUMNS)


def test_truncated_record_fails():
    table = synthetic()
    keep = table["time"] < 405 * NS
    with pytest.raises(MeasureError):
        write_post.check({name: value[keep] for name, value in table.items()})


def test_data_that_never_changes_fails():
    table = synthetic()
    table["odd"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="both ways"):
        write_post.check(table)


def test_clock_that_never_runs_fails():
    table = synthetic()
    table["clk"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="clk"):
        write_post.check(table)


def test_a_glitch_at_the_rising_edge_has_raced():
    table = synthetic()
    time = table["time"] / NS
    # the gates of c2 pass the new data for 2 ns after the rising edge of the fourth cycle, then recover
    glitch = (time > FIRST_RISE_NS + 60.5) & (time < FIRST_RISE_NS + 62.5)
    table["c2"] = np.where(glitch, -table["c2"], table["c2"])
    result, unwritten = write_post.check(table)
    assert result["raced"] == 1
    assert unwritten == []


def test_a_dip_that_keeps_its_sign_is_no_race():
    table = synthetic()
    time = table["time"] / NS
    dip = (time > FIRST_RISE_NS + 60.5) & (time < FIRST_RISE_NS + 62.5)
    table["c2"] = np.where(dip, 0.2 * table["c2"], table["c2"])
    result, _ = write_post.check(table)
    assert result["raced"] == 0


def test_overlap_is_judged_where_the_feet_conduct():
    table = synthetic()
    time = table["time"] / NS
    # ck rises over 2 ns from 0.5 ns after clk; ckb falls over 2 ns from 1.1 ns after it, so the
    # clocks cross their half swing together while both stay above the foot threshold for longer
    phase = np.mod(time - FIRST_RISE_NS, 20.0)
    running = time >= FIRST_RISE_NS
    ck_ramp = np.clip((phase - 0.5) / 2.0, 0.0, 1.0)
    ckb_ramp = 1.0 - np.clip((phase - 1.1) / 2.0, 0.0, 1.0)
    table["ck"] = np.where(running & (phase < 10.0), 3.3 * ck_ramp, 0.0)
    table["ckb"] = np.where(running & (phase < 10.0), 3.3 * ckb_ramp, 3.3)
    table["ckb"] = np.where(running & (phase >= 9.5), 3.3, table["ckb"])
    result, _ = write_post.check(table)
    rise = 2.0 * write_post.FOOT_ON_V / 3.3
    expected = (1.1 + 2.0 * (1.0 - write_post.FOOT_ON_V / 3.3)) - (0.5 + rise)
    assert result["rising_overlap_ns"] == pytest.approx(expected, abs=0.06)
    assert result["rising_overlap_ns"] > 1.0

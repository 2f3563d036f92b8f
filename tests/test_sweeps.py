import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import box  # noqa: E402
import write_vdig  # noqa: E402


def run_folder(out, bench, name, run_log="", post_log=None):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def write_post_log(unwritten, margin):
    return (f"unwritten = {unwritten}\nraced = 0\ngate_margin_v = {margin}\nenable_margin_v = 3.0\n"
            "rising_overlap_ns = 0\nswitch_delay_ns = 1.5\n")


def test_box_names_every_extreme_once():
    names = [corner[0] for corner in box.corners()]
    assert len(names) == len(set(names)) == 32
    assert "box_sf_3v6_m40c_wcs" in names and "box_ff_3v0_p105c_bcs" in names


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_box_summary_takes_the_worst_of_each_figure(tmp_path, order):
    out = tmp_path / "vdig_1.08"
    margins, unwritten = [120.0, -35.0], [0, 2]
    for index in order:
        run_folder(out, "switch", f"corner{index}_sample_1", f"margin_mv = {margins[index]}\n")
        run_folder(out, "write", f"corner{index}_sample_1", "", write_post_log(unwritten[index], 2.5 - index))
    table, missing = box.summary([out], 2)
    assert missing == []
    text = "\n".join(table)
    assert "| margin_mv | switch | -35 | corner1_sample_1 (vdig_1.08) | 2 |" in text
    assert "| unwritten | write | 2 | corner1_sample_1 (vdig_1.08) | 2 |" in text
    assert "| gate_margin_v | write | 1.5 | corner1_sample_1 (vdig_1.08) | 2 |" in text


def test_box_summary_lists_runs_without_a_figure(tmp_path):
    out = tmp_path / "vdig_1.32"
    run_folder(out, "switch", "corner0_sample_1", "Error: timestep too small\n")
    run_folder(out, "write", "corner0_sample_1", "", write_post_log(0, 2.9))
    table, missing = box.summary([out], 2)
    assert any("corner0_sample_1: no margin_mv" in line for line in missing)
    assert any("switch: 1 runs, 2 expected" in line for line in missing)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_box_summary_of_the_step_testbench_alone(tmp_path, order):
    out = tmp_path / "vdig_1.32"
    droops, downs = [9.8, 7.3], [0.031, 0.039]
    for index in order:
        run_folder(out, "step", f"corner{index}",
                   post_log=f"vdrv_droop_mv = {droops[index]}\nfeedthrough_lsb = 0.04\n"
                            f"feedthrough_up_lsb = 0.04\nfeedthrough_down_lsb = {downs[index]}\n"
                            f"vbn_after_clock_uv = {30 + index}\n"
                            f"settle_ns = {8 + index}\nsettle_clock_ns = {10 - index}\n")
    table, missing = box.summary([out], 2, ["step"])
    assert missing == []
    text = "\n".join(table)
    assert "| vdrv_droop_mv | step | 9.8 | corner0 (vdig_1.32) | 2 |" in text
    assert "| settle_ns | step | 9 | corner1 (vdig_1.32) | 2 |" in text
    assert "| settle_clock_ns | step | 10 | corner0 (vdig_1.32) | 2 |" in text
    assert "| feedthrough_down_lsb | step | 0.039 | corner1 (vdig_1.32) | 2 |" in text
    assert "margin_mv" not in text


def test_write_vdig_counts_each_run(tmp_path):
    run_folder(tmp_path, "write", "write_ss_sample_1", "", write_post_log(0, 2.9))
    run_folder(tmp_path, "write", "write_sf_sample_1", "", write_post_log(3, -2.9))
    assert write_vdig.unwritten_counts(tmp_path, 2) == {"write_sf_sample_1": 3, "write_ss_sample_1": 0}


def test_write_vdig_stops_on_a_run_without_a_count(tmp_path):
    run_folder(tmp_path, "write", "write_ss_sample_1", "", write_post_log(0, 2.9))
    run_folder(tmp_path, "write", "write_sf_sample_1", "", "write_post: clk: 5 falling edges, 6 expected\n")
    with pytest.raises(SystemExit, match="printed no unwritten count"):
        write_vdig.unwritten_counts(tmp_path, 2)


def test_write_vdig_stops_on_missing_runs(tmp_path):
    run_folder(tmp_path, "write", "write_ss_sample_1", "", write_post_log(0, 2.9))
    with pytest.raises(SystemExit, match="1 runs, 2 expected"):
        write_vdig.unwritten_counts(tmp_path, 2)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_sweep  # noqa: E402

GOOD = {"stepped_decks": 0, "offset_sigma_mv": 3.1, "preamp_gain": 14.1, "noise_uv": 145.0,
        "inl_worst_lsb": 0.44, "sfdr_fs3_db": 57.2}
CLEAN_LOG = "No. of Data Rows : 1\nNote: Simulation executed from .control section\n"
STEPPED_LOG = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
               + CLEAN_LOG)


def write_run(folder, corner, sample, values=None, text=None, stepped=()):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    if text is None:
        values = {**GOOD, "stepped_decks": len(stepped), **(values or {})}
        text = "".join(f"{name} = {value}\n" for name, value in values.items())
    (run / "command.log").write_text(text)
    for name in model_sweep.bench.ANALYSES:
        (run / f"{name}.log").write_text(STEPPED_LOG if name in stepped else CLEAN_LOG)
    return run


def test_table_of_converged_and_stepped_runs(tmp_path):
    write_run(tmp_path, "tt", 1)
    write_run(tmp_path, "tt", 2, {"offset_sigma_mv": 4.25}, stepped=["model_noise"])
    rows, bad = model_sweep.table(tmp_path, ["tt"], 2, ["model_offset"])
    assert rows[0] == ["tt", "1", "converged", "3.1", "14.1", "145", "0.44", "57.2"]
    assert rows[1][:4] == ["tt", "2", "stepped: model_noise", "4.25"]
    assert bad == 0


def test_stepping_in_a_deck_that_must_converge_directly_counts(tmp_path):
    write_run(tmp_path, "slow", 1, stepped=["model_offset"])
    write_run(tmp_path, "slow", 2, stepped=["model_midscale"])
    rows, bad = model_sweep.table(tmp_path, ["slow"], 2, ["model_offset"])
    assert [row[2] for row in rows] == ["stepped: model_offset", "stepped: model_midscale"]
    assert bad == 1
    assert model_sweep.table(tmp_path, ["slow"], 2, ["model_midscale"])[1] == 1


def test_failed_run_is_listed_with_its_reason(tmp_path):
    write_run(tmp_path, "slow", 1, text="model: model_offset: ngspice exited with 1\n")
    write_run(tmp_path, "slow", 2)
    rows, bad = model_sweep.table(tmp_path, ["slow"], 2, ["model_offset"])
    assert rows[0] == ["slow", "1", "failed: model: model_offset: ngspice exited with 1"]
    assert rows[1][2] == "converged"
    assert bad == 1


def test_exit_code_follows_the_verdicts(tmp_path, capsys):
    write_run(tmp_path, "fast", 1)
    assert model_sweep.main([str(tmp_path), "--corners", "fast", "--samples", "1"]) == 0
    assert "1 of 1 runs converged" in capsys.readouterr().out
    write_run(tmp_path, "fast", 2, stepped=["model_offset", "model_noise"])
    assert model_sweep.main([str(tmp_path), "--corners", "fast", "--samples", "2"]) == 1


def test_count_that_disagrees_with_the_logs_fails(tmp_path):
    write_run(tmp_path, "tt", 1, {"stepped_decks": 2}, stepped=["model_noise"])
    with pytest.raises(model_sweep.SweepError, match="counted 2"):
        model_sweep.table(tmp_path, ["tt"], 1, ["model_offset"])


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    with pytest.raises(model_sweep.SweepError, match="tt_sample_2"):
        model_sweep.table(tmp_path, ["tt"], 2, ["model_offset"])


def test_missing_deck_log_fails(tmp_path):
    run = write_run(tmp_path, "tt", 1)
    (run / "model_noise.log").unlink()
    with pytest.raises(model_sweep.SweepError, match="model_noise.log"):
        model_sweep.table(tmp_path, ["tt"], 1, ["model_offset"])


def test_missing_figure_fails(tmp_path):
    values = dict(GOOD)
    del values["preamp_gain"]
    write_run(tmp_path, "tt", 1, text="".join(f"{name} = {value}\n" for name, value in values.items()))
    with pytest.raises(model_sweep.SweepError, match="no preamp_gain"):
        model_sweep.table(tmp_path, ["tt"], 1, ["model_offset"])


@pytest.mark.parametrize("text", ["3.1x", "nan"])
def test_garbled_figure_fails(tmp_path, text):
    write_run(tmp_path, "tt", 1, text=f"offset_sigma_mv = {text}\n")
    with pytest.raises(model_sweep.SweepError, match="offset_sigma_mv"):
        model_sweep.table(tmp_path, ["tt"], 1, ["model_offset"])


def test_empty_folder_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        model_sweep.main([str(tmp_path), "--corners", "tt", "--samples", "1"])


def test_unknown_deck_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit, match="no deck model_offst"):
        model_sweep.main([str(tmp_path), "--direct", "model_offst"])

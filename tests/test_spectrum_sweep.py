import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spectrum_sweep  # noqa: E402

GOOD = {"dynamic_spur_dbc": -66.25, "dynamic_spur_bin": 7, "sfdr_db": 60.5, "sfdr_floor_db": 61.93,
        "dynamic_carrier_dbc": -48.1, "tau_ns": 1.21, "delay_ns": 1.05, "cpu_s": 1100.0}


def write_run(folder, name, tone_bin, values=None, text=None):
    run = folder / name
    run.mkdir(parents=True)
    if text is None:
        values = {"tone_bin": tone_bin, **GOOD, **(values or {})}
        text = "".join(f"{key} = {value}\n" for key, value in values.items())
    (run / "post.log").write_text(text)


def test_folders_named_by_a_float_or_an_integer_are_found(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 83)
    write_run(tmp_path, "tt_tone_bin_5", 5, {"dynamic_spur_dbc": -70.5, "sfdr_db": 61.9})
    rows = spectrum_sweep.table(tmp_path, "tt", [5, 83])
    assert [row["tone_bin"] for row in rows] == [5, 83]
    assert rows[0]["dynamic_spur_dbc"] == -70.5
    assert rows[1]["dynamic_spur_dbc"] == -66.25
    assert rows[1]["frequency_mhz"] == pytest.approx(83 / 256 * 50)
    text = list(spectrum_sweep.lines(rows))
    assert text[2].startswith("| 5 | 0.98 | -70.5 | 7 | 61.9 | 61.93 |")
    assert text[3].startswith("| 83 | 16.21 | -66.2 | 7 | 60.5 | 61.93 |")


def test_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 83)
    with pytest.raises(spectrum_sweep.SweepError, match="tone bin 5"):
        spectrum_sweep.table(tmp_path, "tt", [5, 83])


def test_a_run_without_its_figures_fails(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 83, text="spectrum_post: out: no tone\n")
    with pytest.raises(spectrum_sweep.SweepError, match="tone_bin: printed 0 times"):
        spectrum_sweep.table(tmp_path, "tt", [83])


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 83, {"sfdr_db": "nan"})
    with pytest.raises(spectrum_sweep.SweepError, match="sfdr_db"):
        spectrum_sweep.table(tmp_path, "tt", [83])


def test_a_run_of_another_tone_fails(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 53)
    with pytest.raises(spectrum_sweep.SweepError, match="reports bin 53"):
        spectrum_sweep.table(tmp_path, "tt", [83])


def test_two_folders_for_one_tone_fail(tmp_path):
    write_run(tmp_path, "tt_tone_bin_83.0", 83)
    write_run(tmp_path, "tt_tone_bin_83", 83)
    with pytest.raises(spectrum_sweep.SweepError, match="2 run folders"):
        spectrum_sweep.table(tmp_path, "tt", [83])


def test_the_command_exits_non_zero_on_a_missing_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        spectrum_sweep.main([str(tmp_path), "--tones", "83"])
    assert "spectrum_sweep" in str(stop.value.code)


def test_the_plot_is_written(tmp_path):
    for tone_bin in (5, 83):
        write_run(tmp_path, f"tt_tone_bin_{float(tone_bin)}", tone_bin)
    assert spectrum_sweep.main([str(tmp_path), "--tones", "5,83", "--plot", str(tmp_path / "p.png")]) == 0
    assert (tmp_path / "p.png").stat().st_size > 1000

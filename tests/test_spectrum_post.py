import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spectrum_post  # noqa: E402
from azocaldac import dynamic, spectrum  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

NS = 1e-9
LSB = 8e-3
TAU = 1.2 * NS
DELAY = 1.1 * NS


def levels(bow_lsb=1.0):
    """Levels with a bow over the unary cells, which superposition rebuilds exactly."""
    codes = np.arange(256)
    count = codes >> 4
    return -1.02 + LSB * (codes + bow_lsb * (1 - ((count - 7.5) / 7.5) ** 2))


def run_table(tone_bin=83, harmonic_lsb=0.04, bow_lsb=1.0, step=0.1 * NS):
    """Waveforms of the whole run: a one-pole output of the staircase and the tone."""
    rows = spectrum.schedule(tone_bin)
    codes = np.array([code for _, code, _, _ in rows])
    edges = np.array([spectrum.switch_time(start) for _, _, start, _ in rows]) * NS
    static = levels(bow_lsb)
    sample = np.arange(codes.size) - (codes.size - spectrum.TONE_SAMPLES)
    phase = 2 * np.pi * tone_bin * sample / spectrum.TONE_SAMPLES + spectrum.TONE_PHASE
    harmonic = harmonic_lsb * LSB * np.cos(3 * phase)
    harmonic[: codes.size - spectrum.TONE_SAMPLES - spectrum.TONE_LEAD] = 0
    time = np.arange(2000 * NS, spectrum.stop_ns() * NS, step)
    out = dynamic.linear_response(time, edges, static[codes] + harmonic, static[0], TAU, DELAY)
    carry = np.array([spectrum.inputs(code)["c6"] for code in codes], dtype=float)
    held = np.searchsorted(edges, time, side="right") - 1
    return {"time": time, "out": out, "tone": np.full(time.size, float(tone_bin)),
            "carry": 1.2 * carry[np.clip(held, 0, None)]}


def write(table, path):
    names = ["time", *spectrum_post.COLUMNS]
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names),
               comments="")


def test_the_figures_of_a_known_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_BIN", raising=False)
    result = spectrum_post.figures(run_table())
    gain = lambda bin_: abs(np.sinc(bin_ / 256)) / np.hypot(1, 2 * np.pi * bin_ / 256 / 20e-9 * TAU)
    assert result["tone_bin"] == 83
    assert result["lsb_mv"] == pytest.approx(8.0, rel=1e-3)
    assert result["tau_ns"] == pytest.approx(1.2, rel=1e-2)
    assert result["delay_ns"] == pytest.approx(1.1, abs=0.02)
    assert result["dynamic_spur_bin"] == 7
    assert result["dynamic_spur_dbc"] == pytest.approx(
        20 * np.log10(0.04 * gain(7) / (127.5 * gain(83))), abs=0.3)
    assert result["sfdr_floor_db"] == pytest.approx(61.93, abs=0.01)
    assert result["sfdr_db"] < result["sfdr_floor_db"]
    assert result["carry_switches"] > 0


def test_a_tone_other_than_the_one_asked_for_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONE_BIN", "27.0")
    with pytest.raises(MeasureError, match="asked"):
        spectrum_post.figures(run_table())


def test_a_tone_that_the_data_file_lacks_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_BIN", raising=False)
    table = run_table()
    table["tone"][:] = 84.0
    with pytest.raises(MeasureError, match="84"):
        spectrum_post.figures(table)


def test_a_still_carry_bit_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_BIN", raising=False)
    table = run_table()
    table["carry"][:] = 1.2
    with pytest.raises(MeasureError, match="carry"):
        spectrum_post.figures(table)


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/spectrum_post.py")], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_a_missing_wave_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "spectrum_wave.txt" in done.stderr


def test_a_truncated_wave_file_fails(tmp_path):
    table = run_table(step=0.5 * NS)
    cut = table["time"] < 8000 * NS
    write({name: column[cut] for name, column in table.items()}, tmp_path / "spectrum_wave.txt")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "spectrum_post" in done.stderr

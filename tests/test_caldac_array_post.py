import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import caldac_array_post  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

UNIT = 0.5e-6


def write_bits(folder, units=(1, 2, 4, 8, 16, 32, 64)):
    lines = [f"tc{k} {value * UNIT:.9e}" for k, value in enumerate(units)]
    path = Path(folder) / "bits.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/caldac_array_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_ideal_bits_give_zero(tmp_path):
    unit, errors = caldac_array_post.bit_errors(caldac_array_post.read_bits(write_bits(tmp_path)))
    assert unit == pytest.approx(UNIT, rel=1e-9)
    assert max(abs(errors)) == pytest.approx(0, abs=1e-9)


def test_gain_error_alone_gives_zero(tmp_path):
    path = write_bits(tmp_path, [0.9 * (1 << k) for k in range(7)])
    unit, errors = caldac_array_post.bit_errors(caldac_array_post.read_bits(path))
    assert unit == pytest.approx(0.9 * UNIT, rel=1e-9)
    assert max(abs(errors)) == pytest.approx(0, abs=1e-9)


def test_bit_two_one_code_high(tmp_path):
    units = [1, 2, 5, 8, 16, 32, 64]
    _, errors = caldac_array_post.bit_errors(caldac_array_post.read_bits(write_bits(tmp_path, units)))
    # the fit moves the unit by 4/5461, so bit 2 keeps almost all of its code
    unit = 1 + 4 / 5461
    assert errors[2] == pytest.approx((5 - 4 * unit) / unit, abs=1e-9)
    assert errors[2] > 0.99
    assert errors[6] == pytest.approx((64 - 64 * unit) / unit, abs=1e-9)
    assert errors[6] < 0


def test_bit_six_one_code_low(tmp_path):
    units = [1, 2, 4, 8, 16, 32, 63]
    _, errors = caldac_array_post.bit_errors(caldac_array_post.read_bits(write_bits(tmp_path, units)))
    unit = 1 - 64 / 5461
    assert errors[6] == pytest.approx((63 - 64 * unit) / unit, abs=1e-9)
    assert errors[5] == pytest.approx((32 - 32 * unit) / unit, abs=1e-9)
    assert errors[5] > 0


def test_prints_figures(tmp_path):
    write_bits(tmp_path, [1, 2, 4, 8, 16, 32, 63])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # unit 5397/5461 of 0.5 uA; bit 5 is then 0.38 code high and bit 6 0.25 code low
    assert "unit_ua = 0.49414" in result.stdout
    assert "bit_error_codes = 0.3795" in result.stdout
    assert "error_tc6_codes = -0.2529" in result.stdout


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_bit_fails(tmp_path):
    path = write_bits(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:-1]))
    with pytest.raises(MeasureError, match="tc6"):
        caldac_array_post.read_bits(path)


def test_garbled_current_fails(tmp_path):
    path = write_bits(tmp_path)
    path.write_text(path.read_text().replace("tc3 ", "tc3 x"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_negative_current_fails(tmp_path):
    path = write_bits(tmp_path)
    path.write_text(path.read_text().replace("tc4 ", "tc4 -"))
    with pytest.raises(MeasureError, match="not a positive current"):
        caldac_array_post.read_bits(path)


def test_repeated_bit_fails(tmp_path):
    path = write_bits(tmp_path)
    path.write_text(path.read_text() + "tc0 5e-7\n")
    with pytest.raises(MeasureError, match="twice"):
        caldac_array_post.read_bits(path)


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches/caldac_array_post.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0

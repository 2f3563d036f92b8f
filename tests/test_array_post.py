import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import array_post  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402

LSB = 4e-6


def write_cells(folder, unary, binary=(1, 2, 4, 8), spare=1.0):
    lines = [f"tu{k} {value * LSB:.9e}" for k, value in enumerate(unary)]
    lines += [f"tb{k} {value * LSB:.9e}" for k, value in enumerate(binary)]
    lines.append(f"tsp {spare * LSB:.9e}")
    path = Path(folder) / "cells.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/array_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_ideal_cells_give_zero(tmp_path):
    inl, dnl = array_post.pretrim(array_post.read_cells(write_cells(tmp_path, [16] * 15)))
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("cell", [2, 11])
def test_one_unary_cell_one_lsb_high(tmp_path, cell):
    unary = [16.0] * 15
    unary[cell] += 1
    inl, dnl = array_post.pretrim(array_post.read_cells(write_cells(tmp_path, unary)))
    # the cell turns on at code 16 (cell + 1); the worst INL lies just before or just after
    turn_on = 16 * (cell + 1)
    assert inl == pytest.approx(max(turn_on - 1, 255 - turn_on) / 256, abs=1e-9)
    assert dnl == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)


def test_spare_cell_is_left_out(tmp_path):
    inl, _ = array_post.pretrim(array_post.read_cells(write_cells(tmp_path, [16] * 15, spare=3.0)))
    assert inl == pytest.approx(0, abs=1e-9)


def test_binary_msb_low_is_seen(tmp_path):
    _, dnl = array_post.pretrim(array_post.read_cells(
        write_cells(tmp_path, [16] * 15, binary=(1, 2, 4, 7))))
    assert dnl > 0.9


def test_prints_both_figures(tmp_path):
    write_cells(tmp_path, [16] * 15)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "inl_pretrim_lsb = 0.0000" in result.stdout
    assert "dnl_pretrim_lsb = 0.0000" in result.stdout


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = write_cells(tmp_path, [16] * 15)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:-1]))
    with pytest.raises(MeasureError, match="tsp"):
        array_post.read_cells(path)


@pytest.mark.parametrize("line", ["tu3 nan", "tu3 -6.4e-05", "tu3 abc", "tu3", "tu99 6.4e-05"])
def test_garbled_line_fails(tmp_path, line):
    path = write_cells(tmp_path, [16] * 15)
    lines = path.read_text().splitlines()
    lines[3] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        array_post.read_cells(path)


def test_cell_twice_fails(tmp_path):
    path = write_cells(tmp_path, [16] * 15)
    path.write_text(path.read_text() + "tu0 6.4e-05\n")
    with pytest.raises(MeasureError, match="twice"):
        array_post.read_cells(path)

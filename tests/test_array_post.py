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


def run_post(folder, *args):
    return subprocess.run([sys.executable, str(ROOT / "benches/array_post.py"), *args],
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


# MEAN UNIT AGAINST THE REFERENCE

def write_reference(folder, current=40e-6, units=10.0):
    path = Path(folder) / "reference.txt"
    path.write_text(f"current {current:.9e}\nunits {units}\n")
    return path


def test_units_of_the_array():
    assert sum(array_post.UNITS.values()) == 256


def test_array_at_the_reference_gives_zero(tmp_path):
    currents = array_post.read_cells(write_cells(tmp_path, [16] * 15))
    assert array_post.unit_offset_pct(currents, 40e-6, 10.0) == pytest.approx(0, abs=1e-9)


def test_array_low_by_a_known_amount(tmp_path):
    # every cell 2% low, the spare too: the mean unit is 2% below the reference's
    currents = array_post.read_cells(write_cells(tmp_path, [16 * 0.98] * 15,
                                                 binary=[w * 0.98 for w in (1, 2, 4, 8)], spare=0.98))
    assert array_post.unit_offset_pct(currents, 40e-6, 10.0) == pytest.approx(-2.0, abs=1e-9)


def test_offset_is_the_mean_over_all_256_units(tmp_path):
    # one unary cell 16 units high: 16 of 256 units is +6.25%
    unary = [16.0] * 15
    unary[4] = 32.0
    currents = array_post.read_cells(write_cells(tmp_path, unary))
    assert array_post.unit_offset_pct(currents, 40e-6, 10.0) == pytest.approx(6.25, abs=1e-9)


def test_reference_width_scales_its_current(tmp_path):
    currents = array_post.read_cells(write_cells(tmp_path, [16] * 15))
    # the bench's reference: 40 uA over 10.056 units is 3.978 uA a unit against 4 uA
    assert array_post.unit_offset_pct(currents, 40e-6, 10.056) == pytest.approx(0.56, abs=1e-9)


def test_reference_file_is_read(tmp_path):
    assert array_post.read_reference(write_reference(tmp_path, 40e-6, 10.056)) == (40e-6, 10.056)


def test_deck_writes_its_reference_width():
    # the units written by the deck are the reference's width over a unit's, at a unit's length
    deck = (ROOT / "benches/cell_array.sp").read_text()
    assert ".param w_unit = 2.5u" in deck and ".param w_reference = 25.14u" in deck
    assert ".csparam reference_units = {w_reference / w_unit}" in deck
    assert "XMreference reference_drain vbn vss vss sg13_hv_nmos w={w_reference} l=2.5u" in deck
    assert 'echo "units $&reference_units" >> reference.txt' in deck


def test_prints_the_offset_with_reference(tmp_path):
    write_cells(tmp_path, [16] * 15)
    write_reference(tmp_path, 40e-6, 10.0)
    result = run_post(tmp_path, "--reference")
    assert result.returncode == 0, result.stderr
    assert "unit_vs_reference_pct = 0.000" in result.stdout
    assert "inl_pretrim_lsb" in result.stdout


def test_no_offset_without_reference_flag(tmp_path):
    write_cells(tmp_path, [16] * 15)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "unit_vs_reference_pct" not in result.stdout


def test_missing_reference_file_fails(tmp_path):
    write_cells(tmp_path, [16] * 15)
    result = run_post(tmp_path, "--reference")
    assert result.returncode != 0
    assert "reference.txt: missing" in result.stderr
    assert "unit_vs_reference_pct" not in result.stdout


@pytest.mark.parametrize("text", ["current 4e-05\n", "units 10.056\n", "current 4e-05\nunits nan\n",
                                  "current -4e-05\nunits 10\n", "current 4e-05\nunits 10\nunits 10\n",
                                  "current 4e-05 A\nunits 10\n", "reference 4e-05\nunits 10\n"])
def test_garbled_reference_fails(tmp_path, text):
    path = tmp_path / "reference.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        array_post.read_reference(path)

import numpy as np
import pytest

from azocaldac.measure import MeasureError
from azocaldac.waves import first_rise, mos_count, read_table, window_mean


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = """ time            outp            outn
 0.0e+00  1.0  2.0
 1.0e-09  1.0  2.0
 2.0e-09  3.0  0.0
 3.0e-09  3.0  0.0
"""


def test_columns_are_read_by_name(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["outn", "outp"])
    assert np.allclose(table["outp"], [1, 1, 3, 3])
    assert np.allclose(table["outn"], [2, 2, 0, 0])


def test_window_mean_of_a_ramp(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["outp"])
    # 0.5 ns at 1.0, the ramp from 1 to 3 over 1 ns, 0.5 ns at 3.0
    assert window_mean(table, "outp", 0.5e-9, 2.5e-9) == pytest.approx(2.0)
    assert window_mean(table, "outp", 1.0e-9, 1.5e-9) == pytest.approx(1.5)


def test_first_rise_is_interpolated(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["outp"])
    assert first_rise(table, "outp", 2.0) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        first_rise(table, "outp", 5.0)


def test_window_outside_the_record_is_refused(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["outp"])
    with pytest.raises(MeasureError):
        window_mean(table, "outp", 2e-9, 4e-9)


@pytest.mark.parametrize("text", [
    "",
    "0 1 2\n1 1 2\n",
    GOOD.replace("outn", "outx"),
    GOOD + " 4.0e-09  3.0\n",
    GOOD.replace("2.0e-09  3.0", "2.0e-09  nan"),
    GOOD.replace("3.0e-09  3.0", "3.0e-09  x3.0"),
    GOOD.replace(" 3.0e-09", " 1.5e-09"),
])
def test_missing_truncated_or_garbled_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["outp", "outn"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["outp"])


DECK = """title line
.subckt inv a y vdd vss
xp y a vdd vdd sg13_hv_pmos w=1u l=0.45u m=1
xn y a vss vss sg13_hv_nmos w=1u l=0.45u m=4
.ends inv
.subckt pair a y vdd vss
xa a mid vdd vss inv
xb mid y vdd vss
+ inv
cw mid vss 1f
.ends
.include cells.spice
x1 in out vdd 0 pair
x2 in out2 vdd 0 inv
xbuf out3 in vdd 0 sg13g2_buf_1
.control
x9 in out vdd 0 pair
.endc
"""

CELLS = """* kit buffer
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=1
.ends sg13g2_buf_1
"""


def deck(tmp_path, text=DECK, cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def test_mos_count_of_a_known_hierarchy(tmp_path):
    # pair: 2 inverters of 2; one pair, one inverter and a buffer of 3 at the top
    assert mos_count(deck(tmp_path)) == 4 + 2 + 3


def test_mos_count_sees_a_device_added_deep_down(tmp_path):
    text = DECK.replace("xn y a vss", "xk y y vss vss sg13_hv_nmos w=1u l=1u\nxn y a vss")
    assert mos_count(deck(tmp_path, text)) == 6 + 3 + 3


@pytest.mark.parametrize("text", [
    DECK.replace(".ends inv", ""),
    DECK.replace(".subckt pair a y vdd vss", ".ends"),
    DECK.replace("sg13_hv", "nokit").replace("cells.spice", "missing.spice"),
    "title\n.subckt loop a\nx1 a loop\n.ends\nx2 b loop\n",
])
def test_mos_count_of_a_broken_deck_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        mos_count(deck(tmp_path, text))


def test_mos_count_without_the_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        mos_count(tmp_path / "run.sp")

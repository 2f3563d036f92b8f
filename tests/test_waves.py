import numpy as np
import pytest

from azocaldac.measure import MeasureError
from azocaldac.waves import first_rise, read_table, window_mean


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

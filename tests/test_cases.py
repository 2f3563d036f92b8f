import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from azocaldac import cases

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "logic_cases.txt"
UNIT, CAL_UNIT = 4.0, 0.5


def read_cases(text):
    """The cases file read the way the bench reads it, word by word."""
    words = iter(text.split("\n", 1)[1].split())
    layout = [("cells_ua", 15, float), ("binary_ua", 4, float), ("spare_ua", 1, float),
              ("offset_ua", 1, float), ("noise_ua", 180, float), ("outp", 15, int),
              ("outn", 15, int), ("table", 16, int), ("cal_err", 1, int)]
    found = {}
    for word in words:
        assert word == "case"
        name = next(words)
        record = {}
        for label, count, kind in layout:
            assert next(words) == label, f"{name}: {label} expected"
            record[label] = np.array([kind(next(words)) for _ in range(count)])
        record["noise_ua"] = record["noise_ua"].reshape(15, 2, 6)
        found[name] = record
    return found


@pytest.fixture(scope="module")
def committed():
    return read_cases(COMMITTED.read_text())


# BENCH RULE

def differential(record, cells, reference_on_outp, caldac):
    unary = 16 * UNIT + record["cells_ua"]
    binary = UNIT * np.array([1, 2, 4, 8]) + record["binary_ua"]
    spare = UNIT + record["spare_ua"][0]
    sign = np.where(cells, 1.0, -1.0)
    side = 1.0 if reference_on_outp else -1.0
    bits = np.array([(caldac >> k) & 1 for k in range(7)])
    return (sign @ unary + side * (binary.sum() + spare)
            + np.where(bits, 1.0, -1.0) @ (CAL_UNIT * 2.0 ** np.arange(7)))


def bench_search(record, unary, side):
    cells = np.zeros(15, dtype=bool)
    cells[[(unary + k) % 15 for k in range(1, 8)]] = True
    cells[unary] = side == 0
    code = 32
    for step in range(6):
        bit = 5 - step
        total = (differential(record, cells, side == 1, code + 32) + record["offset_ua"][0]
                 + record["noise_ua"][unary, side, step])
        if not total < 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code - 32


# FILE

def test_committed_cases_are_up_to_date(tmp_path):
    fresh = tmp_path / "logic_cases.txt"
    subprocess.run([sys.executable, "-m", "azocaldac.cases", str(fresh)], cwd=ROOT, check=True)
    assert fresh.read_text() == COMMITTED.read_text(), f"regenerate with `{cases.COMMAND}`"


def test_first_line_names_the_command():
    first = COMMITTED.read_text().splitlines()[0]
    assert cases.COMMAND in first and "not edit" in first


def test_model_matches_the_bench_rule_in_every_case(committed):
    assert len(committed) == len(cases.cases())
    for name, record in committed.items():
        outp = [bench_search(record, unary, 0) for unary in range(15)]
        outn = [bench_search(record, unary, 1) for unary in range(15)]
        assert outp == list(record["outp"]), name
        assert outn == list(record["outn"]), name

        sums = np.cumsum(np.array(outp) - np.array(outn))
        assert list(record["table"]) == [0] + list(np.clip(sums, -64, 63)), name
        railed = {-32, 31} & set(outp + outn)
        assert record["cal_err"][0] == int(bool(railed) or np.any(np.abs(sums) > 63)), name


# NAMED CASES

def test_review_case(committed):
    for name in ("one-cell-high", "one-cell-high-positive-offset",
                 "one-cell-high-negative-offset"):
        record = committed[name]
        assert record["outp"][5] - record["outn"][5] == -8
        assert list(record["table"]) == [0] * 6 + [-8] * 10
    assert committed["one-cell-high"]["outp"][5] == -5
    assert committed["one-cell-high"]["outn"][5] == 3


def test_error_cases(committed):
    for name in ("railed-by-offset", "railed-by-one-cell", "saturated-sum"):
        assert committed[name]["cal_err"][0] == 1
    assert committed["saturated-sum"]["table"][15] == -64
    names = list(committed)
    restart = names.index("restart-after-error")
    assert committed[names[restart - 1]]["cal_err"][0] == 1
    assert committed["restart-after-error"]["cal_err"][0] == 0


@pytest.mark.parametrize("name, rms_ua, changed", [
    ("spread-with-noise", 0.15, 3), ("spread-with-strong-noise", 0.6, 8),
])
def test_noise_changes_searches(committed, name, rms_ua, changed):
    record = committed[name]
    assert np.std(record["noise_ua"]) == pytest.approx(rms_ua, rel=0.15)
    quiet = dict(record, noise_ua=np.zeros((15, 2, 6)))
    differ = sum(bench_search(quiet, unary, side) != record["outn" if side else "outp"][unary]
                 for unary in range(15) for side in (0, 1))
    assert differ >= changed


def test_decision_on_the_threshold_is_refused():
    # Cell 0 on outp with 0.5 uA of offset toward outn sits exactly at c = 0.
    case = cases.Case("tie", offset_ua=-0.5)
    with pytest.raises(cases.CaseError):
        cases.expected(case)

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gradient  # noqa: E402

DRAWN = (ROOT / "layout/cell_array.tcl").read_text()
CENTRE = """set centre_rows {
    {tb3 tb2 tb3 tb1 tsp tb3 tb2 tb3}
    {tb3 tb2 tb3 tb0 tb1 tb3 tb2 tb3}
}
"""


def script(order):
    """A layout script's placement lists with the unary cells in rows by the order given."""
    rows = [f"    {{{' '.join([f'tu{order[2 * qr]}', f'tu{order[2 * qr + 1]}'] * 4)}}}" for qr in range(7)]
    rows.append(f"    {{{' '.join([f'tu{order[14]}'] * 4)} - - - -}}")
    return "set quadrant_rows {\n" + "\n".join(rows) + "\n}\n" + CENTRE


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts/gradient.py"), str(path)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_no_gradient_is_linear():
    owner = gradient.owners(script(range(15)))
    assert gradient.linearity(owner, lambda u, v: 0.0) == pytest.approx((0, 0), abs=1e-12)


def test_each_cell_has_its_units_and_the_core_is_full():
    owner = gradient.owners(DRAWN)
    assert len(owner) == 256
    assert sum(cell == "tu3" for cell in owner.values()) == 16
    assert sum(cell == "tb2" for cell in owner.values()) == 4


def test_one_cell_low_by_one_lsb():
    # a gradient that takes 1/16 of a unit from each of tu0's units leaves it 15 LSB:
    # 254 units over 255 steps, no step at code 16, and INL of -239/254 from there on
    owner = gradient.owners(script(range(15)))
    sites = {site for site, cell in owner.items() if cell == "tu0"}
    half = (gradient.CORE - 1) / 2
    centre = (gradient.SIZE - 1) / 2

    def low_on_tu0(u, v):
        return -1.0 / 16 if (round(v * half + centre), round(u * half + centre)) in sites else 0.0

    inl, dnl = gradient.linearity(owner, low_on_tu0)
    assert inl == pytest.approx(239 / 254, abs=1e-9)
    assert dnl == pytest.approx(1.0, abs=1e-9)


def test_linear_gradients_cancel_in_a_common_centroid_placement():
    for name in ("x", "y", "45 degrees"):
        inl, dnl = gradient.table(gradient.owners(DRAWN))[name]
        assert inl < 0.001 and dnl < 0.001


def test_thermometer_order_from_the_edge_to_the_centre_adds_the_bowl_up():
    inl, dnl = gradient.table(gradient.owners(script(range(15))))["bowl"]
    assert inl == pytest.approx(0.188, abs=0.002)
    assert dnl == pytest.approx(0.105, abs=0.002)


def test_drawn_placement_is_better_under_the_bowl():
    inl, _ = gradient.table(gradient.owners(DRAWN))["bowl"]
    assert inl < 0.186 / 2


def test_command_prints_the_table():
    result = run(ROOT / "layout/cell_array.tcl")
    assert result.returncode == 0, result.stderr
    assert "bowl" in result.stdout and "45 degrees" in result.stdout


# BAD PLACEMENTS

@pytest.mark.parametrize("change", [
    ("{tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu10}", "{tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu7}"),   # units moved
    ("{tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu10}", "{tu7 tu10 tu7 tu10 tu7 tu10 tu7}"),       # short row
    ("{tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu10}", "{tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu99}"),  # unknown cell
    ("{tb3 tb2 tb3 tb0 tb1 tb3 tb2 tb3}", "{tb3 tb2 tb3 tb0 tb1 tb3 tb2 tb2}"),          # a tb3 unit to tb2
    ("set quadrant_rows {", "set quadrant_rows {{"),                                      # unbalanced
])
def test_garbled_placement_fails(change):
    text = DRAWN.replace(*change)
    assert text != DRAWN
    with pytest.raises(gradient.PlacementError):
        gradient.owners(text)


def test_missing_placement_fails(tmp_path):
    path = tmp_path / "cell_array.tcl"
    path.write_text(DRAWN.replace("set quadrant_rows", "set other_rows"))
    result = run(path)
    assert result.returncode != 0
    assert "quadrant_rows" in result.stderr
    assert run(tmp_path / "none.tcl").returncode != 0

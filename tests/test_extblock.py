import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/extblock.py"


def um(value):
    return int(round(value * 1000))


def write_gds(path, with_body=True):
    """A resistor of 3 x 5.52 um with its heads, and a gate poly far from it."""
    layout = db.Layout()
    layout.dbu = 0.001
    resistor = layout.create_cell("resistor")
    poly, body = layout.layer(5, 0), layout.layer(128, 0)
    if with_body:
        resistor.shapes(body).insert(db.Box(um(-1.5), um(-2.76), um(1.5), um(2.76)))
    resistor.shapes(poly).insert(db.Box(um(-1.5), um(2.76), um(1.5), um(3.19)))
    resistor.shapes(poly).insert(db.Box(um(-1.5), um(-3.19), um(1.5), um(-2.76)))
    top = layout.create_cell("top")
    top.shapes(poly).insert(db.Box(um(10), um(0), um(10.5), um(2)))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(um(4), 0)))
    layout.write(str(path))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def block_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(layout.layer(111, 0)))
        if not region.is_empty():
            found[cell.name] = [polygon.bbox() for polygon in region.each()]
    return found


def test_extblock_encloses_body_and_heads_by_0_18_um(tmp_path):
    gds = tmp_path / "load.gds"
    write_gds(gds)
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert block_boxes(gds) == {"resistor": [db.Box(um(-1.68), um(-3.37), um(1.68), um(3.37))]}


def test_a_layout_without_a_resistor_fails(tmp_path):
    gds = tmp_path / "none.gds"
    write_gds(gds, with_body=False)
    result = run(gds)
    assert result.returncode != 0
    assert "no rppd" in result.stderr


def test_a_missing_or_garbled_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    result = run(garbled)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr


def test_every_drawn_load_segment_has_extblock():
    gds = ROOT / "build/layout/rload.gds"
    assert gds.is_file(), "run make layout first"
    boxes = block_boxes(gds)
    assert len(boxes) == 1
    assert [box.width() for box in next(iter(boxes.values()))] == [um(3.36)]

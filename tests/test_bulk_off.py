import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bulk_off  # noqa: E402

CELLS = """
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=1u l=0.45u
XMN y a vss vss sg13_hv_nmos
+ w=0.5u l=0.45u
XMT y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv wsw={w}
xbuf m q vdd vss sg13g2_buf_1
.ends pair
"""

DECK = """title
Xdut a y vdd 0 pair
XMtop y a 0 0 sg13_hv_nmos w=1u l=1u
.control
xignored a b c inv
.endc
.end
"""


def devices(deck, cells=CELLS):
    top, subcircuits = bulk_off.parse(deck)
    subcircuits.update(bulk_off.parse(cells)[1])
    return bulk_off.hv_devices(top, subcircuits)


def test_names_follow_the_hierarchy():
    assert devices(DECK) == [
        "n.xdut.x1.xmp.nsg13_hv_pmos",
        "n.xdut.x1.xmn.nsg13_hv_nmos",
        "n.xdut.x2.xmp.nsg13_hv_pmos",
        "n.xdut.x2.xmn.nsg13_hv_nmos",
        "n.xmtop.nsg13_hv_nmos",
    ]


def test_four_resistances_a_device():
    lines = bulk_off.altermod_lines(["n.xm.nsg13_hv_nmos"])
    assert lines == [f"altermod n.xm.nsg13_hv_nmos {name}=0"
                     for name in ("rbulko", "rwello", "rjunso", "rjundo")]


def test_control_block_is_not_a_netlist():
    assert "n.xignored.xmp.nsg13_hv_pmos" not in " ".join(devices(DECK))


@pytest.mark.parametrize("text", [
    ".subckt a x\nXM x x x x sg13_hv_nmos\n",
    ".ends\n",
    "+ w=1u\n",
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",
])
def test_broken_netlists_fail(text):
    with pytest.raises(bulk_off.NetlistError):
        bulk_off.parse(text)


def test_a_deck_without_hv_devices_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nx1 a b c inv\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y vss\nXM y a vss vss sg13_lv_nmos\n.ends\n")
    with pytest.raises(SystemExit):
        bulk_off.main([str(deck), str(cells), "-o", str(tmp_path / "out.cir")])
    assert not (tmp_path / "out.cir").exists()


def test_written_file(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    out = tmp_path / "out.cir"
    bulk_off.main([str(deck), str(cells), "-o", str(out)])
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert len(lines) == 5 * 4
    assert lines[0] == "altermod n.xdut.x1.xmp.nsg13_hv_pmos rbulko=0"

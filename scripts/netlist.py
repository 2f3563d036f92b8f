#!/usr/bin/env python3
"""Netlist each xschem leaf cell into build/netlist/CELL.spice as one .subckt."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"

WRAPPER = """v {{xschem version=3.4.5 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
C {{{cell}.sym}} 0 0 0 0 {{name=x1}}
"""


def netlist(cell, out_dir):
    # The symbol's template carries the cell parameters, and xschem writes
    # them on the .subckt line only when it expands the cell below a parent.
    with tempfile.TemporaryDirectory() as work:
        wrapper = Path(work) / f"wrap_{cell}.sch"
        wrapper.write_text(WRAPPER.format(cell=cell))
        env = dict(os.environ, PDK="ihp-sg13g2")
        Path(env.get("HOME", "/root"), ".xschem").mkdir(parents=True, exist_ok=True)
        tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}"
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT_RC),
                        "--tcl", tcl, "-o", work, str(wrapper)],
                       env=env, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        produced = Path(work) / f"wrap_{cell}.spice"
        if not produced.exists():
            sys.exit(f"netlist: xschem wrote nothing for {cell}")
        text = produced.read_text()

    if "IS MISSING" in text:
        sys.exit(f"netlist: {cell} uses a symbol that xschem cannot find")
    match = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends\b", text, re.M | re.S)
    if not match:
        sys.exit(f"netlist: no .subckt {cell} in the xschem output")
    body = match.group(0)
    if re.search(r"^\.subckt (?!" + re.escape(cell) + r"\b)", text, re.M):
        sys.exit(f"netlist: {cell} has a subcircuit below it; leaf cells hold devices only")
    out = Path(out_dir) / f"{cell}.spice"
    out.write_text(f"* {cell}: netlisted from xschem/{cell}.sch by scripts/netlist.py\n{body}\n")
    return out


def main(argv):
    out_dir = ROOT / "build" / "netlist"
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = argv or sorted(p.stem for p in (ROOT / "xschem").glob("*.sch"))
    for cell in cells:
        print(netlist(cell, out_dir).relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:])

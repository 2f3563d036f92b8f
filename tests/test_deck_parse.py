"""ngspice reads every testbench, with the netlists that the sign-off simulates, without an error."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_probes import DECKS, KIT_MODELS, ROOT, simulated_netlists  # noqa: E402

KIT = KIT_MODELS.parents[2]
STANDARD_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc")
CORNER = ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
          "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt"]
# ngspice in batch mode refuses a deck with nothing to do, so it is given an echo
CONTROL = ".control\necho read through\nquit 0\n.endc\n.end"
FAILED = re.compile(r"error|could not find|unknown|undefined|not found", re.I)


def parse_only(deck):
    """The deck at tt with its analyses and control block left out."""
    lines = [f"parse check of {deck.name}"]
    lines += [f".lib {KIT_MODELS / corner}" for corner in CORNER]
    lines += [".param vdd=3.3", ".param vdig=1.2", f".include {STANDARD_CELLS}"]
    lines += [f".include {path}" for path in simulated_netlists().values()]
    in_control = False
    for line in deck.read_text().splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control or word in (".end", ".tran", ".op", ".ac", ".dc", ".noise"):
            continue
        elif word == ".include":
            lines.append(f".include {ROOT / line.split()[1]}")
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines + [CONTROL]) + "\n"


def read_by_ngspice(folder, text):
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{KIT / 'libs.tech/ngspice/osdi' / name}.osdi'\n" for name in OSDI))
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def test_a_deck_with_an_unknown_cell_fails(tmp_path):
    code, log = read_by_ngspice(tmp_path, "bad\nXa a 0 no_such_cell\nV1 a 0 1\n" + CONTROL)
    assert code != 0 or FAILED.search(log), log


def test_a_clean_deck_passes(tmp_path):
    code, log = read_by_ngspice(tmp_path, "good\nR1 a 0 1k\nV1 a 0 1\n" + CONTROL)
    assert code == 0 and not FAILED.search(log) and "read through" in log, log


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_ngspice_reads_the_deck(deck, tmp_path):
    for path in simulated_netlists().values():
        assert path.is_file(), f"{path} is missing"
    code, log = read_by_ngspice(tmp_path, parse_only(deck))
    errors = [line for line in log.splitlines() if FAILED.search(line)]
    assert code == 0 and not errors and "read through" in log, \
        "\n".join(errors or log.splitlines()[-20:])

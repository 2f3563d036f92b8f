import re
import shutil
import subprocess

import pytest

from azocaldac import stimulus

# Two loads of 1 and 2 kOhm, each fed by two current sinks behind ammeters.
# One sink on outp steps from 0.2 to 0.4 mA after the held window.
TOY = """toy loads
vdd vdd 0 3.3
rp vdd outp 1k
rn vdd outn 2k
vma_1 outp sa_1 0
ia_1 sa_1 0 0.3m
vmb_1 outp sb_1 0
ib_1 sb_1 0 pwl(0 0.2m 13500n 0.2m 13510n 0.4m)
vma_2 outn sa_2 0
ia_2 sa_2 0 0.1m
vmb_2 outn sb_2 0
ib_2 sb_2 0 0.5m
.control
tran 1n {stop} 0 1n
set wr_singlescale
set wr_vecnames
.include loads.cir
wrdata wave.txt iloadp iloadn
.endc
.end
"""


def simulate(folder, stop):
    (folder / "loads.cir").write_text(stimulus.load_measures("i(vm{}_{})", ["a", "b"]) + "\n")
    (folder / "toy.sp").write_text(TOY.format(stop=stop))
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    printed = dict(re.findall(r"^(rload_[pn]_ohm) = (\S+)\s*$", result.stdout, re.M))
    return result.stdout + result.stderr, {name: float(value) for name, value in printed.items()}


def test_every_switch_on_its_own_output():
    lines = stimulus.load_measures().splitlines()
    sums = {line.split()[1]: line for line in lines if line.startswith("let iswitch_")}
    assert set(sums) == {"iswitch_p", "iswitch_n"}
    for driver in [driver for _, driver in stimulus.CELLS]:
        assert f"@n.xdut.{driver}.xmw1.nsg13_hv_nmos[ids]" in sums["iswitch_p"]
        assert f"@n.xdut.{driver}.xmw2.nsg13_hv_nmos[ids]" in sums["iswitch_n"]
    assert sums["iswitch_p"].count("[ids]") == sums["iswitch_n"].count("[ids]") == 27
    assert "xmw2" not in sums["iswitch_p"] and "xmw1" not in sums["iswitch_n"]


def test_loads_are_held_in_the_window_of_the_cell_currents():
    start, stop = stimulus.held_window("staircase", stimulus.MODEL_CODE)
    window = f"from={start:.3f}n to={stop:.3f}n"
    measures = [line for line in stimulus.load_measures().splitlines() if line.startswith("meas")]
    assert len(measures) == 4
    assert all(line.endswith(window) for line in measures)
    assert window in stimulus.cell_measures()


def test_no_resistor_of_the_load_is_named():
    assert "xload" not in stimulus.load_measures()
    assert "xrload" not in stimulus.load_measures()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_resistances_and_currents_of_known_loads(tmp_path):
    log, printed = simulate(tmp_path, "14u")
    assert printed["rload_p_ohm"] == pytest.approx(1000, rel=1e-6), log
    assert printed["rload_n_ohm"] == pytest.approx(2000, rel=1e-6), log
    rows = [line.split() for line in (tmp_path / "wave.txt").read_text().splitlines()]
    assert rows[0] == ["time", "iloadp", "iloadn"]
    first, last = [float(value) for value in rows[1]], [float(value) for value in rows[-1]]
    assert first[1:] == pytest.approx([0.5e-3, 0.6e-3], rel=1e-6)
    assert last[1:] == pytest.approx([0.7e-3, 0.6e-3], rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_run_that_ends_before_the_window_prints_no_load(tmp_path):
    log, printed = simulate(tmp_path, "12u")
    assert printed == {}
    assert "Error" in log
    assert not (tmp_path / "wave.txt").exists()

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_units  # noqa: E402

EXTRACTED = """* cell_array, extracted by Magic
.subckt cell_array vss vbn vbc tu0 tu1
X0 tu0 vbc inner_u0 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X1 inner_u0 vbc tu0 vss sg13_hv_nmos ad=1.02p pd=6.68u as=0.98p ps=6.6u w=3u l=2u
X2 tu1 vbc inner_u1 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X3 inner_u0 vbn vss vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p
+ ps=5.68u w=2.5u l=2.5u
X4 vss vss vss vss sg13_hv_nmos ad=1.02p pd=6.68u as=0.8n ps=6.5m w=3u l=2u
X5 vss vss vss vss sg13_hv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=2u
X6 tu1 vbc inner_u1 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1u
Cw0 tu0 vss 10.5f
Cw1 vbc vbn 4.1e-13
.ends cell_array
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameter(fields, name):
    for field in fields:
        if field.startswith(name + "="):
            return merge_units.spice_value(field.split("=", 1)[1])
    raise KeyError(name)


# NUMBERS

@pytest.mark.parametrize("text, value", [("1.02p", 1.02e-12), ("6.5m", 6.5e-3), ("3u", 3e-6),
                                         ("2meg", 2e6), ("4.1e-13", 4.1e-13), ("10.5fF", 10.5e-15)])
def test_spice_value(text, value):
    assert merge_units.spice_value(text) == pytest.approx(value)


def test_spice_value_refuses_words():
    with pytest.raises(merge_units.NetlistError):
        merge_units.spice_value("vss")


# MERGING

def test_parallel_units_become_one_device():
    text, before, after = merge_units.merge(EXTRACTED)
    assert (before, after) == (7, 5)
    cascodes = [fields for fields in devices(text)
                if set(fields[1:4:2]) == {"tu0", "inner_u0"} and fields[2] == "vbc"]
    assert len(cascodes) == 1
    assert parameter(cascodes[0], "m") == 2


def test_drain_and_source_in_either_order_are_parallel():
    text, _, _ = merge_units.merge(EXTRACTED)
    assert sum(1 for fields in devices(text) if "inner_u0" in fields[1:4] and fields[2] == "vbc") == 1


def test_units_keep_their_summed_junction_area():
    text, _, _ = merge_units.merge(EXTRACTED)
    cascode = next(fields for fields in devices(text) if fields[1:4] == ["tu0", "vbc", "inner_u0"])
    assert parameter(cascode, "ad") * parameter(cascode, "m") == pytest.approx(2.0e-12)
    assert parameter(cascode, "as") * parameter(cascode, "m") == pytest.approx(2.04e-12)


def test_shorted_dummies_merge():
    text, _, _ = merge_units.merge(EXTRACTED)
    dummies = [fields for fields in devices(text) if fields[1:5] == ["vss"] * 4]
    assert len(dummies) == 1
    assert parameter(dummies[0], "m") == 2


def test_other_sizes_stay_apart():
    text, _, _ = merge_units.merge(EXTRACTED)
    lengths = sorted(parameter(fields, "l") for fields in devices(text) if fields[1] == "tu1")
    assert lengths == pytest.approx([1e-6, 2e-6])


def test_joined_continuation_keeps_parameters():
    text, _, _ = merge_units.merge(EXTRACTED)
    source = next(fields for fields in devices(text) if fields[2] == "vbn")
    assert parameter(source, "ps") == pytest.approx(5.68e-6)


def test_capacitors_and_ports_kept():
    text, _, _ = merge_units.merge(EXTRACTED)
    assert ".subckt cell_array vss vbn vbc tu0 tu1" in text
    assert "Cw0 tu0 vss 10.5f" in text
    assert "Cw1 vbc vbn 4.1e-13" in text
    assert text.rstrip().endswith(".ends cell_array")


def test_hierarchical_netlist_refused():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(EXTRACTED + ".subckt other a\n.ends other\n")


# COMMAND LINE

def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "merged" / "cell_array.spice"
    result = run_merge(source, target, 5)
    assert result.returncode == 0, result.stderr
    assert "7 MOS devices" in result.stdout and "5 in" in result.stdout
    assert len(devices(target.read_text())) == 5


def run_merge(source, target, mos):
    return subprocess.run([sys.executable, str(ROOT / "scripts/merge_units.py"), str(source), str(target),
                           "--mos", str(mos)], capture_output=True, text=True)


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_merge(tmp_path / "none.spice", tmp_path / "out.spice", 42)
    assert result.returncode != 0


def test_command_needs_the_expected_count(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(EXTRACTED)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_units.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# GUARDS: the whole-circuit runs take the merged array

def test_more_devices_than_expected_fail(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "merged.spice"
    result = run_merge(source, target, 4)
    assert result.returncode != 0
    assert "5 MOS devices after merging, more than the 4 expected" in result.stderr
    assert not target.exists()


def test_fewer_devices_than_expected_pass(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(EXTRACTED)
    assert run_merge(source, tmp_path / "merged.spice", 42).returncode == 0


@pytest.mark.parametrize("line", ["Rw0 vss vss__label0xt3 11.36",
                                  "rw1 tu0 tu0__n1 2.5",
                                  "XR1 vss vbn vss rppd w=1u l=2u m=1"])
def test_a_resistor_fails(tmp_path, line):
    source = tmp_path / "extracted.spice"
    source.write_text(EXTRACTED.replace("Cw0 tu0 vss 10.5f", "Cw0 tu0 vss 10.5f\n" + line))
    target = tmp_path / "merged.spice"
    result = run_merge(source, target, 42)
    assert result.returncode != 0
    assert "resistor" in result.stderr and line.split()[0] in result.stderr
    assert not target.exists()


def test_resistors_found_across_continuations():
    text = ".subckt a x y\nR1 x\n+ y 5\nC1 x y 1f\n.ends a\n"
    assert merge_units.resistors(text) == ["R1"]


def test_capacitors_and_devices_are_no_resistors():
    assert merge_units.resistors(EXTRACTED) == []

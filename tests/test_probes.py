"""Every device that a testbench probes exists in the netlists that the sign-off simulates."""
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/azocaldac.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
KIT_LIBRARIES = ("sg13g2_moshv_mod.lib", "sg13g2_moslv_mod.lib", "resistors_mod.lib",
                 "capacitors_mod.lib", "diodes.lib")

PROBE = re.compile(r"@([a-z_][\w.#]*)\[", re.I)
ALTERMOD = re.compile(r"^\s*altermod\s+([a-z_][\w.#]*)\s", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)


class Missing(AssertionError):
    """A netlist or a device that a probe needs is not there."""


# PARSING

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, subcircuit or None) of a device line."""
    tokens = line.split()
    name = tokens[0].lower()
    if name[0] != "x":
        return name, None
    nodes = [token for token in tokens[1:] if "=" not in token and not token.startswith("{")]
    return name, nodes[-1].lower()


def parse(text):
    """Top-level devices and the devices of every subcircuit, outside .control."""
    top, subcircuits, current, in_control = {}, {}, None, False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            current = line.split()[1].lower()
            subcircuits[current] = {}
        elif word == ".ends":
            current = None
        elif not word.startswith("."):
            name, cell = instance(line)
            (top if current is None else subcircuits[current])[name] = cell
    return top, subcircuits


def read(path):
    if not path.is_file():
        raise Missing(f"{path.relative_to(ROOT) if ROOT in path.parents else path} is missing")
    return path.read_text()


# NETLISTS AS THE MODELS CONFIGURATION SIMULATES THEM

def simulated_netlists(config_path=None):
    """{cell: path} of the leaf cells: drawn ones extracted, the rest from schematic.

    A drawn cell without an extracted netlist is simulated from signoff's own
    extraction, with or without resistance, whose devices are named as in the
    capacitance-only extraction that the build writes to build/extracted.
    """
    config = tomllib.loads((config_path or CONFIG).read_text())
    library = config["library"]
    netlists = {cell: ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            extracted = cell.get("extracted") or f"build/extracted/{cell['name']}.spice"
            netlists[cell["name"]] = ROOT / extracted
    return netlists


def configuration_of(deck):
    """The sign-off configuration whose bench runs the deck, else the models one."""
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        benches = tomllib.loads(path.read_text()).get("bench", [])
        if any(ROOT / bench.get("deck", "") == deck for bench in benches):
            return path
    return CONFIG


def library(config_path=None):
    """Every subcircuit below a testbench: kit devices, leaf cells and upper levels."""
    subcircuits = {}
    for name in KIT_LIBRARIES:
        subcircuits.update(parse(read(KIT_MODELS / name))[1])
    for path in [*simulated_netlists(config_path).values(), *sorted((ROOT / "spice").glob("*.spice"))]:
        subcircuits.update(parse(read(path))[1])
    return subcircuits


def deck_files(deck):
    """The deck and the project files that it includes, each once."""
    files, pending = [], [deck]
    while pending:
        path = pending.pop(0)
        if path in files:
            continue
        files.append(path)
        for name in INCLUDE.findall(read(path)):
            if name.startswith("spice/"):
                continue
            pending.append(ROOT / name)
    return files


def probes(text):
    return set(PROBE.findall(text)) | set(ALTERMOD.findall(text))


def resolve(probe, top, subcircuits):
    """Follow one probe through the hierarchy, or raise Missing with the reason."""
    parts = probe.lower().split(".")
    if len(parts) == 1:
        if parts[0] not in top:
            raise Missing(f"@{probe}: no device {parts[0]} in the testbench")
        return
    letter, *instances, device = parts
    scope, where = top, "the testbench"
    for name in instances:
        if name not in scope:
            raise Missing(f"@{probe}: no instance {name} in {where}")
        cell = scope[name]
        if cell not in subcircuits:
            raise Missing(f"@{probe}: no netlist defines {cell}")
        scope, where = subcircuits[cell], cell
    if device not in scope or device[0] != letter:
        raise Missing(f"@{probe}: no device {device} in {where}")


def check_deck(deck, subcircuits):
    """Probes of one deck and its includes that do not resolve."""
    files = deck_files(deck)
    top, own = parse(read(deck))
    known = {**subcircuits, **own}
    failures = []
    for path in files:
        for probe in sorted(probes(read(path))):
            try:
                resolve(probe, top, known)
            except Missing as missing:
                failures.append(f"{path.relative_to(ROOT)}: {missing}")
    return failures


DECKS = sorted((ROOT / "benches").glob("*.sp"))


# KNOWN ANSWERS

TOY = """toy
Xdut a b pair
Vs a 0 1
.subckt pair p q
Xr p q rppd w=3u l=5u
.ends
.control
save @n.xdut.xr.nr1[ibody] @n.xdut.xr.nr2[ibody] @n.xdut.xs.nr1[ibody] @vs[i] @vt[i]
.endc
"""


def toy_failures():
    top, own = parse(TOY)
    subcircuits = {**own, "rppd": {"nr1": None}}
    failures = []
    for probe in sorted(probes(TOY)):
        try:
            resolve(probe, top, subcircuits)
        except Missing as missing:
            failures.append(str(missing))
    return failures


def test_probes_resolve_only_where_the_device_is():
    assert toy_failures() == [
        "@n.xdut.xr.nr2: no device nr2 in rppd",
        "@n.xdut.xs.nr1: no instance xs in pair",
        "@vt: no device vt in the testbench",
    ]


def test_altermod_lines_are_probes():
    assert probes("altermod n.xdut.xm1.nsg13_hv_nmos rbulko=0\n") == {"n.xdut.xm1.nsg13_hv_nmos"}


def test_a_missing_drawn_extraction_fails(monkeypatch, tmp_path):
    config = tmp_path / "models.toml"
    config.write_text('[library]\ncells = ["rload"]\nschematic = "build/netlist/{cell}.spice"\n'
                      '[[cell]]\nname = "rload"\nlayout = "build/layout/rload.gds"\n'
                      'extracted = "build/nowhere/rload.spice"\n')
    monkeypatch.setattr(sys.modules[__name__], "CONFIG", config)
    with pytest.raises(Missing, match="nowhere"):
        library()


# THE PROJECT'S DECKS

def test_decks_are_found():
    assert {"dac", "switch", "comparator"} <= {deck.stem for deck in DECKS}


def test_a_deck_is_judged_in_its_own_configuration():
    assert configuration_of(ROOT / "benches/cell_array.sp").name == "cell_array.toml"
    assert configuration_of(ROOT / "benches/dac.sp") == CONFIG
    assert configuration_of(ROOT / "benches/model_offset.sp") == CONFIG


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_every_probe_names_a_simulated_device(deck):
    failures = check_deck(deck, library(configuration_of(deck)))
    assert not failures, "\n".join(failures)

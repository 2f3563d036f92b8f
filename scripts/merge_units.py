#!/usr/bin/env python3
"""Merge the parallel units of an extracted netlist into one device with m.

The merged netlist must hold no more MOS devices than --mos, and no resistor:
it is made from a capacitance-only extraction."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
AREA_PARAMETERS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """An extracted netlist that this script cannot merge."""


def spice_value(text):
    """A SPICE number with an optional scale suffix and unit, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks kept apart."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a kit MOS instance, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or positional[4] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{fields[0]}: unexpected field {field!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    return fields[0], positional[:4], positional[4], parameters


def group_key(terminals, model, parameters):
    """Devices that share a key are in parallel: same terminals (drain and source
    in either order), same model and the same parameters but area and m."""
    drain, gate, source, bulk = terminals
    fixed = tuple(sorted((key, value) for key, value in parameters.items()
                         if key not in AREA_PARAMETERS and key != "m"))
    return (model, gate, bulk, frozenset((drain, source)), fixed)


def swap_sides(parameters):
    """Parameters of a device whose drain and source are exchanged."""
    swapped = dict(parameters)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        swapped[drain], swapped[source] = parameters.get(source, "0"), parameters.get(drain, "0")
    return swapped


def merge(text):
    """The netlist with parallel MOS units merged, and counts before and after."""
    lines = logical_lines(text)
    groups = {}
    order = []
    others = []
    header = footer = None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if header is not None:
                raise NetlistError("more than one .subckt: the extraction is expected flat")
            header = line
            continue
        if lowered.startswith(".ends"):
            footer = line
            continue
        device = parse_mos(line)
        if device is None:
            others.append(line)
            continue
        name, terminals, model, parameters = device
        key = group_key(terminals, model, parameters)
        if key not in groups:
            groups[key] = {"terminals": terminals, "model": model, "parameters": parameters,
                           "count": 0.0, "sums": dict.fromkeys(AREA_PARAMETERS, 0.0)}
            order.append(key)
        group = groups[key]
        if terminals[0] != group["terminals"][0]:
            parameters = swap_sides(parameters)
        count = spice_value(parameters.get("m", "1"))
        group["count"] += count
        for key_name in AREA_PARAMETERS:
            group["sums"][key_name] += count * spice_value(parameters.get(key_name, "0"))
    if header is None or footer is None:
        raise NetlistError("no .subckt ... .ends in the netlist")

    devices = []
    for index, key in enumerate(order):
        group = groups[key]
        count = group["count"]
        parameters = dict(group["parameters"])
        # The units of a group keep their summed junction area and perimeter.
        for key_name in AREA_PARAMETERS:
            if key_name in parameters:
                parameters[key_name] = f"{group['sums'][key_name] / count:.6g}"
        parameters["m"] = f"{count:g}"
        fields = [f"X{index}", *group["terminals"], group["model"]]
        fields += [f"{key_name}={value}" for key_name, value in parameters.items()]
        devices.append(" ".join(fields))

    before = sum(1 for line in lines if parse_mos(line))
    comments = [line for line in others if line.startswith("*")]
    body = [line for line in others if not line.startswith("*") and line.strip()]
    out = comments + [header] + devices + body + [footer]
    return "\n".join(out) + "\n", before, len(devices)


def resistors(text):
    """Names of the resistors in a netlist: R elements and the kit's resistor subcircuits."""
    names = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] in "Rr" or (fields[0][0] in "Xx" and positional
                                     and positional[-1].lower() in RESISTOR_MODELS):
            names.append(fields[0])
    return names


def check(text, after, mos):
    """Raise NetlistError if the merged netlist holds a resistor or more than mos devices."""
    found = resistors(text)
    if found:
        raise NetlistError(f"{len(found)} resistors ({', '.join(found[:3])}), but the whole-circuit "
                           "runs take a capacitance-only extraction")
    if after > mos:
        raise NetlistError(f"{after} MOS devices after merging, more than the {mos} expected")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--mos", type=int, required=True,
                        help="most MOS devices that the merged netlist may hold")
    args = parser.parse_args(argv)
    source, target = args.extracted, args.merged
    try:
        text, before, after = merge(source.read_text())
        check(text, after, args.mos)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_units: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {source} by scripts/merge_units.py\n" + text)
    print(f"merge_units: {before} MOS devices in {source}, {after} in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])

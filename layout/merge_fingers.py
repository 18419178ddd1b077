#!/usr/bin/env python3
"""Gaurel vco netlist for simulation: the extracted cell with each device's parallel fingers joined again."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

# the kit's models have no bin above about 1010 um of total width
WIDTH_LIMIT_UM = 1000.0
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def transistor(words):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOS instance line, or None."""
    if len(words) < 7 or words[0][0] not in "xX" or "fet" not in words[5].lower():
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: unreadable parameter {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    unknown = set(parameters) - {"w", "l", *GEOMETRY}
    if unknown:
        raise NetlistError(f"{words[0]}: parameters that joining would lose: {', '.join(sorted(unknown))}")
    return (words[0], *words[1:6], parameters)


def ports_of(text, cell="vco"):
    """The port list of the cell's .subckt line."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NetlistError(f"no .subckt {cell}")


def join_fingers(text, ports, cell="vco"):
    """Join the fingers of each device of the cell: instances of one model, gate, bulk, length and finger width
    between the same two diffusion nets become one instance with nf fingers, no wider than the kit's bins allow.
    The cell gets the given ports, each of which must be a net of the extraction."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    begin = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line.strip(), re.I)]
    if len(begin) != 1:
        raise NetlistError(f"{len(begin)} definitions of {cell}")
    end = next((number for number in range(begin[0], len(lines)) if lines[number].strip().lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"{cell} has no .ends")

    nets = {word for line in lines[begin[0] + 1:end] for word in line.split()[1:]}
    missing = [port for port in ports if port not in nets]
    if not ports or missing:
        raise NetlistError(f"ports not among the extracted nets: {', '.join(missing) or 'none given'}")

    groups = OrderedDict()
    body = []
    for line in lines[begin[0] + 1:end]:
        found = transistor(line.split())
        if found is None:
            body.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        key = (model.lower(), gate, bulk, round(parameters["l"], 4), round(parameters["w"], 3),
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            body.append(key)
        groups[key].append(found)

    joined = []
    for item in body:
        if isinstance(item, str):
            joined.append(item)
            continue
        chunk = []
        for member in groups[item]:
            if chunk and (len(chunk) + 1) * member[6]["w"] > WIDTH_LIMIT_UM:
                joined.append(instance(chunk))
                chunk = []
            chunk.append(member)
        joined.append(instance(chunk))
    header = f".subckt {cell} {' '.join(ports)}"
    return "\n".join(lines[:begin[0]] + [header] + joined + lines[end:]) + "\n"


def instance(members):
    name, drain, gate, source, bulk, model, first = members[0]
    width = sum(member[6]["w"] for member in members)
    geometry = " ".join(f"{key}={sum(member[6].get(key, 0.0) for member in members):.6g}" for key in GEOMETRY)
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={first['l']:.6g} nf={len(members)} {geometry}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's flat extraction of the cell")
    parser.add_argument("schematic", type=Path, help="the cell's schematic netlist, for its port order")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        ports = ports_of(arguments.schematic.read_text().replace("**.subckt", ".subckt"))
        text = join_fingers(arguments.extracted.read_text(), ports)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Join the fingers of each transistor in Magic's flat extraction into one instance.

Fingers that share all four nets (drain and source in either order), the
model, W and L become one instance with mult=N m=N. The kit's models use mult
only in the mismatch sigma, so the joined instance draws once for the whole
device's area. Junction areas and perimeters are averaged over the fingers so
that m times each gives the drawn total. Every other line is kept as Magic
wrote it, and the ports are put in the schematic's order.
"""

import argparse
import re
import sys

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, as Magic writes them (1.07874k)."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[suffix]


def logical_lines(text, name):
    """Lines with '+' continuations folded in, comments and blanks dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{name}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_subcircuit(text, name):
    """The .subckt's name, its ports and its body lines."""
    lines = logical_lines(text, name)
    heads = [(number, line) for number, line in lines if line.lower().startswith(".subckt")]
    ends = [number for number, line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise NetlistError(f"{name}: expected one .subckt and one .ends, found {len(heads)} and {len(ends)}")
    start, head = heads[0]
    words = head.split()
    if len(words) < 2:
        raise NetlistError(f"{name}:{start}: .subckt without a name")
    body = [(number, line) for number, line in lines if start < number < ends[0]]
    return words[1], words[2:], body


def parse_transistor(number, line, name):
    """Nets, model and parameters of an X line whose model is a kit transistor, else None."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    models = [index for index, word in enumerate(words) if TRANSISTOR.match(word)]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"{name}:{number}: a transistor needs four nets before its model: {line}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{name}:{number}: {word!r} is not a parameter")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError as error:
            raise NetlistError(f"{name}:{number}: {word!r} is not a number") from error
    for key in ("w", "l") + JUNCTIONS:
        if key not in parameters:
            raise NetlistError(f"{name}:{number}: transistor without {key}")
    if parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise NetlistError(f"{name}:{number}: already multiplied: {line}")
    return words[1:5], words[5], parameters


def join(text, name, cell, ports):
    """The joined netlist of cell, ports in the given order."""
    extracted, found, body = read_subcircuit(text, name)
    if extracted not in (cell, f"{cell}_flat"):
        raise NetlistError(f"{name}: the extraction's subcircuit is {extracted}, not {cell}")
    if sorted(found) != sorted(ports):
        raise NetlistError(f"{name}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")

    groups = {}
    kept = []
    for number, line in body:
        transistor = parse_transistor(number, line, name)
        if transistor is None:
            if line.startswith("."):
                raise NetlistError(f"{name}:{number}: unexpected control line: {line}")
            kept.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = transistor
        if source < drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        key = (model, drain, gate, source, bulk, parameters["w"], parameters["l"])
        groups.setdefault(key, []).append(parameters)

    lines = [f"* {cell}, extracted by Magic, the fingers of each transistor joined by layout/join.py",
             f".subckt {cell} {' '.join(ports)}"]
    for index, (key, fingers) in enumerate(groups.items()):
        model, drain, gate, source, bulk, width, length = key
        count = len(fingers)
        junctions = " ".join(f"{item}={sum(finger[item] for finger in fingers) / count:.6g}"
                             for item in JUNCTIONS)
        lines.append(f"XJ{index} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
                     f"{junctions} mult={count} m={count}")
    lines += kept
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), sum(len(fingers) for fingers in groups.values()), len(groups)


def schematic_ports(text, name, cell):
    found, ports, _ = read_subcircuit(text, name)
    if found != cell:
        raise NetlistError(f"{name}: the schematic's subcircuit is {found}, not {cell}")
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("extracted", help="Magic's flat extraction")
    parser.add_argument("schematic", help="the cell's schematic netlist, for its port order")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        texts = []
        for path in (arguments.extracted, arguments.schematic):
            try:
                with open(path) as handle:
                    texts.append(handle.read())
            except OSError as error:
                raise NetlistError(f"{path}: {error.strerror}") from error
        ports = schematic_ports(texts[1], arguments.schematic, arguments.cell)
        joined, fingers, instances = join(texts[0], arguments.extracted, arguments.cell, ports)
    except NetlistError as error:
        print(f"join: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(joined)
    print(f"join: {arguments.cell}: {fingers} transistors as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

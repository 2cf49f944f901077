"""Reader for the project's hand-written ngspice subcircuits."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    primitives: list = field(default_factory=list)


def value(text):
    """Return a SPICE number such as 2u or 39.2u as a float."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|h|v|a|s|ohm|hz)?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Join continuation lines and drop comments, keeping line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def parse(text):
    """Return the subcircuits of a netlist by name."""
    cells = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"line {number}: instance {words[0]} has no cell")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text_value = word.partition("=")
                    params[key.lower()] = text_value
            current.instances.append(
                Instance(words[0], positional[:-1], positional[-1], params, number))
        else:
            current.primitives.append((number, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def read(path):
    """Parse one file, with the files it includes beside it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    text = path.read_text()
    cells = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            cells.update(read(path.parent / match.group(1).strip("'\"")))
    cells.update(parse(text))
    return cells

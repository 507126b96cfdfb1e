# ==============================================================================
# netlist.py    element lines of SPICE and CDL netlists
# ==============================================================================

import re
from dataclasses import dataclass

from .errors import CharError

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(CharError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: value {text!r} is garbled")
    value, suffix = match.groups()
    return float(value) * SCALE[suffix.lower() if suffix else None]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line {raw!r} has nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def elements(text, where, cell=None):
    """Element lines of the named subcircuit, or of the top level when cell is None."""
    found = []
    inside = None
    seen = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            inside = words[1].lower() if keyword == ".subckt" and len(words) > 1 else keyword
            seen = seen or (cell is not None and inside == cell.lower())
            continue
        if keyword in (".ends", ".endc"):
            inside = None
            continue
        wanted = inside == cell.lower() if cell else inside is None
        if wanted and not keyword.startswith("."):
            found.append(words)
    if cell and not seen:
        raise NetlistError(f"{where} holds no subcircuit {cell}")
    return found


def devices(text, where, cell=None):
    """Subcircuit and MOS instances, with their nodes, model and parameters."""
    found = []
    for words in elements(text, where, cell):
        if words[0][0].lower() not in "xm":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"{where}: instance {words[0]} is garbled")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        found.append(Device(words[0], tuple(plain[:-1]), plain[-1].lower(), params))
    return found


def subckt(text, cell, error=NetlistError):
    """Header words and body lines of one subcircuit of a netlist."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                  and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise error(f"netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise error(f"subcircuit {cell} has no .ends")
    return lines[start].split(), lines[start + 1:end]


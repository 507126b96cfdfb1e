# ==============================================================================
# abstract.py    sizes and pins read from LEF macros
# ==============================================================================

import re
from pathlib import Path

from jetcml.char import CharError


class AbstractError(CharError):
    pass


def lef_macro(path, cell):
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"abstract {path} is missing")
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise AbstractError(f"abstract {path} has no MACRO {cell}")
    return match.group(1)


def lef_size(path, cell):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef_macro(path, cell),
                      re.MULTILINE)
    if not match:
        raise AbstractError(f"abstract {path} gives no SIZE for {cell}")
    return float(match.group(1)), float(match.group(2))


def lef_class(path, cell):
    match = re.search(r"^\s*CLASS\s+(\S+)", lef_macro(path, cell), re.MULTILINE)
    if not match:
        raise AbstractError(f"abstract {path} gives no CLASS for {cell}")
    return match.group(1).upper()


def lef_pins(path, cell):
    pins = {}
    blocks = re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", lef_macro(path, cell),
                         re.MULTILINE | re.DOTALL)
    for block in blocks:
        name, text = block.groups()
        direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", text, re.MULTILINE)
        use = re.search(r"^\s*USE\s+(\S+)\s*;", text, re.MULTILINE)
        if not direction or not use:
            raise AbstractError(f"pin {name} in {path} lacks a DIRECTION or USE")
        pins[name] = (direction.group(1).upper(), use.group(1).upper())
    return pins

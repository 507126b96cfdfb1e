# ==============================================================================
# unit.py    every tail and reference diode is the unit device
# ==============================================================================

import re
import sys
import tomllib
from pathlib import Path

from jetcml.char.errors import CharError
from jetcml.char.netlist import devices, spice_number

UNIT = re.compile(r'UNIT_TAIL\s*=\s*\{\s*"w"\s*=>\s*([0-9.]+)\s*,\s*"l"\s*=>\s*([0-9.]+)\s*,'
                  r'\s*"ng"\s*=>\s*([0-9]+)\s*\}')
MOS_MODELS = ("sg13_lv_nmos",)
# VBN itself and the bias nets of a bench's other references, such as vbn_slice
BIAS_GATE = re.compile(r"vbn(_\w+)?$", re.IGNORECASE)


class UnitError(CharError):
    pass


def unit_tail(template):
    path = Path(template)
    if not path.is_file():
        raise UnitError(f"template {path} is missing")
    match = UNIT.search(path.read_text())
    if not match:
        raise UnitError(f"template {path} defines no UNIT_TAIL")
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


def gate_devices(text, where, cell=None):
    """MOS devices of a netlist whose gate is a VBN net, as (name, w, l, ng)."""
    found = []
    for device in devices(text, where, cell):
        if device.model not in MOS_MODELS or len(device.nodes) < 4 \
                or not BIAS_GATE.match(device.nodes[1]):
            continue
        # drain and source on one net: a decoupling capacitor, not a tail
        if device.nodes[0].lower() == device.nodes[2].lower():
            continue
        for key in ("w", "l"):
            if key not in device.params:
                raise UnitError(f"{where}: {device.name} gives no {key}")
        width = spice_number(device.params["w"], where) * 1e6
        length = spice_number(device.params["l"], where) * 1e6
        found.append((device.name, width, length, int(device.params.get("ng", "1"))))
    return found


def sources(root):
    root = Path(root)
    found = []
    for path in sorted(root.glob("cells/*/*.cdl")):
        found.append((str(path.relative_to(root)), path.read_text(), path.stem))
    for path in sorted(root.glob("benches/*.sp")):
        found.append((str(path.relative_to(root)), path.read_text(), None))
    config = root / "signoff" / "jetcml.toml"
    if config.is_file():
        data = tomllib.loads(config.read_text())
        fixtures = [data.get("library", {}).get("fixture", "")]
        fixtures += [cell.get("fixture", "") for cell in data.get("cell", [])]
        found.append((str(config.relative_to(root)), "\n".join(fixtures), None))
    return found


def check(root):
    root = Path(root)
    w, l, ng = unit_tail(root / "template" / "jetcml.rb")
    problems = []
    seen = 0
    for where, text, cell in sources(root):
        for name, dw, dl, dng in gate_devices(text, where, cell=cell):
            seen += 1
            if abs(dw - w) > 1e-6 or abs(dl - l) > 1e-6 or dng != ng:
                problems.append(f"{where}: {name} is {dw:g}/{dl:g} um in {dng} fingers, "
                                f"not the unit tail {w:g}/{l:g} um in {ng}")
    if seen == 0:
        problems.append("no device with its gate on VBN was found")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[0] if argv else "."
    try:
        problems = check(root)
    except (UnitError, CharError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"unit: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"unit: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

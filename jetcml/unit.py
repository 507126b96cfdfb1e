# ==============================================================================
# unit.py    every tail and reference diode is the unit device
# ==============================================================================

import re
import sys
import tomllib
from pathlib import Path

UNIT = re.compile(r'UNIT_TAIL\s*=\s*\{\s*"w"\s*=>\s*([0-9.]+)\s*,\s*"l"\s*=>\s*([0-9.]+)\s*,'
                  r'\s*"ng"\s*=>\s*([0-9]+)\s*\}')
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos",)


class UnitError(Exception):
    pass


def unit_tail(template):
    path = Path(template)
    if not path.is_file():
        raise UnitError(f"template {path} is missing")
    match = UNIT.search(path.read_text())
    if not match:
        raise UnitError(f"template {path} defines no UNIT_TAIL")
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


def microns(text, where):
    match = NUMBER.match(text)
    if not match:
        raise UnitError(f"{where}: size {text!r} is garbled")
    value, suffix = match.groups()
    return float(value) * SCALE[suffix.lower()]


def gate_devices(text, where, gate="vbn"):
    """MOS devices of a netlist whose gate is the named net, as (name, w, l, ng)."""
    devices = []
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or words[5].lower() not in MOS_MODELS:
            continue
        if words[2].lower() != gate:
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in params:
                raise UnitError(f"{where}: {words[0]} gives no {key}")
        ng = int(params.get("ng", "1"))
        devices.append((words[0], microns(params["w"], where), microns(params["l"], where), ng))
    return devices


def sources(root):
    root = Path(root)
    found = []
    for path in sorted(root.glob("cells/*/*.cdl")) + sorted(root.glob("benches/*.sp")):
        found.append((str(path.relative_to(root)), path.read_text()))
    config = root / "signoff" / "jetcml.toml"
    if config.is_file():
        data = tomllib.loads(config.read_text())
        fixtures = [data.get("library", {}).get("fixture", "")]
        fixtures += [cell.get("fixture", "") for cell in data.get("cell", [])]
        found.append((str(config.relative_to(root)), "\n".join(fixtures)))
    return found


def check(root):
    root = Path(root)
    w, l, ng = unit_tail(root / "template" / "jetcml.rb")
    problems = []
    seen = 0
    for where, text in sources(root):
        for name, dw, dl, dng in gate_devices(text, where):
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
    except (UnitError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"unit: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"unit: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# datasheet.py    one reStructuredText page per cell
# ==============================================================================

import argparse
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path
from string import Template

from jetcml import cells, char
from jetcml.abstract import lef_class, lef_pins, lef_size
from jetcml.char import CharError, liberty, libchar
from jetcml.char.netlist import devices, spice_number

TEMPLATE       = Path(__file__).parent / "templates" / "datasheet.rst"
BLOCK_TEMPLATE = Path(__file__).parent / "templates" / "slice.rst"
ROW_TEMPLATE   = "template/jetcml.rb"
LIMITS         = "signoff/jetcml.limits.toml"
CONFIG         = "signoff/jetcml.toml"
REPORT         = "build/signoff/jetcml/report.json"
OUT_DIR        = "doc/datasheets"
WORK_DIR       = "build/transfer"
SITE_UM        = 0.48
HALF_DBU_UM    = 0.0005

# ------------------------------------------------------------------ plot
# The sweep is set by the dc line of the transfer bench. The description
# file's sweep only checks what ngspice wrote, so a changed bench fails
# instead of plotting wrong.
PLOT_INCHES = (6.4, 4.0)
PLOT_DPI    = 100

# ------------------------------------------------------------------ floor plan
# The axes sit at a fixed place in the figure, so that the caption can state
# how far the y axis is stretched.
FLOOR_INCHES    = (10.0, 2.6)
FLOOR_AXES      = (0.08, 0.2, 0.9, 0.72)
FLOOR_MARGIN_UM = 0.6
FLOOR_DPI       = 120
NARROW_INCHES   = 0.6
RAIL_COLOURS    = {"VSS": "0.35", "VDD": "tab:red", "VBN": "tab:blue", "VBP": "tab:green"}

# nets across the row, with the row template's constants of their y and width;
# VSS lies on both edges of the row
STRAPS = (("VBN", "VBN_Y", "STRAP_WIDTH"),
          ("VDD", "VDD_Y", "RAIL_WIDTH"),
          ("VBP", "VBP_Y", "STRAP_WIDTH"))

# ------------------------------------------------------------------ table columns
CORNER_COLUMNS = {
    "corner":  ("Corner", None),
    "process": ("Process", None),
    "res":     ("Resistors", None),
    "cap":     ("Capacitors", None),
    "vdd_v":   ("VDD", "V"),
    "temp_c":  ("Temperature", "°C"),
}

# ------------------------------------------------------------------ sign-off checks
CELL_CHECKS    = ("drc", "lvs", "lef", "logic", "original")
LIBRARY_CHECKS = ("abutment",)

# ------------------------------------------------------------------ schematic
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

# ------------------------------------------------------------------ liberty
# libchar writes these corners unless told otherwise, and the page needs the
# file of each one
LIB_DIR         = "lib"
LIBERTY_CORNERS = ("tt", "ss")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Placement:
    instance: str
    cell: str
    x: float
    width: float


@dataclass(frozen=True)
class FloorPlan:
    cell: str
    width: float
    height: float
    placements: tuple
    rails: tuple


@dataclass(frozen=True)
class LibertyCorner:
    corner: str
    path: str
    library: liberty.Library
    cell: liberty.LibCell
    run: str


@dataclass(frozen=True)
class Transfer:
    image: str
    corner: char.Corner
    bench: str
    netlist: str
    run: str


# ------------------------------------------------------------------ cells
def cell_entry(cell, root="."):
    try:
        return cells.load(cell, root)
    except CharError as error:
        raise DatasheetError(str(error)) from None


# ------------------------------------------------------------------ schematic
def cdl_lines(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"schematic {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(path, cell):
    lines = cdl_lines(path)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            start = index
            break
    if start is None:
        raise DatasheetError(f"schematic {path} has no .SUBCKT {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].upper().startswith(".ENDS"):
            return lines[start].split()[2:], lines[start + 1:end]
    raise DatasheetError(f"schematic {path} has no .ENDS for {cell}")


def schematic_ports(path, cell):
    """Ports of the cell in .SUBCKT order with their PININFO direction letter."""
    ports, body = subckt_body(path, cell)
    directions = {}
    for line in body:
        if line.upper().startswith("*.PININFO"):
            for word in line.split()[1:]:
                name, _, letter = word.partition(":")
                directions[name] = letter.upper()
    missing = [port for port in ports if port not in directions]
    if missing:
        raise DatasheetError(f"schematic {path} gives no PININFO for {', '.join(missing)}")
    unknown = sorted({directions[port] for port in ports} - set(DIRECTIONS))
    if unknown:
        raise DatasheetError(f"schematic {path} has the unknown direction {', '.join(unknown)}")
    return [(port, directions[port]) for port in ports]


def schematic_devices(path, cell):
    subckt_body(path, cell)
    where = f"schematic {path}"
    try:
        found = devices(Path(path).read_text(), where, cell)
    except CharError as error:
        raise DatasheetError(str(error)) from None
    rows = []
    for device in found:
        for key in ("w", "l"):
            if key not in device.params:
                raise DatasheetError(f"device {device.name} in {path} has no {key}")
        fingers = device.params.get("ng", "1")
        if not fingers.isdigit():
            raise DatasheetError(f"device {device.name} in {path} has a garbled finger count {fingers!r}")
        try:
            width, length = (round(spice_number(device.params[key], where) * 1e6, 6) for key in ("w", "l"))
        except CharError as error:
            raise DatasheetError(str(error)) from None
        rows.append({"name": device.name, "nodes": list(device.nodes), "model": device.model,
                     "w": width, "l": length, "fingers": int(fingers)})
    if not rows:
        raise DatasheetError(f"schematic {path} has no device in {cell}")
    return rows


def ports(entry, cdl_path, lef_path):
    cell = entry.name
    schematic = schematic_ports(cdl_path, cell)
    abstract = lef_pins(lef_path, cell)
    names = [name for name, _ in schematic]
    if set(names) != set(abstract):
        raise DatasheetError(f"pins of {lef_path} ({', '.join(sorted(abstract))}) are not the "
                             f"ports of {cdl_path} ({', '.join(sorted(names))})")
    rows = []
    for name, letter in schematic:
        direction, use = abstract[name]
        if DIRECTIONS[letter] != direction:
            raise DatasheetError(f"pin {name} is {direction} in {lef_path} but {letter} "
                                 f"in {cdl_path}")
        if name not in entry.pins:
            raise DatasheetError(f"pin {name} of {cell} has no description")
        rows.append({"name": name, "direction": direction.lower(), "use": use.lower(),
                     "about": entry.pins[name]})
    return rows


# ------------------------------------------------------------------ floor plan
def abstract_size(path, cell):
    try:
        return lef_size(path, cell)
    except CharError as error:
        raise DatasheetError(str(error)) from None


def instances(path, cell):
    """Name, cell and nodes of every instance of the subcircuit, in schematic order."""
    _, body = subckt_body(path, cell)
    rows = []
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        rest = [word for word in words[1:] if "=" not in word and word != "/"]
        if len(rest) < 2:
            raise DatasheetError(f"instance {words[0]} in {path} names no cell")
        rows.append((words[0], rest[-1], rest[:-1]))
    if not rows:
        raise DatasheetError(f"schematic {path} places no cell in {cell}")
    return rows


def row_constants(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"row template {path} is missing")
    text = path.read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([0-9.]+)\s*(#.*)?$", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"row template {path} gives no {name}")
        values[name] = float(match.group(1))
    return values


def floorplan(cell, root="."):
    """Cells of a block abutted from x = 0 in schematic order, at the widths of their LEFs."""
    root = Path(root)
    cdl_path = root / "cells" / cell / f"{cell}.cdl"
    lef_path = root / "lef" / f"{cell}.lef"
    width, height = abstract_size(lef_path, cell)

    placements = []
    x = 0.0
    for instance, child, _ in instances(cdl_path, cell):
        child_width, child_height = abstract_size(root / "lef" / f"{child}.lef", child)
        if not math.isclose(child_height, height, abs_tol=HALF_DBU_UM):
            raise DatasheetError(f"{child} is {child_height:g} um high, but the row of {cell} "
                                 f"is {height:g} um")
        placements.append(Placement(instance, child, round(x, 3), child_width))
        x += child_width
    if not math.isclose(x, width, abs_tol=HALF_DBU_UM):
        raise DatasheetError(f"the cells of {cell} add up to {x:g} um, but {lef_path} "
                             f"is {width:g} um wide")

    names = {"RAIL_WIDTH"} | {name for _, *pair in STRAPS for name in pair}
    constants = row_constants(root / ROW_TEMPLATE, sorted(names))
    rails = [("VSS", 0.0, constants["RAIL_WIDTH"])]
    rails += [(net, constants[y], constants[thickness]) for net, y, thickness in STRAPS]
    rails.append(("VSS", height, constants["RAIL_WIDTH"]))
    return FloorPlan(cell, width, height, tuple(placements), tuple(rails))


def pin_groups(cell, cdl_path, root, port_rows):
    """Pins of the block by the one instance they reach, and the pins that several share."""
    directions = {row["name"]: row["direction"] for row in port_rows}
    placed = instances(cdl_path, cell)
    reach = {name: [instance for instance, _, nodes in placed if name in nodes]
             for name in directions}
    loose = [name for name, found in reach.items() if not found]
    if loose:
        raise DatasheetError(f"pin {', '.join(loose)} of {cell} reaches no instance")

    groups = []
    for instance, child, nodes in placed:
        own = [(node, position) for position, node in enumerate(nodes)
               if reach.get(node) == [instance]]
        if not own:
            continue
        odd = [node for node, _ in own if directions[node] not in ("input", "output")]
        if odd:
            raise DatasheetError(f"pin {', '.join(odd)} of {cell} is neither input nor output")
        child_ports = [name for name, _ in
                       schematic_ports(Path(root) / "cells" / child / f"{child}.cdl", child)]
        if len(child_ports) != len(nodes):
            raise DatasheetError(f"instance {instance} in {cdl_path} has {len(nodes)} nodes, "
                                 f"but {child} has {len(child_ports)} ports")
        own.sort(key=lambda pair: directions[pair[0]] != "input")
        groups.append({"instance": instance, "cell": child,
                       "inputs": [node for node, _ in own if directions[node] == "input"],
                       "outputs": [node for node, _ in own if directions[node] == "output"],
                       "cell_pins": [child_ports[position] for _, position in own]})
    shared = [name for name in directions if len(reach[name]) > 1]
    return groups, shared


def floorplan_stretch(plan):
    _, _, across, up = FLOOR_AXES
    x_scale = FLOOR_INCHES[0] * across / plan.width
    y_scale = FLOOR_INCHES[1] * up / (plan.height + 2 * FLOOR_MARGIN_UM)
    return y_scale / x_scale


def plot_floorplan(plan, image):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle

    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    figure = pyplot.figure(figsize=FLOOR_INCHES)
    axes = figure.add_axes(FLOOR_AXES)
    kinds = list(dict.fromkeys(placement.cell for placement in plan.placements))
    fills = {kind: pyplot.cm.Pastel1(index % 9) for index, kind in enumerate(kinds)}

    # cells
    for placement in plan.placements:
        axes.add_patch(Rectangle((placement.x, 0), placement.width, plan.height,
                                 facecolor=fills[placement.cell], edgecolor="black",
                                 linewidth=0.8, zorder=1))

    # rails and straps
    for net, y, thickness in plan.rails:
        axes.add_patch(Rectangle((0, y - thickness / 2), plan.width, thickness,
                                 facecolor=RAIL_COLOURS.get(net, "0.5"), edgecolor="none",
                                 zorder=2))

    # labels, in the free bands between the rails
    levels = sorted(y for _, y, _ in plan.rails)
    bands = sorted(zip(levels, levels[1:]), key=lambda pair: pair[1] - pair[0])[-2:]
    lower, upper = sorted((low + high) / 2 for low, high in bands)
    inches_per_um = FLOOR_INCHES[0] * FLOOR_AXES[2] / plan.width
    for placement in plan.placements:
        middle = placement.x + placement.width / 2
        angle = 90 if placement.width * inches_per_um < NARROW_INCHES else 0
        axes.text(middle, upper, placement.instance, ha="center", va="center", rotation=angle,
                  fontsize=8, fontweight="bold", zorder=3)
        axes.text(middle, lower, placement.cell, ha="center", va="center", rotation=angle,
                  fontsize=7.5, zorder=3)

    axes.set_xlim(0, plan.width)
    axes.set_ylim(-FLOOR_MARGIN_UM, plan.height + FLOOR_MARGIN_UM)
    axes.set_yticks([y for _, y, _ in plan.rails],
                    [f"{net} {y:g}" for net, y, _ in plan.rails], fontsize=8)
    axes.tick_params(axis="x", labelsize=8)
    axes.set_xlabel("x (um)", fontsize=9)
    axes.set_ylabel("y (um)", fontsize=9)
    figure.savefig(image, dpi=FLOOR_DPI, metadata={"Software": None})
    pyplot.close(figure)


# ------------------------------------------------------------------ characterisation
def table(figures, path):
    """Columns, rows and source of a table that must hold exactly these figures."""
    try:
        columns, rows = char.read_table(path)
    except CharError as error:
        raise DatasheetError(str(error)) from None
    known = set(CORNER_COLUMNS) | set(figures) | {"run"}
    unknown = [column for column in columns if column not in known]
    if unknown:
        raise DatasheetError(f"table {path} has the unknown column {', '.join(unknown)}")
    missing = [name for name in figures if name not in columns]
    if missing:
        raise DatasheetError(f"table {path} lacks {', '.join(missing)}")
    first = Path(path).read_text().splitlines()[0]
    source = re.match(r"# generated by jetcml/char from (.+?)(, do not edit.*)?$", first)
    if not source:
        raise DatasheetError(f"table {path} does not name its source")
    return columns, rows, source.group(1)


# ------------------------------------------------------------------ sign-off report
def report(cell, path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"sign-off report {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"sign-off report {path} is garbled: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) \
            or not isinstance(data.get("checks"), dict):
        raise DatasheetError(f"sign-off report {path} has no figures or checks")
    area = data["figures"].get(f"{cell}.area_um2")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise DatasheetError(f"sign-off report {path} gives no {cell}.area_um2")
    return data


def signoff_items(cell, data, path):
    rows = []
    for check in CELL_CHECKS + LIBRARY_CHECKS:
        if check not in data["checks"]:
            raise DatasheetError(f"sign-off report {path} has no {check} check")
        items = data["checks"][check].get("items", [])
        if not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in items):
            raise DatasheetError(f"sign-off report {path} has a garbled {check} item")
        if check in CELL_CHECKS:
            items = [item for item in items
                     if item["name"] == cell or item["name"].startswith(cell + "/")]
        if not items:
            # a check that had nothing of the cell to judge says so in a note
            notes = [note for note in data["checks"][check].get("notes", [])
                     if isinstance(note, str) and note.endswith(f": {cell}")]
            if check == "logic" and notes:
                items = [{"name": cell, "status": "not run", "text": notes[0]}]
            else:
                raise DatasheetError(f"sign-off report {path} has no {check} item for {cell}")
        for item in items:
            if not item.get("status"):
                raise DatasheetError(f"item {item['name']} of {check} in {path} has no status")
            rows.append({"check": check, "name": item["name"], "status": item["status"],
                         "text": item.get("text", "")})
    return rows


def bench_words(entry):
    """'bench NAME', or 'benches NAME and NAME' where the cell has more benches."""
    names = (entry.signoff_bench,) + tuple(getattr(entry, "more_benches", ()))
    if len(names) == 1:
        return f"bench {names[0]}"
    return f"benches {', '.join(names[:-1])} and {names[-1]}"


def spec_rows(entry, limits_path, data, report_path, config_path=None):
    """Rows of the cell's bench: the specification's, then the project's own."""
    path = Path(limits_path)
    specs = char.read_toml(path, "limits file", DatasheetError).get("spec", [])
    own = []
    if config_path is not None:
        own = char.read_toml(config_path, "sign-off configuration", DatasheetError).get("spec", [])
    bench = entry.signoff_bench
    benches = (bench,) + tuple(getattr(entry, "more_benches", ()))
    labels = {figure.name for figure in entry.figures}
    rows = []
    for spec in specs + own:
        bench_name, _, figure = spec.get("figure", "").partition(".")
        if bench_name not in benches:
            continue
        name = spec["name"]
        # A figure that the bench prints once for each case is held in the
        # table as one figure a case, named FIGURE_CASE.
        if figure not in labels and not any(label.startswith(f"{figure}_") for label in labels):
            raise DatasheetError(f"spec row {name} has the unknown figure {spec['figure']}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"spec row {name} has no limit")
        key = f"spec.{name}"
        value = data["figures"].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise DatasheetError(f"sign-off report {report_path} gives no {key}")
        low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
        rows.append({"name": name, "figure": spec["figure"], "about": spec.get("about", ""),
                     "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                     "value": value, "met": low <= value <= high,
                     "stretch": bool(spec.get("stretch", False)), "own": spec in own,
                     "out_of_reach": bool(spec.get("out_of_reach"))})
    empty = [name for name in benches[1:] if not any(row["figure"].startswith(f"{name}.") for row in rows)]
    if empty:
        raise DatasheetError(f"no spec row judges the bench {empty[0]} of the cell's more_benches")
    # A bench that signoff runs must hold rows; a bench of the project's alone has none.
    if not rows and config_path is not None:
        configured = char.read_toml(config_path, "sign-off configuration", DatasheetError).get("bench", [])
        if any(item.get("name") == bench for item in configured):
            raise DatasheetError(f"limits file {path} has no spec row of bench {bench}")
    elif not rows:
        raise DatasheetError(f"limits file {path} has no spec row of bench {bench}")
    return rows


# ------------------------------------------------------------------ liberty
def liberty_spec(cell, root):
    """The [liberty] table of the cell's description file, or None when it has none."""
    path = Path(root) / "cells" / cell / f"{cell}.toml"
    if "liberty" not in char.read_toml(path, "description file", DatasheetError):
        return None
    try:
        return libchar.load_spec(cell, root)
    except CharError as error:
        raise DatasheetError(str(error)) from None


def liberty_corner(spec, corner, lib_dir):
    name = f"{spec.library}_{corner}"
    path = Path(lib_dir) / f"{name}.lib"
    if not path.is_file():
        raise DatasheetError(f"Liberty file {path} of {spec.cell} at corner {corner} is missing")
    try:
        library = liberty.read_file(path)
        first = liberty.read_first_line(path.read_text())
    except CharError as error:
        raise DatasheetError(str(error)) from None

    run = re.search(r"\bat run ([^\s,]+)", first)
    if not run:
        raise DatasheetError(f"Liberty file {path} does not name the run that wrote it")
    if library.name != name:
        raise DatasheetError(f"Liberty file {path} holds the library {library.name}, not {name}")
    found = [item for item in library.cells if item.name == spec.cell]
    if not found:
        raise DatasheetError(f"Liberty file {path} has no cell {spec.cell}")
    return LibertyCorner(corner, f"lib/{name}.lib", library, found[0], run.group(1))


def liberty_corners(spec, lib_dir):
    corners = [liberty_corner(spec, corner, lib_dir) for corner in LIBERTY_CORNERS]
    for item in corners[1:]:
        if liberty_thresholds(item) != liberty_thresholds(corners[0]):
            raise DatasheetError(f"the thresholds of {corners[0].path} and {item.path} differ")
    return corners


def liberty_thresholds(item):
    library = item.library
    return (library.input_threshold, library.output_threshold, library.slew_lower,
            library.slew_upper)


def liberty_arc(item, spec, output):
    pins = {pin.name: pin for pin in item.cell.pins}
    arcs = [arc for arc in getattr(pins.get(output.name), "arcs", ())
            if arc.related_pin == output.related]
    if not arcs:
        raise DatasheetError(f"Liberty file {item.path} has no arc of {spec.cell} from "
                             f"{output.related} to {output.name}")
    return arcs[0]


def arc_points(arc):
    """Middle input transition and first, middle and last load of the delay tables (ns, pF)."""
    transitions, loads = arc.cell_rise.index_1, arc.cell_rise.index_2
    return transitions[len(transitions) // 2], (loads[0], loads[len(loads) // 2], loads[-1])


def arc_figures(arc, transition, load):
    """Delays, slews (ps) and internal energy of a rise and a fall (fJ) at one point."""
    try:
        value = lambda table: liberty.table_value(table, transition, load) * 1000
        return (value(arc.cell_rise), value(arc.cell_fall), value(arc.rise_transition),
                value(arc.fall_transition), value(arc.rise_power) + value(arc.fall_power))
    except CharError as error:
        raise DatasheetError(str(error)) from None


# ------------------------------------------------------------------ transfer curve
def transfer_points(cell, workdir, limits=LIMITS, netlist=None, corner="tt"):
    """Differential DC sweep of the extracted cell, as (input, output) pairs in volts."""
    entry = cell_entry(cell)
    if entry.transfer_bench is None:
        raise DatasheetError(f"cell {cell} has no transfer bench")
    netlist = netlist or f"build/extracted/{cell}.spice"
    workdir = Path(workdir)
    try:
        chosen = char.load_corners(limits)[corner]
        deck = char.deck_text(chosen, netlist, entry.transfer_bench, f"{cell} transfer")
        char.run_deck(deck, workdir)
    except CharError as error:
        raise DatasheetError(str(error)) from None
    except KeyError:
        raise DatasheetError(f"limits file {limits} has no corner {corner}") from None

    output = workdir / "transfer.txt"
    if not output.is_file():
        raise DatasheetError(f"ngspice wrote no {output}")
    points = []
    for line in output.read_text().splitlines():
        words = line.split()
        try:
            pair = (float(words[0]), float(words[1]))
        except (IndexError, ValueError):
            raise DatasheetError(f"{output} has a garbled line {line!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise DatasheetError(f"{output} has a value that is not finite: {line!r}")
        points.append(pair)

    start, stop, step = entry.transfer_sweep
    count = round((stop - start) / step) + 1
    if len(points) != count or not math.isclose(points[0][0], start, abs_tol=1e-9) \
            or not math.isclose(points[-1][0], stop, abs_tol=1e-9):
        raise DatasheetError(f"{output} does not hold the sweep from {start:g} V "
                             f"to {stop:g} V in {count} points")
    return chosen, points


def plot_transfer(points, image, axes_labels=("Differential input A - A_N (V)",
                                               "Differential output Y - Y_N (V)")):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=PLOT_INCHES)
    axes.plot([x for x, _ in points], [y for _, y in points], color="tab:blue", linewidth=1.8)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.axvline(0, color="0.6", linewidth=0.8)
    axes.set_xlim(points[0][0], points[-1][0])
    axes.set_xlabel(axes_labels[0])
    axes.set_ylabel(axes_labels[1])
    axes.grid(True, color="0.9")
    figure.tight_layout()
    # Software and the creation date would change the PNG on every run
    figure.savefig(image, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)


def draw_transfer(cell, image, workdir=None, limits=LIMITS, netlist=None):
    netlist = netlist or f"build/extracted/{cell}.spice"
    corner, points = transfer_points(cell, workdir or Path(WORK_DIR) / cell, limits, netlist)
    plot_transfer(points, image, cell_entry(cell).transfer_axes)
    try:
        run = char.current_run()
    except CharError as error:
        raise DatasheetError(str(error)) from None
    return Transfer(Path(image).name, corner, cell_entry(cell).transfer_bench, netlist, run)


# ------------------------------------------------------------------ reStructuredText
def wrap(text, width=78):
    """Fill a paragraph, breaking only at spaces so that paths stay whole."""
    return textwrap.fill(" ".join(text.split()), width, break_on_hyphens=False,
                         break_long_words=False)


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    # only an underscore at the edge of a word is markup
    return re.sub(r"(?<![\w\\])_|_(?!\w)", r"\\_", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def heading(label, unit):
    return f"{label} ({unit})" if unit else label


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def ports_table(rows):
    body = [[f"``{row['name']}``", row["direction"], row["use"], escape(row["about"])]
            for row in rows]
    return list_table(["Pin", "Direction", "Use", "Description"], body, [10, 12, 10, 68])


def devices_table(devices):
    body = [[f"``{device['name']}``", f"``{' '.join(device['nodes'])}``",
             f"``{device['model']}``", f"{device['w']:g}", f"{device['l']:g}",
             str(device["fingers"])] for device in devices]
    header = ["Device", "Nodes", "Model", "W (um)", "L (um)", "Fingers"]
    return list_table(header, body, [10, 30, 20, 12, 12, 12])


def site_count(cell, width):
    sites = width / SITE_UM
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"width {width:g} um of {cell} is not a whole number of sites")
    return round(sites)


def cells_table(plan):
    body = [[f"``{placement.instance}``", escape(placement.cell), f"{placement.x:g}",
             f"{placement.width:g}", str(site_count(placement.cell, placement.width))]
            for placement in plan.placements]
    header = ["Instance", "Cell", "x (um)", "Width (um)", "Sites"]
    return list_table(header, body, [16, 24, 20, 20, 20])


def groups_table(groups):
    names = lambda pins: " ".join(f"``{pin}``" for pin in pins)
    body = [[f"``{group['instance']}``", escape(group["cell"]), names(group["inputs"]),
             names(group["outputs"]), ", ".join(escape(pin) for pin in group["cell_pins"])]
            for group in groups]
    header = ["Instance", "Cell", "Inputs", "Outputs", "Cell pins"]
    return list_table(header, body, [10, 14, 32, 18, 26])


def floorplan_caption(plan):
    nets = list(dict.fromkeys(net for net, _, _ in plan.rails))
    nets = ", ".join(nets[:-1]) + f" and {nets[-1]}" if len(nets) > 1 else nets[0]
    text = (f"Floor plan of {plan.cell}, {plan.width:g} by {plan.height:g} um. Each cell is "
            f"drawn at the width of its own LEF, and {nets} run across the row at the "
            f"heights of the row template. The y axis is stretched "
            f"{floorplan_stretch(plan):.0f} times against x.")
    return textwrap.fill(text, 78, initial_indent="   ", subsequent_indent="   ",
                         break_on_hyphens=False, break_long_words=False)


def layout_table(cell, size, area, lef_path, run):
    width, height = size
    lef = f"``{lef_path}``"
    body = [
        ["Width", f"{width:g} um", lef],
        ["Height", f"{height:g} um", lef],
        ["Sites", f"{site_count(cell, width)} of {SITE_UM:g} um", lef],
        ["Area", f"{area:g} um²", f"LVS of signoff run {escape(run)}"],
    ]
    return list_table(["Quantity", "Value", "Source"], body, [20, 30, 50])


def value_text(value):
    return f"{value:g}" if isinstance(value, float) else escape(value)


def corners_table(columns, rows):
    names = [column for column in columns if column in CORNER_COLUMNS]
    header = [heading(*CORNER_COLUMNS[name]) for name in names]
    body = [[value_text(row[name]) for name in names] for row in rows.values()]
    return list_table(header, body)


def bench_table(bench, rows):
    header = ["Corner"] + [heading(figure.label, figure.unit) for figure in bench.figures] + ["Run"]
    body = [[escape(row["corner"])] + [value_text(row[name]) for name in bench.names]
            + [escape(row["run"])] for row in rows.values()]
    return list_table(header, body)


def bench_sections(benches, rows):
    blocks = []
    for bench in benches:
        text = wrap(f"{bench.setup} The testbench is ``{bench.deck}``.")
        blocks.append(f"{bench.title}\n{'-' * len(bench.title)}\n\n{text}\n\n"
                      f"{bench_table(bench, rows)}")
    return "\n\n\n".join(blocks)


def spec_table(rows):
    if not rows:
        return "No row of the specification judges this cell's bench, which signoff does not run."
    body = []
    for row in rows:
        name = f"``{row['name']}``" + (" (target)" if row["stretch"] else "") \
            + (" (project)" if row.get("own") else "")
        value = f"{row['value']:.4g}" + (f" {row['unit']}" if row["unit"] else "")
        state = "met" if row["met"] else "out of reach" if row.get("out_of_reach") else "missed"
        body.append([name, f"``{row['figure']}``", escape(row["about"]), limit_text(row),
                     value, state])
    header = ["Row", "Figure", "Description", "Limit", "Value", "State"]
    return list_table(header, body, [18, 16, 30, 14, 12, 10])


def signoff_table(rows):
    body = [[row["check"], f"``{row['name']}``", row["status"], escape(row["text"])]
            for row in rows]
    return list_table(["Check", "Item", "State", "Detail"], body, [12, 28, 10, 50])


def comparison_rows(entry, area, run, rows, kit_rows, kit_table):
    """Area and every figure that the cell and the kit pair share, at the kit's corners."""
    kit = entry.kit
    labels = {figure.name: figure for figure in entry.figures}
    shared = [figure.name for bench in kit.benches for figure in bench.figures
              if figure.name in labels]
    if not shared:
        raise DatasheetError(f"the kit comparison of {entry.name} shares no figure with the cell")
    body = []
    for corner in kit.corners:
        if corner not in rows or corner not in kit_rows:
            raise DatasheetError(f"corner {corner} of the kit comparison is missing from a table")
        cell_row, kit_row = rows[corner], kit_rows[corner]
        body.append([escape(corner), "Area (um²)", f"{area:g}", f"{kit_row['area_um2']:g}",
                     f"{kit_row['area_um2'] / area:.3g}",
                     f"LVS of signoff run {escape(run)}, kit LEF"])
        for name in shared:
            figure = labels[name]
            ours, theirs = cell_row[name], kit_row[name]
            ratio = f"{theirs / ours:.3g}" if ours else "n/a"
            body.append([escape(corner), heading(figure.label, figure.unit), f"{ours:g}",
                         f"{theirs:g}", ratio,
                         f"runs {escape(cell_row['run'])} and {escape(kit_row['run'])}"])
    header = ["Corner", "Quantity", entry.name, escape(kit.title), "Kit over cell", "Source"]
    return list_table(header, body, [8, 24, 12, 14, 10, 32])


def comparison_section(entry, area, run, rows, root, kit_table):
    if entry.kit is None:
        return ""
    kit = entry.kit
    figures = ["area_um2"] + [figure.name for bench in kit.benches for figure in bench.figures]
    _, kit_rows, source = table(figures, root / kit_table)
    setup = wrap(kit.setup)
    intro = wrap(
        f"The table below sets {entry.name} beside a {kit.title} at {', '.join(kit.corners)}. "
        f"The {entry.name} figures come from its netlist extracted by signoff, and the kit "
        f"figures from ``{kit_table}``, which jetcml/char generated from {escape(source)}. "
        f"That netlist is a schematic one, with the junction areas of the devices and no "
        f"wiring, so it favours the kit on delay and on the peaks of its current.")
    title = "Comparison with the kit"
    return (f"{title}\n{'=' * len(title)}\n\n{setup}\n\n{intro}\n\n"
            f"{comparison_rows(entry, area, run, rows, kit_rows, kit_table)}\n\n\n")


def liberty_notes_table(spec, corners):
    cell = re.compile(rf"(?<!\w){re.escape(spec.cell)}(?!\w)")
    body = [[escape(item.corner), escape(note)] for item in corners
            for note in item.library.notes if cell.search(note)]
    return list_table(["Corner", "Note"], body, [10, 90]) if body else ""


def liberty_pins_table(corners):
    first = corners[0].cell
    inputs = [pin.name for pin in first.pins if pin.direction == "input"]
    states = [entry.when for entry in first.leakage]
    header = (["Corner"] + [f"Capacitance of {escape(name)} (fF)" for name in inputs]
              + [f"Leakage, {escape(when)} (uW)" for when in states]
              + ["Leakage, mean (uW)", "Run"])
    body = []
    for item in corners:
        pins = {pin.name: pin.capacitance for pin in item.cell.pins if pin.direction == "input"}
        leakage = {entry.when: entry.value for entry in item.cell.leakage}
        if set(pins) != set(inputs) or set(leakage) != set(states):
            raise DatasheetError(f"the input pins or leakage states of {first.name} in "
                                 f"{corners[0].path} and {item.path} differ")
        # pF and nW in the file
        body.append([escape(item.corner)] + [f"{pins[name] * 1000:.4g}" for name in inputs]
                    + [f"{leakage[when] / 1000:.4g}" for when in states]
                    + [f"{item.cell.cell_leakage_power / 1000:.4g}", escape(item.run)])
    return list_table(header, body)


def liberty_arcs_table(spec, corners):
    header = ["Arc", "Corner", "Load (fF)", "Rise delay (ps)", "Fall delay (ps)",
              "Rise slew (ps)", "Fall slew (ps)", "Internal energy, rise and fall (fJ)"]
    body, transitions = [], set()
    for output in spec.outputs:
        for item in corners:
            arc = liberty_arc(item, spec, output)
            transition, loads = arc_points(arc)
            transitions.add(transition)
            for load in loads:
                figures = arc_figures(arc, transition, load)
                body.append([f"``{output.related}`` to ``{output.name}``", escape(item.corner),
                             f"{load * 1000:.4g}"] + [f"{value:.4g}" for value in figures])
    if len(transitions) != 1:
        raise DatasheetError(f"the Liberty tables of {spec.cell} differ in their middle "
                             f"input transition")
    return list_table(header, body, [14, 8, 10, 12, 12, 12, 12, 20]), transitions.pop()


def liberty_section(spec, corners):
    if spec is None:
        return ""
    library = corners[0].library
    files = " and ".join(f"``{item.path}``" for item in corners)
    arcs, transition = liberty_arcs_table(spec, corners)
    notes = liberty_notes_table(spec, corners)

    # thresholds and notes
    opening = wrap(
        f"The timing and power views of {spec.cell} are held in the Liberty files {files}, one "
        f"for each corner. Delays are taken from the input crossing at "
        f"{library.input_threshold:g}% of the CML input swing to the output crossing at "
        f"{library.output_threshold:g}% of VDD. Slews, and the input transitions of the "
        f"tables, are the times from {library.slew_lower:g}% to {library.slew_upper:g}% of the "
        f"swing.")
    if notes:
        opening += "\n\n" + wrap(
            "The files note how far the output threshold lies from the mid-swing measured on "
            "each output.") + "\n\n" + notes

    # pins and leakage
    pins = wrap(
        "The input capacitance of each pin and the static power in each input state are "
        "listed below, with the mean that the files give as the leakage of the cell. Each row "
        "comes from the file written at the run in its Run column.")

    # arcs
    timing = wrap(
        f"The delay and slew of both output edges and the internal energy of a rise and a fall "
        f"together are listed below at an input transition of {transition * 1000:.4g} ps and at "
        f"the first, middle and last load of the tables. The internal energy is the supply "
        f"energy less the static power and less the energy that charges the loads, so it can "
        f"be negative.")

    title = "Timing and power (Liberty)"
    return (f"{title}\n{'=' * len(title)}\n\n{opening}\n\n{pins}\n\n"
            f"{liberty_pins_table(corners)}\n\n{timing}\n\n{arcs}\n\n\n")


def transfer_section(entry, curve):
    if curve is None:
        return ""
    corner = curve.corner
    setup = wrap(entry.transfer_setup)
    title = entry.transfer_title
    x_label, y_label = (re.sub(r"\s*\([^)]*\)$", "", label) for label in entry.transfer_axes)
    caption = textwrap.fill(
        f"{y_label} against {x_label[0].lower() + x_label[1:]} of ``{curve.netlist}`` at "
        f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} °C), simulated by ngspice with "
        f"``{curve.bench}`` at commit {escape(curve.run)}.", 78, initial_indent="   ",
        subsequent_indent="   ", break_on_hyphens=False, break_long_words=False)
    return (f"{title}\n{'=' * len(title)}\n\n"
            f"The figure shows a DC sweep of the extracted cell at the {corner.name} corner.\n"
            f"{setup}\n\n"
            f".. figure:: {curve.image}\n"
            f"   :alt: {title} of {entry.name}\n\n"
            f"{caption}\n")


def number_sections(text):
    """Number the section titles (= underline) and their subsections (- underline)."""
    lines = text.split("\n")
    section = subsection = 0
    for index in range(len(lines) - 1):
        line, below = lines[index], lines[index + 1]
        if not line.strip() or len(below) != len(line) or len(set(below)) != 1:
            continue
        if index > 0 and lines[index - 1].strip():
            continue
        if below[0] == "=":
            section, subsection = section + 1, 0
            number = f"{section}"
        elif below[0] == "-":
            subsection += 1
            number = f"{section}.{subsection}"
        else:
            continue
        lines[index] = f"{number} {line}"
        lines[index + 1] = below[0] * len(lines[index])
    return "\n".join(lines)


def render(cell, transfer, root=".", table_path=None, report_path=REPORT, limits=LIMITS,
           run=None, kit_table=None, config=CONFIG, image_dir=None, lib_dir=LIB_DIR):
    """Page text of one cell. transfer(cell) draws the curve and returns its Transfer.

    A macro of LEF CLASS BLOCK gets the page of a row of cells instead, with its
    floor plan drawn into image_dir when that is given.
    """
    root = Path(root)
    entry = cell_entry(cell, root)
    cdl_path = f"cells/{cell}/{cell}.cdl"
    lef_path = f"lef/{cell}.lef"
    table_path = table_path or f"tables/{cell}.csv"
    if entry.kit is not None:
        kit_table = kit_table or f"tables/{entry.kit.name}.csv"

    if run is None:
        try:
            run = char.current_run()
        except CharError as error:
            raise DatasheetError(str(error)) from None
    data = report(cell, root / report_path)
    columns, rows, source = table([figure.name for figure in entry.figures], root / table_path)
    area = data["figures"][f"{cell}.area_um2"]
    try:
        block = lef_class(root / lef_path, cell) == "BLOCK"
        size = lef_size(root / lef_path, cell)
        port_rows = ports(entry, root / cdl_path, root / lef_path)
    except CharError as error:
        raise DatasheetError(str(error)) from None

    # tables of both pages
    tables = {
        "corners": corners_table(columns, rows),
        "benches": bench_sections(entry.benches, rows),
        "spec":    spec_table(spec_rows(entry, root / limits, data, report_path, root / config)),
        "signoff": signoff_table(signoff_items(cell, data, report_path)),
    }

    # block or cell
    if block:
        plan = floorplan(cell, root)
        groups, shared = pin_groups(cell, root / cdl_path, root, port_rows)
        image = f"{cell}_floorplan.png"
        tables.update(
            cells=cells_table(plan),
            groups=groups_table(groups),
            shared=ports_table([row for row in port_rows if row["name"] in shared]),
            image=image,
            caption=floorplan_caption(plan),
            sites=site_count(cell, size[0]),
            site=f"{SITE_UM:g}",
            width=f"{size[0]:g}",
            height=f"{size[1]:g}",
        )
        if image_dir is not None:
            plot_floorplan(plan, Path(image_dir) / image)
        template_path = BLOCK_TEMPLATE
    else:
        tables.update(
            ports=ports_table(port_rows),
            devices=devices_table(schematic_devices(root / cdl_path, cell)),
            layout=layout_table(cell, size, area, lef_path, run),
            comparison=comparison_section(entry, area, run, rows, root, kit_table),
        )
        spec = liberty_spec(cell, root)
        corners = liberty_corners(spec, root / lib_dir) if spec else []
        tables["liberty"] = liberty_section(spec, corners)
        # the curve is drawn last, once every other input has been read
        curve = transfer(cell) if entry.transfer_bench else None
        tables["transfer"] = transfer_section(entry, curve)
        template_path = TEMPLATE

    # the template opens with its own banner, which the page leaves out
    template = template_path.read_text().split("\n\n", 1)[1]
    title = f"{cell}, {entry.summary}"
    page = Template(template).substitute(
        tables,
        title=title,
        rule="=" * len(title),
        cell=cell,
        function=wrap(entry.function),
        bias=wrap(entry.bias),
        cdl=cdl_path,
        lef=lef_path,
        table=table_path,
        source=escape(source),
        limits=limits,
        config=config,
        bench=bench_words(entry),
        run=escape(run),
    )
    return number_sections(page).rstrip("\n") + "\n"


# ------------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.datasheet")
    parser.add_argument("cell")
    parser.add_argument("--table", help="default: tables/CELL.csv")
    parser.add_argument("--kit-table", help="default: tables/KIT.csv of the cell's kit comparison")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--lib-dir", default=LIB_DIR, help="folder of LIBRARY_CORNER.lib")
    parser.add_argument("--out", help="page, with its figure beside it; default: "
                                      f"{OUT_DIR}/CELL.rst")
    parser.add_argument("--work", default=WORK_DIR)
    args = parser.parse_args(argv)

    out = Path(args.out or f"{OUT_DIR}/{args.cell}.rst")
    image = out.parent / f"{args.cell}_transfer.png"

    def transfer(cell):
        return draw_transfer(cell, image, Path(args.work) / cell, args.limits, args.netlist)

    try:
        page = render(args.cell, transfer, table_path=args.table, report_path=args.report,
                      limits=args.limits, kit_table=args.kit_table, image_dir=out.parent,
                      lib_dir=args.lib_dir)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())

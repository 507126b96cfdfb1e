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
from jetcml.abstract import lef_pins, lef_size
from jetcml.char import CharError
from jetcml.char.netlist import devices, spice_number

TEMPLATE    = Path(__file__).parent / "templates" / "datasheet.rst"
LIMITS      = "signoff/jetcml.limits.toml"
CONFIG      = "signoff/jetcml.toml"
REPORT      = "build/signoff/jetcml/report.json"
OUT_DIR     = "doc/datasheets"
WORK_DIR    = "build/transfer"
SITE_UM     = 0.48

# ------------------------------------------------------------------ plot
# The sweep is set by the dc line of the transfer bench. The description
# file's sweep only checks what ngspice wrote, so a changed bench fails
# instead of plotting wrong.
PLOT_INCHES = (6.4, 4.0)
PLOT_DPI    = 100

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


class DatasheetError(Exception):
    pass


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


def spec_rows(entry, limits_path, data, report_path, config_path=None):
    """Rows of the cell's bench: the specification's, then the project's own."""
    path = Path(limits_path)
    specs = char.read_toml(path, "limits file", DatasheetError).get("spec", [])
    own = []
    if config_path is not None:
        own = char.read_toml(config_path, "sign-off configuration", DatasheetError).get("spec", [])
    bench = entry.signoff_bench
    labels = {figure.name for figure in entry.figures}
    rows = []
    for spec in specs + own:
        bench_name, _, figure = spec.get("figure", "").partition(".")
        if bench_name != bench:
            continue
        name = spec["name"]
        if figure not in labels:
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
    # A bench that signoff runs must hold rows; a bench of the project's alone has none.
    if not rows and config_path is not None:
        benches = char.read_toml(config_path, "sign-off configuration", DatasheetError).get("bench", [])
        if any(entry.get("name") == bench for entry in benches):
            raise DatasheetError(f"limits file {path} has no spec row of bench {bench}")
    elif not rows:
        raise DatasheetError(f"limits file {path} has no spec row of bench {bench}")
    return rows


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


def layout_table(cell, size, area, lef_path, run):
    width, height = size
    sites = width / SITE_UM
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"width {width:g} um of {cell} is not a whole number of sites")
    lef = f"``{lef_path}``"
    body = [
        ["Width", f"{width:g} um", lef],
        ["Height", f"{height:g} um", lef],
        ["Sites", f"{round(sites)} of {SITE_UM:g} um", lef],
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
           run=None, kit_table=None, config=CONFIG):
    """Page text of one cell. transfer(cell) draws the curve and returns its Transfer."""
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
        size = lef_size(root / lef_path, cell)
        port_rows = ports(entry, root / cdl_path, root / lef_path)
    except CharError as error:
        raise DatasheetError(str(error)) from None
    tables = {
        "ports":      ports_table(port_rows),
        "devices":    devices_table(schematic_devices(root / cdl_path, cell)),
        "layout":     layout_table(cell, size, area, lef_path, run),
        "corners":    corners_table(columns, rows),
        "benches":    bench_sections(entry.benches, rows),
        "comparison": comparison_section(entry, area, run, rows, root, kit_table),
        "spec":       spec_table(spec_rows(entry, root / limits, data, report_path, root / config)),
        "signoff":    signoff_table(signoff_items(cell, data, report_path)),
    }

    # the curve is drawn last, once every other input has been read
    curve = transfer(cell) if entry.transfer_bench else None

    # the template opens with its own banner, which the page leaves out
    template = TEMPLATE.read_text().split("\n\n", 1)[1]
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
        bench=entry.signoff_bench,
        run=escape(run),
        transfer=transfer_section(entry, curve),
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
    parser.add_argument("--out", help="page, with the plot beside it; default: "
                                      f"{OUT_DIR}/CELL.rst")
    parser.add_argument("--work", default=WORK_DIR)
    args = parser.parse_args(argv)

    out = Path(args.out or f"{OUT_DIR}/{args.cell}.rst")
    image = out.parent / f"{args.cell}_transfer.png"

    def transfer(cell):
        return draw_transfer(cell, image, Path(args.work) / cell, args.limits, args.netlist)

    try:
        page = render(args.cell, transfer, table_path=args.table, report_path=args.report,
                      limits=args.limits, kit_table=args.kit_table)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())

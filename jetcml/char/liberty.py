# ==============================================================================
# liberty.py    NLDM Liberty model, writer and reader
# ==============================================================================

import bisect
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from . import CharError

DIRECTIONS        = ("input", "output")
SENSES            = ("positive_unate", "negative_unate")
TIMING_TABLES     = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES      = ("rise_power", "fall_power")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
DELAY_TEMPLATE    = "delay_template"
ENERGY_TEMPLATE   = "energy_template"

# ------------------------------------------------------------------ units
UNITS = {
    "current_unit":            "1uA",
    "leakage_power_unit":      "1nW",
    "pulling_resistance_unit": "1kohm",
    "time_unit":               "1ns",
    "voltage_unit":            "1V",
}
LOAD_UNIT = ("1", "pf")

# field of Library, attribute stem written with _fall and _rise
THRESHOLDS = {
    "input_threshold":  "input_threshold_pct",
    "output_threshold": "output_threshold_pct",
    "slew_lower":       "slew_lower_threshold_pct",
    "slew_upper":       "slew_upper_threshold_pct",
}

# template group, name, variable_1, variable_2
TEMPLATES = (
    ("lu_table_template",  DELAY_TEMPLATE,  "input_net_transition",  "total_output_net_capacitance"),
    ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time", "total_output_net_capacitance"),
)

NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN  = re.compile(r"""
    (?P<space>[ \t\r]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t\r]*(?:\n|\Z))
  | (?P<string>"[^"\n]*")
  | (?P<word>[A-Za-z0-9_.+\-!]+)
  | (?P<mark>[(){}:;,])
""", re.VERBOSE)


class LibertyError(CharError):
    pass


# ------------------------------------------------------------------ model
@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Arc:
    related_pin: str
    timing_sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    complementary_pin: str | None = None
    function: str | None = None
    max_capacitance: float | None = None
    arcs: tuple = ()


@dataclass(frozen=True)
class Leakage:
    when: str
    value: float


@dataclass(frozen=True)
class LibCell:
    name: str
    area: float
    leakage: tuple
    pins: tuple

    @property
    def cell_leakage_power(self):
        if not self.leakage:
            raise LibertyError(f"cell {self.name} has no leakage entry")
        return math.fsum(entry.value for entry in self.leakage) / len(self.leakage)


@dataclass(frozen=True)
class Library:
    name: str
    process: str
    voltage: float
    temperature: float
    input_threshold: float
    output_threshold: float
    slew_lower: float
    slew_upper: float
    notes: tuple
    cells: tuple


# ------------------------------------------------------------------ checks
def _check_name(name, what):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibertyError(f"{what} name {name!r} is not a plain identifier")


def _check_text(text, what):
    if not isinstance(text, str) or not text.strip() or any(mark in text for mark in '"\\\n\r'):
        raise LibertyError(f"{what} {text!r} is empty or holds a quote, backslash or line break")


def _check_comment(text, what):
    if not isinstance(text, str) or "*/" in text or "\n" in text or "\r" in text:
        raise LibertyError(f"{what} {text!r} holds a line break or */")


def _check_finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LibertyError(f"{what} {value!r} is not a finite number")


def _check_positive(value, what):
    _check_finite(value, what)
    if value <= 0:
        raise LibertyError(f"{what} {value:g} is not positive")


def _check_table(table, where, transition=False):
    for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not index:
            raise LibertyError(f"{where}: {axis} is empty")
        for value in index:
            _check_positive(value, f"{where}: {axis} point")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} is not strictly increasing")
    if len(table.values) != len(table.index_1):
        raise LibertyError(f"{where}: {len(table.values)} rows for {len(table.index_1)} index_1 points")
    for number, row in enumerate(table.values, start=1):
        if len(row) != len(table.index_2):
            raise LibertyError(f"{where}: row {number} has {len(row)} values "
                               f"for {len(table.index_2)} index_2 points")
        for value in row:
            _check_finite(value, f"{where}: row {number} value")
            # a transition of zero or less breaks the delay calculation downstream
            if transition and value <= 0:
                raise LibertyError(f"{where}: row {number} transition {value:g} is not positive")


def _check_arc(arc, where, inputs):
    if arc.related_pin not in inputs:
        raise LibertyError(f"{where}: related_pin {arc.related_pin!r} is no input pin of the cell")
    if arc.timing_sense not in SENSES:
        raise LibertyError(f"{where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(SENSES)}")
    for kind in TIMING_TABLES + POWER_TABLES:
        _check_table(getattr(arc, kind), f"{where} {kind}", transition=kind in TRANSITION_TABLES)


def _check_pin(pin, cell, inputs):
    where = f"cell {cell} pin {pin.name}"
    if pin.direction not in DIRECTIONS:
        raise LibertyError(f"{where}: direction {pin.direction!r} is not input or output")

    if pin.direction == "input":
        if pin.capacitance is None:
            raise LibertyError(f"{where}: input has no capacitance")
        _check_positive(pin.capacitance, f"{where}: capacitance")
        if pin.complementary_pin is not None and \
                (pin.complementary_pin not in inputs or pin.complementary_pin == pin.name):
            raise LibertyError(f"{where}: complementary_pin {pin.complementary_pin!r} "
                               f"is no other input pin of the cell")
        if pin.function is not None or pin.max_capacitance is not None or pin.arcs:
            raise LibertyError(f"{where}: input carries a function, max_capacitance or arcs")
        return

    if pin.function is None:
        raise LibertyError(f"{where}: output has no function")
    _check_text(pin.function, f"{where}: function")
    if pin.max_capacitance is not None:
        _check_positive(pin.max_capacitance, f"{where}: max_capacitance")
    if pin.capacitance is not None or pin.complementary_pin is not None:
        raise LibertyError(f"{where}: output carries a capacitance or complementary_pin")
    related = [arc.related_pin for arc in pin.arcs]
    if len(set(related)) != len(related):
        raise LibertyError(f"{where}: two arcs share a related_pin")
    for arc in pin.arcs:
        _check_arc(arc, f"{where} arc from {arc.related_pin}", inputs)


def _check_cell(cell):
    where = f"cell {cell.name}"
    _check_name(cell.name, "cell")
    _check_positive(cell.area, f"{where}: area")

    if not cell.leakage:
        raise LibertyError(f"{where}: no leakage entry")
    for entry in cell.leakage:
        _check_text(entry.when, f"{where}: leakage when")
        _check_finite(entry.value, f"{where}: leakage value")
    states = [entry.when for entry in cell.leakage]
    if len(set(states)) != len(states):
        raise LibertyError(f"{where}: two leakage entries share a when")

    names = [pin.name for pin in cell.pins]
    for name in names:
        _check_name(name, f"{where}: pin")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise LibertyError(f"{where}: pin {', '.join(duplicates)} given twice")
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    for pin in cell.pins:
        _check_pin(pin, cell.name, inputs)


def check_library(library):
    """Raise LibertyError on anything the writer must not put in a file."""
    where = f"library {library.name}"
    _check_name(library.name, "library")
    _check_text(library.process, f"{where}: process")
    _check_finite(library.voltage, f"{where}: voltage")
    _check_finite(library.temperature, f"{where}: temperature")

    for field in THRESHOLDS:
        value = getattr(library, field)
        _check_finite(value, f"{where}: {field}")
        if not 0 <= value <= 100:
            raise LibertyError(f"{where}: {field} {value:g} % is outside 0 to 100")
    if library.slew_lower >= library.slew_upper:
        raise LibertyError(f"{where}: slew_lower {library.slew_lower:g} % "
                           f"is not below slew_upper {library.slew_upper:g} %")
    for note in library.notes:
        _check_comment(note, f"{where}: note")

    names = [cell.name for cell in library.cells]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise LibertyError(f"{where}: cell {', '.join(duplicates)} given twice")
    for cell in library.cells:
        _check_cell(cell)


# ------------------------------------------------------------------ interpolation
def _bracket(index, point, what):
    if not index[0] <= point <= index[-1]:
        raise LibertyError(f"{what} {point:g} is outside the table, {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    lower = min(bisect.bisect_right(index, point) - 1, len(index) - 2)
    weight = (point - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, weight


def table_value(table, transition, load):
    """Bilinear value at an input transition (ns) and a load (pF) inside the grid."""
    _check_table(table, "table")
    row, next_row, row_weight = _bracket(table.index_1, transition, "transition")
    column, next_column, column_weight = _bracket(table.index_2, load, "load")
    values = table.values
    low = (1 - column_weight) * values[row][column] + column_weight * values[row][next_column]
    high = (1 - column_weight) * values[next_row][column] + column_weight * values[next_row][next_column]
    return (1 - row_weight) * low + row_weight * high


# ------------------------------------------------------------------ writer
def _number(value):
    return f"{value:.6g}"


def _numbers(values):
    return ", ".join(_number(value) for value in values)


def _written_leakage(cell):
    # Take the mean of the leakage values as written, so a file read back
    # writes the same cell_leakage_power digits.
    return math.fsum(float(_number(entry.value)) for entry in cell.leakage) / len(cell.leakage)


def _first_tables(library):
    for cell in library.cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                return {DELAY_TEMPLATE: arc.cell_rise, ENERGY_TEMPLATE: arc.rise_power}
    return None


def _table_lines(kind, template, table, pad):
    lines = [
        f"{pad}{kind} ({template}) {{",
        f'{pad}  index_1 ("{_numbers(table.index_1)}");',
        f'{pad}  index_2 ("{_numbers(table.index_2)}");',
        f"{pad}  values ( \\",
    ]
    last = len(table.values) - 1
    for number, row in enumerate(table.values):
        lines.append(f'{pad}    "{_numbers(row)}"' + (", \\" if number < last else " \\"))
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _pin_lines(pin):
    lines = [f"    pin ({pin.name}) {{", f'      direction : "{pin.direction}";']
    if pin.direction == "input":
        lines.append(f"      capacitance : {_number(pin.capacitance)};")
        if pin.complementary_pin is not None:
            lines.append(f'      complementary_pin : "{pin.complementary_pin}";')
        return lines + ["    }"]

    lines.append(f'      function : "{pin.function}";')
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {_number(pin.max_capacitance)};")
    for arc in pin.arcs:
        lines += [
            "      timing () {",
            f'        related_pin : "{arc.related_pin}";',
            f"        timing_sense : {arc.timing_sense};",
            "        timing_type : combinational;",
        ]
        for kind in TIMING_TABLES:
            lines += _table_lines(kind, DELAY_TEMPLATE, getattr(arc, kind), "        ")
        lines.append("      }")
    for arc in pin.arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc.related_pin}";']
        for kind in POWER_TABLES:
            lines += _table_lines(kind, ENERGY_TEMPLATE, getattr(arc, kind), "        ")
        lines.append("      }")
    return lines + ["    }"]


def _cell_lines(cell):
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {_number(cell.area)};",
        f"    cell_leakage_power : {_number(_written_leakage(cell))};",
    ]
    for entry in cell.leakage:
        lines += [
            "    leakage_power () {",
            f"      value : {_number(entry.value)};",
            f'      when : "{entry.when}";',
            "    }",
        ]
    for pin in cell.pins:
        lines += _pin_lines(pin)
    return lines + ["  }"]


def write_library(library, first_line):
    """Liberty text of the library under a comment whose first line is first_line."""
    _check_comment(first_line, "first line")
    if "generated" not in first_line.lower():
        raise LibertyError(f"first line {first_line!r} does not say the file is generated")
    check_library(library)

    # header comment
    lines = [f"/* {first_line}"]
    lines += [f" * {note}" if note else " *" for note in library.notes]
    lines += [" */", "", f"library ({library.name}) {{", "  delay_model : table_lookup;",
              f"  capacitive_load_unit ({','.join(LOAD_UNIT)});"]

    # units and thresholds
    lines += [f'  {name} : "{unit}";' for name, unit in UNITS.items()]
    for field, stem in THRESHOLDS.items():
        value = _number(getattr(library, field))
        lines += [f"  {stem}_fall : {value};", f"  {stem}_rise : {value};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(library.temperature)};",
        f"  nom_voltage : {_number(library.voltage)};",
    ]

    # operating conditions
    lines += [
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f'    process_label : "{library.process}";',
        f"    temperature : {_number(library.temperature)};",
        f"    voltage : {_number(library.voltage)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
    ]

    # templates
    first = _first_tables(library)
    if first is not None:
        for group, name, variable_1, variable_2 in TEMPLATES:
            table = first[name]
            lines += [
                f"  {group} ({name}) {{",
                f"    variable_1 : {variable_1};",
                f"    variable_2 : {variable_2};",
                f'    index_1 ("{_numbers(table.index_1)}");',
                f'    index_2 ("{_numbers(table.index_2)}");',
                "  }",
            ]

    for cell in library.cells:
        lines += _cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_file(library, path, first_line):
    text = write_library(library, first_line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# ------------------------------------------------------------------ tokens
def _split_header(text):
    """First line, notes and the number of the closing line of the header comment."""
    lines = text.split("\n")
    if not lines[0].startswith("/* "):
        raise LibertyError("line 1: the file does not begin with its /* header comment")
    notes = []
    for number, line in enumerate(lines[1:], start=2):
        if line == " */":
            return lines[0][3:], tuple(notes), number
        if line == " *":
            notes.append("")
        elif line.startswith(" * "):
            notes.append(line[3:])
        else:
            raise LibertyError(f"line {number}: header comment line does not begin with ' * '")
    raise LibertyError("the header comment is never closed")


def read_first_line(text):
    """The first line of the header comment, without its /* mark."""
    return _split_header(text)[0]


def _tokens(text, line):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"line {line}: comment outside the header")
            if text[position] == '"':
                raise LibertyError(f"line {line}: string is not closed on its line")
            raise LibertyError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("string", match.group()[1:-1], line))
        elif kind == "word":
            tokens.append(("word", match.group(), line))
        elif kind == "mark":
            tokens.append((match.group(), match.group(), line))
        if kind in ("newline", "continuation"):
            line += 1
        position = match.end()
    return tokens


# ------------------------------------------------------------------ parser
@dataclass
class _Statement:
    name: str
    line: int
    value: str | None = None
    args: tuple = ()
    body: tuple | None = None
    arg_lines: tuple = ()

    @property
    def label(self):
        return f"{self.name} ({', '.join(self.args)})"


class _Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, kinds, what):
        token = self.peek()
        if token is None:
            raise LibertyError(f"the file ends where {what} was expected")
        if token[0] not in kinds:
            raise LibertyError(f"line {token[2]}: {token[1]!r} where {what} was expected")
        self.position += 1
        return token

    def arguments(self, name):
        args = []
        if self.peek() is not None and self.peek()[0] == ")":
            self.position += 1
            return ()
        while True:
            _, text, line = self.take(("word", "string"), f"an argument of {name}")
            args.append((text, line))
            if self.take((",", ")"), f"',' or ')' in {name}")[0] == ")":
                return tuple(args)

    def statement(self):
        _, name, line = self.take(("word",), "an attribute or group name")
        _, mark, _ = self.take((":", "("), f"':' or '(' after {name}")
        if mark == ":":
            value = self.take(("word", "string"), f"the value of {name}")[1]
            self.take((";",), f"';' after {name}")
            return _Statement(name, line, value=value)

        found = self.arguments(name)
        args = tuple(text for text, _ in found)
        arg_lines = tuple(arg_line for _, arg_line in found)
        if self.take((";", "{"), f"';' or '{{' after {name} (...)")[0] == ";":
            return _Statement(name, line, args=args, arg_lines=arg_lines)
        group = _Statement(name, line, args=args, arg_lines=arg_lines)
        body = []
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"the file ends inside {group.label} of line {line}, "
                                   f"a closing brace is missing")
            if token[0] == "}":
                self.position += 1
                group.body = tuple(body)
                return group
            body.append(self.statement())

    def library(self):
        top = self.statement()
        if top.name != "library" or top.body is None:
            raise LibertyError(f"line {top.line}: {top.name} where the library group was expected")
        token = self.peek()
        if token is not None:
            raise LibertyError(f"line {token[2]}: {token[1]!r} after the end of the library group")
        return top


# ------------------------------------------------------------------ groups
def _parse_number(text, what, line):
    if not NUMBER.fullmatch(text.strip()):
        raise LibertyError(f"line {line}: {what} {text!r} is a garbled number")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError(f"line {line}: {what} {text!r} is not finite")
    return value


def _parse_list(text, what, line):
    items = text.split(",")
    if any(not item.strip() for item in items):
        raise LibertyError(f"line {line}: {what} is missing from {text!r}")
    return tuple(_parse_number(item, what, line) for item in items)


class _Block:
    """Statements of one group, taken one by one; any left over are an error."""

    def __init__(self, statement, where):
        self.where = where
        self.attributes = {}
        self.groups = []
        self.used = set()
        for item in statement.body:
            if item.body is not None:
                self.groups.append(item)
            elif item.name in self.attributes:
                raise LibertyError(f"line {item.line}: {item.name} is given twice in {where}")
            else:
                self.attributes[item.name] = item

    def attribute(self, name, required):
        item = self.attributes.get(name)
        if item is None:
            if required:
                raise LibertyError(f"{self.where} has no {name}")
            return None
        self.used.add(id(item))
        return item

    def text(self, name, required=True):
        item = self.attribute(name, required)
        if item is None:
            return None
        if item.value is None:
            raise LibertyError(f"line {item.line}: {name} in {self.where} is not written as '{name} : value'")
        return item.value

    def number(self, name, required=True):
        text = self.text(name, required)
        if text is None:
            return None
        return _parse_number(text, f"{name} of {self.where}", self.attributes[name].line)

    def expect(self, name, wanted):
        text = self.text(name)
        if text != wanted:
            raise LibertyError(f"line {self.attributes[name].line}: {name} of {self.where} "
                               f"is {text!r}, not {wanted!r}")

    def complex(self, name):
        item = self.attribute(name, True)
        if item.value is not None:
            raise LibertyError(f"line {item.line}: {name} in {self.where} is not written as '{name} (...)'")
        return item

    def take_groups(self, name):
        found = [group for group in self.groups if group.name == name]
        self.used.update(id(group) for group in found)
        return found

    def finish(self):
        for item in list(self.attributes.values()) + self.groups:
            if id(item) not in self.used:
                kind = "group" if item.body is not None else "attribute"
                raise LibertyError(f"line {item.line}: unknown {kind} {item.name} in {self.where}")


def _one_name(statement, where):
    if len(statement.args) != 1:
        raise LibertyError(f"line {statement.line}: {statement.label} in {where} needs exactly one name")
    return statement.args[0]


def _no_args(statement, where):
    if statement.args:
        raise LibertyError(f"line {statement.line}: {statement.label} in {where} takes no name")


def _read_index(block, name):
    item = block.complex(name)
    if len(item.args) != 1:
        raise LibertyError(f"line {item.line}: {name} of {block.where} needs one quoted list")
    return _parse_list(item.args[0], f"{name} point of {block.where}", item.line)


def _read_table(block, kind, template):
    where = f"{block.where} {kind}"
    found = block.take_groups(kind)
    if len(found) != 1:
        raise LibertyError(f"{block.where} has {len(found)} {kind} tables, not one")
    statement = found[0]
    if statement.args != (template,):
        raise LibertyError(f"line {statement.line}: {where} does not use template {template}")
    table = _Block(statement, where)
    index_1 = _read_index(table, "index_1")
    index_2 = _read_index(table, "index_2")
    rows = table.complex("values")
    values = tuple(_parse_list(row, f"row {number} value of {where}", line)
                   for number, (row, line) in enumerate(zip(rows.args, rows.arg_lines), start=1))
    table.finish()
    return Table(index_1, index_2, values)


def _read_arcs(block):
    timings = {}
    for statement in block.take_groups("timing"):
        _no_args(statement, block.where)
        timing = _Block(statement, f"{block.where} timing")
        related = timing.text("related_pin")
        timing.where = f"{block.where} arc from {related}"
        if related in timings:
            raise LibertyError(f"line {statement.line}: {timing.where} is given twice")
        sense = timing.text("timing_sense")
        timing.expect("timing_type", "combinational")
        tables = {kind: _read_table(timing, kind, DELAY_TEMPLATE) for kind in TIMING_TABLES}
        timing.finish()
        timings[related] = (sense, tables)

    powers = {}
    for statement in block.take_groups("internal_power"):
        _no_args(statement, block.where)
        power = _Block(statement, f"{block.where} internal_power")
        related = power.text("related_pin")
        power.where = f"{block.where} internal_power from {related}"
        if related in powers:
            raise LibertyError(f"line {statement.line}: {power.where} is given twice")
        powers[related] = {kind: _read_table(power, kind, ENERGY_TEMPLATE) for kind in POWER_TABLES}
        power.finish()

    if set(timings) != set(powers):
        odd = sorted(set(timings) ^ set(powers))
        raise LibertyError(f"{block.where}: timing and internal_power groups differ for {', '.join(odd)}")
    return tuple(Arc(related, sense, **tables, **powers[related])
                 for related, (sense, tables) in timings.items())


def _read_pin(statement, cell):
    name = _one_name(statement, cell)
    block = _Block(statement, f"{cell} pin {name}")
    direction = block.text("direction")
    if direction == "input":
        pin = Pin(name, direction, capacitance=block.number("capacitance"),
                  complementary_pin=block.text("complementary_pin", required=False))
    elif direction == "output":
        pin = Pin(name, direction, function=block.text("function"),
                  max_capacitance=block.number("max_capacitance", required=False),
                  arcs=_read_arcs(block))
    else:
        raise LibertyError(f"line {block.attributes['direction'].line}: direction of {block.where} "
                           f"is {direction!r}, not input or output")
    block.finish()
    return pin


def _read_cell(statement):
    name = _one_name(statement, "the library")
    block = _Block(statement, f"cell {name}")
    area = block.number("area")
    written = block.number("cell_leakage_power")
    leakage = []
    for group in block.take_groups("leakage_power"):
        _no_args(group, block.where)
        entry = _Block(group, f"{block.where} leakage_power")
        leakage.append(Leakage(entry.text("when"), entry.number("value")))
        entry.finish()
    pins = tuple(_read_pin(group, block.where) for group in block.take_groups("pin"))
    block.finish()

    cell = LibCell(name, area, tuple(leakage), pins)
    if leakage and _number(_written_leakage(cell)) != _number(written):
        raise LibertyError(f"line {block.attributes['cell_leakage_power'].line}: cell_leakage_power "
                           f"of {block.where} is not the mean of its leakage values")
    return cell


def _read_templates(block):
    templates = {}
    for group, name, variable_1, variable_2 in TEMPLATES:
        for statement in block.take_groups(group):
            if statement.args != (name,):
                raise LibertyError(f"line {statement.line}: unknown template {statement.label}")
            if name in templates:
                raise LibertyError(f"line {statement.line}: template {name} is given twice")
            template = _Block(statement, f"template {name}")
            template.expect("variable_1", variable_1)
            template.expect("variable_2", variable_2)
            templates[name] = (_read_index(template, "index_1"), _read_index(template, "index_2"))
            template.finish()
    return templates


def _read_library(top, notes):
    name = _one_name(top, "the file")
    block = _Block(top, f"library {name}")

    # units
    block.expect("delay_model", "table_lookup")
    load = block.complex("capacitive_load_unit")
    if load.args != LOAD_UNIT:
        raise LibertyError(f"line {load.line}: capacitive_load_unit of {block.where} is not (1,pf)")
    for attribute, unit in UNITS.items():
        block.expect(attribute, unit)

    # thresholds
    thresholds = {}
    for field, stem in THRESHOLDS.items():
        fall, rise = block.number(f"{stem}_fall"), block.number(f"{stem}_rise")
        if fall != rise:
            raise LibertyError(f"{block.where}: {stem}_fall {fall:g} differs from {stem}_rise {rise:g}")
        thresholds[field] = rise
    if block.number("slew_derate_from_library") != 1:
        raise LibertyError(f"{block.where}: slew_derate_from_library is not 1")

    # operating conditions
    if block.number("nom_process") != 1:
        raise LibertyError(f"{block.where}: nom_process is not 1")
    found = block.take_groups("operating_conditions")
    if len(found) != 1 or found[0].args != (name,):
        raise LibertyError(f"{block.where} needs one operating_conditions ({name}) group")
    conditions = _Block(found[0], f"operating_conditions ({name})")
    if conditions.number("process") != 1:
        raise LibertyError(f"{conditions.where}: process is not 1")
    process = conditions.text("process_label")
    temperature = conditions.number("temperature")
    voltage = conditions.number("voltage")
    conditions.finish()
    if block.number("nom_temperature") != temperature or block.number("nom_voltage") != voltage:
        raise LibertyError(f"{block.where}: nom_temperature or nom_voltage differs from "
                           f"operating_conditions ({name})")
    block.expect("default_operating_conditions", name)

    templates = _read_templates(block)
    cells = tuple(_read_cell(statement) for statement in block.take_groups("cell"))
    block.finish()
    library = Library(name, process, voltage, temperature, thresholds["input_threshold"],
                      thresholds["output_threshold"], thresholds["slew_lower"], thresholds["slew_upper"],
                      notes, cells)

    # The writer derives both templates from the first arc, so a file whose
    # templates say otherwise would not read back to the same text.
    first = _first_tables(library) or {}
    for template in (DELAY_TEMPLATE, ENERGY_TEMPLATE):
        wanted = (first[template].index_1, first[template].index_2) if first else None
        if templates.get(template) != wanted:
            raise LibertyError(f"{block.where}: template {template} does not hold the index "
                               f"of the first table")
    return library


def read_library(text):
    """The library of a Liberty text as write_library writes it."""
    first_line, notes, end = _split_header(text)
    body = "\n".join(text.split("\n")[end:])
    top = _Parser(_tokens(body, end + 1)).library()
    library = _read_library(top, notes)
    check_library(library)
    return library


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    try:
        return read_library(path.read_text())
    except UnicodeDecodeError:
        raise LibertyError(f"Liberty file {path} is not text") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None

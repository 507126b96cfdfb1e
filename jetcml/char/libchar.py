# ==============================================================================
# libchar.py    NLDM tables of CML cells from ngspice
# ==============================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jetcml import abstract, cells

from . import (CharError, corner_header, current_run, load_corners, read_toml, run_deck,
               select_corners)
from . import liberty
from .netlist import subckt

# ------------------------------------------------------------------ run plan
START_NS      = 0.2      # first input edge, after the operating point
HOLD_NS       = 1.5      # each input level is held this long
STATIC_NS     = 0.2      # settled window before each edge, for the static current
CHARGE_NS     = 0.2      # window after a ramp for the input charge
STEP_PS       = 0.5      # maximum time step
SWING_V       = 0.3      # CML input swing, below VDD
REFERENCE_UA  = 200      # ideal reference into the unit tail diode on VBN
UNIT_TAIL     = "sg13_lv_nmos w=51u l=0.3u ng=34"
INPUT_THRESHOLD = 50.0   # percent of the CML input swing
SLEW_LOWER    = 20.0     # percent of the settled swing
SLEW_UPPER    = 80.0

POINT = re.compile(r"^\s*lib_point\b")
STATE = re.compile(r"^\s*lib_state\b")
EDGES = ("rise", "fall")


class LibcharError(CharError):
    pass


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    related: str
    sense: str


@dataclass(frozen=True)
class Spec:
    cell: str
    library: str
    output_threshold: float
    transitions: tuple
    loads: tuple
    inputs: tuple          # (pin, complementary pin)
    outputs: tuple
    states: tuple          # (when, input pin levels high or low)


# ------------------------------------------------------------------ description
def load_spec(cell, root="."):
    """The [liberty] table of a cell's description file."""
    path = Path(root) / "cells" / cell / f"{cell}.toml"
    data = read_toml(path, "description file", LibcharError)
    table = data.get("liberty")
    where = f"{path} [liberty]"
    if not isinstance(table, dict):
        raise LibcharError(f"{path} has no [liberty] table")
    try:
        inputs = tuple((entry["pin"], entry["complement"]) for entry in table["input"])
        outputs = tuple(Output(entry["pin"], entry["function"], entry["related"], entry["sense"])
                        for entry in table["output"])
        states = tuple((entry["when"], dict(entry["levels"])) for entry in table["state"])
        spec = Spec(cell, table["library"], float(table["output_threshold"]),
                    tuple(float(value) for value in table["transitions"]),
                    tuple(float(value) for value in table["loads"]), inputs, outputs, states)
    except (KeyError, TypeError, ValueError) as problem:
        raise LibcharError(f"{where} is garbled: {problem}") from None
    for name, values in (("transitions", spec.transitions), ("loads", spec.loads)):
        if len(values) < 2 or any(value <= 0 for value in values) \
                or any(b <= a for a, b in zip(values, values[1:])):
            raise LibcharError(f"{where}: {name} must rise strictly from above zero")
    if not 0 < spec.output_threshold < 100:
        raise LibcharError(f"{where}: output_threshold {spec.output_threshold:g} is not a percentage")
    pins = {pin for pin, _ in inputs}
    every = pins | {complement for _, complement in inputs}
    for when, levels in states:
        if set(levels) != every or not all(isinstance(level, bool) for level in levels.values()):
            raise LibcharError(f"{where}: state {when} must set each input pin true or false")
    for output in outputs:
        if output.related not in pins:
            raise LibcharError(f"{where}: {output.name} is related to {output.related}, no input")
        if output.sense not in ("positive_unate", "negative_unate"):
            raise LibcharError(f"{where}: {output.name} has the sense {output.sense!r}")
    return spec


# ------------------------------------------------------------------ decks
def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise LibcharError(f"netlist {path} is missing")
    header, _ = subckt(path.read_text(), cell, LibcharError)
    return header[2:]


def node(port):
    return "0" if port.upper() == "VSS" else port.lower()


def fixture(vdd):
    return "\n".join([
        f"vvdd    vdd     0       {vdd:g}",
        f"vref    vref    0       {vdd:g}",
        f"iref    vref    vbn     {REFERENCE_UA}u",
        f"xmref   vbn     vbn     0       0       {UNIT_TAIL}",
        "rvbp    vbp     0       100k",
    ]) + "\n"


def ramp(low, high, rise_s, start_s, hold_s):
    """PWL of an input that rises at start and falls back after hold, in the alter form."""
    points = [0, low, start_s, low, start_s + rise_s, high, start_s + hold_s, high,
              start_s + hold_s + rise_s, low, 1, low]
    return "[ " + " ".join(f"{value:.6g}" for value in points) + " ]"


def input_deck(spec, corner, netlist, related):
    """One ngspice session over the whole grid of one input pair, every output measured.

    Every output carries the load of the grid point, because a CML output pair
    always drives an input pair.
    """
    vdd = corner.vdd
    high, low = vdd, vdd - SWING_V
    middle = vdd - SWING_V / 2
    threshold = spec.output_threshold / 100 * vdd
    complement = dict(spec.inputs)[related]
    names = ports(netlist, spec.cell)
    outputs = [output.name.lower() for output in spec.outputs]
    lines = [f"* liberty arcs from {related} of {spec.cell} at {corner.name}",
             corner_header(corner, netlist) + fixture(vdd)]
    lines.append(f"va      {related.lower()}       0       pwl(0 {low:g} 1 {low:g})")
    lines.append(f"vb      {complement.lower()}     0       pwl(0 {high:g} 1 {high:g})")
    lines.append("xdut    " + " ".join(node(port) for port in names) + f" {spec.cell}")
    lines += [f"c_{name}    {name}    0    1f" for name in outputs]
    lines += [".control", "set noaskquit", "option noinit"]

    # static states for leakage, drawn from the cell's own supply
    for when, levels in spec.states:
        for pin, source in ((related, "va"), (complement, "vb")):
            level = high if levels[pin] else low
            lines.append(f"alter @{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        lines += ["op", f"let power = -{vdd:g} * i(vvdd)", f'echo "lib_state {when} $&power"']

    first = START_NS * 1e-9
    second = first + HOLD_NS * 1e-9
    stop = second + HOLD_NS * 1e-9
    settle = STATIC_NS * 1e-9
    for i, transition in enumerate(spec.transitions):
        rise = transition * 1e-9 / ((SLEW_UPPER - SLEW_LOWER) / 100)
        charge_end = (first + rise + CHARGE_NS * 1e-9, second + rise + CHARGE_NS * 1e-9)
        for j, load in enumerate(spec.loads):
            lines += [
                f"alter @va[pwl] = {ramp(low, high, rise, first, HOLD_NS * 1e-9)}",
                f"alter @vb[pwl] = {ramp(high, low, rise, first, HOLD_NS * 1e-9)}",
            ]
            lines += [f"alter c_{name} = {load * 1e-12:.6g}" for name in outputs]
            lines += [
                f"tran {STEP_PS}p {stop:.6g} 0 {STEP_PS}p",
                f"meas tran in_a when v({related.lower()})={middle:.6g} rise=1",
                f"meas tran in_b when v({related.lower()})={middle:.6g} fall=1",
                f"meas tran static_0 avg i(vvdd) from={first - settle:.6g} to={first:.6g}",
                f"meas tran static_1 avg i(vvdd) from={second - settle:.6g} to={second:.6g}",
                f"meas tran static_2 avg i(vvdd) from={stop - settle:.6g} to={stop:.6g}",
                f"meas tran charge_a integ i(vvdd) from={first:.6g} to={second:.6g}",
                f"meas tran charge_b integ i(vvdd) from={second:.6g} to={stop:.6g}",
                f"meas tran input_a integ i(va) from={first:.6g} to={charge_end[0]:.6g}",
                f"meas tran input_b integ i(va) from={second:.6g} to={charge_end[1]:.6g}",
                f"meas tran other_a integ i(vb) from={first:.6g} to={charge_end[0]:.6g}",
                f"meas tran other_b integ i(vb) from={second:.6g} to={charge_end[1]:.6g}",
            ]
            for name in outputs:
                probe = f"v({name})"
                lines += [
                    f"meas tran level_0 find {probe} at={first:.6g}",
                    f"meas tran level_1 find {probe} at={second:.6g}",
                    "let low = min(level_0, level_1)",
                    "let high = max(level_0, level_1)",
                    f"let lower = low + {SLEW_LOWER / 100:g} * (high - low)",
                    f"let upper = low + {SLEW_UPPER / 100:g} * (high - low)",
                    f"meas tran out_r when {probe}={threshold:.6g} rise=1",
                    f"meas tran out_f when {probe}={threshold:.6g} fall=1",
                    f"meas tran lower_r when {probe}=$&lower rise=1",
                    f"meas tran upper_r when {probe}=$&upper rise=1",
                    f"meas tran upper_f when {probe}=$&upper fall=1",
                    f"meas tran lower_f when {probe}=$&lower fall=1",
                    f'echo "lib_point {name} {i} {j} $&in_a $&in_b $&out_r $&out_f $&lower_r '
                    f'$&upper_r $&upper_f $&lower_f $&static_0 $&static_1 $&static_2 $&charge_a '
                    f'$&charge_b $&input_a $&input_b $&other_a $&other_b $&low $&high"',
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ readers
FIELDS = ("in_a", "in_b", "out_r", "out_f", "lower_r", "upper_r", "upper_f", "lower_f",
          "static_0", "static_1", "static_2", "charge_a", "charge_b", "input_a", "input_b",
          "other_a", "other_b", "low", "high")


def parse_points(log, outputs, shape):
    """Every grid point of every output of a session, each exactly once."""
    points = {name: {} for name in outputs}
    for line in log.splitlines():
        if not POINT.match(line):
            continue
        words = line.split()
        if len(words) != 4 + len(FIELDS):
            raise LibcharError(f"grid point line is garbled: {line.strip()!r}")
        name = words[1]
        if name not in points:
            raise LibcharError(f"grid point of an unknown output {name}")
        try:
            i, j = int(words[2]), int(words[3])
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise LibcharError(f"grid point line is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LibcharError(f"grid point line is not finite: {line.strip()!r}")
        if not (0 <= i < shape[0] and 0 <= j < shape[1]):
            raise LibcharError(f"grid point ({i}, {j}) of {name} lies outside the "
                               f"{shape[0]} x {shape[1]} grid")
        if (i, j) in points[name]:
            raise LibcharError(f"grid point ({i}, {j}) of {name} is printed twice")
        points[name][(i, j)] = dict(zip(FIELDS, values))
    for name, found in points.items():
        missing = [(i, j) for i in range(shape[0]) for j in range(shape[1]) if (i, j) not in found]
        if missing:
            raise LibcharError(f"grid point {missing[0]} of {name} is missing ({len(missing)} in all)")
    return points


def parse_states(log, whens):
    found = {}
    for line in log.splitlines():
        if not STATE.match(line):
            continue
        words = line.split()
        if len(words) != 3:
            raise LibcharError(f"state line is garbled: {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise LibcharError(f"state line is garbled: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise LibcharError(f"state line holds no power: {line.strip()!r}")
        if words[1] in found:
            raise LibcharError(f"state {words[1]} is printed twice")
        found[words[1]] = value
    missing = [when for when in whens if when not in found]
    if missing:
        raise LibcharError(f"state {', '.join(missing)} is missing")
    return found


# ------------------------------------------------------------------ figures of one point
def edge_figures(point, vdd, load_pf, rising_with_input, charged):
    """Delay, slew (s) and internal energy (J) of both output edges at one point.

    The input rises in window a and falls in window b. The static current is
    that of the state before the output crossing and after it. The energy that
    charges the loads from VDD (C VDD^2 for each output that rises in the
    window, charged[window] of them) is taken off, as Liberty's internal power
    expects.
    """
    start = START_NS * 1e-9
    middle = start + HOLD_NS * 1e-9
    stop = middle + HOLD_NS * 1e-9
    windows = {"a": ("charge_a", "static_0", "static_1", start, middle, point["in_a"]),
               "b": ("charge_b", "static_1", "static_2", middle, stop, point["in_b"])}
    edges = {"rise": "a", "fall": "b"} if rising_with_input else {"rise": "b", "fall": "a"}
    crossings = {"rise": point["out_r"], "fall": point["out_f"]}
    slews = {"rise": point["upper_r"] - point["lower_r"], "fall": point["lower_f"] - point["upper_f"]}
    figures = {}
    for edge, window in edges.items():
        charge, before, after, begin, end, input_crossing = windows[window]
        crossing = crossings[edge]
        if not begin < crossing < end:
            raise LibcharError(f"the output {edge} at {crossing:.4g} s lies outside its window")
        if slews[edge] <= 0:
            raise LibcharError(f"the output {edge} has a slew of {slews[edge]:.4g} s")
        static = point[before] * (crossing - begin) + point[after] * (end - crossing)
        energy = -vdd * (point[charge] - static) - charged[window] * load_pf * 1e-12 * vdd ** 2
        figures[edge] = {"delay": crossing - input_crossing, "slew": slews[edge], "energy": energy}
    return figures


def arc_tables(spec, points, vdd, output, charged):
    """Liberty tables of one arc from the grid points of its output."""
    rising_with_input = output.sense == "positive_unate"
    grid = {(i, j): edge_figures(point, vdd, spec.loads[j], rising_with_input, charged)
            for (i, j), point in points.items()}

    def table(edge, figure, scale):
        values = tuple(tuple(grid[(i, j)][edge][figure] * scale for j in range(len(spec.loads)))
                       for i in range(len(spec.transitions)))
        return liberty.Table(spec.transitions, spec.loads, values)

    return liberty.Arc(
        related_pin=output.related, timing_sense=output.sense,
        cell_rise=table("rise", "delay", 1e9), rise_transition=table("rise", "slew", 1e9),
        cell_fall=table("fall", "delay", 1e9), fall_transition=table("fall", "slew", 1e9),
        rise_power=table("rise", "energy", 1e12), fall_power=table("fall", "energy", 1e12))


def input_capacitance(points, which):
    """Mean charge over swing of one input pin over the grid, in pF."""
    names = ("input_a", "input_b") if which == "related" else ("other_a", "other_b")
    charges = [abs(point[name]) for point in points.values() for name in names]
    return sum(charges) / len(charges) / SWING_V * 1e12


# ------------------------------------------------------------------ one cell at one corner
def characterise(spec, corner, netlist, lef, workroot):
    """The Liberty cell of one corner, one ngspice session per input pair."""
    shape = (len(spec.transitions), len(spec.loads))
    names = [output.name for output in spec.outputs]
    points, states = {}, None
    for pin, _ in spec.inputs:
        folder = Path(workroot) / spec.cell / corner.name / pin
        log = run_deck(input_deck(spec, corner, netlist, pin), folder)
        points[pin] = parse_points(log, [o.name.lower() for o in spec.outputs], shape)
        states = states or parse_states(log, [when for when, _ in spec.states])

    pins = []
    for pin, complement in spec.inputs:
        first = next(output for output in spec.outputs if output.related == pin)
        grid = points[pin][first.name.lower()]
        pins.append(liberty.Pin(pin, "input", capacitance=input_capacitance(grid, "related"),
                                complementary_pin=complement))
        pins.append(liberty.Pin(complement, "input", capacitance=input_capacitance(grid, "other")))
    for output in spec.outputs:
        related = [item for item in spec.outputs if item.related == output.related]
        charged = {"a": sum(item.sense == "positive_unate" for item in related),
                   "b": sum(item.sense == "negative_unate" for item in related)}
        arc = arc_tables(spec, points[output.related][output.name.lower()], corner.vdd, output, charged)
        pins.append(liberty.Pin(output.name, "output", function=output.function, arcs=(arc,)))
    width, height = abstract.lef_size(lef, spec.cell)
    leakage = tuple(liberty.Leakage(when, states[when] * 1e9) for when, _ in spec.states)
    middle = (len(spec.transitions) // 2, len(spec.loads) // 2)
    swings = {output.name: (points[output.related][output.name.lower()][middle]["low"],
                            points[output.related][output.name.lower()][middle]["high"])
              for output in spec.outputs}
    return liberty.LibCell(spec.cell, round(width * height, 4), leakage, tuple(pins)), swings


# ------------------------------------------------------------------ library
def library_cells(library, root="."):
    """Cells whose description file puts them in this library, by name."""
    found = []
    for path in sorted(Path(root).glob("cells/*/*.toml")):
        if path.stem != path.parent.name:
            continue
        table = read_toml(path, "description file", LibcharError).get("liberty")
        if isinstance(table, dict) and table.get("library") == library:
            found.append(path.stem)
    if not found:
        raise LibcharError(f"no cell description names the library {library}")
    return found


def offset_notes(spec, swings, vdd):
    """Offset of each output's delay threshold from its measured mid-swing."""
    threshold = spec.output_threshold / 100 * vdd
    notes = []
    for name, (low, high) in swings.items():
        middle = (low + high) / 2
        notes.append(f"{spec.cell} {name}: settled swing {low:.3f} to {high:.3f} V, threshold "
                     f"{threshold:.3f} V, {1000 * (threshold - middle):+.0f} mV from mid-swing.")
    return notes


def build(library, corner, specs, results):
    thresholds = {spec.output_threshold for spec in specs}
    if len(thresholds) != 1:
        raise LibcharError(f"cells of {library} ask for output thresholds {sorted(thresholds)}")
    notes = (
        f"Corner {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"resistors {corner.res}, capacitors {corner.cap}.",
        f"Inputs are CML pairs driven between VDD - {SWING_V:g} V and VDD, the pin and its "
        "complement mirrored.",
        f"The input delay threshold is {INPUT_THRESHOLD:g}% of that swing, VDD - "
        f"{SWING_V * INPUT_THRESHOLD / 100:g} V, which is the differential crossing.",
        "Each input transition is a straight ramp over the CML swing, and index_1 is its "
        f"{SLEW_LOWER:g}% to {SLEW_UPPER:g}% time,",
        f"that is {(SLEW_UPPER - SLEW_LOWER) / 100:g} of the ramp's length.",
        f"The output delay threshold is {thresholds.pop():g}% of VDD, and output slews are "
        f"taken at {SLEW_LOWER:g}% and {SLEW_UPPER:g}% of the settled output swing.",
        "Every output of a cell carries the load of index_2, as an output pair drives an "
        "input pair.",
        "Internal energy is the supply energy less the static power and less C VDD^2 for each "
        "output that rises,",
        "so a CML cell, whose supply current barely moves, has negative internal energy.",
        "Each output of a pair carries the whole internal energy of its input's edge, so a power",
        "tool that adds both pins of a pair counts that energy twice.",
        "Leakage is the static supply power, the tail current of a CML cell.",
    )
    offsets = tuple(line for spec, (_, swings) in zip(specs, results)
                    for line in offset_notes(spec, swings, corner.vdd))
    return liberty.Library(
        name=f"{library}_{corner.name}", process=corner.process, voltage=corner.vdd,
        temperature=corner.temp, input_threshold=INPUT_THRESHOLD,
        output_threshold=specs[0].output_threshold, slew_lower=SLEW_LOWER, slew_upper=SLEW_UPPER,
        notes=notes + offsets, cells=tuple(cell for cell, _ in results))


# ------------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.char.libchar")
    parser.add_argument("library", help="file prefix, such as jetcml or cml2cmos")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--limits", default="signoff/jetcml.limits.toml")
    parser.add_argument("--out", default="lib", help="folder of LIBRARY_CORNER.lib")
    parser.add_argument("--work", default="build/char/liberty")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    try:
        names = library_cells(args.library)
        specs = [load_spec(name) for name in names]
        corners = select_corners(load_corners(args.limits), args.corners)
        run = current_run()
        jobs = [(corner, spec) for corner in corners for spec in specs]
        workers = max(1, min(len(jobs), args.workers or os.cpu_count() or 1))

        def one(job):
            corner, spec = job
            return characterise(spec, corner, f"build/extracted/{spec.cell}.spice",
                                f"build/lef/{spec.cell}.lef", args.work)

        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(one, jobs))
        for corner in corners:
            found = [result for (where, _), result in zip(jobs, results) if where is corner]
            library = build(args.library, corner, specs, found)
            first = (f"generated by jetcml/char/libchar.py from build/extracted at run {run}, "
                     "do not edit")
            liberty.write_file(library, Path(args.out) / f"{args.library}_{corner.name}.lib", first)
    except CharError as error:
        print(f"libchar: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# libcheck.py    Liberty figures against hand estimates
# ==============================================================================

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

from . import (CharError, corner_header, current_run, load_corners, read_table, run_deck,
               select_corners)
from . import crosscheck, libchar, liberty
from .crosscheck import COLUMNS, PENDING, csv_line, describe, listed_misses, miss_key
from .netlist import devices, spice_number

# ------------------------------------------------------------------ windows
WINDOWS = {
    "delay_mean_ps":  (0.85, 1.15),    # single-ended tables against the differential crossing
    "offset_rise_ps": (0.6, 1.6),      # signed: threshold above mid-swing delays a rise
    "offset_fall_ps": (0.6, 1.6),
    "hand_rise_ps":   (0.95, 1.05),    # delay read off the waveform at half of VDD
    "hand_fall_ps":   (0.95, 1.05),
    "cin_ff":         (0.8, 1.7),      # oxide and Miller overlap capacitance of the input device
    "load_energy_fj": (0.85, 1.2),     # supply energy per extra load against C VDD^2
    "idd_ua":         (0.75, 1.33),    # bench supply current, input held, against Liberty leakage
}
EPSILON_OX = 3.9 * 8.854e-12          # F/m, SiO2
TOX_LV     = 2.2404e-9                # m, sg13_lv_nmos toxo of the kit's parameter file
LOV_LV     = 2.9423e-8                # m, gate overlap lov of the same file, pre_layout = 1
NMOS       = "sg13_lv_nmos"

# The offset of a single-ended threshold is compared where it is large, at the
# slow corner; at tt it is under a picosecond and its ratio means nothing.
OFFSET_CORNERS = ("ss",)


class LibcheckError(CharError):
    pass


def compare(corner, figure, table, estimate, signed=False, subject=""):
    """Ratio of estimate to table against the window of the figure's kind."""
    kind = figure.split(".")[-1]
    kind = "cin_ff" if kind.startswith("cin_") else kind
    if kind not in WINDOWS:
        raise LibcheckError(f"figure {figure} has no window")
    row = crosscheck.compare(corner, kind, table, estimate, windows=WINDOWS, signed=signed)
    return replace(row, figure=f"{subject}.{figure}" if subject else figure)


# ------------------------------------------------------------------ waveform
def read_columns(path):
    """Every column of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise LibcheckError(f"waveform {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LibcheckError(f"waveform {path} holds fewer than two points")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise LibcheckError(f"waveform {path} has a garbled header: {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LibcheckError(f"waveform {path} line {number} is garbled: {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise LibcheckError(f"waveform {path} line {number} is garbled: {line.strip()!r}")
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise LibcheckError(f"waveform {path} line {number} goes back in time")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - now)
            if time > after:
                return time
    raise LibcheckError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")


def waveform_deck(spec, corner, netlist, related, transition_ns, load_pf, probes=()):
    """The ramp of the Liberty grid at one point, every node written out."""
    vdd = corner.vdd
    high, low = vdd, vdd - libchar.SWING_V
    complement = dict(spec.inputs)[related]
    rise = transition_ns * 1e-9 / ((libchar.SLEW_UPPER - libchar.SLEW_LOWER) / 100)
    start, hold = libchar.START_NS * 1e-9, libchar.HOLD_NS * 1e-9
    outputs = [output.name.lower() for output in spec.outputs]
    ports = libchar.ports(netlist, spec.cell)
    pwl = lambda a, b: libchar.ramp(a, b, rise, start, hold)[1:-1].strip()
    lines = [f"* liberty check of {spec.cell} at {corner.name}",
             corner_header(corner, netlist) + libchar.fixture(vdd),
             f"va      {related.lower()}       0       pwl({pwl(low, high)})",
             f"vb      {complement.lower()}     0       pwl({pwl(high, low)})",
             "xdut    " + " ".join(libchar.node(port) for port in ports) + f" {spec.cell}"]
    lines += [f"c_{name}    {name}    0    {load_pf * 1e-12:.6g}" for name in outputs]
    probes = " ".join([f"v({related.lower()})", f"v({complement.lower()})"]
                      + [f"v({name})" for name in outputs] + list(probes))
    lines += [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale",
              f"tran {libchar.STEP_PS}p {start + 2 * hold:.6g} 0 {libchar.STEP_PS}p",
              f"wrdata wave.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def middle_point(spec):
    return spec.transitions[len(spec.transitions) // 2], spec.loads[len(spec.loads) // 2]


def lookup(arc, transition, load):
    return {name: liberty.table_value(getattr(arc, name), transition, load) * 1000
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


# ------------------------------------------------------------------ estimates
def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    raise LibcheckError(f"the waveform ends before {time:.4g} s")


def differential_rows(corner, arc, columns, related, complement, positive, negative, vdd,
                      threshold_pct, offsets):
    """A CML arc's single-ended Liberty delays against the differential crossing.

    The mean of both edges hardly moves with the threshold. Each edge moves by
    the threshold's distance from the voltage at which the two outputs cross,
    over the edge's slope, and in opposite senses for rise and fall. The table
    column of an offset row holds that difference, Liberty less differential.
    """
    times = columns["time"]
    drive = [a - b for a, b in zip(columns[f"v({related})"], columns[f"v({complement})"])]
    output = [p - n for p, n in zip(columns[f"v({positive})"], columns[f"v({negative})"])]
    second = libchar.START_NS * 1e-9 + libchar.HOLD_NS * 1e-9
    single = columns[f"v({positive})"]
    low, high = single[0], value_at(times, single, second)
    threshold = threshold_pct / 100 * vdd
    rows, differential = [], {}
    for edge, rising, after in (("rise", True, 0.0), ("fall", False, second)):
        start = crossing(times, drive, 0.0, rising, after)
        cross = crossing(times, output, 0.0, rising, after)
        differential[edge] = (cross - start) * 1e12
        if offsets:
            slope = (libchar.SLEW_UPPER - libchar.SLEW_LOWER) / 100 * (high - low) / arc[f"{edge}_transition"]
            distance = threshold - value_at(times, single, cross)
            rows.append(compare(corner, f"offset_{edge}_ps", arc[f"cell_{edge}"] - differential[edge],
                                (distance if rising else -distance) / slope, signed=True))
    mean = compare(corner, "delay_mean_ps", (arc["cell_rise"] + arc["cell_fall"]) / 2,
                   (differential["rise"] + differential["fall"]) / 2)
    return [mean] + rows


def hand_rows(corner, arc, columns, related, output, vdd):
    """A full-swing arc's Liberty delays against crossings read off the waveform."""
    times = columns["time"]
    middle = vdd - libchar.SWING_V / 2
    second = libchar.START_NS * 1e-9 + libchar.HOLD_NS * 1e-9
    drive, out = columns[f"v({related})"], columns[f"v({output})"]
    hand = {"rise": (crossing(times, out, vdd / 2, True) - crossing(times, drive, middle, True)) * 1e12,
            "fall": (crossing(times, out, vdd / 2, False, after=second)
                     - crossing(times, drive, middle, False, after=second)) * 1e12}
    return [compare(corner, f"hand_{edge}_ps", arc[f"cell_{edge}"], hand[edge])
            for edge in ("rise", "fall")]


def input_devices(cdl, cell, pin):
    path = Path(cdl)
    if not path.is_file():
        raise LibcheckError(f"schematic {path} is missing")
    found = [device for device in devices(path.read_text(), str(path), cell)
             if device.model in (NMOS, "sg13_lv_pmos") and device.nodes[1].upper() == pin.upper()]
    if not found:
        raise LibcheckError(f"no device of {cell} has its gate on {pin}")
    for device in found:
        if "w" not in device.params or "l" not in device.params:
            raise LibcheckError(f"{path}: {device.name} gives no w or l")
    return found


def probe_name(net, ports):
    """The ngspice vector of a net of the cell under test."""
    return f"v({net.lower()})" if net.upper() in ports else f"v(xdut.{net.lower()})"


def gate_capacitance_ff(found, where, drain_gain):
    """Oxide capacitance W L Cox of the devices on a pin, with the Miller share of their overlap.

    The gate-drain overlap (lov of the kit, Cox over it) is charged again by the
    drain's own swing, drain_gain[net] times the input swing.
    """
    cox = EPSILON_OX / TOX_LV
    total = 0.0
    for device in found:
        width = spice_number(device.params["w"], where)
        length = spice_number(device.params["l"], where)
        total += cox * width * length + cox * LOV_LV * width * drain_gain[device.nodes[0].upper()]
    return total * 1e15


def energy_row(corner, cell_arc, vdd):
    """Supply energy of rise plus fall from the smallest to the largest load against C VDD^2."""
    transition = cell_arc.rise_power.index_1[len(cell_arc.rise_power.index_1) // 2]
    loads = cell_arc.rise_power.index_2
    total = []
    for load in (loads[0], loads[-1]):
        internal = (liberty.table_value(cell_arc.rise_power, transition, load)
                    + liberty.table_value(cell_arc.fall_power, transition, load))
        total.append(internal + load * vdd ** 2)
    return compare(corner, "load_energy_fj", (total[1] - total[0]) * 1000,
                   (loads[-1] - loads[0]) * vdd ** 2 * 1000)


def supply_row(corner, cell, table_path, vdd, when):
    """The supply current of the cell's table, input held high, against its Liberty leakage.

    The bench holds the input at the levels of a cml_buf driver, which swings
    about 370 mV at ss, and the leakage run at the 300 mV of the Liberty. The pair of
    cml2cmos runs near triode, so its current follows that overdrive, and the
    two read 12% apart at ss.
    """
    columns, rows = read_table(table_path)
    if "idd_ua" not in columns:
        return []
    if corner not in rows:
        raise LibcheckError(f"table {table_path} has no row at {corner}")
    leakage = next((item.value for item in cell.leakage if item.when == when), None)
    if leakage is None:
        raise LibcheckError(f"{cell.name} has no leakage state {when}")
    return [compare(corner, "idd_ua", rows[corner]["idd_ua"], leakage * 1e-3 / vdd)]


# ------------------------------------------------------------------ one cell at one corner
def check_cell(spec, corner, library, netlist, cdl, workroot, table=None):
    cell = next((item for item in library.cells if item.name == spec.cell), None)
    if cell is None:
        raise LibcheckError(f"library {library.name} has no cell {spec.cell}")
    pins = {pin.name: pin for pin in cell.pins}
    related, complement = spec.inputs[0]
    ports = {port.upper() for port in libchar.ports(netlist, spec.cell)}
    found = {name: input_devices(cdl, spec.cell, name) for name in (related, complement)}
    drains = sorted({device.nodes[0].upper() for group in found.values() for device in group})
    probes = {net: probe_name(net, ports) for net in drains}

    transition, load = middle_point(spec)
    folder = Path(workroot) / spec.cell / corner.name
    run_deck(waveform_deck(spec, corner, netlist, related, transition, load,
                           sorted(set(probes.values()) - {f"v({o.name.lower()})" for o in spec.outputs})),
             folder)
    columns = read_columns(folder / "wave.txt")
    gain = {net: (max(columns[probe]) - min(columns[probe])) / libchar.SWING_V
            for net, probe in probes.items()}

    rows = []
    for name in (related, complement):
        if pins.get(name) is None or pins[name].capacitance is None:
            raise LibcheckError(f"{spec.cell} pin {name} has no capacitance in {library.name}")
        rows.append(compare(corner.name, f"cin_{name}_ff", pins[name].capacitance * 1000,
                            gate_capacitance_ff(found[name], str(cdl), gain), subject=spec.cell))
    first = spec.outputs[0]
    arc = lookup(pins[first.name].arcs[0], transition, load)
    found = []
    if spec.output_threshold == 50:
        found += hand_rows(corner.name, arc, columns, related.lower(), first.name.lower(), corner.vdd)
        found.append(energy_row(corner.name, pins[first.name].arcs[0], corner.vdd))
    else:
        positive = next(o for o in spec.outputs if o.sense == "positive_unate").name.lower()
        negative = next(o for o in spec.outputs if o.sense == "negative_unate").name.lower()
        found += differential_rows(corner.name, arc, columns, related.lower(), complement.lower(),
                                   positive, negative, corner.vdd, spec.output_threshold,
                                   offsets=corner.name in OFFSET_CORNERS)
    if table is not None:
        found += supply_row(corner.name, cell, table, corner.vdd, related)
    return rows + [replace(row, figure=f"{spec.cell}.{row.figure}") for row in found]


def write_report(path, sources, rows, run):
    lines = [f"# generated by jetcml/char/libcheck.py from {', '.join(map(str, sources))}, do not edit",
             ",".join(COLUMNS)]
    lines += [csv_line(row, run) for row in rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.char.libcheck")
    parser.add_argument("library")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--limits", default="signoff/jetcml.limits.toml")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/char/libcheck")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--tables", default="build/tables", help="folder of the cells' tables")
    args = parser.parse_args(argv)

    try:
        run = current_run()
        specs = [libchar.load_spec(name) for name in libchar.library_cells(args.library)]
        corners = select_corners(load_corners(args.limits), args.corners)
        rows, sources = [], []
        for corner in corners:
            path = Path(args.lib_dir) / f"{args.library}_{corner.name}.lib"
            library = liberty.read_file(path)
            sources.append(path)
            for spec in specs:
                netlist = Path(f"build/extracted/{spec.cell}.spice")
                cdl = Path(f"cells/{spec.cell}/{spec.cell}.cdl")
                rows += check_cell(spec, corner, library, netlist, cdl, args.work,
                                   Path(args.tables) / f"{spec.cell}.csv")
        sources += [f"build/extracted/{spec.cell}.spice" for spec in specs]
        sources += [Path(args.tables) / f"{spec.cell}.csv" for spec in specs]
        write_report(args.out, sources, rows, run)
        listed = listed_misses(args.pending)
    except CharError as error:
        print(f"libcheck: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(describe(row))
    unlisted = [row for row in rows if not row.passed and miss_key(args.library, row) not in listed]
    for row in rows:
        if not row.passed and miss_key(args.library, row) in listed:
            print(f"listed miss: {miss_key(args.library, row)} stands in {args.pending}")
    return 0 if not unlisted else 1


if __name__ == "__main__":
    sys.exit(main())

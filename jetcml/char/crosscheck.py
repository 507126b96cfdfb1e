# ==============================================================================
# crosscheck.py    table figures against hand estimates
# ==============================================================================

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jetcml import cells, unit

from . import (MODELS, TOGGLE_SWING_MV, CharError, corner_header, current_run, deck_text, load_corners,
               parse_divider_steps, parse_figures, pdk_root, read_table, run_deck, select_corners,
               with_max_step)
from . import supply
from .netlist import devices, elements, spice_number

# ------------------------------------------------------------------ windows
# estimate / table, both ends inclusive
WINDOWS = {
    #  figure       low    high
    "swing_mv":  (0.80, 1.10),  # bench swing is peak to peak with the edge kicks, so it reads above I R
    "tail_ua":   (0.90, 1.25),  # tail Vds at balance is below the diode's, so the tail runs short
    "gain_vv":   (0.85, 1.15),  # R is taken at 1 GHz, the bench gain at 1 MHz
    "delay_ps":  (0.70, 1.10),  # driver edges are slow ramps, not steps, so the bench delay is longer
    "cin_ff":    (0.80, 1.25),  # gate and wiring capacitance, with the Miller share left out
    "idd_mean_ua": (0.95, 1.05),  # tail current at balance against the mean under data
    "idd_rms_ua":  (0.98, 1.02),  # Parseval sum of the FFT bins of the same window
    "tail_margin_mv": (0.80, 1.45),  # 2 Id / gm reads 5 to 15 mV below vdss in moderate inversion
}
LATCH_WINDOWS = {
    "clk_q_ps": (0.22, 0.50),  # buffer delay of the same load, short of the clock pair and regeneration
}

# 5 ps step of CI against a 1 ps run, made outside CI with --fine-step
FINE_STEP    = "1p"
FINE_SUFFIX  = "_1ps"
FINE_WINDOWS = {
    "idd_mean_ua": (0.99, 1.01),
    "idd_pp_ua":   (0.97, 1.03),
    "idd_rms_ua":  (0.97, 1.03),
}

# ------------------------------------------------------------------ settings
RC_DELAY      = 0.69
TOGGLE_ABOVE  = 1.25
LOAD_TEST_V   = 1.0
MOS_MODEL     = "sg13_lv_nmos"
LOAD_MODEL    = "rppd"
TAIL_GATE     = "vbn"
SLICE_GATE    = "vbn_slice"
TEMPLATE      = "template/jetcml.rb"
PAIR_GATE     = "a"
DUT           = "xdut"
LIMITS        = "signoff/jetcml.limits.toml"
WORK          = "build/crosscheck"
COLUMNS       = ["corner", "figure", "table", "estimate", "ratio", "low", "high", "result", "run"]
CHECK_FIGURES = ["gm_pair_s", "cgate_pair_f", "z_hz", "z_real_ohm", "z_imag_ohm", "swing_at_mv",
                 "swing_above_mv"]
FFT_POINTS    = 2 ** 17

# ------------------------------------------------------------------ cells
CELLS = {
    "cml_buf": {"cdl": "cells/cml_buf/cml_buf.cdl", "bench": "benches/buf.sp",
                "check": "benches/buf_check.sp"},
}

class CheckError(CharError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    table: float
    estimate: float
    ratio: float
    low: float | None
    high: float | None
    passed: bool


# ------------------------------------------------------------------ netlists
def size(device, key, where):
    if key not in device.params:
        raise CheckError(f"{where}: {device.name} gives no {key}")
    value = spice_number(device.params[key], f"{where}: {device.name} {key}")
    if value <= 0:
        raise CheckError(f"{where}: {device.name} has {key}={device.params[key]}")
    return value


def gate_aspect(found, gate, where):
    """Sum of W/L (times m) of the MOS devices whose gate is the named net."""
    total = 0.0
    count = 0
    for device in found:
        if device.model != MOS_MODEL or len(device.nodes) < 4:
            continue
        if device.nodes[1].lower() != gate:
            continue
        multiplier = size(device, "m", where) if "m" in device.params else 1.0
        total += multiplier * size(device, "w", where) / size(device, "l", where)
        count += 1
    if count == 0:
        raise CheckError(f"{where} holds no {MOS_MODEL} with its gate on {gate.upper()}")
    return total


def load_size(found, where):
    """w, l and bends of the rppd loads, which must all be alike."""
    sizes = set()
    for device in found:
        if device.model != LOAD_MODEL:
            continue
        bends = int(spice_number(device.params.get("b", "0"), f"{where}: {device.name} b"))
        sizes.add((size(device, "w", where), size(device, "l", where), bends))
    if not sizes:
        raise CheckError(f"{where} holds no {LOAD_MODEL} load")
    if len(sizes) > 1:
        raise CheckError(f"{where} holds {LOAD_MODEL} loads of different sizes")
    return sizes.pop()


def reference_current(text, where, gate=TAIL_GATE):
    """DC value of the current source that feeds a reference diode."""
    for words in elements(text, where):
        if words[0][0].lower() != "i" or len(words) < 4 or words[2].lower() != gate:
            continue
        values = [word for word in words[3:] if word.lower() != "dc"]
        amps = spice_number(values[0], f"{where}: {words[0]}") if values else 0.0
        if amps <= 0:
            raise CheckError(f"{where}: {words[0]} gives no current into {gate}")
        return amps
    raise CheckError(f"{where} holds no current source into {gate}")


def wiring_capacitance(text, where, cell, net):
    """Sum of the extracted capacitors of the cell that touch the net."""
    total = 0.0
    for words in elements(text, where, cell):
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3], f"{where}: {words[0]}")
    return total


def pair_fingers(found, where):
    names = [device.name for device in found
             if device.model == MOS_MODEL and device.name[0].lower() == "x"
             and len(device.nodes) >= 2 and device.nodes[1].lower() == PAIR_GATE]
    if not names:
        raise CheckError(f"{where} holds no {MOS_MODEL} finger with its gate on {PAIR_GATE.upper()}")
    return names


# ------------------------------------------------------------------ estimates
def swing_estimate(tail_ua, load_ohm):
    return tail_ua * 1e-6 * load_ohm * 1e3


def tail_estimate(reference_ua, tail_aspect, reference_aspect):
    return reference_ua * tail_aspect / reference_aspect


def output_rc(impedance, frequency_hz):
    """R and C of the output node from its impedance at one frequency."""
    if impedance == 0 or not cmath.isfinite(impedance):
        raise CheckError(f"output impedance {impedance} is not usable")
    admittance = 1 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise CheckError(f"output admittance {admittance:.4g} S is not an R parallel to a C")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency_hz)


def delay_estimate(resistance_ohm, capacitance_f):
    return RC_DELAY * resistance_ohm * capacitance_f * 1e12


def gain_estimate(gm_s, resistance_ohm):
    return gm_s * resistance_ohm


def margin_estimate(vds_mv, id_a, gm_s):
    """Tail Vds less the square-law saturation voltage 2 Id / gm."""
    if gm_s <= 0 or id_a <= 0:
        raise CheckError(f"tail operating point gm {gm_s!r} S, Id {id_a!r} A is not usable")
    return vds_mv - 2e3 * id_a / gm_s


# ------------------------------------------------------------------ comparison
def compare(corner, figure, table, estimate, windows=WINDOWS, signed=False):
    """Ratio of estimate to table against the figure's window.

    A signed figure, such as a margin, may be negative, so only a ratio of the
    same sign can pass; every other figure must be positive.
    """
    if figure not in windows:
        raise CheckError(f"figure {figure} has no window")
    for name, value in (("table", table), ("estimate", estimate)):
        if not math.isfinite(value) or (value <= 0 and not signed):
            raise CheckError(f"{corner} {figure}: {name} value {value!r} is not a positive number")
    if table == 0:
        raise CheckError(f"{corner} {figure}: a table value of 0 has no ratio")
    low, high = windows[figure]
    ratio = estimate / table
    return Row(corner, figure, table, estimate, ratio, low, high, low <= ratio <= high)


def toggle_rows(corner, table_ghz, swing_at_mv, swing_above_mv, threshold=TOGGLE_SWING_MV):
    """At the table rate the swing must reach the threshold, 25% above it it must not.

    These rows hold the tested rate in GHz as the estimate and the swing in mV
    as the ratio, so the report keeps one set of columns.
    """
    if not math.isfinite(table_ghz) or table_ghz <= 0:
        raise CheckError(f"{corner} toggle_ghz: table value {table_ghz!r} is not a positive number")
    for value in (swing_at_mv, swing_above_mv):
        if not math.isfinite(value):
            raise CheckError(f"{corner} toggle_ghz: swing {value!r} is not a number")
    return [
        Row(corner, "toggle_ghz", table_ghz, table_ghz, swing_at_mv, threshold, None,
            swing_at_mv >= threshold),
        Row(corner, "toggle_ghz_above", table_ghz, TOGGLE_ABOVE * table_ghz, swing_above_mv,
            None, threshold, swing_above_mv < threshold),
    ]


def toggle_passes(swing_at_mv, swing_above_mv):
    return all(row.passed for row in toggle_rows("", 1.0, swing_at_mv, swing_above_mv))


# ------------------------------------------------------------------ decks
def op_deck(title, corner, sections, elements, echoes):
    """A small deck of kit models, elements and one op whose values are echoed."""
    models = pdk_root() / MODELS
    lines = [f"* {title} at {corner.name}"]
    lines += [f".lib {models}/{library}.lib {section}" for library, section in sections]
    lines += [f".temp {corner.temp:g}"] + elements + [".control", "op"]
    for index, (name, expression) in enumerate(echoes):
        lines += [f"let value{index} = {expression}", f'echo "{name} = $&value{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def load_deck(corner, load, model=LOAD_MODEL):
    width, length, bends = load
    return op_deck(f"{model} load", corner, [("cornerRES", f"res_{corner.res}")],
                   [f"va a 0 dc {LOAD_TEST_V:g}", "vb b 0 dc 0",
                    f"xr a b 0 {model} w={width:.6g} l={length:.6g} b={bends}"],
                   [("load_a", "i(vb)")])


def check_deck(corner, netlist, bench, toggle_ghz, fingers):
    text = deck_text(corner, netlist, bench, title=Path(bench).stem)
    title, rest = text.split("\n", 1)
    gm = [".control", "op", "let gm_pair = 0"]
    gm += [f"let gm_pair = gm_pair + @n.{DUT}.{name.lower()}.n{MOS_MODEL}[gm]" for name in fingers]
    # PSP gives the intrinsic gate capacitance and both overlaps apart
    gm += ["let cgate = 0"]
    gm += [f"let cgate = cgate + @n.{DUT}.{name.lower()}.n{MOS_MODEL}[{part}]"
           for name in fingers for part in ("cgg", "cgsol", "cgdol")]
    gm += ['echo "gm_pair_s = $&gm_pair"', 'echo "cgate_pair_f = $&cgate"', ".endc"]
    lines = [title, f".csparam toggle_hz = {toggle_ghz * 1e9:.6g}"] + gm
    return "\n".join(lines) + "\n" + rest


def margin_deck(corner, device, reference_ua, vds_mv):
    """The unit tail at the bench's gate voltage and the table's Vds."""
    width, length, fingers = device
    size = f"w={width:g}u l={length:g}u ng={fingers}"
    return op_deck("tail margin estimate", corner, [("cornerMOSlv", f"mos_{corner.process}")],
                   [f"iref 0 vbn {reference_ua:g}u", f"xmref vbn vbn 0 0 {MOS_MODEL} {size}",
                    f"vd d 0 dc {vds_mv / 1e3:.6g}", f"xm d vbn 0 0 {MOS_MODEL} {size}"],
                   [("tail_gm_s", f"@n.xm.n{MOS_MODEL}[gm]"), ("tail_id_a", "-i(vd)")])


# ------------------------------------------------------------------ inputs
@dataclass(frozen=True)
class Inputs:
    cell: str
    table: Path
    netlist: Path
    cdl: Path
    bench: Path
    check: Path
    rows: dict
    supply: object
    wiring_f: float
    load: tuple
    tail_aspect: float
    reference_aspect: float
    reference_ua: float
    slice_ua: float
    unit: tuple
    fingers: list


def table_rows(table, needed, corner_names):
    """Rows of these corners from a table that must hold the needed columns."""
    columns, rows = read_table(table)
    missing = [name for name in needed if name not in columns]
    if missing:
        raise CheckError(f"table {table} has no {', '.join(missing)}")
    absent = [name for name in corner_names if name not in rows]
    if absent:
        raise CheckError(f"table {table} has no row for corner {', '.join(absent)}")
    return {name: rows[name] for name in corner_names}


def read_inputs(cell, table, corner_names, netlist=None):
    if cell not in CELLS:
        raise CheckError(f"cell {cell} has no cross-check")
    files = CELLS[cell]
    netlist = Path(netlist or f"build/extracted/{cell}.spice")
    if not netlist.is_file():
        raise CheckError(f"extracted netlist {netlist} is missing: "
                         f"run `signoff extract signoff/jetcml.toml {cell}`")
    for path in (files["cdl"], files["bench"], files["check"]):
        if not Path(path).is_file():
            raise CheckError(f"{path} is missing")

    rows = table_rows(table, list(WINDOWS) + ["toggle_ghz", "idd_pp_ua", "tail_vds_mv"],
                      corner_names)

    cdl_found = devices(Path(files["cdl"]).read_text(), files["cdl"], cell)
    bench_text = Path(files["bench"]).read_text()
    bench_found = devices(bench_text, files["bench"])
    netlist_text = netlist.read_text()
    netlist_found = devices(netlist_text, str(netlist), cell)
    return Inputs(
        cell=cell, table=Path(table), netlist=netlist, cdl=Path(files["cdl"]),
        bench=Path(files["bench"]), check=Path(files["check"]),
        rows=rows,
        supply=supply_bench(cells.load(cell).benches, cell),
        wiring_f=wiring_capacitance(netlist_text, str(netlist), cell, PAIR_GATE),
        load=load_size(cdl_found, files["cdl"]),
        tail_aspect=gate_aspect(cdl_found, TAIL_GATE, files["cdl"]),
        reference_aspect=gate_aspect(bench_found, TAIL_GATE, files["bench"]),
        reference_ua=reference_current(bench_text, files["bench"]) * 1e6,
        slice_ua=reference_current(bench_text, files["bench"], SLICE_GATE) * 1e6,
        unit=unit.unit_tail(TEMPLATE),
        fingers=pair_fingers(netlist_found, str(netlist)),
    )


def supply_bench(benches, name):
    found = [bench for bench in benches if bench.supply is not None]
    if len(found) != 1:
        raise CheckError(f"{name} has {len(found)} supply benches, not one")
    return found[0]


def matches_corner(row, corner):
    return (row["process"] == corner.process and row["res"] == corner.res
            and row["cap"] == corner.cap and math.isclose(row["vdd_v"], corner.vdd)
            and math.isclose(row["temp_c"], corner.temp))


# ------------------------------------------------------------------ supply
def supply_run(corner, netlist, bench, workdir, step=None):
    """The waveform and window of a supply bench, at its own step or the one given."""
    text = deck_text(corner, netlist, bench.deck)
    if step is not None:
        text = with_max_step(text, step)
    log = run_deck(text, workdir)
    window = parse_figures(log, supply.WINDOW)
    times, values = supply.read_waveform(Path(workdir) / bench.supply)
    return times, values, window["window_from_s"], window["window_to_s"]


def supply_rows(name, row, times, values, start, stop):
    """Mean against the tail current at balance, RMS against the FFT of the window."""
    found = supply.figures(times, values, start, stop, row["vdd_v"])
    if not math.isclose(found["idd_rms_ua"], row["idd_rms_ua"], rel_tol=1e-3):
        raise CheckError(f"{name}: the supply run gives an RMS of {found['idd_rms_ua']:.4g} uA, "
                         f"the table {row['idd_rms_ua']:.4g} uA")
    return [
        compare(name, "idd_mean_ua", row["idd_mean_ua"], row["tail_ua"]),
        compare(name, "idd_rms_ua", row["idd_rms_ua"],
                supply.parseval_rms(times, values, start, stop, FFT_POINTS)),
    ]


def step_rows(name, row, fine, prefix=""):
    """Table figures at the CI step against the same bench at the fine step."""
    for found, what in ((row, "table"), (fine, "fine-step run")):
        missing = [figure for figure in FINE_WINDOWS if figure not in found]
        if missing:
            raise CheckError(f"{name}: the {prefix}{what} has no {', '.join(missing)}")
    windows = {prefix + figure + FINE_SUFFIX: window for figure, window in FINE_WINDOWS.items()}
    return [compare(name, prefix + figure + FINE_SUFFIX, row[figure], fine[figure], windows)
            for figure in FINE_WINDOWS]


# ------------------------------------------------------------------ one corner
def check_corner(inputs, corner, workroot):
    row = inputs.rows[corner.name]
    if not matches_corner(row, corner):
        raise CheckError(f"table row {corner.name} was made at {row['process']}, {row['vdd_v']:g} V, "
                         f"{row['temp_c']:g} C, not at the corner of the limits")
    work = Path(workroot) / inputs.cell / corner.name

    log = run_deck(load_deck(corner, inputs.load), work / LOAD_MODEL)
    current = parse_figures(log, ["load_a"])["load_a"]
    if current <= 0:
        raise CheckError(f"{corner.name}: {LOAD_MODEL} load draws {current:g} A at {LOAD_TEST_V:g} V")
    load_ohm = LOAD_TEST_V / current

    log = run_deck(check_deck(corner, inputs.netlist, inputs.check, row["toggle_ghz"], inputs.fingers),
                   work / inputs.check.stem)
    waveform = supply_run(corner, inputs.netlist, inputs.supply, work / Path(inputs.supply.deck).stem)
    figures = parse_figures(log, CHECK_FIGURES)
    log = run_deck(margin_deck(corner, inputs.unit, inputs.slice_ua, row["tail_vds_mv"]), work / "margin")
    tail = parse_figures(log, ["tail_gm_s", "tail_id_a"])
    resistance, capacitance = output_rc(complex(figures["z_real_ohm"], figures["z_imag_ohm"]),
                                        figures["z_hz"])

    name = corner.name
    rows = [
        compare(name, "swing_mv", row["swing_mv"], swing_estimate(row["tail_ua"], load_ohm)),
        compare(name, "tail_ua", row["tail_ua"],
                tail_estimate(inputs.reference_ua, inputs.tail_aspect, inputs.reference_aspect)),
        compare(name, "gain_vv", row["gain_vv"], gain_estimate(figures["gm_pair_s"], resistance)),
        compare(name, "delay_ps", row["delay_ps"], delay_estimate(resistance, capacitance)),
        compare(name, "cin_ff", row["cin_ff"], (figures["cgate_pair_f"] + inputs.wiring_f) * 1e15),
        compare(name, "tail_margin_mv", row["tail_margin_mv"],
                margin_estimate(row["tail_vds_mv"], tail["tail_id_a"], tail["tail_gm_s"]), signed=True),
    ]
    rows += supply_rows(name, row, *waveform)
    rows += toggle_rows(name, row["toggle_ghz"], figures["swing_at_mv"], figures["swing_above_mv"])
    return rows


def crosscheck(cell, table, corner_names, netlist=None, limits=LIMITS, workroot=WORK, workers=None):
    corners = select_corners(load_corners(limits), corner_names)
    inputs = read_inputs(cell, table, corner_names, netlist)
    workers = max(1, min(len(corners), workers or len(corners)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: check_corner(inputs, corner, workroot), corners))
    return inputs, [row for rows in results for row in rows]


def fine_step(cell, table, corner_names, netlist=None, kit_table=None, limits=LIMITS,
              workroot=WORK, workers=None):
    """Rows of the supply benches of the cell and its kit comparison at the fine step."""
    entry = cells.load(cell)
    corners = load_corners(limits)
    netlist = Path(netlist or f"build/extracted/{cell}.spice")
    _, rows = read_table(table)
    jobs = [(corner, netlist, supply_bench(entry.benches, cell), rows, "")
            for corner in select_corners(corners, corner_names)]
    if entry.kit is not None:
        _, kit_rows = read_table(kit_table or f"tables/{entry.kit.name}.csv")
        jobs += [(corner, Path(cells.expand(entry.kit.netlist)),
                  supply_bench(entry.kit.benches, entry.kit.name), kit_rows, "kit_")
                 for corner in select_corners(corners, entry.kit.corners)]
    for corner, _, _, table_rows, prefix in jobs:
        if corner.name not in table_rows or not matches_corner(table_rows[corner.name], corner):
            raise CheckError(f"{prefix}table has no row made at corner {corner.name}")

    def one(job):
        corner, path, bench, table_rows, prefix = job
        work = Path(workroot) / f"{cell}_fine" / f"{prefix}{corner.name}"
        times, values, start, stop = supply_run(corner, path, bench, work, FINE_STEP)
        found = supply.figures(times, values, start, stop, corner.vdd)
        return step_rows(corner.name, table_rows[corner.name], found, prefix)

    workers = max(1, min(len(jobs), workers or len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    return [row for found in results for row in found]


# ------------------------------------------------------------------ latches
LATCHES      = {"cml_latch_r": "benches/div_r.sp", "cml_latch_p": "benches/div_p.sp"}
BUFFER       = "cml_buf"
FMAX_ABOVE   = 1.25
SEARCH_LINES = ("set flo = 1e9", "set fhi = 32e9", "repeat 8")


def single_step(text, frequency_ghz):
    """The divider deck with its fmax search cut to one step at the given clock."""
    hertz = f"{frequency_ghz * 1e9:.9g}"
    for line, new in zip(SEARCH_LINES, (f"set flo = {hertz}", f"set fhi = {hertz}", "repeat 1")):
        if text.count(line) != 1:
            raise CheckError(f"the divider deck holds {text.count(line)} lines {line!r}, not one")
        text = text.replace(line, new)
    return text


def divider_step(log, frequency_ghz):
    steps = parse_divider_steps(log)
    if len(steps) != 1 or not math.isclose(steps[0][0], frequency_ghz, rel_tol=1e-6):
        raise CheckError(f"the divider run at {frequency_ghz:g} GHz gives {len(steps)} steps")
    _, swing, crossings, expected = steps[0]
    return swing, swing >= TOGGLE_SWING_MV and crossings == expected


def fmax_rows(corner, table_ghz, at_step, above_step, threshold=TOGGLE_SWING_MV):
    """At the table's fmax the divider must divide, 25% above it it must not.

    As with the toggle rows, the swing in mV stands in the ratio column.
    """
    if not math.isfinite(table_ghz) or table_ghz <= 0:
        raise CheckError(f"{corner} fmax_ghz: table value {table_ghz!r} is not a positive number")
    (swing_at, divides_at), (swing_above, divides_above) = at_step, above_step
    return [
        Row(corner, "fmax_ghz", table_ghz, table_ghz, swing_at, threshold, None, divides_at),
        Row(corner, "fmax_ghz_above", table_ghz, FMAX_ABOVE * table_ghz, swing_above, None,
            threshold, not divides_above),
    ]


def latch_corner(cell, corner, row, buffer_row, netlist, others, workroot):
    work = Path(workroot) / cell / corner.name
    text = deck_text(corner, netlist, LATCHES[cell], others=others)
    steps = []
    for name, frequency in (("at", row["fmax_ghz"]), ("above", FMAX_ABOVE * row["fmax_ghz"])):
        log = run_deck(single_step(text, frequency), work / f"fmax_{name}")
        steps.append(divider_step(log, frequency))
    rows = [compare(corner.name, "clk_q_ps", row["clk_q_ps"], buffer_row["delay_ps"], LATCH_WINDOWS)]
    return rows + fmax_rows(corner.name, row["fmax_ghz"], *steps)


def latch_check(cell, table, corner_names, buffer_table, netlist=None, limits=LIMITS,
                workroot=WORK):
    """Clock-to-Q against the buffer delay, and fmax against runs at and above it."""
    entry = cells.load(cell)
    netlist = Path(netlist or f"build/extracted/{cell}.spice")
    others = [Path(f"build/extracted/{name}.spice") for name in entry.uses]
    corners = select_corners(load_corners(limits), corner_names)
    _, rows = read_table(table)
    _, buffer_rows = read_table(buffer_table)
    for corner in corners:
        for name, found in ((table, rows), (buffer_table, buffer_rows)):
            if corner.name not in found or not matches_corner(found[corner.name], corner):
                raise CheckError(f"table {name} has no row made at corner {corner.name}")
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(lambda corner: latch_corner(
            cell, corner, rows[corner.name], buffer_rows[corner.name], netlist, others, workroot),
            corners))
    sources = [table, buffer_table, netlist, LATCHES[cell]]
    return sources, [found for rows in results for found in rows]


# ------------------------------------------------------------------ bias
BIAS         = "cml_bias"
BIAS_TABLE   = f"tables/{BIAS}.csv"
BIAS_STEP    = "benches/bias_step.sp"
BIAS_WINDOWS = {
    # The square law takes gm1 R1 as 1, which reads 1.3 times high at the 0.87 of
    # moderate inversion, and the tail at 0.3 V runs 15% short of its diode.
    "itail_ua":        (1.20, 2.00),
    # A supply rise must raise the current, through channel-length modulation.
    "line_sign":       (1.00, 1.10),
    # The sum of the branch currents leaves out the amplifier's mismatch.
    "supply_ua":       (0.95, 1.15),
    # One unit device at VBN and 0.3 V is the bench's tail.
    "vbn_v":           (0.98, 1.02),
    # One start-up PMOS with VDD across it, SU sitting a few tens of mV up.
    "startup_left_ua": (0.95, 1.10),
    # The tail's own conductance times the drain's move, VBN held.
    "follow_step_ua":  (0.70, 1.40),
    # Loop gain at DC from two operating points with the loop open.
    "loop_gain":       (0.90, 1.10),
    # One load on the bench's tail current, drain held at the bench's swing.
    "vbp_v":           (0.85, 1.15),
    # 1 / (2 pi tau) of the step's decay; a displaced state decays faster than
    # a step of the closed loop rises, by about 1.4.
    "ugf_mhz":         (1.00, 1.90),
}
K_FACTOR        = 4
OVERSHOOT_BAND  = 20.0   # percentage points around the two-pole overshoot of the phase margin
DAMPING_STEPS   = 60
DAMPING_LIMIT   = 4.0


def two_pole_margin(zeta):
    """Phase margin in degrees of a loop whose closed loop has two poles of damping zeta."""
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, root))


def damping(margin_deg):
    """Damping of the two-pole loop of that phase margin, by bisection in a fixed count."""
    if not 0 < margin_deg < 90:
        raise CheckError(f"phase margin {margin_deg!r} degrees lies outside 0 to 90")
    low, high = 0.0, DAMPING_LIMIT
    for _ in range(DAMPING_STEPS):
        middle = (low + high) / 2
        if two_pole_margin(middle) < margin_deg:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def two_pole_overshoot(margin_deg):
    """Step overshoot in percent of the two-pole loop of that phase margin."""
    zeta = damping(min(margin_deg, 89.999))
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def step_overshoot(times, values, edge_end):
    """Overshoot in percent of the free response after a step's edge.

    The deviation from the final value is largest at or after the edge; the
    overshoot is the largest deviation of the other sign after that, over it.
    """
    after = [(time, value) for time, value in zip(times, values) if time >= edge_end]
    if len(after) < 3:
        raise CheckError(f"step waveform has {len(after)} points after the edge")
    final = after[-1][1]
    deviations = [value - final for _, value in after]
    first = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    start = deviations[first]
    if start == 0:
        raise CheckError("step waveform does not move")
    rest = deviations[first:]
    beyond = max(0.0, -min(rest)) if start > 0 else max(0.0, max(rest))
    return 100 * beyond / abs(start)


def step_decay(times, values, edge_end):
    """Time from the largest deviation after the edge until it has fallen by 1/e."""
    after = [(time, value) for time, value in zip(times, values) if time >= edge_end]
    if len(after) < 3:
        raise CheckError(f"step waveform has {len(after)} points after the edge")
    final = after[-1][1]
    deviations = [(time, value - final) for time, value in after]
    first = max(range(len(deviations)), key=lambda index: abs(deviations[index][1]))
    start_time, start = deviations[first]
    if start == 0:
        raise CheckError("step waveform does not move")
    for time, deviation in deviations[first:]:
        if abs(deviation) <= abs(start) / math.e:
            return time - start_time
    raise CheckError("step waveform does not decay by 1/e")


def overshoot_row(corner, margin_deg, measured_pct, band=OVERSHOOT_BAND):
    """The step's overshoot must lie within the band around the margin's own.

    The row holds the phase margin as the table value, the overshoot that it
    predicts as the estimate and the measured overshoot in the ratio column.
    """
    if not math.isfinite(measured_pct) or measured_pct < 0:
        raise CheckError(f"{corner} phase_margin_deg: overshoot {measured_pct!r} is not usable")
    predicted = two_pole_overshoot(margin_deg)
    low, high = max(0.0, predicted - band), predicted + band
    return Row(corner, "phase_margin_deg", margin_deg, predicted, measured_pct, low, high,
               low <= measured_pct <= high)


def _segments(found, start, end, where, model=LOAD_MODEL):
    """Resistor pieces in series from net start to net end, as (w, l, bends)."""
    pieces = [device for device in found if device.model == model and len(device.nodes) >= 2]
    path, net, used = [], start, set()
    for _ in range(len(pieces) + 1):
        if net == end:
            return path
        touching = [device for device in pieces if device.name not in used
                    and net in (device.nodes[0].lower(), device.nodes[1].lower())]
        if len(touching) != 1:
            raise CheckError(f"{where}: net {net.upper()} meets {len(touching)} {model} pieces "
                             f"on the way to {end.upper()}, not one")
        device = touching[0]
        used.add(device.name)
        bends = int(spice_number(device.params.get("b", "0"), f"{where}: {device.name} b"))
        path.append((size(device, "w", where), size(device, "l", where), bends))
        ends = [device.nodes[0].lower(), device.nodes[1].lower()]
        net = ends[1] if ends[0] == net else ends[0]
    raise CheckError(f"{where}: no {model} path from {start.upper()} to {end.upper()}")


def _aspect(found, model, gate, ends, where):
    """Sum of W/L of the MOS pieces of a model with this gate and these two ends."""
    total = 0.0
    for device in found:
        if device.model != model or len(device.nodes) < 4:
            continue
        nets = [node.lower() for node in device.nodes[:3]]
        if nets[1] == gate and {nets[0], nets[2]} == set(ends):
            total += size(device, "w", where) / size(device, "l", where)
    if total == 0:
        raise CheckError(f"{where} holds no {model} with its gate on {gate.upper()} "
                         f"between {' and '.join(end.upper() for end in ends)}")
    return total


@dataclass(frozen=True)
class BiasInputs:
    netlist: Path
    rows: dict
    resistor: list
    divider: list
    k: float
    mirror: float
    output: float
    amplifier: float
    startup: tuple
    load: tuple


def _device_size(found, model, gate, ends, where):
    """W, L and fingers of the pieces of one device, which must share W per piece and L."""
    pieces = [device for device in found if device.model == model and len(device.nodes) >= 4
              and device.nodes[1].lower() == gate
              and {device.nodes[0].lower(), device.nodes[2].lower()} == set(ends)]
    if not pieces:
        raise CheckError(f"{where} holds no {model} with its gate on {gate.upper()}")
    shapes = {(size(device, "w", where), size(device, "l", where)) for device in pieces}
    fingers = sum(int(device.params.get("ng", "1")) for device in pieces)
    width = sum(size(device, "w", where) for device in pieces)
    lengths = {length for _, length in shapes}
    if len(lengths) != 1:
        raise CheckError(f"{where}: the {model} pieces on {gate.upper()} differ in L")
    return width, lengths.pop(), fingers


def bias_inputs(table, corner_names, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"extracted netlist {netlist} is missing")
    rows = table_rows(table, ["itail_ua", "itail_low_ua", "itail_high_ua", "follow_high_ua",
                              "vbn_v", "vbp_v", "replica_swing_mv", "supply_ua",
                              "phase_margin_deg", "ugf_mhz", "loop_gain_db", "startup_left_ua",
                              "core_ua", "core_gm_us"], corner_names)
    found = devices(netlist.read_text(), str(netlist), BIAS)
    where = str(netlist)
    pmos = "sg13_lv_pmos"
    core = _aspect(found, MOS_MODEL, "ng", ("ng", "vss"), where)
    output = _aspect(found, MOS_MODEL, "ng", ("y5", "vss"), where) / core
    return BiasInputs(
        netlist=netlist, rows=rows,
        resistor=_segments(found, "ns", "vss", where),
        divider=_segments(found, "vdd", "vss", where, "rhigh"),
        k=_aspect(found, MOS_MODEL, "ng", ("y", "ns"), where) / core,
        mirror=output * _aspect(found, pmos, "pd", ("vbn", "vdd"), where)
        / _aspect(found, pmos, "pd", ("pd", "vdd"), where),
        output=output,
        amplifier=_aspect(found, MOS_MODEL, "ng", ("at", "vss"), where) / core,
        startup=_device_size(found, pmos, "vss", ("vdd", "su"), where),
        load=_device_size(found, pmos, "vbp", ("vdd", "rep"), where),
    )


def beta_multiplier_current(k, gm_s, current_a, resistance_ohm):
    """Square-law current of a beta multiplier with beta taken from gm and Id of MN1."""
    if gm_s <= 0 or current_a <= 0 or resistance_ohm <= 0 or k <= 1:
        raise CheckError(f"core operating point gm {gm_s!r} S, Id {current_a!r} A, "
                         f"R {resistance_ohm!r} ohm, K {k!r} is not usable")
    beta = gm_s ** 2 / (2 * current_a)
    return 2 * (1 - 1 / math.sqrt(k)) ** 2 / (beta * resistance_ohm ** 2)


def unit_deck(corner, gate_v, drain_v, step_v=0.0):
    """The unit tail at a gate voltage, its current at drain_v and its conductance there."""
    width, length, fingers = unit.unit_tail(TEMPLATE)
    size_text = f"w={width:g}u l={length:g}u ng={fingers}"
    elements = [f"vg g 0 dc {gate_v:.6g}"]
    echoes = []
    for name, drain in (("unit_a", drain_v), ("unit_low_a", drain_v - 0.01),
                        ("unit_high_a", drain_v + 0.01)):
        elements += [f"vd_{name} d_{name} 0 dc {drain:.6g}",
                     f"xm_{name} d_{name} g 0 0 {MOS_MODEL} {size_text}"]
        echoes.append((name, f"-i(vd_{name})"))
    return op_deck("unit tail", corner, [("cornerMOSlv", f"mos_{corner.process}")], elements, echoes)


def pmos_deck(corner, device, gate_v, drain_v, vdd):
    """One PMOS of the cell on its own, source and bulk at VDD."""
    width, length, fingers = device
    return op_deck("pmos alone", corner, [("cornerMOSlv", f"mos_{corner.process}")],
                   [f"vs s 0 dc {vdd:.6g}", f"vg g 0 dc {gate_v:.6g}", f"vd d 0 dc {drain_v:.6g}",
                    f"xm d g s s sg13_lv_pmos w={width:.6g} l={length:.6g} ng={fingers}"],
                   [("pmos_a", "i(vd)")])


def replica_deck(corner, load, current_a, swing_v, vdd):
    """One replica load whose drain an ideal amplifier holds at the bench's swing."""
    width, length, fingers = load
    return op_deck("ideal replica", corner, [("cornerMOSlv", f"mos_{corner.process}")],
                   [f"vdd vdd 0 dc {vdd:.6g}", f"irep rep 0 dc {current_a:.6g}",
                    f"xm rep vbp vdd vdd sg13_lv_pmos w={width:.6g} l={length:.6g} ng={fingers}",
                    f"bamp vbp 0 V = max(0, min({vdd:.6g}, 0.5 * {vdd:.6g} + 1000 * "
                    f"(V(rep) - {vdd - swing_v:.6g})))"],
                   [("replica_vbp_v", "v(vbp)")])


def open_loop_deck(corner, probe, vbp_v, delta=1e-3):
    """Two operating points of the probe cell with the loop open at VBPL."""
    text = corner_header(corner, probe)
    lines = [f"* open VBP loop at {corner.name}", text.rstrip("\n"),
             "vsrc vdd 0 {vdd}", "xdut vbn vbp vdd 0 vbpl cml_bias_probe",
             "vtail td 0 0.3", f"xmtail td vbn 0 0 {MOS_MODEL} w=51u l=0.3u ng=34",
             f"vopen vbpl 0 dc {vbp_v - delta:.6g}",
             ".nodeset v(xdut.ng) = 0.45 v(xdut.pg) = {vdd - 0.55} v(xdut.vc) = 0.6",
             ".control", "op", "let low = v(vbp)", 'set low = "$&low"',
             f"alter vopen dc = {vbp_v + delta:.6g}", "op",
             f"let gain = -(v(vbp) - $low) / {2 * delta:g}", 'echo "open_gain = $&gain"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_corner(inputs, corner, workroot):
    from . import bias

    row = inputs.rows[corner.name]
    if not matches_corner(row, corner):
        raise CheckError(f"table row {corner.name} was made at {row['process']}, {row['vdd_v']:g} V, "
                         f"{row['temp_c']:g} C, not at the corner of the limits")
    work = Path(workroot) / BIAS / corner.name
    vdd = row["vdd_v"]

    def resistance(pieces, model, name):
        total = 0.0
        for index, piece in enumerate(pieces):
            log = run_deck(load_deck(corner, piece, model), work / f"{name}_{index}")
            total += LOAD_TEST_V / parse_figures(log, ["load_a"])["load_a"]
        return total

    core = beta_multiplier_current(inputs.k, row["core_gm_us"] * 1e-6, row["core_ua"] * 1e-6,
                                   resistance(inputs.resistor, LOAD_MODEL, "r1"))
    divider_a = vdd / resistance(inputs.divider, "rhigh", "divider")

    # branch currents: three core branches, the output mirror, its PMOS pair and
    # diode, the replica, the amplifier, the divider and the start-up branch
    core_a = row["core_ua"] * 1e-6
    diode_a = core_a * inputs.mirror
    supply_a = core_a * (3 + inputs.output + 2 * inputs.amplifier) + 2 * diode_a + divider_a \
        + row["startup_left_ua"] * 1e-6

    log = run_deck(unit_deck(corner, row["vbn_v"], 0.3), work / "unit")
    tail = parse_figures(log, ["unit_a", "unit_low_a", "unit_high_a"])
    conductance = (tail["unit_high_a"] - tail["unit_low_a"]) / 0.02

    log = run_deck(pmos_deck(corner, inputs.startup, 0.0, 0.0, vdd), work / "startup")
    startup_a = parse_figures(log, ["pmos_a"])["pmos_a"]

    log = run_deck(replica_deck(corner, inputs.load, row["itail_ua"] * 1e-6,
                                row["replica_swing_mv"] / 1e3, vdd), work / "replica")
    replica_vbp = parse_figures(log, ["replica_vbp_v"])["replica_vbp_v"]

    probe = work / "probe.spice"
    probe.parent.mkdir(parents=True, exist_ok=True)
    probe.write_text(bias.probe_netlist(inputs.netlist.read_text())[0])
    log = run_deck(open_loop_deck(corner, probe, row["vbp_v"]), work / "open_loop")
    open_gain = parse_figures(log, ["open_gain"])["open_gain"]
    if not open_gain > 0:
        raise CheckError(f"{corner.name}: the open VBP loop gives a gain of {open_gain:g}")

    text = deck_text(corner, inputs.netlist, BIAS_STEP)
    title, rest = text.split("\n", 1)
    log = run_deck(f"{title}\n.param vbn_hold = {row['vbn_v']:.6g}\n{rest}", work / "step")
    edge = parse_figures(log, ["edge_end_s"])["edge_end_s"]
    times, values = supply.read_waveform(work / "step" / "step.txt", "v(vbp)")

    name = corner.name
    follow_step = row["follow_high_ua"] - row["itail_high_ua"]
    return [
        compare(name, "itail_ua", row["itail_ua"], core * inputs.mirror * 1e6, BIAS_WINDOWS),
        compare(name, "line_sign", row["itail_low_ua"], row["itail_high_ua"], BIAS_WINDOWS),
        compare(name, "supply_ua", row["supply_ua"], supply_a * 1e6, BIAS_WINDOWS),
        compare(name, "vbn_v", row["itail_ua"], tail["unit_a"] * 1e6, BIAS_WINDOWS),
        compare(name, "startup_left_ua", row["startup_left_ua"], startup_a * 1e6, BIAS_WINDOWS),
        compare(name, "follow_step_ua", follow_step, conductance * 0.1 * vdd * 1e6, BIAS_WINDOWS),
        compare(name, "vbp_v", row["vbp_v"], replica_vbp, BIAS_WINDOWS),
        compare(name, "loop_gain", 10 ** (row["loop_gain_db"] / 20), open_gain, BIAS_WINDOWS),
        compare(name, "ugf_mhz", row["ugf_mhz"],
                1 / (2 * math.pi * step_decay(times, values, edge)) / 1e6, BIAS_WINDOWS),
        overshoot_row(name, row["phase_margin_deg"], step_overshoot(times, values, edge)),
    ]


def bias_check(table, corner_names, netlist=None, limits=LIMITS, workroot=WORK):
    """Tail current against the square law, line sense, and phase margin against a step."""
    netlist = Path(netlist or f"build/extracted/{BIAS}.spice")
    corners = select_corners(load_corners(limits), corner_names)
    inputs = bias_inputs(table, corner_names, netlist)
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(lambda corner: bias_corner(inputs, corner, workroot), corners))
    return [table, netlist, BIAS_STEP], [row for rows in results for row in rows]


# ------------------------------------------------------------------ tap
TAP         = "cml_tap"
TAP_WINDOWS = {
    # PSP's gate capacitance with both overlaps at the strap's bias, against
    # the AC current of the bench, which adds the wiring
    "cvbn_ff": (0.90, 1.10),
    "cvbp_ff": (0.90, 1.10),
}
TAP_DEVICES = {"cvbn_ff": (MOS_MODEL, "vbn", "vss", "vbn_v"),
               "cvbp_ff": ("sg13_lv_pmos", "vbp", "vdd", "vbp_v")}


def gate_deck(corner, pieces, model, gate_v, rail_v):
    """Copies of a capacitor's pieces at the bias, with the sum of their gate capacitance."""
    lines = [f"vg g 0 dc {gate_v:.6g}", f"vr r 0 dc {rail_v:.6g}"]
    total = "0"
    for index, (width, length) in enumerate(pieces):
        lines.append(f"xm{index} r g r r {model} w={width:.6g} l={length:.6g} ng=1")
        for part in ("cgg", "cgsol", "cgdol"):
            total += f" + @n.xm{index}.n{model}[{part}]"
    return op_deck("gate capacitance", corner, [("cornerMOSlv", f"mos_{corner.process}")], lines,
                   [("gate_f", total)])


def tap_check(table, corner_names, netlist=None, limits=LIMITS, workroot=WORK):
    """Decoupling capacitance against PSP's gate capacitance of the same pieces."""
    netlist = Path(netlist or f"build/extracted/{TAP}.spice")
    if not netlist.is_file():
        raise CheckError(f"extracted netlist {netlist} is missing")
    corners = select_corners(load_corners(limits), corner_names)
    rows = table_rows(table, list(TAP_WINDOWS) + ["vbn_v", "vbp_v"], corner_names)
    found = devices(netlist.read_text(), str(netlist), TAP)
    where = str(netlist)
    pieces = {}
    for figure, (model, gate, rail, _) in TAP_DEVICES.items():
        pieces[figure] = [(size(device, "w", where), size(device, "l", where))
                          for device in found if device.model == model and len(device.nodes) >= 4
                          and device.nodes[1].lower() == gate
                          and {node.lower() for node in (device.nodes[0], device.nodes[2],
                                                         device.nodes[3])} == {rail}]
        if not pieces[figure]:
            raise CheckError(f"{where} holds no {model} with its gate on {gate.upper()}")

    def one(corner):
        row = rows[corner.name]
        if not matches_corner(row, corner):
            raise CheckError(f"table row {corner.name} was made at another corner")
        result = []
        for figure, (model, _, rail, bias) in TAP_DEVICES.items():
            rail_v = row["vdd_v"] if rail == "vdd" else 0.0
            log = run_deck(gate_deck(corner, pieces[figure], model, row[bias], rail_v),
                           Path(workroot) / TAP / corner.name / figure)
            estimate = abs(parse_figures(log, ["gate_f"])["gate_f"]) * 1e15
            result.append(compare(corner.name, figure, row[figure], estimate, TAP_WINDOWS))
        return result

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(one, corners))
    return [table, netlist], [found_row for rows_ in results for found_row in rows_]


# ------------------------------------------------------------------ slice
SLICE = "jetcml_slice"
SLICE_WINDOWS = {
    # The cell's own bench takes its margin at DC with the driver at balance,
    # the slice at a crossing in a running divider.
    "tail_margin_mv": (0.60, 1.60),
    # unit tails at the slice's VBN and tail drains, as the ammeters read them
    "buf_ua":         (0.97, 1.03),
    "divider_r_ua":   (0.97, 1.03),
    "divider_p_ua":   (0.97, 1.03),
    # cml_bias on its own bench, with an ideal VDD and no tails on VBN
    "bias_ua":        (0.95, 1.05),
    "vbn_v":          (0.95, 1.05),
    "vbp_v":          (0.90, 1.10),
}
# slice current: the tails that carry it
SLICE_TAILS = {
    "buf_ua":       ["xclk_tail"],
    "divider_r_ua": ["xrm_tail", "xrs_tail"],
    "divider_p_ua": ["xpm_tail", "xps_tail"],
}
# slice figure: the same figure in the table of cml_bias
SLICE_BIAS = {"bias_ua": "supply_ua", "vbn_v": "vbn_v", "vbp_v": "vbp_v"}
SLICE_CURRENT = "230u"     # the slice current of the cells' own margin benches
# tail of the slice: its cell's margin bench, netlists, printed figure, table current, tails
MARGIN_BENCHES = {
    "xclk_tail": ("benches/buf.sp", ["cml_buf"], "tail_margin_mv", "buf_ua", 1),
    "xrm_tail":  ("benches/latch_margin.sp", ["cml_latch_r", "cml_buf", "cml_latch_p"],
                  "r_tail_margin_mv", "divider_r_ua", 2),
    "xrs_tail":  ("benches/latch_margin.sp", ["cml_latch_r", "cml_buf", "cml_latch_p"],
                  "r_tail_margin_mv", "divider_r_ua", 2),
    "xpm_tail":  ("benches/latch_margin.sp", ["cml_latch_p", "cml_buf", "cml_latch_r"],
                  "p_tail_margin_mv", "divider_p_ua", 2),
    "xps_tail":  ("benches/latch_margin.sp", ["cml_latch_p", "cml_buf", "cml_latch_r"],
                  "p_tail_margin_mv", "divider_p_ua", 2),
}


def at_current(text, current_ua):
    """A margin bench with its slice current set to current_ua."""
    if SLICE_CURRENT not in text:
        raise CheckError(f"the margin bench sets no {SLICE_CURRENT} slice current")
    return text.replace(SLICE_CURRENT, f"{current_ua:.6g}u")


def slice_current_rows(corner, row, bias_row, unit_ua):
    """Slice currents against unit tails at their drains, bias figures against cml_bias."""
    found = []
    for figure, tails in SLICE_TAILS.items():
        missing = [tail for tail in tails if tail not in unit_ua]
        if missing:
            raise CheckError(f"{corner} {figure}: no unit current for {', '.join(missing)}")
        estimate = sum(unit_ua[tail] for tail in tails)
        found.append(compare(corner, figure, row[figure], estimate, SLICE_WINDOWS))
    for figure, own in SLICE_BIAS.items():
        if own not in bias_row:
            raise CheckError(f"{corner} {figure}: the table of {BIAS} holds no {own}")
        found.append(compare(corner, figure, row[figure], bias_row[own], SLICE_WINDOWS))
    return found


def slice_check(table, corner_names, limits=LIMITS, workroot=WORK, bias_table=BIAS_TABLE):
    """The least slice margin against its cell's own bench at the slice's current, and the
    slice's currents and bias voltages against unit tails and the table of cml_bias."""
    from . import slice as bench

    corners = select_corners(load_corners(limits), corner_names)
    names = ["tail_margin_mv", "margin_tail", "buf_ua", "divider_r_ua", "divider_p_ua",
             "bias_ua", "vbn_v", "vbp_v"] + [f"vds_{tail}" for tail in bench.TAILS]
    rows = table_rows(table, names, corner_names)
    bias_rows = table_rows(bias_table, list(SLICE_BIAS.values()), corner_names)

    def one(corner):
        row = rows[corner.name]
        if not matches_corner(row, corner):
            raise CheckError(f"table row {corner.name} was made at another corner")
        index = int(row["margin_tail"])
        if index != row["margin_tail"] or not 0 <= index < len(bench.TAILS):
            raise CheckError(f"{corner.name}: margin_tail {row['margin_tail']!r} names no tail")
        tail = list(bench.TAILS)[index]
        deck, cells_used, figure, current, tails = MARGIN_BENCHES[tail]
        netlists = [Path(f"build/extracted/{name}.spice") for name in cells_used]
        text = deck_text(corner, netlists[0], deck, others=netlists[1:])
        work = Path(workroot) / SLICE / corner.name
        log = run_deck(at_current(text, row[current] / tails), work / "margin")
        own = parse_figures(log, [figure])[figure]
        margin = compare(corner.name, "tail_margin_mv", row["tail_margin_mv"], own, SLICE_WINDOWS,
                         signed=True)

        if not matches_corner(bias_rows[corner.name], corner):
            raise CheckError(f"{bias_table} row {corner.name} was made at another corner")
        unit_ua = {}
        for name in bench.TAILS:
            log = run_deck(unit_deck(corner, row["vbn_v"], row[f"vds_{name}"]), work / name)
            unit_ua[name] = parse_figures(log, ["unit_a"])["unit_a"] * 1e6
        return [margin] + slice_current_rows(corner.name, row, bias_rows[corner.name], unit_ua)

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(one, corners))
    return [table, bias_table], [found for rows_ in results for found in rows_]


# ------------------------------------------------------------------ report
def kept_lines(path):
    """Fine-step lines of an earlier report, which a run without --fine-step keeps."""
    path = Path(path)
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[1] != ",".join(COLUMNS):
        raise CheckError(f"report {path} is garbled")
    kept = []
    for line in lines[2:]:
        words = line.split(",")
        if len(words) != len(COLUMNS) or words[7] not in ("pass", "fail"):
            raise CheckError(f"report {path} has a garbled line: {line!r}")
        if words[1].endswith(FINE_SUFFIX):
            kept.append(line)
    return kept


def bound(value):
    return "" if value is None else f"{value:g}"


def csv_line(row, run):
    cells = [row.corner, row.figure, f"{row.table:.4g}", f"{row.estimate:.4g}", f"{row.ratio:.4g}",
             bound(row.low), bound(row.high), "pass" if row.passed else "fail", run]
    return ",".join(cells)


def buffer_sources(inputs):
    return [inputs.table, inputs.netlist, inputs.cdl, inputs.bench, inputs.check,
            inputs.supply.deck]


def write_report(path, sources, rows, run, kept=()):
    lines = [f"# generated by jetcml/char/crosscheck.py from {', '.join(map(str, sources))}, do not edit",
             ",".join(COLUMNS)]
    lines += [csv_line(row, run) for row in rows] + list(kept)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def describe(row):
    verdict = "pass" if row.passed else "FAIL"
    if row.figure == "phase_margin_deg":
        return (f"{row.corner:4} {row.figure:17} table {row.table:<9.4g} two-pole overshoot "
                f"{row.estimate:.3g}%, step {row.ratio:.3g}% in {row.low:.3g} .. {row.high:.3g}  "
                f"{verdict}")
    if row.figure.startswith(("toggle_ghz", "fmax_ghz")):
        need = f">= {row.low:g}" if row.low is not None else f"< {row.high:g}"
        return (f"{row.corner:4} {row.figure:17} table {row.table:<9.4g} at {row.estimate:.4g} GHz "
                f"swing {row.ratio:.4g} mV, needs {need} mV  {verdict}")
    return (f"{row.corner:4} {row.figure:17} table {row.table:<9.4g} estimate {row.estimate:<9.4g} "
            f"ratio {row.ratio:.3f} in {row.low:.2f} .. {row.high:.2f}  {verdict}")


# ------------------------------------------------------------------ listed misses
PENDING = "signoff/pending"


def miss_key(cell, row):
    return f"plan:check:{cell}/{row.corner}/{row.figure}"


def listed_misses(path):
    """Keys of the check rows that the pending list holds as known misses."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending list {path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("plan:check:"):
            if len(words) < 2 or not words[1].strip():
                raise CheckError(f"pending row {words[0]} gives no reason")
            keys.add(words[0])
    return keys


# ------------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.char.crosscheck")
    parser.add_argument("cell")
    parser.add_argument("--table", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--fine-step", action="store_true",
                        help=f"also run the supply benches at a {FINE_STEP}s step; otherwise the "
                             "fine-step rows of --out are kept")
    parser.add_argument("--kit-table", help="default: tables/KIT.csv of the kit comparison")
    parser.add_argument("--pending", default=PENDING,
                        help="pending list whose plan:check rows are known misses")
    parser.add_argument("--buffer-table", default=f"tables/{BUFFER}.csv",
                        help="table of the buffer whose delay a latch is compared with")
    parser.add_argument("--bias-table", default=BIAS_TABLE,
                        help="table of cml_bias whose figures the slice's are compared with")
    args = parser.parse_args(argv)

    try:
        run = current_run()
        kept = [] if args.fine_step else kept_lines(args.out)
        if args.cell in LATCHES:
            sources, rows = latch_check(args.cell, args.table, args.corners, args.buffer_table,
                                        args.netlist, args.limits, args.work)
        elif args.cell == BIAS:
            sources, rows = bias_check(args.table, args.corners, args.netlist, args.limits,
                                       args.work)
        elif args.cell == SLICE:
            sources, rows = slice_check(args.table, args.corners, args.limits, args.work,
                                        args.bias_table)
        elif args.cell == TAP:
            sources, rows = tap_check(args.table, args.corners, args.netlist, args.limits,
                                      args.work)
        else:
            inputs, rows = crosscheck(args.cell, args.table, args.corners, args.netlist,
                                      args.limits, args.work, args.workers)
            sources = buffer_sources(inputs)
        if args.fine_step and args.cell not in LATCHES and args.cell not in (BIAS, TAP, SLICE):
            rows += fine_step(args.cell, args.table, args.corners, args.netlist, args.kit_table,
                              args.limits, args.work, args.workers)
        write_report(args.out, sources, rows, run, kept)
    except CharError as error:
        print(f"crosscheck: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(describe(row))
    for line in kept:
        print(f"kept from an earlier run: {line}")
    try:
        listed = listed_misses(args.pending)
    except CharError as error:
        print(f"crosscheck: error: {error}", file=sys.stderr)
        return 1
    unlisted = [row for row in rows if not row.passed
                and miss_key(args.cell, row) not in listed]
    for row in rows:
        if not row.passed and miss_key(args.cell, row) in listed:
            print(f"listed miss: {miss_key(args.cell, row)} stands in {args.pending}")
    passed = not unlisted and all(",pass," in line for line in kept)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# buffer.py    cml_buf figures against hand estimates
# ==============================================================================

import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jetcml import cells, unit

from .. import (TOGGLE_SWING_MV, deck_text, load_corners, parse_figures, read_table, run_deck,
                select_corners, with_max_step)
from .. import supply
from ..netlist import devices, elements, spice_number
from .common import (FINE_STEP, FINE_SUFFIX, FINE_WINDOWS, LIMITS, LOAD_MODEL, LOAD_TEST_V,
                     MOS_MODEL, TEMPLATE, WINDOWS, WORK, CheckError, Row, compare, load_deck,
                     matches_corner, op_deck, size, table_rows)

# ------------------------------------------------------------------ settings
RC_DELAY      = 0.69
TOGGLE_ABOVE  = 1.25
TAIL_GATE     = "vbn"
SLICE_GATE    = "vbn_slice"
PAIR_GATE     = "a"
DUT           = "xdut"
CHECK_FIGURES = ["gm_pair_s", "cgate_pair_f", "z_hz", "z_real_ohm", "z_imag_ohm", "swing_at_mv",
                 "swing_above_mv"]
FFT_POINTS    = 2 ** 17

# ------------------------------------------------------------------ cells
CELLS = {
    "cml_buf": {"cdl": "cells/cml_buf/cml_buf.cdl", "bench": "benches/buf.sp",
                "check": "benches/buf_check.sp"},
}


# ------------------------------------------------------------------ netlists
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


# ------------------------------------------------------------------ toggle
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


def buffer_sources(inputs):
    return [inputs.table, inputs.netlist, inputs.cdl, inputs.bench, inputs.check,
            inputs.supply.deck]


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

# ==============================================================================
# bias.py    cml_bias figures against the square law and a step
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import corner_header, deck_text, load_corners, parse_figures, run_deck, select_corners
from .. import supply
from ..netlist import devices, spice_number
from .common import (LIMITS, LOAD_MODEL, LOAD_TEST_V, MOS_MODEL, WORK, CheckError, Row, compare,
                     load_deck, matches_corner, op_deck, size, table_rows, unit_deck)

# ------------------------------------------------------------------ windows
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

# ------------------------------------------------------------------ settings
BIAS            = "cml_bias"
BIAS_TABLE      = f"tables/{BIAS}.csv"
BIAS_STEP       = "benches/bias_step.sp"
K_FACTOR        = 4
CORE_MODELS     = ("rsil", "rppd")     # R1, the core resistor, of both
OVERSHOOT_BAND  = 20.0   # percentage points around the two-pole overshoot of the phase margin
DAMPING_STEPS   = 60
DAMPING_LIMIT   = 4.0


# ------------------------------------------------------------------ two-pole loop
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


# ------------------------------------------------------------------ netlist
def _walk(found, start, end, where, models):
    """Resistor pieces of these models in series from net start to net end, as (model, w, l, bends)."""
    pieces = [device for device in found if device.model in models and len(device.nodes) >= 2]
    kinds = " or ".join(models)
    path, net, used = [], start, set()
    for _ in range(len(pieces) + 1):
        if net == end:
            return path
        touching = [device for device in pieces if device.name not in used
                    and net in (device.nodes[0].lower(), device.nodes[1].lower())]
        if len(touching) != 1:
            raise CheckError(f"{where}: net {net.upper()} meets {len(touching)} {kinds} pieces "
                             f"on the way to {end.upper()}, not one")
        device = touching[0]
        used.add(device.name)
        bends = int(spice_number(device.params.get("b", "0"), f"{where}: {device.name} b"))
        path.append((device.model, size(device, "w", where), size(device, "l", where), bends))
        ends = [device.nodes[0].lower(), device.nodes[1].lower()]
        net = ends[1] if ends[0] == net else ends[0]
    raise CheckError(f"{where}: no {kinds} path from {start.upper()} to {end.upper()}")


def _segments(found, start, end, where, model=LOAD_MODEL):
    """Resistor pieces of one model in series from net start to net end, as (w, l, bends)."""
    return [piece[1:] for piece in _walk(found, start, end, where, (model,))]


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
        resistor=_walk(found, "ns", "vss", where, CORE_MODELS),
        divider=_walk(found, "vdd", "vss", where, ("rhigh",)),
        k=_aspect(found, MOS_MODEL, "ng", ("y", "ns"), where) / core,
        mirror=output * _aspect(found, pmos, "pd", ("vbn", "vdd"), where)
        / _aspect(found, pmos, "pd", ("pd", "vdd"), where),
        output=output,
        amplifier=_aspect(found, MOS_MODEL, "ng", ("at", "vss"), where) / core,
        startup=_device_size(found, pmos, "vss", ("vdd", "su"), where),
        load=_device_size(found, pmos, "vbp", ("vdd", "rep"), where),
    )


# ------------------------------------------------------------------ estimates and decks
def beta_multiplier_current(k, gm_s, current_a, resistance_ohm):
    """Square-law current of a beta multiplier with beta taken from gm and Id of MN1."""
    if gm_s <= 0 or current_a <= 0 or resistance_ohm <= 0 or k <= 1:
        raise CheckError(f"core operating point gm {gm_s!r} S, Id {current_a!r} A, "
                         f"R {resistance_ohm!r} ohm, K {k!r} is not usable")
    beta = gm_s ** 2 / (2 * current_a)
    return 2 * (1 - 1 / math.sqrt(k)) ** 2 / (beta * resistance_ohm ** 2)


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


# ------------------------------------------------------------------ one corner
def bias_corner(inputs, corner, workroot):
    from .. import bias

    row = inputs.rows[corner.name]
    if not matches_corner(row, corner):
        raise CheckError(f"table row {corner.name} was made at {row['process']}, {row['vdd_v']:g} V, "
                         f"{row['temp_c']:g} C, not at the corner of the limits")
    work = Path(workroot) / BIAS / corner.name
    vdd = row["vdd_v"]

    def resistance(pieces, name):
        total = 0.0
        for index, (model, *piece) in enumerate(pieces):
            log = run_deck(load_deck(corner, tuple(piece), model), work / f"{name}_{index}")
            total += LOAD_TEST_V / parse_figures(log, ["load_a"])["load_a"]
        return total

    core = beta_multiplier_current(inputs.k, row["core_gm_us"] * 1e-6, row["core_ua"] * 1e-6,
                                   resistance(inputs.resistor, "r1"))
    divider_a = vdd / resistance(inputs.divider, "divider")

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

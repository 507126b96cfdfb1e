# ==============================================================================
# slice.py    jetcml_slice margin, currents and bias
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import (bench_deck, corner_header, deck_text, load_corners, parse_figures, run_deck,
                select_corners)
from ..netlist import devices, elements, spice_number, subckt
from .bias import BIAS, BIAS_TABLE
from .buffer import load_size
from .common import (LIMITS, LOAD_TEST_V, WORK, CheckError, compare, load_deck, matches_corner,
                     table_rows, unit_deck)

# ------------------------------------------------------------------ settings
SLICE = "jetcml_slice"
SLICE_WINDOWS = {
    # The cell's own bench takes its margin at DC with the driver at balance,
    # the slice at a crossing in a running divider, or for a clock buffer at
    # balance where that is less.
    "tail_margin_mv": (0.60, 1.60),
    # unit tails at the slice's VBN and tail drains, as the ammeters read them
    "buf_ua":         (0.97, 1.03),
    "divider_r_ua":   (0.97, 1.03),
    "divider_p_ua":   (0.97, 1.03),
    # cml_bias on its own bench, with an ideal VDD and no tails on VBN
    "bias_ua":        (0.95, 1.05),
    "vbn_v":          (0.95, 1.05),
    "vbp_v":          (0.90, 1.10),
    # 2.2 R C of a single pole against the bench's 10 to 90% edge
    "clock_edge_r_ps": (0.70, 1.40),
    "clock_edge_p_ps": (0.70, 1.40),
}
# slice current: the tails that carry it
SLICE_TAILS = {
    "buf_ua":       ["xclkr_tail", "xclkp_tail"],
    "divider_r_ua": ["xrm_tail", "xrs_tail"],
    "divider_p_ua": ["xpm_tail", "xps_tail"],
}
# slice figure: the same figure in the table of cml_bias
SLICE_BIAS = {"bias_ua": "supply_ua", "vbn_v": "vbn_v", "vbp_v": "vbp_v"}
SLICE_CURRENT = "230u"     # the slice current of the cells' own margin benches
# Margin benches that go on after their margin (buf.sp: gain, swing, delay and
# the toggle search, most of its time); only their margin is run here.
CUT_AFTER_MARGIN = ("benches/buf.sp",)
# tail of the slice: its cell's margin bench, netlists, printed figure, table current, tails
MARGIN_BENCHES = {
    "xclkr_tail": ("benches/buf.sp", ["cml_buf"], "tail_margin_mv", "buf_ua", 2),
    "xclkp_tail": ("benches/buf.sp", ["cml_buf"], "tail_margin_mv", "buf_ua", 2),
    "xrm_tail":  ("benches/latch_margin.sp", ["cml_latch_r", "cml_buf", "cml_latch_p"],
                  "r_tail_margin_mv", "divider_r_ua", 2),
    "xrs_tail":  ("benches/latch_margin.sp", ["cml_latch_r", "cml_buf", "cml_latch_p"],
                  "r_tail_margin_mv", "divider_r_ua", 2),
    "xpm_tail":  ("benches/latch_margin.sp", ["cml_latch_p", "cml_buf", "cml_latch_r"],
                  "p_tail_margin_mv", "divider_p_ua", 2),
    "xps_tail":  ("benches/latch_margin.sp", ["cml_latch_p", "cml_buf", "cml_latch_r"],
                  "p_tail_margin_mv", "divider_p_ua", 2),
}


# clock net of each divider: the buffer output and the latch clock pins that
# the bench joins to it, and the nets of the other phase
CLOCK_NETS = {
    "r": (["ckr", "rm_ck", "rs_ck_n"], ["ckr_n", "rm_ck_n", "rs_ck"]),
    "p": (["ckp", "pm_ck", "ps_ck_n"], ["ckp_n", "pm_ck_n", "ps_ck"]),
}
SLICE_NETLIST = "build/extracted/jetcml_slice.spice"
LOAD_NETLIST  = "build/extracted/cml_buf.spice"
MOS_MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
# MOS terminal: its intrinsic, overlap and junction capacitances at the op
TERMINAL_CAPS = {0: ("cdd", "cgdol", "cjd"), 1: ("cgg", "cgsol", "cgdol"), 2: ("css", "cgsol", "cjs")}
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)


# ------------------------------------------------------------------ clock net
def net_parts(text, own, other, cell, where=SLICE_NETLIST):
    """MOS terminals, rppd resistors and wiring capacitance of a net of a subcircuit.

    own holds the names of the net's pieces. Wiring to a net of other, which
    moves the other way, is counted twice, and wiring to any other net is
    taken as to ground.
    """
    own, other = {net.lower() for net in own}, {net.lower() for net in other}
    subckt(text, cell, CheckError)
    terminals, loads, wiring = [], [], 0.0
    for device in devices(text, where, cell):
        nodes = [node.lower() for node in device.nodes]
        if device.model in MOS_MODELS:
            terminals += [(device.name.lower(), device.model, index) for index in TERMINAL_CAPS
                          if nodes[index] in own]
        elif device.model == "rppd" and own & set(nodes[:2]):
            loads.append(device)
    for words in elements(text, where, cell):
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise CheckError(f"capacitor line {' '.join(words)!r} is garbled")
        ends = [word.lower() for word in words[1:3]]
        if (ends[0] in own) == (ends[1] in own):
            continue
        far = ends[1] if ends[0] in own else ends[0]
        wiring += spice_number(words[3], where) * (2 if far in other else 1)
    return terminals, loads, wiring


def clock_net(text, name, cell=SLICE):
    """MOS terminals, load resistor and wiring capacitance of one divider's clock net."""
    terminals, loads, wiring = net_parts(text, *CLOCK_NETS[name], cell)
    if not terminals:
        raise CheckError(f"the clock net of divider {name} reaches no MOS terminal")
    if len(loads) != 1:
        raise CheckError(f"the clock net of divider {name} has {len(loads)} load resistors, not one")
    return terminals, loads[0], wiring


def capacitance_deck(header, probe, loads, terminals):
    """The slice bench with its control section replaced by one op that echoes every
    terminal capacitance of the clock nets."""
    from .. import slice as bench

    text = bench_deck("slice clock nets", header + f".include {probe}\n.include {loads}\n", bench.DECK)
    echoes = [".control", "op"]
    for index, (instance, model, terminal) in enumerate(terminals):
        parts = " + ".join(f"@n.xslice.{instance}.n{model}[{cap}]" for cap in TERMINAL_CAPS[terminal])
        echoes += [f"let value{index} = {parts}", f'echo "cap{index} = $&value{index}"']
    found = CONTROL.findall(text)
    if len(found) != 1:
        raise CheckError(f"the slice bench holds {len(found)} control sections, not one")
    return CONTROL.sub(lambda _: "\n".join(echoes + [".endc"]), text)


def clock_edge_estimate(resistance, capacitances, wiring):
    """10 to 90% time of one pole, in ps."""
    return 2.2 * resistance * (sum(capacitances) + wiring) * 1e12


def clock_edge_rows(corner, row, workdir, netlist=SLICE_NETLIST, loads=LOAD_NETLIST):
    from .. import slice as bench

    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} is missing")
    text = Path(netlist).read_text()
    nets = {name: clock_net(text, name) for name in CLOCK_NETS}
    probe, _ = bench.probe_netlist(text)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    probe_path = (workdir / "probe.spice").resolve()
    probe_path.write_text(probe)
    terminals = [terminal for name in CLOCK_NETS for terminal in nets[name][0]]
    log = run_deck(capacitance_deck(corner_header(corner), probe_path, Path(loads).resolve(),
                                    terminals), workdir / "caps")
    caps = parse_figures(log, [f"cap{index}" for index in range(len(terminals))])
    found, start = [], 0
    for name in CLOCK_NETS:
        own, load, wiring = nets[name]
        values = [caps[f"cap{index}"] for index in range(start, start + len(own))]
        start += len(own)
        resistance = resistor(corner, load_size([load], netlist), workdir / f"load_{name}")
        figure = f"clock_edge_{name}_ps"
        found.append(compare(corner.name, figure, row[figure],
                             clock_edge_estimate(resistance, values, wiring), SLICE_WINDOWS))
    return found


def resistor(corner, shape, workdir):
    """Resistance of one rppd load of the given width, length and bends, in ohm."""
    log = run_deck(load_deck(corner, shape), workdir)
    current = parse_figures(log, ["load_a"])["load_a"]
    if not current > 0:
        raise CheckError(f"the rppd load {shape} carries {current:g} A")
    return LOAD_TEST_V / current


# ------------------------------------------------------------------ check
def at_current(text, current_ua):
    """A margin bench with its slice current set to current_ua."""
    if SLICE_CURRENT not in text:
        raise CheckError(f"the margin bench sets no {SLICE_CURRENT} slice current")
    return text.replace(SLICE_CURRENT, f"{current_ua:.6g}u")


def through_figure(text, figure):
    """The deck's control block cut after the one line that sets figure, which it then prints."""
    lines = text.splitlines()
    sets = [index for index, line in enumerate(lines)
            if re.match(rf"^\s*set\s+{re.escape(figure)}\s*=", line)]
    if len(sets) != 1:
        raise CheckError(f"the margin bench sets {figure} {len(sets)} times, not once")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < sets[0] < ends[0]:
        raise CheckError(f"the margin bench sets {figure} outside its one control block")
    kept = lines[:sets[0] + 1] + [f'echo "{figure} = ${figure}"', ".endc", ".end"]
    return "\n".join(kept) + "\n"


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
    from .. import slice as bench

    corners = select_corners(load_corners(limits), corner_names)
    names = ["tail_margin_mv", "margin_tail", "buf_ua", "divider_r_ua", "divider_p_ua",
             "bias_ua", "vbn_v", "vbp_v"] + [f"vds_{tail}" for tail in bench.TAILS]
    names += [f"clock_edge_{name}_ps" for name in CLOCK_NETS]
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
        if deck in CUT_AFTER_MARGIN:
            text = through_figure(text, figure)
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
        return ([margin] + slice_current_rows(corner.name, row, bias_rows[corner.name], unit_ua)
                + clock_edge_rows(corner, row, work / "clock"))

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(one, corners))
    return [table, bias_table], [found for rows_ in results for found in rows_]

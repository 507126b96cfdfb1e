# ==============================================================================
# tap.py    cml_tap decoupling against PSP gate capacitance
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import load_corners, parse_figures, run_deck, select_corners
from ..netlist import devices
from .common import (LIMITS, MOS_MODEL, WORK, CheckError, compare, matches_corner, op_deck, size,
                     table_rows)

# ------------------------------------------------------------------ settings
TAP         = "cml_tap"
TAP_WINDOWS = {
    # PSP's gate capacitance with both overlaps at the strap's bias, against
    # the AC current of the bench, which adds the wiring
    "cvbn_ff": (0.90, 1.10),
    "cvbp_ff": (0.90, 1.10),
}
TAP_DEVICES = {"cvbn_ff": (MOS_MODEL, "vbn", "vss", "vbn_v"),
               "cvbp_ff": ("sg13_lv_pmos", "vbp", "vdd", "vbp_v")}


# ------------------------------------------------------------------ check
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

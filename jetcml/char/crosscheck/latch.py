# ==============================================================================
# latch.py    latch clock-to-Q and fmax against the buffer
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jetcml import cells

from .. import (TOGGLE_SWING_MV, deck_text, load_corners, parse_divider_steps, read_table,
                run_deck, select_corners)
from .common import LIMITS, WORK, CheckError, Row, compare, matches_corner

# ------------------------------------------------------------------ windows
LATCH_WINDOWS = {
    "clk_q_ps": (0.22, 0.50),  # buffer delay of the same load, short of the clock pair and regeneration
}

# ------------------------------------------------------------------ settings
LATCHES      = {"cml_latch_r": "benches/div_r.sp", "cml_latch_p": "benches/div_p.sp"}
BUFFER       = "cml_buf"
FMAX_ABOVE   = 1.25
SEARCH_LINES = ("set flo = 1e9", "set fhi = 32e9", "repeat 8")
HOLD_CASE    = "* hold case, one PRBS7 period through the clock buffer"


# ------------------------------------------------------------------ divider
def single_step(text, frequency_ghz):
    """The divider deck with its fmax search cut to one step at the given clock."""
    hertz = f"{frequency_ghz * 1e9:.9g}"
    for line, new in zip(SEARCH_LINES, (f"set flo = {hertz}", f"set fhi = {hertz}", "repeat 1")):
        if text.count(line) != 1:
            raise CheckError(f"the divider deck holds {text.count(line)} lines {line!r}, not one")
        text = text.replace(line, new)
    return text


def without_hold(text):
    """The divider deck without its PRBS7 hold case, which the fmax runs do not need."""
    if text.count(HOLD_CASE) != 1:
        raise CheckError(f"the divider deck holds {text.count(HOLD_CASE)} hold cases, not one")
    start = text.index(HOLD_CASE)
    end = text.find(".endc", start)
    if end < 0:
        raise CheckError("the hold case of the divider deck runs to no .endc")
    return text[:start] + text[end:]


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


# ------------------------------------------------------------------ one corner
def latch_corner(cell, corner, row, buffer_row, netlist, others, workroot):
    work = Path(workroot) / cell / corner.name
    text = without_hold(deck_text(corner, netlist, LATCHES[cell], others=others))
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

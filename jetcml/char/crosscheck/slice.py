# ==============================================================================
# slice.py    jetcml_slice margin, currents and bias
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import deck_text, load_corners, parse_figures, run_deck, select_corners
from .bias import BIAS, BIAS_TABLE
from .common import LIMITS, WORK, CheckError, compare, matches_corner, table_rows, unit_deck

# ------------------------------------------------------------------ settings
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


# ------------------------------------------------------------------ check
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
    from .. import slice as bench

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

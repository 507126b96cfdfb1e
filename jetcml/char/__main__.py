# ==============================================================================
# __main__.py    command line of the characterisation driver
# ==============================================================================

import argparse
import sys
from pathlib import Path

from jetcml import abstract, cells

from . import (CharError, characterise, current_run, load_corners, select_corners, signoff_benches,
               signoff_name, write_table)


def kit_area(kit):
    """Sum of the kit cells' LEF areas, in um2."""
    path = cells.expand(kit.lef)
    total = 0.0
    for name in kit.cells:
        width, height = abstract.lef_size(path, name)
        total += width * height
    return total


def netlist_path(cell, schematic=False):
    return f"cells/{cell}/{cell}.cdl" if schematic else f"build/extracted/{cell}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.char")
    parser.add_argument("cell")
    parser.add_argument("--kit", action="store_true",
                        help="the kit comparison of the cell's description file")
    parser.add_argument("--corners", nargs="+", help="default: tt ss, or the kit comparison's")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--schematic", action="store_true",
                        help="take the CDL of the cell and of the cells it uses as netlists")
    parser.add_argument("--limits", default="signoff/jetcml.limits.toml")
    parser.add_argument("--out", help="default: tables/CELL.csv or tables/KIT.csv")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--signoff-run", help="folder of a signoff run whose benches stand for "
                                              "the cell's own runs, such as build/signoff/jetcml")
    parser.add_argument("--config", default="signoff/jetcml.toml")
    args = parser.parse_args(argv)

    try:
        cell = cells.load(args.cell)
        if args.kit:
            if cell.kit is None:
                raise CharError(f"cell {args.cell} has no kit comparison")
            subject, benches = cell.kit.name, cell.kit.benches
            shown = args.netlist or cell.kit.netlist
            netlist = cells.expand(shown)
            others, shown_others = [], []
            names = [figure.name for bench in benches for figure in bench.figures]
            corner_names = args.corners or list(cell.kit.corners)
            extra = {"area_um2": kit_area(cell.kit)}
        else:
            subject, benches = args.cell, cell.benches
            shown = netlist = args.netlist or netlist_path(args.cell, args.schematic)
            others = [netlist_path(name, args.schematic) for name in cell.uses]
            shown_others = others + list(cell.kit_netlists)
            others += [cells.expand(path) for path in cell.kit_netlists]
            names = [figure.name for figure in cell.figures]
            corner_names = args.corners or ["tt", "ss"]
            extra = {}
        corners = select_corners(load_corners(args.limits), corner_names)
        run = current_run()
        signoff = None
        if args.signoff_run:
            if not Path(args.signoff_run, "report.json").is_file():
                raise CharError(f"sign-off run {args.signoff_run} has no report.json")
            signoff = (args.signoff_run, signoff_benches(args.config))
        results = characterise(netlist, benches, corners, f"{args.work}/{subject}",
                               workers=args.workers, others=others, signoff=signoff)
        for figures in results.values():
            figures.update(extra)
        decks = ", ".join(bench.deck for bench in benches)
        if signoff:
            taken = []
            for bench in benches:
                found = [corner.name for corner in corners if signoff_name(bench, signoff[1], corner)]
                if found:
                    taken.append(f"{bench.deck} at {' and '.join(found)}")
            if taken:
                decks += f" ({', '.join(taken)} from the sign-off run in {args.signoff_run})"
        source = ", ".join([shown] + shown_others)
        write_table(args.out or f"tables/{subject}.csv", f"{source} with {decks}",
                    corners, list(extra) + names, results, run)
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

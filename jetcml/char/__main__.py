# ==============================================================================
# __main__.py    command line of the characterisation driver
# ==============================================================================

import argparse
import sys

from . import CharError, characterise, current_run, load_corners, select_corners, write_table

# ------------------------------------------------------------------ cells
# figures of each cell's bench, in table order
BENCHES = {
    "cml_buf": ("benches/buf.sp", ["swing_mv", "tail_ua", "gain_vv", "delay_ps", "toggle_ghz"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetcml.char")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--limits", default="signoff/jetcml.limits.toml")
    parser.add_argument("--out", help="default: tables/CELL.csv")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    try:
        if args.cell not in BENCHES:
            raise CharError(f"cell {args.cell} has no bench")
        bench, names = BENCHES[args.cell]
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        corners = select_corners(load_corners(args.limits), args.corners)
        run = current_run()
        results = characterise(netlist, bench, corners, names, f"{args.work}/{args.cell}",
                               workers=args.workers)
        write_table(args.out or f"tables/{args.cell}.csv", f"{netlist} with {bench}",
                    corners, names, results, run)
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

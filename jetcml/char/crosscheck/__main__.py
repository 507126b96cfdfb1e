# ==============================================================================
# __main__.py    command line of the cross-checks
# ==============================================================================

import argparse
import sys

from .. import CharError, current_run
from .bias import BIAS, BIAS_TABLE, bias_check
from .buffer import buffer_sources, crosscheck, fine_step
from .common import FINE_STEP, LIMITS, WORK
from .latch import BUFFER, LATCHES, latch_check
from .report import PENDING, describe, kept_lines, listed_misses, miss_key, write_report
from .slice import SLICE, slice_check
from .tap import TAP, tap_check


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

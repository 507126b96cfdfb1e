# ==============================================================================
# divides.py    cml_latch_r divider at the fast hot crossing
# ==============================================================================

import sys
from pathlib import Path

from . import CharError, Corner, bench_deck, corner_header, parse_figures, run_deck, signoff_command

DECK    = "benches/div_r_divides.sp"
LOADS   = "build/extracted/cml_buf.spice"
PRINTED = ["swing_mv", "crossings", "divide_mv"]

# ff transistors at the top of the supply range and the top of the temperature
# range. The library's corners put ff at -40 C, so this crossing is a point of
# its own, and the command writes its models itself.
FAST_HOT = Corner("ff_hot", "ff", 1.32, 125, "bcs", "bcs")


def run_divides(netlist, workdir, corner=FAST_HOT, loads=LOADS, root="."):
    """The divider bench at the corner on the extracted latch and load buffer."""
    header = corner_header(corner, netlist, [loads])
    log = run_deck(bench_deck(f"div_r_divides at {corner.name}", header, Path(root) / DECK), Path(workdir) / "run")
    return parse_figures(log, PRINTED)


def main():
    """signoff's bench command, on its netlist at the command's own corner."""
    def run(header, netlist, folder):
        if not header.is_file():
            raise CharError(f"header {header} is missing")
        return run_divides(netlist, folder)

    return signoff_command("div_r_fast_hot", run)


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# divides.py    cml_latch_r divider at the fast hot crossing
# ==============================================================================

import argparse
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

# The deck starts the master output 50 mV apart. The divider has no reset, so it
# must divide from any start; the slave start puts the 50 mV on its output.
STARTS = {
    "master": ".ic v(m) = {vdd - 0.125} v(m_n) = {vdd - 0.175}",
    "slave":  ".ic v(q) = {vdd - 0.125} v(q_n) = {vdd - 0.175}",
}


def with_start(text, start):
    """The deck with the initial condition of the start, in place of the master's."""
    if start not in STARTS:
        raise CharError(f"no start {start!r}; the starts are {', '.join(STARTS)}")
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == STARTS["master"]]
    if len(found) != 1:
        raise CharError(f"the deck sets the master start {len(found)} times, not once")
    lines[found[0]] = STARTS[start] + "\n"
    return "".join(lines)


def run_divides(netlist, workdir, corner=FAST_HOT, loads=LOADS, root=".", start="master"):
    """The divider bench at the corner on the extracted latch and load buffer."""
    header = corner_header(corner, netlist, [loads])
    text = with_start(bench_deck(f"div_r_divides at {corner.name}", header, Path(root) / DECK), start)
    log = run_deck(text, Path(workdir) / "run")
    return parse_figures(log, PRINTED)


def main(argv=None):
    """signoff's bench command, on its netlist at the command's own corner."""
    parser = argparse.ArgumentParser(prog="div_r_fast_hot")
    parser.add_argument("--start", choices=sorted(STARTS), default="master",
                        help="the output that starts 50 mV apart")
    args = parser.parse_args(argv)

    def run(header, netlist, folder):
        if not header.is_file():
            raise CharError(f"header {header} is missing")
        return run_divides(netlist, folder, start=args.start)

    return signoff_command("div_r_fast_hot", run)


if __name__ == "__main__":
    sys.exit(main())

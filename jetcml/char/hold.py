# ==============================================================================
# hold.py    edge counts of the divider PRBS7 hold case
# ==============================================================================

import math
import os
import sys
from pathlib import Path

from . import CharError
from .supply import read_columns

# ------------------------------------------------------------------ pattern
BITS      = 127
BIT_S     = 0.5e-9
FIRST_S   = 0.25e-9
PERIOD_S  = BITS * BIT_S
LEAD_IN_S = 4e-9
RUN_BITS  = 5
GUARD_S   = 0.5e-9

CASES   = ("quiet", "tone")
COLUMNS = ["clock", "output"]
RECORD  = "hold_{case}.txt"


class HoldError(CharError):
    pass


def pattern(count=BITS):
    """Bits of the PRBS7 of benches/prbs7.inc and the divider decks, from t = 0."""
    register = [0, 0, 0, 0, 0, 0, 1]
    bits = []
    for _ in range(count):
        bits.append(register[6])
        register = [register[5] ^ register[6]] + register[:6]
    return bits


def change_time(index):
    """Time at which bit index (1 or more) takes over from the bit before it."""
    return FIRST_S + (index - 1) * BIT_S


# ------------------------------------------------------------------ window
# The window is one whole pattern period. It opens in the middle of the first
# run of at least RUN_BITS equal bits whose middle lies LEAD_IN_S or more after
# t = 0, and closes in the middle of the same run one period later. No clock
# edge then lies within 1.25 ns of either end, and an output crossing at time t
# counts when start < t <= end.
def window(lead_in=LEAD_IN_S, run_bits=RUN_BITS):
    """Start and end of the counting window, in seconds."""
    bits = pattern(3 * BITS)
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    for first, after in zip(changes, changes[1:]):
        middle = (change_time(first) + change_time(after)) / 2
        if after - first >= run_bits and middle >= lead_in:
            return middle, middle + PERIOD_S
    raise HoldError(f"no run of {run_bits} equal bits after {lead_in * 1e9:g} ns")


def pattern_edges(start, end):
    """Rising bit changes of the pattern with start < t <= end."""
    bits = pattern(int(end / BIT_S) + 2)
    return sum(1 for index in range(1, len(bits))
               if bits[index - 1] == 0 and bits[index] == 1 and start < change_time(index) <= end)


# ------------------------------------------------------------------ records
def read_record(path):
    """Time, clock and output columns of a wrdata file written with wr_vecnames."""
    return read_columns(path, COLUMNS, HoldError)


# ------------------------------------------------------------------ counting
def crossing_times(times, values):
    """Zero crossings as (time, rising), each timed by linear interpolation.

    A sample counts as high only above zero, so a record that touches zero and
    turns back has no crossing there.
    """
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if (v0 > 0) == (v1 > 0):
            continue
        t0, t1 = times[index - 1], times[index]
        found.append((t0 + (t1 - t0) * (0 - v0) / (v1 - v0), v1 > 0))
    return found


def count_edges(path, start, end, guard=GUARD_S):
    """Clock rising edges, output crossings and their difference in a record."""
    times, columns = read_record(path)
    if times[0] > start or times[-1] < end:
        raise HoldError(f"record {path} spans {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                        f"not the window {start * 1e9:g} to {end * 1e9:g} ns")

    # a clock edge near either end means the window is off the pattern
    clock = crossing_times(times, columns["clock"])
    near = [time for time, _ in clock if min(abs(time - start), abs(time - end)) < guard]
    if near:
        raise HoldError(f"record {path} has a clock edge at {near[0] * 1e9:g} ns, within "
                        f"{guard * 1e9:g} ns of the window {start * 1e9:g} to {end * 1e9:g} ns")

    rising = sum(1 for time, up in clock if up and start < time <= end)
    output = sum(1 for time, _ in crossing_times(times, columns["output"]) if start < time <= end)
    return {"clock_edges": rising, "output_edges": output, "edge_error": abs(output - rising)}


def figures(folder):
    """Counts of the quiet and the toned case in a run folder, by figure name.

    The clock at the latches must carry exactly the rising edges of the pattern,
    because a lost clock edge would be charged to the latches.
    """
    start, end = window()
    expected = pattern_edges(start, end)
    found = {}
    for case in CASES:
        counts = count_edges(Path(folder) / RECORD.format(case=case), start, end)
        if counts["clock_edges"] != expected:
            raise HoldError(f"the {case} clock has {counts['clock_edges']} rising edges in the "
                            f"window, the pattern {expected}")
        found[f"prbs_edge_error_{case}"] = counts["edge_error"]
        found[f"prbs_clock_edges_{case}"] = counts["clock_edges"]
        found[f"prbs_output_edges_{case}"] = counts["output_edges"]
    return found


# ------------------------------------------------------------------ sign-off post
def main():
    """Print the hold figures of the deck run in SIGNOFF_DIR."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise HoldError("SIGNOFF_DIR is not set")
        found = figures(folder)
    except CharError as error:
        print(f"hold: error: {error}", file=sys.stderr)
        return 1

    print(post_text(found), end="")
    return 0


def post_text(found):
    """The figures as the post prints them.

    signoff judges every value printed under a name, so both cases go under
    the name of the row as well as under their own.
    """
    lines = [f"prbs_edge_error = {found[f'prbs_edge_error_{case}']}" for case in CASES]
    lines += [f"{name} = {value}" for name, value in found.items()]
    return "\n".join(lines) + "\n"


FIGURES = [f"prbs_{kind}_{case}" for case in CASES
           for kind in ("clock_edges", "output_edges", "edge_error")]


if __name__ == "__main__":
    sys.exit(main())

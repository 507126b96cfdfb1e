# ==============================================================================
# slice.py    jetcml_slice figures and its least tail margin
# ==============================================================================

import math
import re
import sys
from pathlib import Path

from . import CharError, bench_deck, parse_figures, run_deck, signoff_command
from .netlist import subckt
from .supply import read_columns

DECK    = "benches/slice.sp"
CELL    = "jetcml_slice"
PROBE   = "jetcml_slice_probe"
LOADS   = "build/extracted/cml_buf.spice"
NMOS    = "sg13_lv_nmos"
TEMPLATE = "template/jetcml.rb"

# tails of the slice's CML cells, by the instance whose input crosses
TAILS = {"xclkr_tail": "r clock buffer", "xclkp_tail": "p clock buffer", "xrm_tail": "r master",
         "xrs_tail": "r slave", "xpm_tail": "p master", "xps_tail": "p slave"}
# tails whose cell inputs sit at balance in the operating point, clock at its
# common mode, so that their margin holds however slowly the input crosses
BALANCED = ("xclkr_tail", "xclkp_tail")
# differential clock at the latch pins of each divider, and its settled levels
CLOCKS = {"r": "clock_r", "p": "clock_p"}
CLOCK_FILE = "clock.txt"
CLOCK_WINDOW_S = (6e-9, 10e-9)
PRINTED = (["swing_r_mv", "swing_p_mv", "divide_r_mv", "divide_p_mv", "supply_ua", "bias_ua", "buf_ua", "buf_r_ua", "buf_p_ua",
            "divider_r_ua", "divider_p_ua", "vbn_v", "vbp_v"] + [f"vds_{tail}" for tail in TAILS]
           + [f"clock_{name}_{level}_v" for name in CLOCKS for level in ("high", "low")])
CROSSING = re.compile(r"^\s*crossing\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class SliceError(CharError):
    pass


# ------------------------------------------------------------------ least margin
def crossings(log):
    """Time, tail Vds and VBN at the input crossing of every tail, each exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.lstrip().startswith("crossing "):
            continue
        match = CROSSING.match(line)
        if not match:
            raise SliceError(f"crossing line is garbled: {line.strip()!r}")
        tail = match.group(1)
        if tail not in TAILS:
            raise SliceError(f"crossing of an unknown tail {tail}")
        if tail in found:
            raise SliceError(f"crossing of {tail} is printed twice")
        try:
            values = tuple(float(text) for text in match.groups()[1:])
        except ValueError:
            raise SliceError(f"crossing line is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SliceError(f"crossing line is not finite: {line.strip()!r}")
        found[tail] = values
    missing = [tail for tail in TAILS if tail not in found]
    if missing:
        raise SliceError(f"no crossing for {', '.join(missing)}")
    return found


def least(found):
    """The least margin and the tail that sets it."""
    if not found:
        raise SliceError("no margin to choose from")
    tail = min(found, key=lambda name: found[name])
    return found[tail], tail


# ------------------------------------------------------------------ clock edges
def crossing(times, values, index, level):
    """Time at which the segment ending at index crosses level."""
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def clock_edges(times, values, low, high, start, stop):
    """Mean 10 to 90% rise and fall times of the edges that pass 50% within [start, stop).

    Each edge is timed from its last 10% (or 90%) crossing before the 50%
    crossing to its first 90% (or 10%) crossing after it, on the settled levels
    low and high. An edge that turns back across 50% or leaves the record
    before it reaches the far level fails.
    """
    if not high > low:
        raise SliceError(f"clock levels {low:g} to {high:g} V do not rise")
    span = high - low
    middle = low + 0.5 * span
    found = {"rise": [], "fall": []}
    for index in range(1, len(times)):
        before, after = values[index - 1] - middle, values[index] - middle
        if (before < 0) == (after < 0):
            continue
        at = crossing(times, values, index, middle)
        if not start <= at < stop:
            continue
        sense = 1.0 if after >= 0 else -1.0
        near = middle - sense * 0.4 * span
        far = middle + sense * 0.4 * span
        back = index - 1
        while back > 0 and sense * (values[back] - near) > 0:
            back -= 1
        if sense * (values[back] - near) > 0:
            raise SliceError(f"the clock edge at {at:.4g} s starts before the record")
        began = crossing(times, values, back + 1, near)
        ahead = index
        while ahead < len(times) and sense * (values[ahead] - far) < 0:
            if sense * (values[ahead] - middle) < 0:
                raise SliceError(f"the clock edge at {at:.4g} s turns back before 90%")
            ahead += 1
        if ahead == len(times):
            raise SliceError(f"the clock edge at {at:.4g} s never reaches 90%")
        ended = crossing(times, values, ahead, far)
        found["rise" if sense > 0 else "fall"].append(ended - began)
    for kind, times_ in found.items():
        if not times_:
            raise SliceError(f"no {kind} of the clock between {start:g} and {stop:g} s")
    return {kind: sum(times_) / len(times_) for kind, times_ in found.items()}


def clock_figures(path, levels, window=CLOCK_WINDOW_S):
    """Rise, fall and slower edge of each divider's clock, and the slowest of all, in ps."""
    times, columns = read_columns(path, list(CLOCKS.values()), SliceError)
    found = {}
    for name, column in CLOCKS.items():
        low, high = levels[name]
        edges = clock_edges(times, columns[column], low, high, *window)
        found[f"clock_rise_{name}_ps"] = edges["rise"] * 1e12
        found[f"clock_fall_{name}_ps"] = edges["fall"] * 1e12
        found[f"clock_edge_{name}_ps"] = max(edges.values()) * 1e12
    found["clock_edge_ps"] = max(found[f"clock_edge_{name}_ps"] for name in CLOCKS)
    return found


def vdss_deck(header, points, template=TEMPLATE):
    """One op of a unit tail copy at each (gate, drain) point, echoing each vdss."""
    from jetcml.unit import unit_tail

    width, length, fingers = unit_tail(template)
    size = f"w={width:g}u l={length:g}u ng={fingers}"
    lines = ["* unit tail vdss", header.rstrip("\n")]
    for tail, (gate, drain) in points.items():
        lines += [f"vg_{tail} g_{tail} 0 dc {gate:.6g}", f"vd_{tail} d_{tail} 0 dc {drain:.6g}",
                  f"xm_{tail} d_{tail} g_{tail} 0 0 {NMOS} {size}"]
    lines += [".control", "op"]
    for tail in points:
        lines += [f"let value = @n.xm_{tail}.n{NMOS}[vdss]", f'echo "vdss_{tail} = $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ------------------------------------------------------------------ probe netlist
def probe_netlist(text, cell=CELL):
    """The extracted slice as PROBE, with a 0 V source in the source of every tail."""
    header, lines = subckt(text, cell, SliceError)
    counts = {tail: 0 for tail in TAILS}
    body = []
    for line in lines:
        words = line.split()
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and len(nets) >= 5 and nets[-1] == NMOS and nets[1] == "vbn":
            ends = {nets[0], nets[2]}
            tails = [tail for tail in TAILS if tail in ends]
            if tails and "vss" in ends:
                tail = tails[0]
                words[1 if nets[0] == "vss" else 3] = f"{tail}_source"
                counts[tail] += 1
        body.append(" ".join(words))
    missing = [tail for tail, count in counts.items() if count == 0]
    if missing:
        raise SliceError(f"subcircuit {cell} has no tail device on {', '.join(missing)}")
    meters = [f"vtail_{tail[:-len('_tail')]} {tail}_source vss 0" for tail in TAILS]
    text = "\n".join([f".subckt {PROBE} {' '.join(header[2:])}"] + body + meters + [".ends"]) + "\n"
    return text, counts


# ------------------------------------------------------------------ runs
def figures(log, vdss, clock_path):
    """Figures from the slice log, the vdss of each tail at its crossing and at balance, and the clock record.

    The margin of a clock buffer is the lesser of the one at its input crossing
    in the transient and the one at balance in the operating point.
    """
    found = parse_figures(log, PRINTED)
    found["divide_mv"] = min(found["divide_r_mv"], found["divide_p_mv"])
    levels = {name: (found[f"clock_{name}_low_v"], found[f"clock_{name}_high_v"]) for name in CLOCKS}
    found.update(clock_figures(clock_path, levels))
    points = crossings(log)
    missing = [tail for tail in list(TAILS) + [f"{tail}_dc" for tail in BALANCED] if tail not in vdss]
    if missing:
        raise SliceError(f"no vdss for {', '.join(missing)}")
    tails = {tail: (points[tail][1] - vdss[tail]) * 1e3 for tail in TAILS}
    balanced = {tail: (found[f"vds_{tail}"] - vdss[f"{tail}_dc"]) * 1e3 for tail in BALANCED}
    found["balance_margin_mv"], _ = least(balanced)
    worst = {tail: min(value, balanced.get(tail, value)) for tail, value in tails.items()}
    found["tail_margin_mv"], tail = least(worst)
    found["margin_tail"] = list(TAILS).index(tail)
    for name, value in worst.items():
        found[f"margin_{name}_mv"] = value
    for name, value in balanced.items():
        found[f"margin_dc_{name}_mv"] = value
    return found


def balance_points(log):
    """Gate and drain of each balanced tail in the operating point."""
    found = parse_figures(log, ["vbn_v"] + [f"vds_{tail}" for tail in BALANCED])
    return {f"{tail}_dc": (found["vbn_v"], found[f"vds_{tail}"]) for tail in BALANCED}


def run_slice(header, netlist, workdir, loads=LOADS, root="."):
    """The slice bench on a probe copy of the extracted slice, loaded by two cml_buf."""
    workdir = Path(workdir)
    netlist, loads = Path(netlist), Path(loads)
    for path in (netlist, loads):
        if not path.is_file():
            raise SliceError(f"netlist {path} is missing")
    text, _ = probe_netlist(netlist.read_text())
    workdir.mkdir(parents=True, exist_ok=True)
    probe = (workdir / "probe.spice").resolve()
    probe.write_text(text)
    extra = f".include {probe}\n.include {loads.resolve()}\n"
    log = run_deck(bench_deck("slice", header + extra, Path(root) / DECK), workdir / "run")
    points = {tail: (vgs, vds) for tail, (_, vds, vgs) in crossings(log).items()}
    points.update(balance_points(log))
    vdss_log = run_deck(vdss_deck(header, points), workdir / "vdss")
    vdss = parse_figures(vdss_log, [f"vdss_{tail}" for tail in points])
    return figures(log, {tail: vdss[f"vdss_{tail}"] for tail in points}, workdir / "run" / CLOCK_FILE)


# ------------------------------------------------------------------ sign-off command
def main():
    """The slice bench of signoff: the deck on its header and netlist."""
    def run(header, netlist, folder):
        return run_slice(f".include {header}\n", netlist, folder)

    return signoff_command("slice", run)


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# slice.py    jetcml_slice figures and its least tail margin
# ==============================================================================

import math
import re
import sys
from pathlib import Path

from . import CharError, bench_deck, parse_figures, run_deck, signoff_command
from .netlist import subckt

DECK    = "benches/slice.sp"
CELL    = "jetcml_slice"
PROBE   = "jetcml_slice_probe"
LOADS   = "build/extracted/cml_buf.spice"
NMOS    = "sg13_lv_nmos"
TEMPLATE = "template/jetcml.rb"

# tails of the slice's CML cells, by the instance whose input crosses
TAILS = {"xclk_tail": "cml_buf", "xrm_tail": "r master", "xrs_tail": "r slave",
         "xpm_tail": "p master", "xps_tail": "p slave"}
PRINTED = ["swing_r_mv", "swing_p_mv", "supply_ua", "bias_ua", "buf_ua", "divider_r_ua",
           "divider_p_ua", "vbn_v", "vbp_v"] + [f"vds_{tail}" for tail in TAILS]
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
def figures(log, vdss):
    """Figures from the slice log and the vdss of each tail at its crossing."""
    found = parse_figures(log, PRINTED)
    points = crossings(log)
    tails = {tail: (points[tail][1] - vdss[tail]) * 1e3 for tail in TAILS}
    found["tail_margin_mv"], tail = least(tails)
    found["margin_tail"] = list(TAILS).index(tail)
    for name, value in tails.items():
        found[f"margin_{name}_mv"] = value
    return found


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
    vdss_log = run_deck(vdss_deck(header, points), workdir / "vdss")
    vdss = parse_figures(vdss_log, [f"vdss_{tail}" for tail in TAILS])
    return figures(log, {tail: vdss[f"vdss_{tail}"] for tail in TAILS})


# ------------------------------------------------------------------ sign-off command
def main():
    """The slice bench of signoff: the deck on its header and netlist."""
    def run(header, netlist, folder):
        return run_slice(f".include {header}\n", netlist, folder)

    return signoff_command("slice", run)


if __name__ == "__main__":
    sys.exit(main())

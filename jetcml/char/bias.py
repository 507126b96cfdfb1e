# ==============================================================================
# bias.py    cml_bias figures from its bench log and waveforms
# ==============================================================================

import math
import sys
from pathlib import Path

from . import CharError, bench_deck, parse_figures, run_deck, signoff_command
from .netlist import subckt
from .supply import read_waveform

# ------------------------------------------------------------------ bench
# The ramp deck holds the operating points and the settling step. The zero
# deck needs an .ic of its own, which ngspice cannot change between runs.
RAMP_DECK = "benches/bias.sp"
ZERO_DECK = "benches/bias_zero.sp"

# Figures that the ramp deck prints, and the waveforms that both write.
PRINTED = ["itail_ua", "replica_swing_mv", "supply_ua", "vbn_v", "vbp_v", "itail_low_ua",
           "itail_high_ua", "follow_low_ua", "follow_high_ua", "vbn_step_v", "vbp_step_v",
           "step_at_s"]
RAMP    = "ramp.txt"
ZERO    = "zero.txt"
CURRENT = "itail"
BIASES  = ("v(vbn)", "v(vbp)")

# ------------------------------------------------------------------ bands
STARTUP_SHARE = 0.90     # of the operating current
SETTLE_SHARE  = 0.01     # of each bias voltage
BEFORE_STEP_S = 10e-9    # window before the step that must sit at the operating point
FLOOR_UA      = 1.0      # an operating current below this is a core that never conducts


class BiasError(CharError):
    pass


class NotReached(BiasError):
    """The waveform ends outside its band."""


# ------------------------------------------------------------------ readers
def entry_time(times, values, low, high, start=0.0):
    """Time after start from which the waveform stays within [low, high] to its end.

    The crossing is interpolated on the segment where the waveform last comes
    in. A waveform that ends outside the band has no such time and fails.
    """
    if len(times) != len(values) or len(times) < 2:
        raise BiasError("waveform has fewer than two points")
    if not low <= high:
        raise BiasError(f"band {low:g} to {high:g} is empty")
    # ngspice may store the first point of a uic run a little after t = 0
    if not start < times[-1]:
        raise BiasError(f"start {start:g} s lies after the waveform's end at {times[-1]:g} s")

    def inside(value):
        return low <= value <= high

    if not inside(values[-1]):
        raise NotReached(f"waveform ends at {values[-1]:g}, outside {low:g} to {high:g}")
    last = None
    for index in range(len(times) - 1, -1, -1):
        if times[index] < start:
            break
        if not inside(values[index]):
            last = index
            break
    if last is None:
        return start
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    edge = low if v0 < low else high
    if v1 == v0:
        return t1
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0)


def startup_time(times, current_ua, final_ua, start=0.0):
    """Time from start until the current stays at 90% of the operating current or above."""
    if not final_ua >= FLOOR_UA:
        raise BiasError(f"operating current {final_ua:g} uA is no conducting core")
    return entry_time(times, current_ua, STARTUP_SHARE * final_ua, math.inf, start) - start


def settle_time(times, values, before, after, start):
    """Time from the step until the waveform stays within 1% of its new operating value.

    The waveform must sit within 1% of the old operating value just before the
    step, otherwise the step was taken from a state that had not settled.
    """
    for value in (before, after):
        if not math.isfinite(value) or value == 0:
            raise BiasError(f"operating value {value!r} gives no band")
    window = [value for time, value in zip(times, values) if start - BEFORE_STEP_S <= time <= start]
    if not window:
        raise BiasError(f"waveform has no point in the {BEFORE_STEP_S:g} s before the step")
    band = SETTLE_SHARE * abs(before)
    if any(abs(value - before) > band for value in window):
        raise BiasError(f"waveform is not within 1% of {before:g} before the step")
    band = SETTLE_SHARE * abs(after)
    return entry_time(times, values, after - band, after + band, start) - start


def slowest(*cases):
    """The larger of two or more times, with the index of the case that set it."""
    if not cases:
        raise BiasError("no case to choose from")
    for value in cases:
        if not math.isfinite(value) or value < 0:
            raise BiasError(f"time {value!r} is not usable")
    index = max(range(len(cases)), key=lambda number: cases[number])
    return cases[index], index


def larger_change(nominal, low, high):
    """The larger of the two changes from nominal, in percent, with its sign."""
    for value in (nominal, low, high):
        if not math.isfinite(value):
            raise BiasError(f"current {value!r} is not a number")
    if not nominal > 0:
        raise BiasError(f"nominal current {nominal!r} is not positive")
    changes = [(low - nominal) / nominal * 100, (high - nominal) / nominal * 100]
    return max(changes, key=abs)


# ------------------------------------------------------------------ figures
def bounded(reader, *args, end, start=0.0):
    """A reader's time, or the time left in the run when the band is never reached.

    The second value is 1 when the band was reached and 0 when the time is only
    a lower bound, which still fails any limit below the run's length.
    """
    try:
        return reader(*args), 1.0
    except NotReached as error:
        print(f"bias: {error}; reported as the {(end - start) * 1e9:g} ns left in the run",
              file=sys.stderr)
        return end - start, 0.0


def figures(log, ramp_folder, zero_folder):
    """Every bench figure from the ramp deck's log and the waveforms of both decks."""
    printed = parse_figures(log, PRINTED)
    found = dict(printed)
    found["line_pct"] = abs(larger_change(printed["itail_ua"], printed["itail_low_ua"],
                                          printed["itail_high_ua"]))
    found["line_follow_pct"] = abs(larger_change(printed["itail_ua"], printed["follow_low_ua"],
                                                 printed["follow_high_ua"]))

    ramp_file, zero_file = Path(ramp_folder) / RAMP, Path(zero_folder) / ZERO
    times, current = read_waveform(ramp_file, CURRENT)
    ramp, ramp_reached = bounded(startup_time, times, current, printed["itail_ua"], end=times[-1])
    times, current = read_waveform(zero_file, CURRENT)
    zero, zero_reached = bounded(startup_time, times, current, printed["itail_ua"], end=times[-1])
    found["startup_ramp_ns"] = ramp * 1e9
    found["startup_zero_ns"] = zero * 1e9
    found["startup_ns"] = slowest(ramp, zero)[0] * 1e9
    found["startup_reached"] = min(ramp_reached, zero_reached)

    # A bias that never started has no operating point to step from, so its
    # settling is the rest of the run as well.
    step = printed["step_at_s"]
    settled, reached = [], []
    for column, before, after in ((BIASES[0], printed["vbn_v"], printed["vbn_step_v"]),
                                  (BIASES[1], printed["vbp_v"], printed["vbp_step_v"])):
        times, values = read_waveform(ramp_file, column)
        if ramp_reached:
            time, flag = bounded(settle_time, times, values, before, after, step, end=times[-1],
                                 start=step)
        else:
            time, flag = times[-1] - step, 0.0
        settled.append(time)
        reached.append(flag)
    found["settle_ns"] = slowest(*settled)[0] * 1e9
    found["settle_reached"] = min(reached)
    return found


def run_benches(header, workdir, root="."):
    """Both decks after the header lines, each in a folder of its own under workdir."""
    workdir = Path(workdir)
    logs = {}
    for deck in (RAMP_DECK, ZERO_DECK):
        path = Path(root) / deck
        logs[deck] = run_deck(bench_deck(path.stem, header, path), workdir / path.stem)
    return figures(logs[RAMP_DECK], workdir / Path(RAMP_DECK).stem, workdir / Path(ZERO_DECK).stem)


# ------------------------------------------------------------------ netlist probes
# The loop-gain and start-up benches run a copy of the extracted cell in which
# the replica load's gate is taken out to a port, so that the VBP loop can be
# broken there, and 0 V sources measure the start-up branch and the core.
PROBE     = "cml_bias_probe"
LOOP_PORT = "VBPL"
PMOS      = "sg13_lv_pmos"
NMOS      = "sg13_lv_nmos"


def _nets(words):
    return [word for word in words[1:] if "=" not in word]


def probe_netlist(text, cell="cml_bias"):
    """The extracted cell as PROBE, with the loop break port and the ammeters."""
    header, lines = subckt(text, cell, BiasError)
    ports = [word.upper() for word in header[2:]]
    if ports != ["VBN", "VBP", "VDD", "VSS"]:
        raise BiasError(f"subcircuit {cell} has the ports {' '.join(header[2:])}")

    found = {"load": 0, "startup_p": 0, "startup_n": 0, "core": 0}
    core_names = []
    body = []
    for line in lines:
        words = line.split()
        nets = [word.lower() for word in _nets(words)]
        model = nets[-1] if words[0][0].lower() == "x" and len(nets) >= 5 else None
        if model in (PMOS, NMOS):
            drain, gate, source = nets[0], nets[1], nets[2]
            ends = {drain, source}
            if model == PMOS and gate == "vbp" and "rep" in ends:
                words[2] = "vbpl"
                found["load"] += 1
            elif model == PMOS and gate == "vss" and ends == {"vdd", "su"}:
                words[1 if drain == "vdd" else 3] = "startup_vdd"
                found["startup_p"] += 1
            elif model == NMOS and gate == "su" and "pg" in ends:
                words[1 if drain == "pg" else 3] = "startup_pg"
                found["startup_n"] += 1
            elif model == NMOS and gate == "ng" and "ng" in ends:
                words[1 if drain == "ng" else 3] = "core_ng"
                found["core"] += 1
                core_names.append(words[0])
        body.append(" ".join(words))
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise BiasError(f"subcircuit {cell} has no device for {', '.join(missing)}")
    meters = ["vstartup_p vdd startup_vdd 0", "vstartup_n pg startup_pg 0", "vcore ng core_ng 0"]
    lines = [f".subckt {PROBE} {' '.join(header[2:])} {LOOP_PORT}"] + body + meters + [".ends"]
    return "\n".join(lines) + "\n", dict(found, core_names=core_names)


LOOP_DECK    = "benches/bias_loop.sp"
LOOP_FIGURES = ["startup_left_ua", "core_ua", "phase_margin_deg", "ugf_mhz", "loop_gain_db",
                "core_gm_us"]


def core_gm_control(names):
    """A .control block that sums the gm of MN1's fingers at the operating point."""
    lines = [".control", "op", "let gm = 0"]
    lines += [f"let gm = gm + @n.xdut.{name.lower()}.n{NMOS}[gm]" for name in names]
    return "\n".join(lines + ["let gm = gm * 1e6", 'echo "core_gm_us = $&gm"', ".endc"]) + "\n"


def run_loop(corner, netlist, workdir, root="."):
    """Loop gain, start-up and core currents on the probe copy of the extracted cell."""
    from . import corner_header

    workdir = Path(workdir)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BiasError(f"netlist {netlist} is missing")
    text, found = probe_netlist(netlist.read_text())
    workdir.mkdir(parents=True, exist_ok=True)
    probe = workdir / "probe.spice"
    probe.write_text(text)
    deck = bench_deck("bias_loop", corner_header(corner, probe), Path(root) / LOOP_DECK)
    title, rest = deck.split("\n", 1)
    log = run_deck(f"{title}\n{core_gm_control(found['core_names'])}{rest}", workdir / "run")
    return parse_figures(log, LOOP_FIGURES)


# ------------------------------------------------------------------ sign-off command
def main():
    """The bias bench of signoff: both decks on its header and netlist."""
    def run(header, netlist, folder):
        return run_benches(f".include {header}\n.include {netlist}\n", folder)

    return signoff_command("bias", run)


if __name__ == "__main__":
    sys.exit(main())

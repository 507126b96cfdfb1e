# ==============================================================================
# common.py    windows, comparison and decks of every check
# ==============================================================================

import math
from dataclasses import dataclass

from jetcml import unit

from .. import MODELS, CharError, pdk_root, read_table
from ..netlist import spice_number

# ------------------------------------------------------------------ windows
# estimate / table, both ends inclusive
# Every kind keeps its own windows beside its check. These are the buffer's,
# which compare takes when it is given none.
WINDOWS = {
    #  figure       low    high
    "swing_mv":  (0.80, 1.10),  # bench swing is peak to peak with the edge kicks, so it reads above I R
    "tail_ua":   (0.90, 1.25),  # tail Vds at balance is below the diode's, so the tail runs short
    "gain_vv":   (0.85, 1.15),  # R is taken at 1 GHz, the bench gain at 1 MHz
    "delay_ps":  (0.70, 1.10),  # driver edges are slow ramps, not steps, so the bench delay is longer
    "cin_ff":    (0.80, 1.25),  # gate and wiring capacitance, with the Miller share left out
    "idd_mean_ua": (0.95, 1.05),  # tail current at balance against the mean under data
    "idd_rms_ua":  (0.98, 1.02),  # Parseval sum of the FFT bins of the same window
    "tail_margin_mv": (0.80, 1.45),  # 2 Id / gm reads 5 to 15 mV below vdss in moderate inversion
}

# 5 ps step of CI against a 1 ps run, made outside CI with --fine-step
FINE_STEP    = "1p"
FINE_SUFFIX  = "_1ps"
FINE_WINDOWS = {
    "idd_mean_ua": (0.99, 1.01),
    "idd_pp_ua":   (0.97, 1.03),
    "idd_rms_ua":  (0.97, 1.03),
}

# ------------------------------------------------------------------ settings
LOAD_TEST_V   = 1.0
MOS_MODEL     = "sg13_lv_nmos"
LOAD_MODEL    = "rppd"
TEMPLATE      = "template/jetcml.rb"
LIMITS        = "signoff/jetcml.limits.toml"
WORK          = "build/crosscheck"


class CheckError(CharError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    table: float
    estimate: float
    ratio: float
    low: float | None
    high: float | None
    passed: bool


# ------------------------------------------------------------------ netlists
def size(device, key, where):
    if key not in device.params:
        raise CheckError(f"{where}: {device.name} gives no {key}")
    value = spice_number(device.params[key], f"{where}: {device.name} {key}")
    if value <= 0:
        raise CheckError(f"{where}: {device.name} has {key}={device.params[key]}")
    return value


# ------------------------------------------------------------------ comparison
def compare(corner, figure, table, estimate, windows=WINDOWS, signed=False):
    """Ratio of estimate to table against the figure's window.

    A signed figure, such as a margin, may be negative, so only a ratio of the
    same sign can pass; every other figure must be positive.
    """
    if figure not in windows:
        raise CheckError(f"figure {figure} has no window")
    for name, value in (("table", table), ("estimate", estimate)):
        if not math.isfinite(value) or (value <= 0 and not signed):
            raise CheckError(f"{corner} {figure}: {name} value {value!r} is not a positive number")
    if table == 0:
        raise CheckError(f"{corner} {figure}: a table value of 0 has no ratio")
    low, high = windows[figure]
    ratio = estimate / table
    return Row(corner, figure, table, estimate, ratio, low, high, low <= ratio <= high)


# ------------------------------------------------------------------ tables
def table_rows(table, needed, corner_names):
    """Rows of these corners from a table that must hold the needed columns."""
    columns, rows = read_table(table)
    missing = [name for name in needed if name not in columns]
    if missing:
        raise CheckError(f"table {table} has no {', '.join(missing)}")
    absent = [name for name in corner_names if name not in rows]
    if absent:
        raise CheckError(f"table {table} has no row for corner {', '.join(absent)}")
    return {name: rows[name] for name in corner_names}


def matches_corner(row, corner):
    return (row["process"] == corner.process and row["res"] == corner.res
            and row["cap"] == corner.cap and math.isclose(row["vdd_v"], corner.vdd)
            and math.isclose(row["temp_c"], corner.temp))


# ------------------------------------------------------------------ decks
def op_deck(title, corner, sections, elements, echoes):
    """A small deck of kit models, elements and one op whose values are echoed."""
    models = pdk_root() / MODELS
    lines = [f"* {title} at {corner.name}"]
    lines += [f".lib {models}/{library}.lib {section}" for library, section in sections]
    lines += [f".temp {corner.temp:g}"] + elements + [".control", "op"]
    for index, (name, expression) in enumerate(echoes):
        lines += [f"let value{index} = {expression}", f'echo "{name} = $&value{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def load_deck(corner, load, model=LOAD_MODEL):
    width, length, bends = load
    return op_deck(f"{model} load", corner, [("cornerRES", f"res_{corner.res}")],
                   [f"va a 0 dc {LOAD_TEST_V:g}", "vb b 0 dc 0",
                    f"xr a b 0 {model} w={width:.6g} l={length:.6g} b={bends}"],
                   [("load_a", "i(vb)")])


def unit_deck(corner, gate_v, drain_v, step_v=0.0):
    """The unit tail at a gate voltage, its current at drain_v and its conductance there."""
    width, length, fingers = unit.unit_tail(TEMPLATE)
    size_text = f"w={width:g}u l={length:g}u ng={fingers}"
    elements = [f"vg g 0 dc {gate_v:.6g}"]
    echoes = []
    for name, drain in (("unit_a", drain_v), ("unit_low_a", drain_v - 0.01),
                        ("unit_high_a", drain_v + 0.01)):
        elements += [f"vd_{name} d_{name} 0 dc {drain:.6g}",
                     f"xm_{name} d_{name} g 0 0 {MOS_MODEL} {size_text}"]
        echoes.append((name, f"-i(vd_{name})"))
    return op_deck("unit tail", corner, [("cornerMOSlv", f"mos_{corner.process}")], elements, echoes)

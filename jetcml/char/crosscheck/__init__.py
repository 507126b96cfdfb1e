# ==============================================================================
# __init__.py    table figures against hand estimates
# ==============================================================================

from ..netlist import devices
from .bias import (BIAS, BIAS_STEP, BIAS_TABLE, BIAS_WINDOWS, CORE_MODELS, DAMPING_LIMIT, DAMPING_STEPS,
                   K_FACTOR, OVERSHOOT_BAND, BiasInputs, _aspect, _device_size, _segments, _walk,
                   beta_multiplier_current, bias_check, bias_corner, bias_inputs, damping,
                   open_loop_deck, overshoot_row, pmos_deck, replica_deck, step_decay,
                   step_overshoot, two_pole_margin, two_pole_overshoot)
from .buffer import (CELLS, CHECK_FIGURES, DUT, FFT_POINTS, PAIR_GATE, RC_DELAY, SLICE_GATE,
                     TAIL_GATE, TOGGLE_ABOVE, Inputs, buffer_sources, check_corner, check_deck,
                     crosscheck, delay_estimate, fine_step, gain_estimate, gate_aspect, load_size,
                     margin_deck, margin_estimate, output_rc, pair_fingers, read_inputs,
                     reference_current, step_rows, supply_bench, supply_rows, supply_run,
                     swing_estimate, tail_estimate, toggle_passes, toggle_rows, wiring_capacitance)
from .common import (FINE_STEP, FINE_SUFFIX, FINE_WINDOWS, LIMITS, LOAD_MODEL, LOAD_TEST_V,
                     MOS_MODEL, TEMPLATE, WINDOWS, WORK, CheckError, Row, compare, load_deck,
                     matches_corner, op_deck, size, table_rows, unit_deck)
from .latch import (BUFFER, FMAX_ABOVE, HOLD_CASE, LATCH_WINDOWS, LATCHES, SEARCH_LINES,
                    divider_step, fmax_rows, latch_check, latch_corner, single_step, without_hold)
from .report import (COLUMNS, PENDING, bound, csv_line, describe, kept_lines, listed_misses,
                     miss_key, write_report)
from .slice import (CLOCK_NETS, CUT_AFTER_MARGIN, MARGIN_BENCHES, SLICE, SLICE_BIAS, SLICE_CURRENT,
                    SLICE_TAILS, SLICE_WINDOWS, at_current, capacitance_deck, clock_edge_estimate,
                    clock_edge_rows, clock_net, net_parts, slice_current_rows, slice_check,
                    through_figure)
from .tap import TAP, TAP_DEVICES, TAP_WINDOWS, gate_deck, tap_check


def __getattr__(name):
    # Load main on first use only. An import of __main__ here would make
    # `python -m jetcml.char.crosscheck` warn that the module is already loaded.
    if name == "main":
        from .__main__ import main
        return main
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")

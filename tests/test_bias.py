# ==============================================================================
# test_bias.py    cml_bias readers, probe netlist and hand estimates
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jetcml import char
from jetcml.char import CharError
from jetcml.char import bias
from jetcml.char import crosscheck as check

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "cml_bias" / "cml_bias.cdl"
TABLE = ROOT / "tables" / "cml_bias.csv"
STEP = 1e-9


def ramp(entry, end=400e-9, step=STEP, low=0.0, high=200.0):
    """A current that rises linearly and reaches high at entry, then stays."""
    times = [index * step for index in range(round(end / step) + 1)]
    return times, [low + (high - low) * min(1.0, time / entry) for time in times]


# ------------------------------------------------------------------ entry time
def test_waveform_that_never_reaches_its_band_fails():
    times, values = ramp(400e-9, high=150.0)
    values = [min(value, 150.0) for value in values]
    with pytest.raises(CharError, match="outside"):
        bias.startup_time(times, values, 200.0)


def test_waveform_that_leaves_its_band_at_the_end_fails():
    times, values = ramp(50e-9)
    values[-1] = 100.0
    with pytest.raises(CharError, match="ends at 100"):
        bias.startup_time(times, values, 200.0)


@pytest.mark.parametrize("entry", [37.3e-9, 120.0e-9, 199.5e-9])
def test_entry_at_a_known_time_is_found_within_one_step(entry):
    # 90% of 200 uA is reached at 0.9 of the rise
    times, values = ramp(entry)
    found = bias.startup_time(times, values, 200.0)
    assert abs(found - 0.9 * entry) <= STEP


def test_an_early_spike_does_not_count():
    times, values = ramp(100e-9)
    values[1] = 5000.0
    assert bias.startup_time(times, values, 200.0) == pytest.approx(90e-9, abs=STEP)


def test_start_after_the_waveform_fails():
    times, values = ramp(10e-9, end=50e-9)
    with pytest.raises(CharError, match="after the waveform"):
        bias.entry_time(times, values, 0.0, 1.0, start=60e-9)


def test_core_that_never_conducts_fails():
    times, values = ramp(10e-9, high=0.01)
    with pytest.raises(CharError, match="no conducting core"):
        bias.startup_time(times, values, 0.01)


# ------------------------------------------------------------------ slowest case
@pytest.mark.parametrize("cases, expected", [((120e-9, 7e-9), (120e-9, 0)),
                                             ((7e-9, 120e-9), (120e-9, 1))])
def test_slower_start_up_is_taken_in_both_orders(cases, expected):
    assert bias.slowest(*cases) == expected


@pytest.mark.parametrize("cases", [(), (1e-9, math.nan), (-1e-9, 2e-9)])
def test_unusable_start_up_times_fail(cases):
    with pytest.raises(CharError):
        bias.slowest(*cases)


# ------------------------------------------------------------------ settling
def settle_wave(before, after, entry, step_at=400e-9, end=600e-9):
    """Flat at before, then a decay to after that enters its 1% band at step_at + entry."""
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    band = 0.01 * abs(after)
    start = after + 2 * (before - after) if before != after else after + 10 * band
    values = []
    for time in times:
        if time <= step_at + 1e-15:
            values.append(before)
        else:
            share = min(1.0, (time - step_at) / entry)
            # linear from start to the band edge at entry, then on to after
            edge = after + band if start > after else after - band
            values.append(start + (edge - start) * share if share < 1.0 else
                          edge + (after - edge) * min(1.0, (time - step_at - entry) / entry))
    return times, values


def test_settling_enters_the_band_at_a_known_time():
    times, values = settle_wave(0.36, 0.40, 12e-9)
    assert bias.settle_time(times, values, 0.36, 0.40, 400e-9) == pytest.approx(12e-9, abs=STEP)


def test_settling_that_never_ends_fails():
    times, values = settle_wave(0.36, 0.40, 12e-9)
    values = values[:-1] + [0.45]
    with pytest.raises(CharError, match="outside"):
        bias.settle_time(times, values, 0.36, 0.40, 400e-9)


def test_step_from_an_unsettled_state_fails():
    times, values = settle_wave(0.36, 0.40, 12e-9)
    values = [0.30 if 395e-9 < time < 400e-9 else value for time, value in zip(times, values)]
    with pytest.raises(CharError, match="before the step"):
        bias.settle_time(times, values, 0.36, 0.40, 400e-9)


@pytest.mark.parametrize("before, after", [(0.0, 0.4), (0.36, math.nan)])
def test_settling_without_a_band_fails(before, after):
    times, values = settle_wave(0.36, 0.40, 12e-9)
    with pytest.raises(CharError, match="gives no band"):
        bias.settle_time(times, values, before, after, 400e-9)


# ------------------------------------------------------------------ line
@pytest.mark.parametrize("low, high, expected", [(163.7, 175.7, -3.819), (164.0, 177.0, 3.996)])
def test_larger_change_is_taken_in_both_orders(low, high, expected):
    assert bias.larger_change(170.2, low, high) == pytest.approx(expected, abs=1e-3)
    assert bias.larger_change(170.2, high, low) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("nominal, low, high", [(0.0, 1.0, 2.0), (170.2, math.nan, 175.0),
                                                (-5.0, 1.0, 2.0)])
def test_unusable_line_currents_fail(nominal, low, high):
    with pytest.raises(CharError):
        bias.larger_change(nominal, low, high)


def test_line_sign_and_size_by_hand_on_the_table():
    _, rows = char.read_table(TABLE)
    for row in rows.values():
        # channel-length modulation: a higher supply gives more current
        assert row["itail_high_ua"] > row["itail_ua"] > row["itail_low_ua"]
        by_hand = max(row["itail_ua"] - row["itail_low_ua"], row["itail_high_ua"] - row["itail_ua"])
        # the table holds four digits, which leave 0.05 points in the difference
        assert row["line_pct"] == pytest.approx(by_hand / row["itail_ua"] * 100, abs=0.05)


# ------------------------------------------------------------------ figures
LOG = "\n".join(f"{name} = {value}" for name, value in [
    ("itail_ua", 170.0), ("replica_swing_mv", 316.0), ("supply_ua", 463.0), ("vbn_v", 0.389),
    ("vbp_v", 0.359), ("itail_low_ua", 163.7), ("itail_high_ua", 175.7), ("follow_low_ua", 142.0),
    ("follow_high_ua", 196.0), ("vbn_step_v", 0.390), ("vbp_step_v", 0.401), ("step_at_s", 4e-7)])


def write_waves(folder, ramp_entry=100e-9, zero_entry=10e-9):
    ramp_folder, zero_folder = folder / "bias", folder / "bias_zero"
    ramp_folder.mkdir(parents=True)
    zero_folder.mkdir(parents=True)
    times, current = ramp(ramp_entry, end=600e-9, high=170.0)
    _, vbn = settle_wave(0.389, 0.390, 5e-9)
    _, vbp = settle_wave(0.359, 0.401, 20e-9)
    lines = ["time itail v(vbn) v(vbp)"]
    lines += [f"{t:.9e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(times, current, vbn, vbp)]
    (ramp_folder / bias.RAMP).write_text("\n".join(lines) + "\n")
    times, current = ramp(zero_entry, high=170.0)
    lines = ["time itail"] + [f"{t:.9e} {a:.6e}" for t, a in zip(times, current)]
    (zero_folder / bias.ZERO).write_text("\n".join(lines) + "\n")
    return ramp_folder, zero_folder


def test_figures_from_log_and_waveforms(tmp_path):
    found = bias.figures(LOG, *write_waves(tmp_path))
    assert found["startup_ramp_ns"] == pytest.approx(90.0, abs=1.0)
    assert found["startup_zero_ns"] == pytest.approx(9.0, abs=1.0)
    assert found["startup_ns"] == found["startup_ramp_ns"]
    assert found["settle_ns"] == pytest.approx(20.0, abs=1.0)
    assert found["line_pct"] == pytest.approx(3.706, abs=1e-3)
    assert found["line_follow_pct"] == pytest.approx(16.47, abs=1e-2)


def test_zero_current_start_can_be_the_slower(tmp_path):
    found = bias.figures(LOG, *write_waves(tmp_path, ramp_entry=20e-9, zero_entry=150e-9))
    assert found["startup_ns"] == found["startup_zero_ns"] == pytest.approx(135.0, abs=1.0)


def test_core_that_never_starts_fails_the_rows_on_the_run_length(tmp_path):
    ramp_folder, zero_folder = write_waves(tmp_path)
    path = ramp_folder / bias.RAMP
    lines = path.read_text().splitlines()
    # a tail current that stays near zero for the whole ramp run
    cut = [lines[0]] + [" ".join([words[0], "3.6e-03"] + words[2:]) for words in
                        (line.split() for line in lines[1:])]
    path.write_text("\n".join(cut) + "\n")
    found = bias.figures(LOG, ramp_folder, zero_folder)
    assert found["startup_reached"] == 0.0
    assert found["startup_ns"] == found["startup_ramp_ns"] == pytest.approx(600.0)
    assert found["settle_reached"] == 0.0
    assert found["settle_ns"] == pytest.approx(200.0)
    assert found["startup_ns"] > 200.0 and found["settle_ns"] > 50.0


def test_reached_flags_of_a_working_cell(tmp_path):
    found = bias.figures(LOG, *write_waves(tmp_path))
    assert found["startup_reached"] == found["settle_reached"] == 1.0


def test_missing_waveform_fails(tmp_path):
    ramp_folder, zero_folder = write_waves(tmp_path)
    (zero_folder / bias.ZERO).unlink()
    with pytest.raises(CharError, match="missing"):
        bias.figures(LOG, ramp_folder, zero_folder)


def test_garbled_waveform_line_fails(tmp_path):
    ramp_folder, zero_folder = write_waves(tmp_path)
    path = ramp_folder / bias.RAMP
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharError, match="garbled"):
        bias.figures(LOG, ramp_folder, zero_folder)


@pytest.mark.parametrize("old, new", [("itail_ua = 170.0", ""), ("vbn_v = 0.389", "vbn_v = 0.3x9")])
def test_missing_or_garbled_printed_figure_fails(tmp_path, old, new):
    with pytest.raises(CharError, match="missing|garbled"):
        bias.figures(LOG.replace(old, new), *write_waves(tmp_path))


def test_command_without_signoff_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "jetcml.char.bias"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr


# ------------------------------------------------------------------ probe netlist
def test_probe_netlist_of_the_schematic():
    text, found = bias.probe_netlist(CDL.read_text())
    assert found["load"] == found["startup_p"] == found["startup_n"] == found["core"] == 1
    assert found["core_names"] == ["XMN1"]
    assert text.startswith(".subckt cml_bias_probe VBN VBP VDD VSS VBPL")
    assert "XMRL REP vbpl VDD VDD" in text
    assert "XMC VDD VBP VDD VDD" in text


def test_probe_netlist_without_a_start_up_branch_fails():
    text = "\n".join(line for line in CDL.read_text().splitlines() if not line.startswith("XMS"))
    with pytest.raises(CharError, match="startup_p, startup_n"):
        bias.probe_netlist(text)


def test_probe_netlist_of_other_ports_fails():
    text = CDL.read_text().replace(".SUBCKT cml_bias VBN VBP VDD VSS", ".SUBCKT cml_bias VBN VDD VSS")
    with pytest.raises(CharError, match="has the ports"):
        bias.probe_netlist(text)


# ------------------------------------------------------------------ hand estimates
def test_beta_multiplier_current_by_hand():
    # K = 4: I = 0.5 / (beta R^2), beta = gm^2 / (2 Id) = 2.596e-4 A/V^2
    current = check.beta_multiplier_current(4, 51.1e-6, 5.03e-6, 17096.0)
    assert current == pytest.approx(0.5 / (51.1e-6 ** 2 / (2 * 5.03e-6) * 17096.0 ** 2), rel=1e-9)
    assert current == pytest.approx(6.59e-6, rel=2e-3)
    # twice the resistance gives a quarter of the current
    assert check.beta_multiplier_current(4, 51.1e-6, 5.03e-6, 2 * 17096.0) == pytest.approx(current / 4)


@pytest.mark.parametrize("args", [(1, 51e-6, 5e-6, 17e3), (4, 0.0, 5e-6, 17e3), (4, 51e-6, -5e-6, 17e3)])
def test_unusable_core_operating_point_fails(args):
    with pytest.raises(CharError, match="not usable"):
        check.beta_multiplier_current(*args)


@pytest.mark.parametrize("ratio, passes", [(1.199, False), (1.20, True), (2.0, True), (2.001, False)])
def test_tail_window_edges(ratio, passes):
    assert check.compare("tt", "itail_ua", 100.0, 100.0 * ratio, check.BIAS_WINDOWS).passed is passes


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_in_the_tail_estimate_fails(factor):
    assert not check.compare("tt", "itail_ua", 170.2, 270.2 * factor, check.BIAS_WINDOWS).passed


def test_current_falling_with_supply_fails_the_line_sign():
    assert check.compare("tt", "line_sign", 163.7, 175.7, check.BIAS_WINDOWS).passed
    assert not check.compare("tt", "line_sign", 175.7, 163.7, check.BIAS_WINDOWS).passed


# ------------------------------------------------------------------ phase margin
@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.78, 1.5])
def test_damping_inverts_the_two_pole_margin(zeta):
    assert check.damping(check.two_pole_margin(zeta)) == pytest.approx(zeta, rel=1e-6)


def test_two_pole_overshoot_by_hand():
    # 45 degrees: zeta 0.42, overshoot exp(-pi 0.42 / sqrt(1 - 0.42^2)) = 23%
    assert check.two_pole_overshoot(45.0) == pytest.approx(23.3, abs=0.3)
    assert check.two_pole_overshoot(76.4) == 0.0


@pytest.mark.parametrize("margin", [0.0, 90.0, math.nan, -10.0])
def test_margin_outside_its_range_fails(margin):
    with pytest.raises(CharError, match="outside 0 to 90"):
        check.damping(margin)


def step_wave(first, ratio, edge=21e-9):
    """Deviation first at the edge, then the other sign at ratio of it, then settled."""
    times = [edge + index * 1e-9 for index in range(40)]
    values = [0.4] * len(times)
    values[0] = 0.4 + first
    values[3] = 0.4 - ratio * first
    return times, values


@pytest.mark.parametrize("first", [5e-3, -5e-3])
def test_step_overshoot_in_both_senses(first):
    times, values = step_wave(first, 0.25)
    assert check.step_overshoot(times, values, 21e-9) == pytest.approx(25.0)


def test_step_overshoot_takes_the_largest_deviation_in_both_orders():
    times = [21e-9 + index * 1e-9 for index in range(20)]
    rising = [0.4, 0.404, 0.406, 0.399, 0.4] + [0.4] * 15
    falling = [0.4, 0.396, 0.394, 0.401, 0.4] + [0.4] * 15
    assert check.step_overshoot(times, rising, 21e-9) == pytest.approx(100 / 6)
    assert check.step_overshoot(times, falling, 21e-9) == pytest.approx(100 / 6)


def test_flat_step_fails():
    times = [21e-9 + index * 1e-9 for index in range(10)]
    with pytest.raises(CharError, match="does not move"):
        check.step_overshoot(times, [0.4] * 10, 21e-9)


def test_step_decay_by_hand():
    times = [index * 0.1e-9 for index in range(2000)]
    values = [0.4 + 5e-3 * math.exp(-time / 4e-9) for time in times]
    assert check.step_decay(times, values, 0.0) == pytest.approx(4e-9, abs=0.1e-9)


@pytest.mark.parametrize("measured, passes", [(0.0, True), (21.98, True), (22.0, False)])
def test_overshoot_band_edges(measured, passes):
    row = check.overshoot_row("tt", 69.03, measured)
    assert row.estimate == pytest.approx(1.98, abs=0.01)
    assert row.passed is (measured <= row.estimate + check.OVERSHOOT_BAND)


def test_margin_that_the_step_contradicts_fails():
    # a 35% overshoot is a margin near 35 degrees, not the 69 of the table
    assert not check.overshoot_row("tt", 69.03, 35.0).passed
    # and a clean step contradicts a margin of 30 degrees
    assert not check.overshoot_row("tt", 30.0, 1.8).passed


# ------------------------------------------------------------------ resistor chains
def test_series_segments_are_followed():
    text = ("* chain\n.subckt cell A B\nXR1 A N1 VSS rppd w=0.5u l=11u b=0\n"
            "XR2 N2 N1 VSS rppd w=0.5u l=11u b=0\nXR3 N2 B VSS rppd w=0.5u l=11u b=0\n.ends\n")
    found = char.netlist.devices(text, "chain", "cell")
    assert check._segments(found, "a", "b", "chain") == [(0.5e-6, 11e-6, 0)] * 3


def test_branching_resistor_net_fails():
    text = ("* chain\n.subckt cell A B\nXR1 A N1 VSS rppd w=0.5u l=11u b=0\n"
            "XR2 N1 B VSS rppd w=0.5u l=11u b=0\nXR3 N1 B VSS rppd w=0.5u l=11u b=0\n.ends\n")
    found = char.netlist.devices(text, "chain", "cell")
    with pytest.raises(CharError, match="meets 2"):
        check._segments(found, "a", "b", "chain")


def test_core_resistor_is_the_rsil_and_rppd_chain():
    found = char.netlist.devices(CDL.read_text(), str(CDL), "cml_bias")
    chain = check._walk(found, "ns", "vss", "cdl", check.CORE_MODELS)
    assert [piece[0] for piece in chain] == ["rsil"] * 8 + ["rppd"]
    assert [piece[1] for piece in chain] == pytest.approx([0.5e-6] * 9)
    assert [piece[2] for piece in chain] == pytest.approx([87.75e-6] * 8 + [5.89e-6])
    # R1 is not of one model, so a walk on rsil alone stops at the rppd piece
    with pytest.raises(CharError, match="meets 0 rsil pieces"):
        check._segments(found, "ns", "vss", "cdl", "rsil")


def test_mixed_chain_keeps_each_piece_s_model():
    text = ("* chain\n.subckt cell A B\nXR1 A N1 VSS rsil w=0.5u l=20u b=0\n"
            "XR2 N1 B VSS rppd w=0.5u l=2u b=0\n.ends\n")
    found = char.netlist.devices(text, "chain", "cell")
    forward = check._walk(found, "a", "b", "chain", ("rsil", "rppd"))
    assert [piece[0] for piece in forward] == ["rsil", "rppd"]
    assert [piece[2] for piece in forward] == pytest.approx([20e-6, 2e-6])
    backward = check._walk(found, "b", "a", "chain", ("rppd", "rsil"))
    assert [piece[0] for piece in backward] == ["rppd", "rsil"]
    assert [piece[2] for piece in backward] == pytest.approx([2e-6, 20e-6])


def test_schematic_ratios():
    found = char.netlist.devices(CDL.read_text(), str(CDL), "cml_bias")
    core = check._aspect(found, "sg13_lv_nmos", "ng", ("ng", "vss"), "cdl")
    assert check._aspect(found, "sg13_lv_nmos", "ng", ("y", "ns"), "cdl") / core == pytest.approx(4)
    assert len(check._segments(found, "vdd", "vss", "cdl", "rhigh")) == 15


def test_bias_table_without_a_column_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    columns = lines[1].split(",")
    drop = columns.index("core_gm_us")
    cut = [lines[0]] + [",".join(word for index, word in enumerate(line.split(",")) if index != drop)
                        for line in lines[1:]]
    table = tmp_path / "cml_bias.csv"
    table.write_text("\n".join(cut) + "\n")
    with pytest.raises(CharError, match="has no core_gm_us"):
        check.bias_inputs(table, ["tt"], CDL)

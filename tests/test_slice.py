# ==============================================================================
# test_slice.py    tail margins and probe netlist of the slice bench
# ==============================================================================

from pathlib import Path

import pytest

from jetcml.char import CharError
from jetcml.char import slice as bench

LOG = """
crossing xclkr_tail 6.005e-09 0.4551 0.3897
crossing xclkp_tail 6.005e-09 0.4549 0.3897
crossing xrm_tail 6.316e-09 0.4282 0.3893
crossing xrs_tail 6.128e-09 0.4208 0.3888
crossing xpm_tail 6.695e-09 0.4011 0.3891
crossing xps_tail 6.184e-09 0.4006 0.3889
swing_r_mv = 380.1
swing_p_mv = 275.3
divide_r_mv = 380.1
divide_p_mv = 275.3
supply_ua = 1409
bias_ua = 464.4
buf_ua = 378.0
buf_r_ua = 189.0
buf_p_ua = 189.0
divider_r_ua = 381.9
divider_p_ua = 374.1
vbn_v = 0.3894
vbp_v = 0.3587
vds_xclkr_tail = 0.4412
vds_xclkp_tail = 0.4410
clock_r_high_v = 0.35
clock_r_low_v = -0.35
clock_p_high_v = 0.34
clock_p_low_v = -0.34
vds_xrm_tail = 0.4203
vds_xrs_tail = 0.4198
vds_xpm_tail = 0.3987
vds_xps_tail = 0.3991
"""
VDSS = {"xclkr_tail": 0.136, "xclkp_tail": 0.136, "xrm_tail": 0.136, "xrs_tail": 0.136, "xpm_tail": 0.136,
        "xps_tail": 0.136, "xclkr_tail_dc": 0.136, "xclkp_tail_dc": 0.136}


# ------------------------------------------------------------------ least margin
@pytest.mark.parametrize("found, expected", [
    ({"xclkr_tail": 319.0, "xrm_tail": 292.0, "xps_tail": 264.6}, (264.6, "xps_tail")),
    ({"xps_tail": 264.6, "xrm_tail": 292.0, "xclkr_tail": 319.0}, (264.6, "xps_tail")),
    ({"xrm_tail": -12.0, "xps_tail": 264.6}, (-12.0, "xrm_tail")),
    ({"xps_tail": 264.6, "xrm_tail": -12.0}, (-12.0, "xrm_tail")),
])
def test_least_margin_and_its_cell_in_both_orders(found, expected):
    assert bench.least(found) == expected


def test_no_margin_fails():
    with pytest.raises(CharError, match="no margin"):
        bench.least({})


def test_figures_name_the_cell_of_the_least_margin(tmp_path):
    times = ramp_times(6.0e-9, 10.0e-9, 2)
    columns = {f"clock_{name}": clock_wave(times, 200e-12, 150e-12) for name in bench.CLOCKS}
    found = bench.figures(LOG, VDSS, write_clock(tmp_path / "clock.txt", columns, times=times))
    assert found["tail_margin_mv"] == pytest.approx((0.4006 - 0.136) * 1e3)
    assert list(bench.TAILS)[int(found["margin_tail"])] == "xps_tail"
    assert found["margin_xclkr_tail_mv"] == pytest.approx((0.4412 - 0.136) * 1e3)
    assert found["margin_dc_xclkr_tail_mv"] == pytest.approx((0.4412 - 0.136) * 1e3)
    assert found["balance_margin_mv"] == pytest.approx((0.4410 - 0.136) * 1e3)


def clock_record(tmp_path):
    times = ramp_times(6.0e-9, 10.0e-9, 2)
    columns = {f"clock_{name}": clock_wave(times, 200e-12, 150e-12) for name in bench.CLOCKS}
    return write_clock(tmp_path / "clock.txt", columns, times=times)


@pytest.mark.parametrize("crossing, balance, expected", [(0.3900, 0.2766, 0.2766), (0.2766, 0.3900, 0.2766)])
def test_clock_buffer_margin_is_the_lesser_of_crossing_and_balance_in_both_orders(tmp_path, crossing, balance,
                                                                                  expected):
    log = LOG.replace("crossing xclkp_tail 6.005e-09 0.4549", f"crossing xclkp_tail 6.005e-09 {crossing}")
    log = log.replace("vds_xclkp_tail = 0.4410", f"vds_xclkp_tail = {balance}")
    found = bench.figures(log, VDSS, clock_record(tmp_path))
    assert found["margin_xclkp_tail_mv"] == pytest.approx((expected - 0.136) * 1e3)
    assert found["tail_margin_mv"] == pytest.approx((expected - 0.136) * 1e3)
    assert list(bench.TAILS)[int(found["margin_tail"])] == "xclkp_tail"


@pytest.mark.parametrize("vds, passes", [(0.2359, False), (0.2361, True)])
def test_balance_margin_just_past_100_mv(tmp_path, vds, passes):
    log = LOG.replace("vds_xclkr_tail = 0.4412", f"vds_xclkr_tail = {vds}")
    found = bench.figures(log, VDSS, clock_record(tmp_path))
    assert (found["balance_margin_mv"] >= 100) == passes


def test_balance_without_its_vdss_fails(tmp_path):
    vdss = {name: value for name, value in VDSS.items() if name != "xclkp_tail_dc"}
    with pytest.raises(CharError, match="no vdss for xclkp_tail_dc"):
        bench.figures(LOG, vdss, clock_record(tmp_path))


def test_balance_points_take_vbn_and_each_buffer_drain():
    assert bench.balance_points(LOG) == {"xclkr_tail_dc": (0.3894, 0.4412), "xclkp_tail_dc": (0.3894, 0.4410)}


def test_balance_point_missing_from_the_log_fails():
    with pytest.raises(CharError):
        bench.balance_points(LOG.replace("vds_xclkp_tail = 0.4410\n", ""))


@pytest.mark.parametrize("r, p, least", [(380.1, 275.3, 275.3), (275.3, 380.1, 275.3), (0.0, 275.3, 0.0),
                                          (275.3, 0.0, 0.0)])
def test_divide_figure_is_the_lesser_divider_in_both_orders(tmp_path, r, p, least):
    times = ramp_times(6.0e-9, 10.0e-9, 2)
    columns = {f"clock_{name}": clock_wave(times, 200e-12, 150e-12) for name in bench.CLOCKS}
    log = LOG.replace("divide_r_mv = 380.1", f"divide_r_mv = {r}").replace("divide_p_mv = 275.3", f"divide_p_mv = {p}")
    found = bench.figures(log, VDSS, write_clock(tmp_path / "clock.txt", columns, times=times))
    assert found["divide_mv"] == least


@pytest.mark.parametrize("line", ["divide_r_mv = 380.1", "divide_p_mv = 275.3"])
def test_divide_line_missing_or_garbled_fails(tmp_path, line):
    times = ramp_times(6.0e-9, 10.0e-9, 2)
    columns = {f"clock_{name}": clock_wave(times, 200e-12, 150e-12) for name in bench.CLOCKS}
    clock = write_clock(tmp_path / "clock.txt", columns, times=times)
    for log in (LOG.replace(line + "\n", ""), LOG.replace(line, line.split("=")[0] + "= 3x0")):
        with pytest.raises(CharError):
            bench.figures(log, VDSS, clock)


def test_tail_missing_from_the_log_fails():
    log = "\n".join(line for line in LOG.splitlines() if "xrs_tail" not in line)
    with pytest.raises(CharError, match="no crossing for xrs_tail"):
        bench.crossings(log)


@pytest.mark.parametrize("old, new", [("0.4282 0.3893", "0.42x2 0.3893"),
                                      ("0.4282 0.3893", "0.4282"),
                                      ("0.4282 0.3893", "nan 0.3893")])
def test_garbled_crossing_line_fails(old, new):
    with pytest.raises(CharError, match="garbled|not finite"):
        bench.crossings(LOG.replace(old, new))


def test_crossing_printed_twice_fails():
    with pytest.raises(CharError, match="twice"):
        bench.crossings(LOG + "crossing xps_tail 6.2e-09 0.4 0.39\n")


def test_unknown_tail_fails():
    with pytest.raises(CharError, match="unknown tail"):
        bench.crossings(LOG + "crossing xq_tail 6.2e-09 0.4 0.39\n")


# ------------------------------------------------------------------ probe netlist
NETLIST = """* slice
.subckt jetcml_slice A VBN VDD VSS
X0 xclkr_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X1 VSS VBN xclkr_tail VSS sg13_lv_nmos w=1.5u l=0.3u
X7 xclkp_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X2 xrm_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X3 xrs_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X4 xpm_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X5 xps_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X6 A VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
.ends
"""


def test_probe_netlist_meters_every_tail():
    text, counts = bench.probe_netlist(NETLIST)
    assert counts == {"xclkr_tail": 2, "xclkp_tail": 1, "xrm_tail": 1, "xrs_tail": 1, "xpm_tail": 1, "xps_tail": 1}
    assert "X1 xclkr_tail_source VBN xclkr_tail VSS" in text
    assert "X6 A VBN VSS VSS" in text
    assert "vtail_xclkr xclkr_tail_source vss 0" in text
    assert text.startswith(".subckt jetcml_slice_probe A VBN VDD VSS")


def test_probe_netlist_without_a_tail_fails():
    with pytest.raises(CharError, match="no tail device on xps_tail"):
        bench.probe_netlist(NETLIST.replace("X5 xps_tail", "X5 other"))


# ------------------------------------------------------------------ own bench of the cell
def test_margin_bench_is_set_to_the_slice_current():
    from jetcml.char import crosscheck as check

    text = "islice_r vdd vbn_r 230u\n.param rep_current = 230u\n"
    assert check.at_current(text, 187.0) == "islice_r vdd vbn_r 187u\n.param rep_current = 187u\n"
    with pytest.raises(CharError, match="no 230u"):
        check.at_current("islice vdd vbn 200u\n", 187.0)


CUT_DECK = """* bench
.control
op
set tail_margin_mv = "$&margin"
tran 0.25p 16n
echo "tail_margin_mv = $tail_margin_mv"
.endc
.end
"""


def test_margin_bench_is_cut_after_its_margin():
    from jetcml.char import crosscheck as check

    assert check.through_figure(CUT_DECK, "tail_margin_mv") == (
        '* bench\n.control\nop\nset tail_margin_mv = "$&margin"\n'
        'echo "tail_margin_mv = $tail_margin_mv"\n.endc\n.end\n')


@pytest.mark.parametrize("text, says", [
    (CUT_DECK.replace("set tail_margin_mv", "set margin_mv"), "0 times"),
    (CUT_DECK.replace("op\n", 'op\nset tail_margin_mv = "0"\n'), "2 times"),
    (CUT_DECK.replace(".control\n", ""), "outside its one control block"),
    ("* bench\n" + 'set tail_margin_mv = "1"\n' + CUT_DECK.replace('set tail_margin_mv = "$&margin"\n', ""),
     "outside its one control block"),
])
def test_margin_bench_without_one_margin_line_fails(text, says):
    from jetcml.char import crosscheck as check

    with pytest.raises(CharError, match=says):
        check.through_figure(text, "tail_margin_mv")


def test_committed_buffer_bench_is_cut_before_its_transients():
    from jetcml.char import crosscheck as check

    assert check.CUT_AFTER_MARGIN == ("benches/buf.sp",)
    text = Path("benches/buf.sp").read_text()
    cut = check.through_figure(text, "tail_margin_mv")
    assert "tran" not in cut.split(".control", 1)[1] and "ac lin" not in cut
    assert cut.count("\nop\n") == 2 and cut.endswith('echo "tail_margin_mv = $tail_margin_mv"\n.endc\n.end\n')


@pytest.mark.parametrize("own, passes", [(264.0, True), (2 * 265.0, False), (265.0 / 2, False)])
def test_slice_margin_window_catches_a_factor_of_two(own, passes):
    from jetcml.char import crosscheck as check

    assert check.compare("tt", "tail_margin_mv", 264.6, own, check.SLICE_WINDOWS,
                         signed=True).passed is passes


# ------------------------------------------------------------------ slice currents
SLICE_ROW = {"buf_ua": 377.7, "divider_r_ua": 381.9, "divider_p_ua": 374.1, "bias_ua": 464.4,
             "vbn_v": 0.3894, "vbp_v": 0.3587}
BIAS_ROW = {"supply_ua": 464.5, "vbn_v": 0.3894, "vbp_v": 0.3591}
UNIT_UA = {"xclkr_tail": 188.8, "xclkp_tail": 188.9, "xrm_tail": 191.2, "xrs_tail": 190.6, "xpm_tail": 187.3,
           "xps_tail": 186.9}


def current_rows(row=SLICE_ROW, bias=BIAS_ROW, unit=UNIT_UA):
    from jetcml.char import crosscheck as check

    return {found.figure: found for found in check.slice_current_rows("tt", row, bias, unit)}


def test_slice_currents_agree_with_unit_tails_and_the_bias_table():
    found = current_rows()
    assert set(found) == {"buf_ua", "divider_r_ua", "divider_p_ua", "bias_ua", "vbn_v", "vbp_v"}
    assert all(row.passed for row in found.values())
    assert found["divider_r_ua"].estimate == pytest.approx(381.8)


@pytest.mark.parametrize("figure", ["buf_ua", "divider_r_ua", "divider_p_ua", "bias_ua", "vbn_v",
                                    "vbp_v"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_slice_current_window_catches_a_factor_of_two(figure, factor):
    row = dict(SLICE_ROW, **{figure: SLICE_ROW[figure] * factor})
    assert not current_rows(row=row)[figure].passed


def test_one_tail_in_place_of_two_fails():
    row = dict(SLICE_ROW, divider_p_ua=SLICE_ROW["divider_p_ua"] / 2)
    assert not current_rows(row=row)["divider_p_ua"].passed


def test_slice_current_just_past_its_window_fails():
    from jetcml.char import crosscheck as check

    low, high = check.SLICE_WINDOWS["buf_ua"]
    assert not current_rows(row=dict(SLICE_ROW, buf_ua=377.7 / (low - 0.001)))["buf_ua"].passed
    assert not current_rows(row=dict(SLICE_ROW, buf_ua=377.7 / (high + 0.001)))["buf_ua"].passed


def test_slice_current_without_a_unit_tail_fails():
    unit = {tail: value for tail, value in UNIT_UA.items() if tail != "xrs_tail"}
    with pytest.raises(CharError, match="no unit current for xrs_tail"):
        current_rows(unit=unit)


def test_slice_figure_missing_from_the_bias_table_fails():
    with pytest.raises(CharError, match="holds no vbp_v"):
        current_rows(bias={"supply_ua": 464.5, "vbn_v": 0.3894})


def test_slice_current_of_nan_fails():
    with pytest.raises(CharError, match="not a positive number"):
        current_rows(row=dict(SLICE_ROW, bias_ua=float("nan")))


# ------------------------------------------------------------------ listed misses
def test_pending_row_lists_a_check_miss(tmp_path):
    from jetcml.char import crosscheck as check

    pending = tmp_path / "pending"
    pending.write_text("jetcml:routed  no block\nplan:check:jetcml_slice/ss/tail_margin_mv  the p divider stops\n")
    row = check.compare("ss", "tail_margin_mv", 51.74, 89.56, check.SLICE_WINDOWS, signed=True)
    assert not row.passed
    assert check.miss_key("jetcml_slice", row) in check.listed_misses(pending)
    other = check.compare("tt", "tail_margin_mv", 51.74, 89.56, check.SLICE_WINDOWS, signed=True)
    assert check.miss_key("jetcml_slice", other) not in check.listed_misses(pending)


def test_pending_row_without_reason_or_file_fails(tmp_path):
    from jetcml.char import crosscheck as check

    pending = tmp_path / "pending"
    pending.write_text("plan:check:jetcml_slice/ss/tail_margin_mv\n")
    with pytest.raises(CharError, match="gives no reason"):
        check.listed_misses(pending)
    with pytest.raises(CharError, match="missing"):
        check.listed_misses(tmp_path / "none")


# ------------------------------------------------------------------ clock edges
LOW, HIGH = -0.35, 0.35


def ramp_times(start, stop, steps):
    """Uneven time steps: 1, 3 and 2 ps in turn."""
    times, at, pattern = [], start, (1e-12, 3e-12, 2e-12)
    while at < stop:
        times.append(at)
        at += pattern[len(times) % 3] * steps
    return times


def clock_wave(times, rise, fall, peak=HIGH):
    """A clock that rises at 6.2 ns and falls at 6.7 ns with linear edges whose
    10 to 90% times are rise and fall, topping out at peak."""
    values = []
    for time in times:
        up = min(max((time - 6.2e-9) / (rise / 0.8), 0.0), 1.0)
        down = min(max((time - 6.7e-9) / (fall / 0.8), 0.0), 1.0)
        level = LOW + (peak - LOW) * up
        values.append(level - (level - LOW) * down)
    return values


def write_clock(path, columns, lines=None, times=None):
    times = times or ramp_times(6.0e-9, 7.2e-9, 1)
    names = list(columns)
    text = ["time " + " ".join(names)]
    text += [f"{time:.6e} " + " ".join(f"{columns[name][index]:.6e}" for name in names)
             for index, time in enumerate(times)] if lines is None else lines
    path.write_text("\n".join(text) + "\n")
    return path


def test_ramp_of_known_edge_reads_within_one_ps():
    times = ramp_times(6.0e-9, 7.2e-9, 1)
    found = bench.clock_edges(times, clock_wave(times, 200e-12, 150e-12), LOW, HIGH, 6.0e-9, 7.2e-9)
    assert found["rise"] == pytest.approx(200e-12, abs=1e-12)
    assert found["fall"] == pytest.approx(150e-12, abs=1e-12)


def test_clock_that_never_reaches_ninety_percent_fails():
    times = ramp_times(6.0e-9, 7.2e-9, 1)
    values = clock_wave(times, 200e-12, 150e-12, peak=LOW + 0.85 * (HIGH - LOW))
    with pytest.raises(CharError, match="90%"):
        bench.clock_edges(times, values, LOW, HIGH, 6.0e-9, 7.2e-9)


def test_clock_edge_cut_off_by_the_record_fails():
    times = ramp_times(6.0e-9, 6.34e-9, 1)
    with pytest.raises(CharError, match="never reaches 90%"):
        bench.clock_edges(times, clock_wave(times, 200e-12, 150e-12), LOW, HIGH, 6.0e-9, 7.2e-9)


def test_clock_levels_that_do_not_rise_fail():
    times = ramp_times(6.0e-9, 7.2e-9, 1)
    with pytest.raises(CharError, match="do not rise"):
        bench.clock_edges(times, clock_wave(times, 200e-12, 150e-12), HIGH, LOW, 6.0e-9, 7.2e-9)


@pytest.mark.parametrize("slow", ["r", "p"])
def test_slower_divider_clock_is_the_slice_edge_in_both_orders(tmp_path, slow):
    times = ramp_times(6.0e-9, 7.2e-9, 1)
    columns = {f"clock_{name}": clock_wave(times, 240e-12 if name == slow else 180e-12, 150e-12)
               for name in bench.CLOCKS}
    path = write_clock(tmp_path / "clock.txt", columns)
    found = bench.clock_figures(path, {name: (LOW, HIGH) for name in bench.CLOCKS},
                                window=(6.0e-9, 7.2e-9))
    assert found["clock_edge_ps"] == pytest.approx(240.0, abs=1.0)
    assert found[f"clock_edge_{slow}_ps"] == pytest.approx(240.0, abs=1.0)


def test_clock_record_without_a_column_fails(tmp_path):
    times = ramp_times(6.0e-9, 7.2e-9, 1)
    path = write_clock(tmp_path / "clock.txt", {"clock_r": clock_wave(times, 200e-12, 150e-12)})
    with pytest.raises(CharError, match="clock_p"):
        bench.clock_figures(path, {name: (LOW, HIGH) for name in bench.CLOCKS})


def test_garbled_clock_line_fails(tmp_path):
    path = write_clock(tmp_path / "clock.txt", {"clock_r": [], "clock_p": []},
                       lines=["6.0e-09 -0.35 -0.35", "6.1e-09 -0.3x -0.35"])
    with pytest.raises(CharError, match="garbled"):
        bench.clock_figures(path, {name: (LOW, HIGH) for name in bench.CLOCKS})


def test_missing_clock_record_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        bench.clock_figures(tmp_path / "clock.txt", {name: (LOW, HIGH) for name in bench.CLOCKS})


# ------------------------------------------------------------------ clock net estimate
CLOCK_NETLIST = """* slice
.subckt jetcml_slice CLK CKR CKR_N CKP CKP_N RM_CK RS_CK_N RM_CK_N RS_CK PM_CK PS_CK_N VDD VSS
X1 CKR CLK xclkr_tail VSS sg13_lv_nmos w=1.3u l=0.13u
X2 xclkr_tail CLK CKR VSS sg13_lv_nmos w=1.3u l=0.13u
X3 CKR VDD VDD rppd l=3.1u w=0.5u
X4 track RM_CK tail VSS sg13_lv_nmos w=1.3u l=0.13u
X5 hold RS_CK_N tail2 VSS sg13_lv_nmos w=1.3u l=0.13u
X6 CKP VDD VDD rppd l=3.1u w=0.5u
X7 track2 PM_CK tail3 VSS sg13_lv_nmos w=1.3u l=0.13u
Cw0 CKR VSS 1e-15
Cw1 CKR CKR_N 2e-16
Cw2 RM_CK RM_CK_N 1e-16
Cw3 CKR RS_CK_N 5e-16
Cw4 CKP VSS 3e-16
.ends
"""


def test_clock_net_holds_gates_drains_load_and_wiring():
    from jetcml.char import crosscheck as check

    terminals, load, wiring = check.clock_net(CLOCK_NETLIST, "r")
    assert terminals == [("x1", "sg13_lv_nmos", 0), ("x2", "sg13_lv_nmos", 2),
                         ("x4", "sg13_lv_nmos", 1), ("x5", "sg13_lv_nmos", 1)]
    assert load.name == "X3"
    # the other phase counts twice, a capacitor inside the net not at all
    assert wiring == pytest.approx(1e-15 + 2 * 2e-16 + 2 * 1e-16)


def test_clock_net_without_its_load_fails():
    from jetcml.char import crosscheck as check

    with pytest.raises(CharError, match="0 load resistors"):
        check.clock_net(CLOCK_NETLIST.replace("X3 CKR VDD VDD rppd", "X3 other VDD VDD rppd"), "r")


def test_clock_net_with_a_garbled_capacitor_fails():
    from jetcml.char import crosscheck as check

    with pytest.raises(CharError, match="garbled"):
        check.clock_net(CLOCK_NETLIST.replace("Cw4 CKP VSS 3e-16", "Cw4 CKP VSS 3x-16"), "p")


def test_clock_edge_estimate_is_two_point_two_r_c():
    from jetcml.char import crosscheck as check

    # 1.6 kohm on 50 fF of devices and 10 fF of wiring
    assert check.clock_edge_estimate(1600.0, [20e-15, 30e-15], 10e-15) == pytest.approx(211.2)


@pytest.mark.parametrize("factor, passes", [(1.0, True), (2.0, False), (0.5, False)])
def test_clock_edge_window_catches_a_factor_of_two(factor, passes):
    from jetcml.char import crosscheck as check

    assert check.compare("ss", "clock_edge_r_ps", 211.2 * factor, 211.2, check.SLICE_WINDOWS).passed is passes


def test_capacitance_deck_holds_one_op_of_every_terminal(tmp_path):
    from jetcml.char import crosscheck as check

    text = check.capacitance_deck("* header\n", tmp_path / "probe.spice", tmp_path / "loads.spice",
                                  [("x1", "sg13_lv_nmos", 0), ("x4", "sg13_lv_nmos", 1)])
    control = text[text.index(".control"):]
    assert "tran" not in control
    assert "@n.xslice.x1.nsg13_lv_nmos[cdd] + @n.xslice.x1.nsg13_lv_nmos[cgdol]" in control
    assert "@n.xslice.x4.nsg13_lv_nmos[cgg]" in control
    assert control.count(".endc") == 1

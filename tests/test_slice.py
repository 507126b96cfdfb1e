# ==============================================================================
# test_slice.py    tail margins and probe netlist of the slice bench
# ==============================================================================

import pytest

from jetcml.char import CharError
from jetcml.char import slice as bench

LOG = """
crossing xclk_tail 6.005e-09 0.4551 0.3897
crossing xrm_tail 6.316e-09 0.4282 0.3893
crossing xrs_tail 6.128e-09 0.4208 0.3888
crossing xpm_tail 6.695e-09 0.4011 0.3891
crossing xps_tail 6.184e-09 0.4006 0.3889
swing_r_mv = 380.1
swing_p_mv = 275.3
supply_ua = 1409
bias_ua = 464.4
buf_ua = 189.0
divider_r_ua = 381.9
divider_p_ua = 374.1
vbn_v = 0.3894
vbp_v = 0.3587
vds_xclk_tail = 0.4412
vds_xrm_tail = 0.4203
vds_xrs_tail = 0.4198
vds_xpm_tail = 0.3987
vds_xps_tail = 0.3991
"""
VDSS = {"xclk_tail": 0.136, "xrm_tail": 0.136, "xrs_tail": 0.136, "xpm_tail": 0.136,
        "xps_tail": 0.136}


# ------------------------------------------------------------------ least margin
@pytest.mark.parametrize("found, expected", [
    ({"xclk_tail": 319.0, "xrm_tail": 292.0, "xps_tail": 264.6}, (264.6, "xps_tail")),
    ({"xps_tail": 264.6, "xrm_tail": 292.0, "xclk_tail": 319.0}, (264.6, "xps_tail")),
    ({"xrm_tail": -12.0, "xps_tail": 264.6}, (-12.0, "xrm_tail")),
    ({"xps_tail": 264.6, "xrm_tail": -12.0}, (-12.0, "xrm_tail")),
])
def test_least_margin_and_its_cell_in_both_orders(found, expected):
    assert bench.least(found) == expected


def test_no_margin_fails():
    with pytest.raises(CharError, match="no margin"):
        bench.least({})


def test_figures_name_the_cell_of_the_least_margin():
    found = bench.figures(LOG, VDSS)
    assert found["tail_margin_mv"] == pytest.approx((0.4006 - 0.136) * 1e3)
    assert list(bench.TAILS)[int(found["margin_tail"])] == "xps_tail"
    assert found["margin_xclk_tail_mv"] == pytest.approx((0.4551 - 0.136) * 1e3)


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
X0 xclk_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X1 VSS VBN xclk_tail VSS sg13_lv_nmos w=1.5u l=0.3u
X2 xrm_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X3 xrs_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X4 xpm_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X5 xps_tail VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
X6 A VBN VSS VSS sg13_lv_nmos w=1.5u l=0.3u
.ends
"""


def test_probe_netlist_meters_every_tail():
    text, counts = bench.probe_netlist(NETLIST)
    assert counts == {"xclk_tail": 2, "xrm_tail": 1, "xrs_tail": 1, "xpm_tail": 1, "xps_tail": 1}
    assert "X1 xclk_tail_source VBN xclk_tail VSS" in text
    assert "X6 A VBN VSS VSS" in text
    assert "vtail_xclk xclk_tail_source vss 0" in text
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


@pytest.mark.parametrize("own, passes", [(264.0, True), (2 * 265.0, False), (265.0 / 2, False)])
def test_slice_margin_window_catches_a_factor_of_two(own, passes):
    from jetcml.char import crosscheck as check

    assert check.compare("tt", "tail_margin_mv", 264.6, own, check.SLICE_WINDOWS,
                         signed=True).passed is passes


# ------------------------------------------------------------------ slice currents
SLICE_ROW = {"buf_ua": 189.0, "divider_r_ua": 381.9, "divider_p_ua": 374.1, "bias_ua": 464.4,
             "vbn_v": 0.3894, "vbp_v": 0.3587}
BIAS_ROW = {"supply_ua": 464.5, "vbn_v": 0.3894, "vbp_v": 0.3591}
UNIT_UA = {"xclk_tail": 188.8, "xrm_tail": 191.2, "xrs_tail": 190.6, "xpm_tail": 187.3,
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
    assert not current_rows(row=dict(SLICE_ROW, buf_ua=188.8 / (low - 0.001)))["buf_ua"].passed
    assert not current_rows(row=dict(SLICE_ROW, buf_ua=188.8 / (high + 0.001)))["buf_ua"].passed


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

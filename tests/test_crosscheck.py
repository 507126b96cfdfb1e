# ==============================================================================
# test_crosscheck.py    table figures against hand estimates
# ==============================================================================

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from jetcml import char
from jetcml.char import CharError, supply
from jetcml.char import crosscheck as check

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
CDL = ROOT / "cells" / "cml_buf" / "cml_buf.cdl"
BENCH = ROOT / "benches" / "buf.sp"
NETLIST = ROOT / "build" / "extracted" / "cml_buf.spice"
TABLE = ROOT / "tables" / "cml_buf.csv"
NAMES = ["swing_mv", "tail_ua", "gain_vv", "delay_ps", "toggle_ghz", "tail_vds_mv",
         "tail_margin_mv", "cin_ff", "idd_mean_ua", "idd_pp_ua", "idd_rms_ua", "power_uw"]

# A few lines in the form Magic writes them.
EXTRACTED = """* cml_buf, extracted by Magic
.subckt cml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.5u pre_layout=0
X3 Y A_N tail VSS sg13_lv_nmos ad=0.2565p pd=1.73u as=0.2565p ps=1.73u w=1.35u l=0.13u pre_layout=0
X5 Y_N A tail VSS sg13_lv_nmos ad=0.2565p pd=1.73u as=0.459p ps=3.38u w=1.35u l=0.13u pre_layout=0
X6 tail A Y_N VSS sg13_lv_nmos ad=0.2565p pd=1.73u as=0.2565p ps=1.73u w=1.35u l=0.13u pre_layout=0
X13 VDD Y_N VDD rppd l=3.1u w=0.5u b=0
Cw6 A Y_N 1.2246e-16
.ends cml_buf
"""

# Figures of the first run on the extracted cml_buf: the table value, the
# inputs of each estimate and the ratio they gave. The input capacitance and
# supply figures are those of the first run with their benches, at 11b2ca8+,
# and the tail margin that of the 5.2 um pair on the 51/0.3 um unit tail.
MEASURED = {
    "tt": {"swing_mv": 358.0, "tail_ua": 192.9, "gain_vv": 1.537, "delay_ps": 26.7,
           "load_ohm": 1714.11, "gm_s": 0.990757e-3, "r_ohm": 1538.2, "c_f": 22.558e-15,
           "cin_ff": 7.823, "cgate_f": 6.55505e-15, "wiring_f": 0.68559e-15,
           "idd_mean_ua": 197.5, "idd_rms_ua": 4.923, "parseval_ua": 4.92318,
           "tail_margin_mv": 216.0, "tail_vds_mv": 357.038, "tail_id_a": 221.272e-6,
           "tail_gm_s": 3.3625e-3},
    "ss": {"swing_mv": 363.4, "tail_ua": 180.5, "gain_vv": 1.444, "delay_ps": 29.39,
           "load_ohm": 1894.29, "gm_s": 0.848239e-3, "r_ohm": 1686.22, "c_f": 21.570e-15,
           "cin_ff": 7.524, "cgate_f": 6.26979e-15, "wiring_f": 0.68559e-15,
           "idd_mean_ua": 185.6, "idd_rms_ua": 4.391, "parseval_ua": 4.39064,
           "tail_margin_mv": 70.94, "tail_vds_mv": 247.356, "tail_id_a": 200.7e-6,
           "tail_gm_s": 2.47947e-3},
}


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def impedance(resistance, capacitance, frequency=1e9):
    return 1 / complex(1 / resistance, 2 * math.pi * frequency * capacitance)


def estimates(corner):
    figures = MEASURED[corner]
    resistance, capacitance = check.output_rc(impedance(figures["r_ohm"], figures["c_f"]), 1e9)
    return {
        "swing_mv": check.swing_estimate(figures["tail_ua"], figures["load_ohm"]),
        "tail_ua": check.tail_estimate(200.0, 30.0, 30.0),
        "gain_vv": check.gain_estimate(figures["gm_s"], resistance),
        "delay_ps": check.delay_estimate(resistance, capacitance),
        "cin_ff": (figures["cgate_f"] + figures["wiring_f"]) * 1e15,
        "idd_mean_ua": figures["tail_ua"],
        "idd_rms_ua": figures["parseval_ua"],
        "tail_margin_mv": check.margin_estimate(figures["tail_vds_mv"], figures["tail_id_a"],
                                                figures["tail_gm_s"]),
    }


def write_table(path, names, corners=("tt", "ss")):
    all_corners = char.load_corners(LIMITS)
    results = {name: {figure: 100.0 for figure in names} for name in corners}
    char.write_table(path, "cell.spice with bench.sp", [all_corners[name] for name in corners],
                     names, results, "abc1234")
    return path


# ------------------------------------------------------------------ estimates
def test_swing_is_tail_times_load():
    assert check.swing_estimate(200.0, 1800.0) == pytest.approx(360.0)


def test_tail_follows_the_mirror_ratio():
    assert check.tail_estimate(200.0, 60.0, 30.0) == pytest.approx(400.0)


def test_output_rc_from_impedance():
    resistance, capacitance = check.output_rc(impedance(1500.0, 20e-15), 1e9)
    assert resistance == pytest.approx(1500.0)
    assert capacitance == pytest.approx(20e-15)


def test_delay_is_069_rc_in_ps():
    assert check.delay_estimate(1000.0, 10e-15) == pytest.approx(6.9)


def test_gain_is_gm_times_r():
    assert check.gain_estimate(1e-3, 1500.0) == pytest.approx(1.5)


@pytest.mark.parametrize("value", [complex(0, 0), complex(-1000, -10), complex(1000, 500),
                                   complex(math.inf, 0)])
def test_output_impedance_that_is_not_rc_fails(value):
    with pytest.raises(CharError):
        check.output_rc(value, 1e9)


# ------------------------------------------------------------------ windows
@pytest.mark.parametrize("figure", list(check.WINDOWS))
def test_window_edges(figure):
    low, high = check.WINDOWS[figure]
    table = 50.0
    assert check.compare("tt", figure, table, table * low * 1.001).passed
    assert not check.compare("tt", figure, table, table * low * 0.999).passed
    assert check.compare("tt", figure, table, table * high * 0.999).passed
    assert not check.compare("tt", figure, table, table * high * 1.001).passed


@pytest.mark.parametrize("corner", list(MEASURED))
@pytest.mark.parametrize("figure", list(check.WINDOWS))
def test_measured_figure_passes_and_double_or_half_fails(corner, figure):
    table = MEASURED[corner][figure]
    estimate = estimates(corner)[figure]
    assert check.compare(corner, figure, table, estimate).passed
    assert not check.compare(corner, figure, table * 2, estimate).passed
    assert not check.compare(corner, figure, table / 2, estimate).passed


def test_row_carries_ratio_and_window():
    row = check.compare("ss", "tail_ua", 180.5, 200.0)
    assert row.ratio == pytest.approx(200.0 / 180.5)
    assert (row.low, row.high) == check.WINDOWS["tail_ua"]


@pytest.mark.parametrize("table, estimate", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0)])
def test_value_that_is_not_positive_fails(table, estimate):
    with pytest.raises(CharError):
        check.compare("tt", "gain_vv", table, estimate)


def test_figure_without_window_fails():
    with pytest.raises(CharError, match="no window"):
        check.compare("tt", "power_uw", 1.0, 1.0)


def test_corner_row_must_match_process_models_supply_and_temperature():
    corner = char.load_corners(LIMITS)["ss"]
    row = {"process": "ss", "res": "wcs", "cap": "wcs", "vdd_v": 1.08, "temp_c": 125.0}
    assert check.matches_corner(row, corner)
    for name, value in [("process", "tt"), ("res", "typ"), ("cap", "typ"), ("res", "bcs"),
                        ("cap", "bcs"), ("vdd_v", 1.2), ("temp_c", 25.0)]:
        assert not check.matches_corner({**row, name: value}, corner), name


# ------------------------------------------------------------------ fine step
@pytest.mark.parametrize("figure", list(check.FINE_WINDOWS))
@pytest.mark.parametrize("prefix", ["", "kit_"])
def test_fine_step_window_edges(figure, prefix):
    low, high = check.FINE_WINDOWS[figure]
    row = {name: 50.0 for name in check.FINE_WINDOWS}

    def results(factor):
        fine = {**row, figure: 50.0 * factor}
        found = check.step_rows("tt", row, fine, prefix)
        assert [item.figure for item in found] == [prefix + name + "_1ps"
                                                   for name in check.FINE_WINDOWS]
        assert all(item.passed for item in found if item.figure != prefix + figure + "_1ps")
        return next(item for item in found if item.figure == prefix + figure + "_1ps").passed

    assert results(low * 1.001)
    assert not results(low * 0.999)
    assert results(high * 0.999)
    assert not results(high * 1.001)


def test_fine_step_rows_carry_their_window():
    row = {"idd_mean_ua": 197.5, "idd_pp_ua": 43.45, "idd_rms_ua": 4.923}
    fine = {"idd_mean_ua": 197.4, "idd_pp_ua": 44.0, "idd_rms_ua": 4.95, "power_uw": 236.9}
    found = check.step_rows("ss", row, fine)
    assert [(item.corner, item.table, item.estimate, item.low, item.high) for item in found] == [
        ("ss", 197.5, 197.4, 0.99, 1.01), ("ss", 43.45, 44.0, 0.97, 1.03),
        ("ss", 4.923, 4.95, 0.97, 1.03)]


def test_fine_step_of_a_table_without_a_figure_fails():
    # a kit table is read by fine_step alone, so its columns are checked nowhere else
    row = {"idd_mean_ua": 197.5, "idd_rms_ua": 4.923}
    with pytest.raises(CharError, match="idd_pp_ua"):
        check.step_rows("tt", row, {"idd_mean_ua": 197.5, "idd_pp_ua": 43.0,
                                    "idd_rms_ua": 4.9})


# ------------------------------------------------------------------ supply
def triangle(low_a, high_a, periods=4):
    """A current that ramps between low and high every nanosecond."""
    times = [index * 0.5e-9 for index in range(2 * periods + 1)]
    values = [low_a if index % 2 == 0 else high_a for index in range(len(times))]
    return times, values


def supply_row(times, values, **changes):
    found = supply.figures(times, values, times[0], times[-1], 1.2)
    row = {"vdd_v": 1.2, "tail_ua": 192.9, "idd_mean_ua": found["idd_mean_ua"],
           "idd_rms_ua": found["idd_rms_ua"]}
    return {**row, **changes}


def test_supply_rows_of_a_run_that_matches_the_table():
    times, values = triangle(180e-6, 220e-6)
    found = check.supply_rows("tt", supply_row(times, values), times, values, times[0], times[-1])
    assert [row.figure for row in found] == ["idd_mean_ua", "idd_rms_ua"]
    assert found[0].table == pytest.approx(200.0) and found[0].estimate == pytest.approx(192.9)
    # a triangle of 40 uA peak to peak has an RMS of 40 / 2 / root 3 uA
    assert found[1].table == pytest.approx(20 / math.sqrt(3))
    assert found[1].ratio == pytest.approx(1.0, rel=1e-3)
    assert all(row.passed for row in found)


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (0.9991, True), (1.0011, False),
                                            (0.9989, False), (2.0, False), (0.5, False)])
def test_supply_run_must_give_the_table_rms(factor, passes):
    times, values = triangle(180e-6, 220e-6)
    row = supply_row(times, values)
    row["idd_rms_ua"] *= factor
    if passes:
        check.supply_rows("tt", row, times, values, times[0], times[-1])
    else:
        with pytest.raises(CharError, match="RMS"):
            check.supply_rows("tt", row, times, values, times[0], times[-1])


def test_supply_mean_far_from_the_tail_fails():
    times, values = triangle(380e-6, 420e-6)
    found = check.supply_rows("tt", supply_row(times, values), times, values, times[0], times[-1])
    assert not found[0].passed and found[1].passed


def test_one_supply_bench_is_found():
    plain = SimpleNamespace(supply=None)
    current = SimpleNamespace(supply="supply.txt")
    assert check.supply_bench([plain, current, plain], "cml_buf") is current
    for benches in ([plain], [current, current]):
        with pytest.raises(CharError, match="supply benches"):
            check.supply_bench(benches, "cml_buf")


# ------------------------------------------------------------------ toggle
def test_toggle_passes_with_swing_at_f_and_none_above():
    assert check.toggle_passes(200.7, 157.7)
    rows = check.toggle_rows("tt", 9.234, 200.7, 157.7)
    assert [row.figure for row in rows] == ["toggle_ghz", "toggle_ghz_above"]
    assert rows[1].estimate == pytest.approx(1.25 * 9.234)
    assert all(row.passed for row in rows)


def test_toggle_swing_of_exactly_200_at_f_passes():
    assert check.toggle_passes(200.0, 157.7)


def test_toggle_swing_just_under_200_at_f_fails():
    assert not check.toggle_passes(199.9, 157.7)


def test_toggle_swing_of_200_above_f_fails():
    assert not check.toggle_passes(200.7, 200.0)


def test_toggle_conditions_swapped_fail():
    rows = check.toggle_rows("tt", 9.234, 157.7, 200.7)
    assert not any(row.passed for row in rows)


def test_toggle_swing_not_a_number_fails():
    with pytest.raises(CharError):
        check.toggle_rows("tt", 9.234, math.nan, 157.7)


# ------------------------------------------------------------------ netlists
def test_sizes_are_read_from_the_cdl_and_bench():
    cdl = check.devices(CDL.read_text(), "cml_buf.cdl", "cml_buf")
    bench = check.devices(BENCH.read_text(), "buf.sp")
    assert check.gate_aspect(cdl, "vbn", "cml_buf.cdl") == pytest.approx(170.0)
    assert check.gate_aspect(bench, "vbn", "buf.sp") == pytest.approx(170.0)
    assert check.load_size(cdl, "cml_buf.cdl") == (pytest.approx(0.5e-6), pytest.approx(3.1e-6), 0)
    assert check.reference_current(BENCH.read_text(), "buf.sp") == pytest.approx(200e-6)


def test_pair_fingers_are_the_gate_a_devices():
    found = check.devices(EXTRACTED, "cml_buf.spice", "cml_buf")
    assert check.pair_fingers(found, "cml_buf.spice") == ["X5", "X6"]


def test_cdl_without_vbn_device_fails():
    text = "\n".join(line for line in CDL.read_text().splitlines() if "VBN VSS" not in line)
    found = check.devices(text, "cml_buf.cdl", "cml_buf")
    with pytest.raises(CharError, match="VBN"):
        check.gate_aspect(found, "vbn", "cml_buf.cdl")


@pytest.mark.parametrize("old, new", [("w=51u", "w=51q"), ("w=51u", "w=5.1.0u"), ("w=51u", "w="),
                                      ("l=0.3u", "l=abc")])
def test_garbled_size_fails(old, new):
    text = CDL.read_text().replace(old, new)
    found = check.devices(text, "cml_buf.cdl", "cml_buf")
    with pytest.raises(CharError, match="garbled"):
        check.gate_aspect(found, "vbn", "cml_buf.cdl")


def test_device_without_length_fails():
    found = check.devices(CDL.read_text().replace(" l=0.3u", ""), "cml_buf.cdl", "cml_buf")
    with pytest.raises(CharError, match="gives no l"):
        check.gate_aspect(found, "vbn", "cml_buf.cdl")


def test_loads_of_different_sizes_fail():
    text = CDL.read_text().replace("XR2 Y VDD VDD rppd w=0.5u l=3.1u", "XR2 Y VDD VDD rppd w=0.5u l=6.2u")
    with pytest.raises(CharError, match="different sizes"):
        check.load_size(check.devices(text, "cml_buf.cdl", "cml_buf"), "cml_buf.cdl")


def test_cdl_without_load_fails():
    text = "\n".join(line for line in CDL.read_text().splitlines() if "rppd" not in line)
    with pytest.raises(CharError, match="no rppd"):
        check.load_size(check.devices(text, "cml_buf.cdl", "cml_buf"), "cml_buf.cdl")


def test_cdl_of_another_cell_fails():
    with pytest.raises(CharError, match="no subcircuit"):
        check.devices(CDL.read_text(), "cml_buf.cdl", "cml_latch_r")


def test_bench_without_reference_fails():
    text = "\n".join(line for line in BENCH.read_text().splitlines()
                     if not line.startswith(("xmref", "iref")))
    with pytest.raises(CharError, match="vbn|VBN"):
        check.gate_aspect(check.devices(text, "buf.sp"), "vbn", "buf.sp")
    with pytest.raises(CharError, match="current source"):
        check.reference_current(text, "buf.sp")


def test_netlist_without_pair_fails():
    text = EXTRACTED.replace(" A tail", " B tail").replace("tail A ", "tail B ")
    with pytest.raises(CharError, match="gate on A"):
        check.pair_fingers(check.devices(text, "cml_buf.spice", "cml_buf"), "cml_buf.spice")


def test_wiring_capacitance_of_a_net_in_the_cell():
    text = """* extracted
C1 A VSS 1f
C2 Y_N a 2f
C3 A_N VSS 4f
C4 AA VSS 8f
.subckt cml_buf A A_N Y Y_N VBN VBP VDD VSS
C5 A VSS 16f
C6 Y_N a 32f
C7 A_N VSS 64f
C8 AA Y 128f
X1 Y A tail VSS sg13_lv_nmos w=1u l=0.13u
R1 A Y 1k
.ends cml_buf
.subckt other A VSS
C9 A VSS 256f
.ends other
"""
    assert check.wiring_capacitance(text, "cml_buf.spice", "cml_buf", "a") == pytest.approx(48e-15)
    assert check.wiring_capacitance(text, "cml_buf.spice", "cml_buf", "y") == pytest.approx(128e-15)
    assert check.wiring_capacitance(text, "cml_buf.spice", "cml_buf", "vbn") == 0.0


def test_wiring_capacitance_of_the_extracted_cell():
    assert check.wiring_capacitance(EXTRACTED, "cml_buf.spice", "cml_buf", "a") == \
        pytest.approx(1.2246e-16)


def test_garbled_wiring_capacitor_fails():
    text = EXTRACTED.replace("1.2246e-16", "1.2246x")
    with pytest.raises(CharError, match="garbled"):
        check.wiring_capacitance(text, "cml_buf.spice", "cml_buf", "a")


def test_missing_measurement_fails():
    log = "\n".join(f"{name} = 1.0" for name in check.CHECK_FIGURES if name != "swing_above_mv")
    with pytest.raises(CharError, match="swing_above_mv"):
        char.parse_figures(log, check.CHECK_FIGURES)


def test_check_deck_reads_the_pair_gm(tmp_path):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    corner = char.load_corners(LIMITS)["tt"]
    deck = check.check_deck(corner, netlist, ROOT / "benches" / "buf_check.sp", 9.234, ["X5", "X6"])
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".csparam toggle_hz = 9.234e+09" in lines
    assert "let gm_pair = gm_pair + @n.xdut.x5.nsg13_lv_nmos[gm]" in lines
    assert "let gm_pair = gm_pair + @n.xdut.x6.nsg13_lv_nmos[gm]" in lines
    for part in ("cgg", "cgsol", "cgdol"):
        for name in ("x5", "x6"):
            assert f"let cgate = cgate + @n.xdut.{name}.nsg13_lv_nmos[{part}]" in lines
    assert 'echo "cgate_pair_f = $&cgate"' in lines


# ------------------------------------------------------------------ inputs
def test_missing_netlist_names_the_extraction(at_root, tmp_path):
    with pytest.raises(CharError, match="signoff extract signoff/jetcml.toml cml_buf"):
        check.read_inputs("cml_buf", TABLE, ["tt"], tmp_path / "none.spice")


def test_missing_table_fails(at_root, tmp_path):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(CharError, match="missing"):
        check.read_inputs("cml_buf", tmp_path / "none.csv", ["tt"], netlist)


def test_table_without_a_figure_fails(at_root, tmp_path):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    table = write_table(tmp_path / "cml_buf.csv", [name for name in NAMES if name != "delay_ps"])
    with pytest.raises(CharError, match="delay_ps"):
        check.read_inputs("cml_buf", table, ["tt"], netlist)


def test_table_without_the_corner_fails(at_root, tmp_path):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    table = write_table(tmp_path / "cml_buf.csv", NAMES, corners=("tt",))
    with pytest.raises(CharError, match="no row for corner ss"):
        check.read_inputs("cml_buf", table, ["tt", "ss"], netlist)


def test_inputs_of_the_committed_cell(at_root, tmp_path):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    inputs = check.read_inputs("cml_buf", TABLE, ["tt", "ss"], netlist)
    assert inputs.tail_aspect == pytest.approx(inputs.reference_aspect)
    assert inputs.reference_ua == pytest.approx(200.0)
    assert inputs.fingers == ["X5", "X6"]
    assert inputs.supply.deck == "benches/buf_supply.sp"
    assert inputs.wiring_f == pytest.approx(1.2246e-16)


def test_unknown_corner_fails(at_root, tmp_path):
    with pytest.raises(CharError, match="unknown corner"):
        check.crosscheck("cml_buf", TABLE, ["tt", "xx"], tmp_path / "none.spice")


def test_unknown_cell_fails(at_root):
    with pytest.raises(CharError, match="no cross-check"):
        check.read_inputs("cml_none", TABLE, ["tt"])


@pytest.mark.parametrize("conditions", ["tt,tt,typ,typ,1.08,25", "tt,tt,wcs,typ,1.2,25",
                                        "tt,tt,typ,wcs,1.2,25"])
def test_table_row_of_other_conditions_fails(at_root, tmp_path, conditions):
    netlist = tmp_path / "cml_buf.spice"
    netlist.write_text(EXTRACTED)
    table = tmp_path / "cml_buf.csv"
    text = TABLE.read_text()
    assert "\ntt,tt,typ,typ,1.2,25," in text
    table.write_text(text.replace("\ntt,tt,typ,typ,1.2,25,", f"\n{conditions},"))
    inputs = check.read_inputs("cml_buf", table, ["tt"], netlist)
    with pytest.raises(CharError, match="made at"):
        check.check_corner(inputs, char.load_corners(LIMITS)["tt"], tmp_path / "work")


# ------------------------------------------------------------------ report and command
def report_text(*lines):
    header = "# generated by jetcml/char/crosscheck.py from x, do not edit"
    return "\n".join([header, ",".join(check.COLUMNS)] + list(lines)) + "\n"


FINE_PASS = "tt,idd_rms_ua_1ps,4.923,4.93,1.001,0.97,1.03,pass,1111111"
FINE_FAIL = "tt,kit_idd_pp_ua_1ps,287.3,320,1.114,0.97,1.03,fail,1111111"
PLAIN     = "tt,swing_mv,358,330.7,0.9236,0.8,1.1,pass,1111111"


def test_report_keeps_only_fine_step_lines(tmp_path):
    path = tmp_path / "check.csv"
    path.write_text(report_text(PLAIN, FINE_PASS, FINE_FAIL))
    assert check.kept_lines(path) == [FINE_PASS, FINE_FAIL]


def test_missing_report_keeps_nothing(tmp_path):
    assert check.kept_lines(tmp_path / "none.csv") == []


@pytest.mark.parametrize("text", [
    report_text(FINE_PASS).replace(",".join(check.COLUMNS), "corner,figure,table"),
    report_text(FINE_PASS).split("\n", 1)[1],
    report_text(FINE_PASS + ",extra"),
    report_text(FINE_PASS.rsplit(",", 1)[0]),
    report_text(FINE_PASS.replace(",pass,", ",passed,")),
    report_text(PLAIN.replace(",pass,", ",,")),
    "",
])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "check.csv"
    path.write_text(text)
    with pytest.raises(CharError, match="garbled"):
        check.kept_lines(path)


def fake_crosscheck(monkeypatch, passed=True):
    inputs = SimpleNamespace(table=Path("tables/cml_buf.csv"), netlist=NETLIST, cdl=CDL,
                             bench=BENCH, check=ROOT / "benches" / "buf_check.sp",
                             supply=SimpleNamespace(deck="benches/buf_supply.sp"))
    rows = [check.compare("tt", "swing_mv", 358.0, 330.7 if passed else 100.0)]
    monkeypatch.setattr("jetcml.char.crosscheck.__main__.crosscheck", lambda *args: (inputs, rows))


@pytest.mark.parametrize("kept, code", [((FINE_PASS,), 0), ((FINE_PASS, FINE_FAIL), 1)])
def test_command_keeps_earlier_fine_step_lines(at_root, tmp_path, monkeypatch, kept, code):
    fake_crosscheck(monkeypatch)
    out = tmp_path / "check.csv"
    out.write_text(report_text(PLAIN.replace("358", "300"), *kept))
    assert check.main(["cml_buf", "--table", "tables/cml_buf.csv", "--corners", "tt",
                       "--out", str(out)]) == code
    lines = out.read_text().splitlines()
    assert "benches/buf_supply.sp" in lines[0]
    assert lines[2].startswith("tt,swing_mv,358,") and lines[3:] == list(kept)


def test_command_fails_on_a_failed_row(at_root, tmp_path, monkeypatch):
    fake_crosscheck(monkeypatch, passed=False)
    out = tmp_path / "check.csv"
    assert check.main(["cml_buf", "--table", "tables/cml_buf.csv", "--corners", "tt",
                       "--out", str(out)]) == 1
    assert out.read_text().splitlines()[2].endswith(",fail," + char.current_run())


def test_command_fails_on_error_without_writing(at_root, tmp_path, capsys):
    out = tmp_path / "check.csv"
    code = check.main(["cml_buf", "--table", str(tmp_path / "none.csv"), "--corners", "tt",
                       "--netlist", str(NETLIST), "--out", str(out)])
    assert code != 0
    assert not out.exists()
    assert "error" in capsys.readouterr().err


# ------------------------------------------------------------------ whole run
def test_extracted_cell_passes(at_root):
    # The flow writes this report before the tests run (make test), so the
    # extracted cell is not simulated a second time here.
    out = Path("build/tables/cml_buf_check.csv")
    if not out.is_file():
        pytest.fail(f"{out} is missing: run `make {out}` first")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by jetcml/char/crosscheck.py from build/tables/cml_buf.csv")
    assert lines[1] == ",".join(check.COLUMNS)
    rows = [line.split(",") for line in lines[2:] if not line.split(",")[1].endswith(check.FINE_SUFFIX)]
    for corner in ("tt", "ss"):
        assert [row[1] for row in rows if row[0] == corner] == [
            "swing_mv", "tail_ua", "gain_vv", "delay_ps", "cin_ff", "tail_margin_mv",
            "idd_mean_ua", "idd_rms_ua", "toggle_ghz", "toggle_ghz_above"]
    assert all(row[7] == "pass" for row in rows)

# ==============================================================================
# test_libcheck.py    Liberty figures against hand estimates
# ==============================================================================

import math
from pathlib import Path

import pytest

from jetcml import char
from jetcml.char import CharError, libchar, libcheck
from jetcml.char.liberty import Arc, Leakage, LibCell, Library, Pin, Table
from jetcml.char.libcheck import WINDOWS, LibcheckError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "libchar"
VDD     = 1.2
SAMPLES = 3201
TIMES   = [index * 1e-12 for index in range(SAMPLES)]

# Liberty figures of the CML waveform below, in ps, read off it by hand:
# the input pair crosses at 230 and 1730 ps, the outputs swing 0.85 to 1.15 V
# and cross each other 25 ps (rise, 60 ps ramp) and 31 ps (fall, 48 ps ramp)
# later. Y reaches the 1.05 V threshold at 225 + 60 * 0.2 / 0.3 = 265 ps and
# falls through it at 1737 + 48 * 0.1 / 0.3 = 1753 ps.
CML_ARC = {"cell_rise": 35.0, "cell_fall": 23.0, "rise_transition": 36.0, "fall_transition": 28.8}

CDL = """\
.SUBCKT probe A A_N Y VDD VSS
XM1 OUT A TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP1 Y a VDD VDD sg13_lv_pmos w=3u l=0.15u ng=1
XM2 A A_N TAIL VSS sg13_lv_nmos w=9u l=0.5u ng=1
XC1 Y A cap_cmim w=5u l=5u
.ENDS probe
"""


def polyline(corners):
    """Samples at every picosecond of straight lines through (ps, V) corners."""
    values = []
    for time in range(SAMPLES):
        if time <= corners[0][0]:
            values.append(corners[0][1])
        elif time >= corners[-1][0]:
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = next((a, b) for a, b in zip(corners, corners[1:]) if a[0] <= time <= b[0])
            values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def input_pair():
    related = polyline([(200, 0.9), (260, 1.2), (1700, 1.2), (1760, 0.9)])
    return related, [2.1 - value for value in related]


def cml_wave(rise=(25, 60), fall=(31, 48), inverted_sum=2.0):
    """Output pair crossing (delay, ramp) after each input crossing."""
    up, down = 230 + rise[0], 1730 + fall[0]
    positive = polyline([(up - rise[1] // 2, 0.85), (up + rise[1] // 2, 1.15),
                         (down - fall[1] // 2, 1.15), (down + fall[1] // 2, 0.85)])
    related, complement = input_pair()
    return {"time": TIMES, "v(a)": related, "v(a_n)": complement,
            "v(y)": positive, "v(y_n)": [inverted_sum - value for value in positive]}


def full_swing_wave(glitch=False):
    """Y rises through 0.6 V at 270 ps and falls through it at 1765 ps."""
    corners = [(240, 0.0), (300, 1.2), (1745, 1.2), (1785, 0.0)]
    if glitch:
        corners[2:2] = [(1000, 1.2), (1010, 0.3), (1020, 1.2)]
    return {"time": TIMES, "v(a)": input_pair()[0], "v(y)": polyline(corners)}


def write_wave(path, columns):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][index]:.8e}" for name in columns) for index in range(SAMPLES)]
    Path(path).write_text("\n".join(lines) + "\n")


def figure(kind):
    return "cin_A_ff" if kind == "cin_ff" else kind


# ------------------------------------------------------------------ windows
EDGES = {
    "low just inside":   (0, 1 + 1e-6, True),
    "low just outside":  (0, 1 - 1e-6, False),
    "high just inside":  (1, 1 - 1e-6, True),
    "high just outside": (1, 1 + 1e-6, False),
}


@pytest.mark.parametrize("side, factor, passed", EDGES.values(), ids=EDGES.keys())
@pytest.mark.parametrize("kind", WINDOWS)
def test_window_edges(kind, side, factor, passed):
    estimate = 100.0 * WINDOWS[kind][side] * factor
    row = libcheck.compare("tt", figure(kind), 100.0, estimate, signed=kind.startswith("offset"))
    assert row.passed is passed
    assert row.ratio == pytest.approx(estimate / 100.0)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("kind", WINDOWS)
def test_factor_of_two_fails_every_window(kind, factor):
    assert not libcheck.compare("tt", figure(kind), 10.0, 10.0 * factor).passed


@pytest.mark.parametrize("table, estimate", [(10.0, -10.0), (-8.0, 8.0)])
def test_offset_of_the_wrong_sign_fails(table, estimate):
    assert not libcheck.compare("ss", "offset_rise_ps", table, estimate, signed=True).passed


def test_offsets_both_negative_pass():
    assert libcheck.compare("ss", "offset_fall_ps", -8.0, -8.0, signed=True).passed


BAD_FIGURES = {
    "negative estimate":  ("hand_rise_ps", 40.0, -40.0, False, "not a positive number"),
    "zero table":         ("delay_mean_ps", 0.0, 28.0, False, "not a positive number"),
    "nan estimate":       ("cin_A_ff", 12.5, math.nan, False, "not a positive number"),
    "nan signed table":   ("offset_rise_ps", math.nan, 10.0, True, "not a positive number"),
    "signed zero table":  ("offset_rise_ps", 0.0, 10.0, True, "no ratio"),
    "unknown figure":     ("swing_mv", 300.0, 300.0, False, "no window"),
}


@pytest.mark.parametrize("name, table, estimate, signed, message", BAD_FIGURES.values(),
                         ids=BAD_FIGURES.keys())
def test_bad_figure_fails(name, table, estimate, signed, message):
    with pytest.raises(CharError, match=message):
        libcheck.compare("tt", name, table, estimate, signed=signed)


def test_subject_names_the_cell():
    row = libcheck.compare("tt", "cin_A_N_ff", 12.5, 12.0, subject="cml_buf")
    assert (row.figure, row.low, row.high) == ("cml_buf.cin_A_N_ff",) + WINDOWS["cin_ff"]


# ------------------------------------------------------------------ waveform file
def test_waveform_columns_are_read():
    columns = libcheck.read_columns(CASES / "wave.txt")
    assert list(columns) == ["time", "v(a)", "v(a_n)", "v(y)"]
    assert [time * 1e12 for time in columns["time"]] == pytest.approx([0, 10, 20, 30])
    assert columns["v(y)"] == pytest.approx([0.0, 0.1, 0.6, 1.2])


def edited(tmp_path, number, change):
    lines = (CASES / "wave.txt").read_text().splitlines()
    lines[number] = change(lines[number])
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


BAD_WAVES = {
    "word missing":     (3, lambda line: line.rsplit(None, 1)[0], "garbled"),
    "extra word":       (3, lambda line: line + "  1.0", "garbled"),
    "garbled number":   (2, lambda line: line.replace("9.50000000e-01", "9.5000000e-0x"), "garbled"),
    "not a number":     (2, lambda line: line.replace("9.50000000e-01", "nan"), "garbled"),
    "time backwards":   (3, lambda line: line.replace("2.00000000e-11", "5.00000000e-12", 1), "back in time"),
    "time repeated":    (3, lambda line: line.replace("2.00000000e-11", "1.00000000e-11", 1), "back in time"),
    "no time column":   (0, lambda line: line.replace("time", "t"), "header"),
    "column twice":     (0, lambda line: line.replace("v(a_n)", "v(a)"), "header"),
}


@pytest.mark.parametrize("number, change, message", BAD_WAVES.values(), ids=BAD_WAVES.keys())
def test_bad_waveform_fails(tmp_path, number, change, message):
    with pytest.raises(LibcheckError, match=message):
        libcheck.read_columns(edited(tmp_path, number, change))


def test_waveform_of_one_point_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join((CASES / "wave.txt").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(LibcheckError, match="fewer than two points"):
        libcheck.read_columns(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(LibcheckError, match="missing"):
        libcheck.read_columns(tmp_path / "wave.txt")


# ------------------------------------------------------------------ crossings
@pytest.mark.parametrize("values, rising, after, expected", [
    ([0, 2, 0, 2, 0], True, 0.0, 0.5),
    ([0, 2, 0, 2, 0], True, 1.5, 2.5),
    ([0, 2, 0, 2, 0], False, 0.0, 1.5),
    ([0, 2, 0, 2, 0], False, 2.0, 3.5),
    ([2, 0, 2, 0, 2], True, 0.0, 1.5),
    ([2, 0, 2, 0, 2], False, 0.0, 0.5),
    ([2, 0, 2, 0, 2], False, 1.0, 2.5),
])
def test_first_crossing_after_a_time(values, rising, after, expected):
    assert libcheck.crossing([0, 1, 2, 3, 4], values, 1.0, rising, after) == pytest.approx(expected)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(LibcheckError, match="never falls"):
        libcheck.crossing([0, 1, 2, 3, 4], [0, 0.5, 2, 2, 2], 1.0, False)


def test_crossing_before_the_time_in_a_straddling_interval_is_skipped():
    times, values = [0, 1, 2, 3, 4, 5], [1, 1, -4, 1, -1, -1]
    assert libcheck.crossing(times, values, 0.0, False, after=1.5) == pytest.approx(3.5)


def test_value_between_samples_is_interpolated():
    assert libcheck.value_at([0, 1, 2], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)


def test_value_past_the_end_fails():
    with pytest.raises(LibcheckError, match="ends before"):
        libcheck.value_at([0, 1, 2], [0.0, 2.0, 6.0], 2.5)


# ------------------------------------------------------------------ CML arcs
def cml_rows(wave, arc=CML_ARC, offsets=True):
    return libcheck.differential_rows("ss", arc, wave, "a", "a_n", "y", "y_n", VDD, 87.5, offsets)


def test_cml_delays_against_the_differential_crossing():
    mean, rise, fall = cml_rows(cml_wave())
    assert (mean.figure, mean.table, mean.estimate) == ("delay_mean_ps", pytest.approx(29.0),
                                                        pytest.approx(28.0))
    assert mean.passed


def test_cml_offsets_by_hand():
    mean, rise, fall = cml_rows(cml_wave())

    # rise: 35 - 25 ps against 0.05 V over 0.6 * 0.3 V / 36 ps
    assert (rise.figure, rise.table, rise.estimate) == ("offset_rise_ps", pytest.approx(10.0),
                                                        pytest.approx(10.0))
    # fall: 23 - 31 ps against -0.05 V over 0.6 * 0.3 V / 28.8 ps
    assert (fall.figure, fall.table, fall.estimate) == ("offset_fall_ps", pytest.approx(-8.0),
                                                        pytest.approx(-8.0))
    assert rise.passed and fall.passed


def test_offsets_from_where_the_outputs_cross():
    mean, rise, fall = cml_rows(cml_wave(inverted_sum=2.04))

    # the outputs cross at 1.02 V, at 225 + 60 * 0.17 / 0.3 = 259 ps and 1737 + 48 * 0.13 / 0.3 = 1757.8 ps
    assert (mean.table, mean.estimate) == (pytest.approx(29.0), pytest.approx((29.0 + 27.8) / 2))
    assert (rise.table, rise.estimate) == (pytest.approx(35.0 - 29.0), pytest.approx(0.03 / (0.18 / 36)))
    assert (fall.table, fall.estimate) == (pytest.approx(23.0 - 27.8), pytest.approx(-0.03 / (0.18 / 28.8)))


def test_swapped_rise_and_fall_fail_the_offsets():
    mean, rise, fall = cml_rows(cml_wave(rise=(31, 48), fall=(25, 60)))
    assert (rise.table, rise.estimate) == (pytest.approx(35.0 - 31.0), pytest.approx(10.0))
    assert (fall.table, fall.estimate) == (pytest.approx(23.0 - 25.0), pytest.approx(-8.0))
    assert mean.passed
    assert not rise.passed and not fall.passed


def test_doubled_delays_fail_the_mean():
    arc = dict(CML_ARC, cell_rise=70.0, cell_fall=46.0)
    assert not cml_rows(cml_wave(), arc)[0].passed


def test_doubled_slews_fail_the_offsets():
    arc = dict(CML_ARC, rise_transition=72.0, fall_transition=57.6)
    assert [row.passed for row in cml_rows(cml_wave(), arc)] == [True, False, False]


def test_offsets_only_where_asked():
    assert [row.figure for row in cml_rows(cml_wave(), offsets=False)] == ["delay_mean_ps"]


# ------------------------------------------------------------------ full-swing arcs
def hand(wave, arc):
    return libcheck.hand_rows("tt", arc, wave, "a", "y", VDD)


def test_full_swing_delays_by_hand():
    rise, fall = hand(full_swing_wave(), {"cell_rise": 40.0, "cell_fall": 35.0})
    assert (rise.figure, rise.estimate, rise.passed) == ("hand_rise_ps", pytest.approx(270.0 - 230.0), True)
    assert (fall.figure, fall.estimate, fall.passed) == ("hand_fall_ps", pytest.approx(1765.0 - 1730.0), True)


def test_full_swing_fall_is_taken_after_the_second_edge():
    rise, fall = hand(full_swing_wave(glitch=True), {"cell_rise": 40.0, "cell_fall": 35.0})
    assert fall.estimate == pytest.approx(35.0)


@pytest.mark.parametrize("arc", [{"cell_rise": 80.0, "cell_fall": 35.0},
                                 {"cell_rise": 40.0, "cell_fall": 17.5}], ids=["rise", "fall"])
def test_full_swing_delay_doubled_or_halved_fails(arc):
    assert [row.passed for row in hand(full_swing_wave(), arc)].count(False) == 1


# ------------------------------------------------------------------ input capacitance
def schematic(tmp_path, text=CDL):
    path = tmp_path / "probe.cdl"
    path.write_text(text)
    return path


def test_devices_with_their_gate_on_the_pin(tmp_path):
    found = libcheck.input_devices(schematic(tmp_path), "probe", "A")
    assert [device.name for device in found] == ["XM1", "XP1"]


def test_gate_capacitance_by_hand(tmp_path):
    found = libcheck.input_devices(schematic(tmp_path), "probe", "A")
    cox = 3.9 * 8.854e-12 / 2.2404e-9
    oxide = 2e-6 * 0.13e-6 + 3e-6 * 0.15e-6
    miller = 2.9423e-8 * (2e-6 * 2.0 + 3e-6 * 0.5)
    assert libcheck.gate_capacitance_ff(found, "probe.cdl", {"OUT": 2.0, "Y": 0.5}) == \
        pytest.approx(cox * (oxide + miller) * 1e15)
    assert cox * (oxide + miller) * 1e15 == pytest.approx(13.437, abs=1e-3)


def test_pin_without_a_gate_fails(tmp_path):
    with pytest.raises(LibcheckError, match="gate on Y"):
        libcheck.input_devices(schematic(tmp_path), "probe", "Y")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(LibcheckError, match="missing"):
        libcheck.input_devices(tmp_path / "probe.cdl", "probe", "A")


def test_device_without_a_length_fails(tmp_path):
    path = schematic(tmp_path, CDL.replace(" l=0.13u", ""))
    with pytest.raises(LibcheckError):
        libcheck.gate_capacitance_ff(libcheck.input_devices(path, "probe", "A"), str(path),
                                     {"OUT": 2.0, "Y": 0.5})


def test_garbled_width_fails(tmp_path):
    found = libcheck.input_devices(schematic(tmp_path, CDL.replace("w=2u", "w=2x")), "probe", "A")
    with pytest.raises(CharError, match="garbled"):
        libcheck.gate_capacitance_ff(found, "probe.cdl", {"OUT": 2.0, "Y": 0.5})


def test_schematic_without_the_cell_fails(tmp_path):
    with pytest.raises(CharError, match="no subcircuit cml_buf"):
        libcheck.input_devices(schematic(tmp_path), "cml_buf", "A")


# ------------------------------------------------------------------ load energy
TRANSITIONS = (0.01, 0.02, 0.04, 0.08, 0.16)
LOADS       = (0.001, 0.004, 0.012, 0.03, 0.06)


def table(value):
    return Table(TRANSITIONS, LOADS, tuple(tuple(value(transition, load) for load in LOADS)
                                           for transition in TRANSITIONS))


def energy_arc(rise_power):
    delay = table(lambda transition, load: 0.03 + transition + load)
    return Arc("A", "positive_unate", cell_rise=delay, rise_transition=delay, cell_fall=delay,
               fall_transition=delay, rise_power=table(rise_power),
               fall_power=table(lambda transition, load: 0.008 + 0.02 * load))


def test_load_energy_by_hand():
    arc = energy_arc(lambda transition, load: 0.010 + (0.05 + transition) * load)
    row = libcheck.energy_row("tt", arc, VDD)

    # slope at 0.04 ns: 0.09 rise + 0.02 fall + 1.44 pJ/pF, over 0.059 pF
    assert row.table == pytest.approx(0.059 * (0.09 + 0.02 + 1.44) * 1000)
    assert row.estimate == pytest.approx(0.059 * 1.44 * 1000)
    assert row.passed


def test_load_counted_twice_fails():
    arc = energy_arc(lambda transition, load: 0.010 + 1.44 * load)
    row = libcheck.energy_row("tt", arc, VDD)
    assert row.ratio == pytest.approx(1.44 / (2 * 1.44 + 0.02))
    assert not row.passed


# ------------------------------------------------------------------ one cell
PROBE_CDL = """\
.SUBCKT probe_buf A A_N Y Y_N VBN VBP VDD VSS
XM1 Y_N A TAIL VSS sg13_lv_nmos w=5.2u l=0.13u ng=4
XM2 Y A_N TAIL VSS sg13_lv_nmos w=5.2u l=0.13u ng=4
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34
XR1 Y_N VDD VDD rppd w=0.5u l=3.1u b=0
XR2 Y VDD VDD rppd w=0.5u l=3.1u b=0
.ENDS probe_buf
"""


def flat(value):
    return table(lambda transition, load: value)


def probe_library():
    arc = Arc("A", "positive_unate", cell_rise=flat(0.035), rise_transition=flat(0.036),
              cell_fall=flat(0.023), fall_transition=flat(0.0288), rise_power=flat(-0.001),
              fall_power=flat(-0.001))
    inverted = Arc("A", "negative_unate", cell_rise=flat(0.023), rise_transition=flat(0.0288),
                   cell_fall=flat(0.035), fall_transition=flat(0.036), rise_power=flat(-0.001),
                   fall_power=flat(-0.001))
    pins = (Pin("A", "input", capacitance=0.0125, complementary_pin="A_N"),
            Pin("A_N", "input", capacitance=0.0125),
            Pin("Y", "output", function="A", arcs=(arc,)),
            Pin("Y_N", "output", function="!A", arcs=(inverted,)))
    cell = LibCell("probe_buf", 24.192, (Leakage("A", 237.0), Leakage("!A", 236.0)), pins)
    return Library("probe_ss", "ss", VDD, 125.0, 50.0, 87.5, 20.0, 80.0, (), (cell,))


def test_cell_rows_at_the_slow_corner(tmp_path, monkeypatch):
    netlist = tmp_path / "probe_buf.spice"
    netlist.write_text(".subckt probe_buf A A_N Y Y_N VBN VBP VDD VSS\n.ends\n")
    cdl = schematic(tmp_path, PROBE_CDL)

    def run_deck(text, folder):
        Path(folder).mkdir(parents=True)
        write_wave(Path(folder) / "wave.txt", cml_wave())

    monkeypatch.setattr(libcheck, "waveform_deck", lambda *args: "")
    monkeypatch.setattr(libcheck, "run_deck", run_deck)
    spec = libchar.load_spec("probe_buf", CASES)
    corner = char.Corner("ss", "ss", VDD, 125.0)

    rows = libcheck.check_cell(spec, corner, probe_library(), netlist, cdl, tmp_path / "work")
    assert [row.figure for row in rows] == [
        "probe_buf.cin_A_ff", "probe_buf.cin_A_N_ff", "probe_buf.delay_mean_ps",
        "probe_buf.offset_rise_ps", "probe_buf.offset_fall_ps"]
    assert all(row.passed for row in rows)

    # both drains swing 0.3 V for the 0.3 V input, one rising first and one falling first
    cox = 3.9 * 8.854e-12 / 2.2404e-9
    cin = cox * (5.2e-6 * 0.13e-6 + 2.9423e-8 * 5.2e-6 * 1.0) * 1e15
    assert [row.estimate for row in rows[:2]] == [pytest.approx(cin), pytest.approx(cin)]
    assert rows[0].table == pytest.approx(12.5)


# ------------------------------------------------------------------ supply current
def supply_cell(states=(("A", 519_700.0), ("!A", 555_700.0))):
    return LibCell("cml2cmos", 540.69, tuple(Leakage(when, value) for when, value in states), ())


def write_cell_table(path, header, rows):
    lines = ["# generated by jetcml/char from a test, do not edit",
             "corner,process,res,cap,vdd_v,temp_c," + header + ",run"]
    lines += [f"{corner},{corner},typ,typ,1.2,25,{value},test" for corner, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_supply_current_against_leakage_by_hand(tmp_path):
    table = tmp_path / "cml2cmos.csv"
    write_cell_table(table, "idd_ua", [("tt", 448.9)])
    (row,) = libcheck.supply_row("tt", supply_cell(), table, 1.2, "A")
    assert row.estimate == pytest.approx(519_700.0e-3 / 1.2)
    assert row.ratio == pytest.approx(433.083 / 448.9, rel=1e-4)
    assert row.passed


def test_supply_current_takes_the_named_state(tmp_path):
    table = tmp_path / "cml2cmos.csv"
    write_cell_table(table, "idd_ua", [("tt", 448.9)])
    high = libcheck.supply_row("tt", supply_cell(), table, 1.2, "A")[0]
    low = libcheck.supply_row("tt", supply_cell(), table, 1.2, "!A")[0]
    assert high.estimate < low.estimate


def test_table_without_supply_current_gives_no_row(tmp_path):
    table = tmp_path / "cml_buf.csv"
    write_cell_table(table, "swing_mv", [("tt", 381.8)])
    assert libcheck.supply_row("tt", supply_cell(), table, 1.2, "A") == []


def test_supply_current_of_a_missing_corner_fails(tmp_path):
    table = tmp_path / "cml2cmos.csv"
    write_cell_table(table, "idd_ua", [("tt", 448.9)])
    with pytest.raises(CharError, match="no row at ss"):
        libcheck.supply_row("ss", supply_cell(), table, 1.08, "A")


def test_supply_current_without_the_state_fails(tmp_path):
    table = tmp_path / "cml2cmos.csv"
    write_cell_table(table, "idd_ua", [("tt", 448.9)])
    with pytest.raises(CharError, match="no leakage state A"):
        libcheck.supply_row("tt", supply_cell((("!A", 555_700.0),)), table, 1.2, "A")


def test_missing_cell_table_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        libcheck.supply_row("tt", supply_cell(), tmp_path / "none.csv", 1.2, "A")

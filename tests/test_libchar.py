# ==============================================================================
# test_libchar.py    Liberty grid readers, edge figures and rail search
# ==============================================================================

import dataclasses
from pathlib import Path

import pytest

from jetcml import char
from jetcml.char import CharError, libchar
from jetcml.char.libchar import FIELDS, LibcharError, Output

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "libchar"
VDD   = 1.2
LOAD  = 0.004

# Window a runs from 0.2 to 1.7 ns and window b from 1.7 to 3.2 ns.
RISING_POINT = {
    "in_a": 0.25e-9, "in_b": 1.75e-9, "out_r": 0.28e-9, "out_f": 1.79e-9,
    "lower_r": 0.27e-9, "upper_r": 0.30e-9, "upper_f": 1.78e-9, "lower_f": 1.82e-9,
    "static_0": -200e-6, "static_1": -210e-6, "static_2": -205e-6,
    "charge_a": -3.162e-13, "charge_b": -3.0695e-13,
    "input_a": -3.0e-15, "input_b": 3.2e-15, "other_a": 2.8e-15, "other_b": -2.6e-15,
    "low": 0.88, "high": 1.18,
}
FALLING_POINT = dict(RISING_POINT, out_r=1.79e-9, out_f=0.28e-9, lower_r=1.77e-9, upper_r=1.80e-9,
                     upper_f=0.27e-9, lower_f=0.31e-9)


def point_line(name, i, j, point=RISING_POINT):
    return f"lib_point {name} {i} {j} " + " ".join(f"{point[field]:.6e}" for field in FIELDS)


def grid_log():
    """Both outputs over a 2 x 3 grid, the input crossing moving with the point."""
    lines = ["Circuit: * liberty arcs", "No. of Data Rows : 6401"]
    for name in ("y", "y_n"):
        for i in range(2):
            for j in range(3):
                point = dict(RISING_POINT, in_a=RISING_POINT["in_a"] + i * 1e-12 + j * 1e-13)
                lines.append(point_line(name, i, j, point))
    return lines


# ------------------------------------------------------------------ description
def test_description_is_read():
    spec = libchar.load_spec("probe_buf", CASES)
    assert spec.library == "probe"
    assert spec.output_threshold == 87.5
    assert spec.transitions == (0.01, 0.02, 0.04, 0.08, 0.16)
    assert spec.loads == (0.001, 0.002, 0.004, 0.008, 0.016)
    assert spec.inputs == (("A", "A_N"),)
    assert spec.outputs == (Output("Y", "A", "A", "positive_unate"),
                            Output("Y_N", "!A", "A", "negative_unate"))
    assert spec.states == (("A", {"A": True, "A_N": False}), ("!A", {"A": False, "A_N": True}))


@pytest.mark.parametrize("cell", ["cml_buf", "cml2cmos"])
def test_project_descriptions_are_read(cell):
    assert libchar.load_spec(cell, ROOT).cell == cell


BAD_DESCRIPTIONS = {
    "no table":           ("[liberty]", "[other]"),
    "missing loads":      ("loads ", "old_loads "),
    "garbled transition": ("0.02, 0.04, 0.08", "0.02, \"x\", 0.08"),
    "falling transition": ("[0.01, 0.02,", "[0.02, 0.01,"),
    "equal loads":        ("[0.001, 0.002,", "[0.002, 0.002,"),
    "zero load":          ("[0.001, 0.002,", "[0, 0.002,"),
    "single transition":  ("[0.01, 0.02, 0.04, 0.08, 0.16]", "[0.01]"),
    "threshold of 100":   ("= 87.5", "= 100"),
    "threshold of 0":     ("= 87.5", "= 0"),
    "unknown related":    ('related = "A", sense = "negative', 'related = "B", sense = "negative'),
    "unknown sense":      ('"negative_unate"', '"non_unate"'),
    "garbled toml":       ("library          =", "library          =="),
    "state without A_N":  ("A = true,  A_N = false }", "A = true }"),
    "state with a number": ("A = true,  A_N = false", "A = 1,  A_N = false"),
    "state of a stranger": ("A = false, A_N = true ", "A = false, A_N = true, B = true "),
}


@pytest.mark.parametrize("old, new", BAD_DESCRIPTIONS.values(), ids=BAD_DESCRIPTIONS.keys())
def test_bad_description_fails(tmp_path, old, new):
    text = (CASES / "cells" / "probe_buf" / "probe_buf.toml").read_text()
    assert old in text
    folder = tmp_path / "cells" / "probe_buf"
    folder.mkdir(parents=True)
    (folder / "probe_buf.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(LibcharError):
        libchar.load_spec("probe_buf", tmp_path)


def test_missing_description_fails(tmp_path):
    with pytest.raises(LibcharError, match="missing"):
        libchar.load_spec("probe_buf", tmp_path)


def test_library_cells_are_found_by_library():
    assert libchar.library_cells("probe", CASES) == ["probe_buf"]


def test_library_without_cells_fails():
    with pytest.raises(LibcharError, match="no cell description"):
        libchar.library_cells("jetcml", CASES)


# ------------------------------------------------------------------ decks
def test_ports_come_from_the_subcircuit(tmp_path):
    netlist = tmp_path / "probe_buf.spice"
    netlist.write_text(".subckt probe_buf A A_N Y Y_N VBN VBP VDD VSS\n.ends\n")
    assert libchar.ports(netlist, "probe_buf") == ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LibcharError, match="missing"):
        libchar.ports(tmp_path / "probe_buf.spice", "probe_buf")


def test_ramp_rises_at_start_and_falls_after_hold():
    assert libchar.ramp(0.9, 1.2, 50e-12, 0.2e-9, 1.5e-9) == \
        "[ 0 0.9 2e-10 0.9 2.5e-10 1.2 1.7e-09 1.2 1.75e-09 0.9 1 0.9 ]"


@pytest.fixture
def deck(tmp_path, monkeypatch):
    netlist = tmp_path / "probe_buf.spice"
    netlist.write_text(".subckt probe_buf A A_N Y Y_N VBN VBP VDD VSS\n.ends\n")
    monkeypatch.setattr(libchar, "corner_header", lambda corner, netlist: "* header\n")
    spec = libchar.load_spec("probe_buf", CASES)
    corner = char.Corner("tt", "tt", VDD, 25.0)
    return libchar.input_deck(spec, corner, netlist, "A").splitlines()


def test_deck_prints_the_fields_in_reading_order(deck):
    echoes = [line for line in deck if line.startswith('echo "lib_point')]
    assert len(echoes) == 5 * 5 * 2
    for line in echoes:
        assert [word[2:] for word in line.rstrip('"').split()[5:]] == list(FIELDS)


def test_deck_holds_each_state_once(deck):
    assert [line for line in deck if "lib_state" in line] == \
        ['echo "lib_state A $&power"', 'echo "lib_state !A $&power"']
    assert deck[deck.index("op") - 2:deck.index("op")] == \
        ["alter @va[pwl] = [ 0 1.2 1 1.2 ]", "alter @vb[pwl] = [ 0 0.9 1 0.9 ]"]


def test_deck_ramp_spans_the_slew_over_sixty_percent(deck):
    first = next(line for line in deck if line.startswith("alter @va[pwl] = [ 0 0.9 2e-10"))
    assert first == "alter @va[pwl] = [ 0 0.9 2e-10 0.9 2.16667e-10 1.2 1.7e-09 1.2 1.71667e-09 0.9 1 0.9 ]"


# ------------------------------------------------------------------ grid points
def test_grid_points_are_read():
    points = libchar.parse_points("\n".join(grid_log()), ["y", "y_n"], (2, 3))
    assert set(points["y_n"]) == {(i, j) for i in range(2) for j in range(3)}
    assert points["y"][(1, 2)]["in_a"] * 1e12 == pytest.approx(250 + 1 + 0.2)
    assert points["y"][(0, 1)]["charge_b"] * 1e15 == pytest.approx(-306.95)
    assert points["y_n"][(1, 0)]["high"] == pytest.approx(1.18)


def test_indented_grid_point_is_read():
    lines = ["   " + line if line.startswith("lib_point y 0 0") else line for line in grid_log()]
    assert (0, 0) in libchar.parse_points("\n".join(lines), ["y", "y_n"], (2, 3))["y"]


def replace_line(prefix, new):
    lines = grid_log()
    index = next(n for n, line in enumerate(lines) if line.startswith(prefix))
    return lines[:index] + new(lines[index]) + lines[index + 1:]


BAD_POINTS = {
    "missing point":       (lambda line: [], "missing"),
    "printed twice":       (lambda line: [line, line], "twice"),
    "row outside":         (lambda line: [line.replace("y 1 2", "y 2 2")], "outside"),
    "column outside":      (lambda line: [line.replace("y 1 2", "y 1 3")], "outside"),
    "negative column":     (lambda line: [line.replace("y 1 2", "y 1 -1")], "outside"),
    "garbled number":      (lambda line: [line.replace("e-10", "e-1.0", 1)], "garbled"),
    "garbled index":       (lambda line: [line.replace("y 1 2", "y 1.0 2")], "garbled"),
    "not a number":        (lambda line: [line.rsplit(" ", 1)[0] + " nan"], "not finite"),
    "word missing":        (lambda line: [line.rsplit(" ", 1)[0]], "garbled"),
    "extra word":          (lambda line: [line + " 1.0"], "garbled"),
    "unknown output":      (lambda line: [line.replace("lib_point y ", "lib_point z ")], "unknown output z"),
}


@pytest.mark.parametrize("edit, message", BAD_POINTS.values(), ids=BAD_POINTS.keys())
def test_bad_grid_point_fails(edit, message):
    log = "\n".join(replace_line("lib_point y 1 2 ", edit))
    with pytest.raises(LibcharError, match=message):
        libchar.parse_points(log, ["y", "y_n"], (2, 3))


def test_output_without_points_fails():
    with pytest.raises(LibcharError, match="of z is missing"):
        libchar.parse_points("\n".join(grid_log()), ["y", "y_n", "z"], (2, 3))


# ------------------------------------------------------------------ states
STATES = "lib_state A 2.41e-04\nnoise\nlib_state !A 2.39e-04\n"


def test_states_are_read():
    assert libchar.parse_states(STATES, ["A", "!A"]) == {"A": pytest.approx(2.41e-4),
                                                         "!A": pytest.approx(2.39e-4)}


BAD_STATES = {
    "missing state":  ("lib_state !A 2.39e-04\n", "", "missing"),
    "word missing":   ("lib_state !A 2.39e-04", "lib_state 2.39e-04", "garbled"),
    "extra word":     ("lib_state !A 2.39e-04", "lib_state !A 2.39e-04 W", "garbled"),
    "garbled number": ("2.39e-04", "2.39e-0x", "garbled"),
    "not a number":   ("2.39e-04", "nan", "no power"),
    "negative power": ("2.39e-04", "-2.39e-04", "no power"),
    "printed twice":  ("noise", "lib_state A 2.41e-04", "twice"),
}


@pytest.mark.parametrize("old, new, message", BAD_STATES.values(), ids=BAD_STATES.keys())
def test_bad_state_fails(old, new, message):
    with pytest.raises(LibcharError, match=message):
        libchar.parse_states(STATES.replace(old, new), ["A", "!A"])


# ------------------------------------------------------------------ edge figures
def edges(point, rising, charged):
    """Delay and slew in ps and energy in fJ of both edges."""
    figures = libchar.edge_figures(point, VDD, LOAD, rising, charged)
    return {edge: {"delay": values["delay"] * 1e12, "slew": values["slew"] * 1e12,
                   "energy": values["energy"] * 1e15} for edge, values in figures.items()}


def test_positive_unate_edges():
    figures = edges(RISING_POINT, True, {"a": 1, "b": 0})
    rise, fall = figures["rise"], figures["fall"]
    assert (rise["delay"], rise["slew"]) == (pytest.approx(280 - 250), pytest.approx(300 - 270))
    assert (fall["delay"], fall["slew"]) == (pytest.approx(1790 - 1750), pytest.approx(1820 - 1780))

    # static charge of a: 200 uA over 0.08 ns and 210 uA over 1.42 ns is 314.2 fC
    assert rise["energy"] == pytest.approx(-1.2 * (-316.2 + 314.2) - 4 * 1.2 ** 2)
    assert rise["energy"] == pytest.approx(-3.36)

    # static charge of b: 210 uA over 0.09 ns and 205 uA over 1.41 ns is 307.95 fC
    assert fall["energy"] == pytest.approx(-1.2 * (-306.95 + 307.95))
    assert fall["energy"] == pytest.approx(-1.2)


def test_negative_unate_edges():
    figures = edges(FALLING_POINT, False, {"a": 0, "b": 1})
    rise, fall = figures["rise"], figures["fall"]
    assert (rise["delay"], rise["slew"]) == (pytest.approx(1790 - 1750), pytest.approx(1800 - 1770))
    assert (fall["delay"], fall["slew"]) == (pytest.approx(280 - 250), pytest.approx(310 - 270))
    assert rise["energy"] == pytest.approx(-1.2 - 5.76)
    assert fall["energy"] == pytest.approx(2.4)


def test_pair_takes_off_a_load_on_both_edges():
    figures = edges(RISING_POINT, True, {"a": 1, "b": 1})
    assert figures["rise"]["energy"] == pytest.approx(2.4 - 5.76)
    assert figures["fall"]["energy"] == pytest.approx(-1.2 - 5.76)


def test_static_current_splits_at_the_crossing():
    later = dict(RISING_POINT, out_r=0.58e-9, lower_r=0.57e-9, upper_r=0.60e-9)
    # 200 uA over 0.38 ns and 210 uA over 1.12 ns is 311.2 fC
    assert edges(later, True, {"a": 0, "b": 0})["rise"]["energy"] == pytest.approx(-1.2 * (-316.2 + 311.2))


@pytest.mark.parametrize("point, rising", [(RISING_POINT, False), (FALLING_POINT, True)],
                         ids=["rising read as negative", "falling read as positive"])
def test_crossing_in_the_other_window_fails(point, rising):
    with pytest.raises(LibcharError, match="outside its window"):
        libchar.edge_figures(point, VDD, LOAD, rising, {"a": 1, "b": 1})


@pytest.mark.parametrize("changes", [{"upper_r": 0.27e-9}, {"lower_f": 1.78e-9, "upper_f": 1.82e-9}],
                         ids=["rise", "fall"])
def test_slew_of_zero_or_less_fails(changes):
    with pytest.raises(LibcharError, match="slew"):
        libchar.edge_figures(dict(RISING_POINT, **changes), VDD, LOAD, True, {"a": 1, "b": 0})


# ------------------------------------------------------------------ tables
def small_spec():
    spec = libchar.load_spec("probe_buf", CASES)
    return dataclasses.replace(spec, transitions=(0.02, 0.04), loads=(0.001, 0.002, 0.004))


def test_tables_run_transition_down_and_load_across():
    points = {(i, j): dict(RISING_POINT, out_r=0.28e-9 + i * 10e-12 + j * 1e-12)
              for i in range(2) for j in range(3)}
    arc = libchar.arc_tables(small_spec(), points, VDD, small_spec().outputs[0], {"a": 1, "b": 0})
    assert arc.related_pin == "A" and arc.timing_sense == "positive_unate"
    assert arc.cell_rise.index_1 == (0.02, 0.04)
    assert arc.cell_rise.index_2 == (0.001, 0.002, 0.004)
    assert arc.cell_rise.values[1][2] == pytest.approx(0.042)
    assert arc.cell_rise.values[0][1] == pytest.approx(0.031)
    assert arc.cell_fall.values[1][0] == pytest.approx(0.04)
    assert arc.fall_transition.values[0][0] == pytest.approx(0.04)


def test_energy_tables_are_in_picojoules_per_load():
    points = {(i, j): RISING_POINT for i in range(2) for j in range(3)}
    arc = libchar.arc_tables(small_spec(), points, VDD, small_spec().outputs[0], {"a": 1, "b": 0})
    assert arc.rise_power.values[0][0] == pytest.approx((2.4 - 0.001e3 * 1.44) * 1e-3)
    assert arc.rise_power.values[1][2] == pytest.approx((2.4 - 0.004e3 * 1.44) * 1e-3)
    assert arc.fall_power.values[1][1] == pytest.approx(-1.2e-3)


def test_input_capacitance_is_mean_charge_over_swing():
    points = {(0, 0): RISING_POINT, (0, 1): dict(RISING_POINT, input_a=-3.1e-15, input_b=2.9e-15)}
    assert libchar.input_capacitance(points, "related") == \
        pytest.approx((3.0 + 3.2 + 3.1 + 2.9) / 4 * 1e-15 / 0.3 * 1e12)
    assert libchar.input_capacitance(points, "other") == pytest.approx(2.7e-15 / 0.3 * 1e12)


# ------------------------------------------------------------------ library
def test_offset_note_gives_threshold_against_mid_swing():
    spec = libchar.load_spec("probe_buf", CASES)
    assert libchar.offset_notes(spec, {"Y": (0.88, 1.18)}, VDD) == [
        "probe_buf Y: settled swing 0.880 to 1.180 V, threshold 1.050 V, +20 mV from mid-swing."]


def test_cells_of_other_thresholds_fail():
    spec = libchar.load_spec("probe_buf", CASES)
    other = dataclasses.replace(spec, cell="probe_inv", output_threshold=50.0)
    with pytest.raises(LibcharError, match="output thresholds"):
        libchar.build("probe", char.Corner("tt", "tt", VDD, 25.0), [spec, other],
                      [(None, {}), (None, {})])


# ------------------------------------------------------------------ rail search
def rail_log(levels):
    """Steps of the search from 1 to 32 GHz, each given as (low %, high %, passes)."""
    low, high, lines = 1.0, 32.0, ["fmax_ghz = 0"]
    for low_pct, high_pct, passes in levels:
        middle = (low + high) / 2
        lines.append(f"rail_step {middle * 1e9:.6E} {low_pct} {high_pct}")
        low, high = (middle, high) if passes else (low, middle)
    return "\n".join(lines), low


def test_rail_steps_are_read():
    steps = char.parse_rail_steps("noise\nrail_step 1.650000E+10 4.2 96.5\n  rail_step 8.75E+09 12 91\n")
    assert steps == [(pytest.approx(16.5), 4.2, 96.5), (pytest.approx(8.75), 12.0, 91.0)]


@pytest.mark.parametrize("line", ["rail_step 1.65E+10 4.2", "rail_step 1.65E+10 4.2 96.5 1",
                                  "rail_step 1.65E+10 abc 96.5", "rail_step 1.65E+10 nan 96.5"])
def test_garbled_rail_step_fails(line):
    with pytest.raises(CharError, match="garbled"):
        char.parse_rail_steps(line)


RAIL_EDGES = {
    "low just inside":   (9.9, 95.0, True),
    "low just outside":  (10.1, 95.0, False),
    "high just inside":  (5.0, 90.1, True),
    "high just outside": (5.0, 89.9, False),
    "both on the edge":  (10.0, 90.0, True),
}


@pytest.mark.parametrize("first", RAIL_EDGES.values(), ids=RAIL_EDGES.keys())
def test_rail_margin_is_ten_percent(first):
    log, rate = rail_log([first] + [(5.0, 95.0, True)] * 7)
    assert rate == pytest.approx(31.87890625 if first[2] else 16.37890625)
    assert char.check_rails(char.parse_rail_steps(log), rate) == pytest.approx(rate)


@pytest.mark.parametrize("first", RAIL_EDGES.values(), ids=RAIL_EDGES.keys())
def test_rail_step_judged_the_other_way_fails(first):
    log, rate = rail_log([first[:2] + (not first[2],)] + [(5.0, 95.0, True)] * 7)
    with pytest.raises(CharError):
        char.check_rails(char.parse_rail_steps(log), rate)


def test_rail_search_of_seven_steps_fails():
    log, rate = rail_log([(5.0, 95.0, True)] * 7)
    with pytest.raises(CharError, match="7 steps"):
        char.check_rails(char.parse_rail_steps(log), rate)


def test_rail_rate_must_follow_from_steps():
    log, rate = rail_log([(5.0, 95.0, True)] * 8)
    with pytest.raises(CharError, match="does not follow"):
        char.check_rails(char.parse_rail_steps(log), rate * 0.9)

# ==============================================================================
# test_char.py    characterisation driver: parsing, search, corners, tables
# ==============================================================================

from pathlib import Path

import pytest

from jetcml import char
from jetcml.char import CharError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
NAMES = ["swing_mv", "tail_ua", "gain_vv", "delay_ps", "toggle_ghz"]
GOOD_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ymax                =  1.158560e+00 at=  2.449250e-09
tail_ua = 192.864
gain_vv = 1.53708
swing_mv = 357.966
delay_ps = 26.701
toggle_ghz = 9.23438
"""


def bisection_log(swings, low=1.0, high=32.0):
    """Steps as the bench prints them, for a given swing at each midpoint."""
    lines = []
    for swing in swings:
        middle = (low + high) / 2
        lines.append(f"toggle_step {middle * 1e9:.6E} {swing}")
        if swing >= 200:
            low = middle
        else:
            high = middle
    return lines, low


# ------------------------------------------------------------------ figures
def test_figures_are_read():
    figures = char.parse_figures(GOOD_LOG, NAMES)
    assert figures["delay_ps"] == pytest.approx(26.701)
    assert figures["toggle_ghz"] == pytest.approx(9.23438)


def test_missing_figure_fails():
    log = GOOD_LOG.replace("delay_ps = 26.701\n", "")
    with pytest.raises(CharError, match="delay_ps"):
        char.parse_figures(log, NAMES)


def test_garbled_figure_fails():
    log = GOOD_LOG.replace("gain_vv = 1.53708", "gain_vv = 1.5.3")
    with pytest.raises(CharError, match="garbled"):
        char.parse_figures(log, NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(CharError, match="twice"):
        char.parse_figures(GOOD_LOG + "tail_ua = 1\n", NAMES)


def test_not_a_number_fails():
    log = GOOD_LOG.replace("swing_mv = 357.966", "swing_mv = nan")
    with pytest.raises(CharError):
        char.parse_figures(log, NAMES)


# ------------------------------------------------------------------ toggle search
def test_bisection_of_eight_steps_is_accepted():
    lines, found = bisection_log([150, 250, 190, 210, 205, 199, 201, 180])
    steps = char.parse_steps("\n".join(lines))
    assert char.check_bisection(steps, found) == pytest.approx(found)


@pytest.mark.parametrize("count", [7, 9])
def test_bisection_of_another_count_fails(count):
    lines, found = bisection_log([150] * count)
    with pytest.raises(CharError, match="steps"):
        char.check_bisection(char.parse_steps("\n".join(lines)), found)


def test_bisection_threshold_is_inclusive():
    # 200 mV passes and 199.9 mV fails, as in the bench
    lines, found = bisection_log([200.0] + [199.9] * 7)
    assert found == pytest.approx(16.5)
    assert char.check_bisection(char.parse_steps("\n".join(lines)), 16.5) == pytest.approx(16.5)
    lines, found = bisection_log([199.9] * 8)
    assert char.check_bisection(char.parse_steps("\n".join(lines)), 1.0) == pytest.approx(1.0)


def test_bisection_off_midpoint_fails():
    lines, found = bisection_log([150] * 8)
    lines[3] = lines[3].replace("toggle_step ", "toggle_step 1").replace("E+09", "E+08", 1)
    with pytest.raises(CharError):
        char.check_bisection(char.parse_steps("\n".join(lines)), found)


def test_reported_rate_must_follow_from_steps():
    lines, found = bisection_log([250] * 8)
    with pytest.raises(CharError, match="does not follow"):
        char.check_bisection(char.parse_steps("\n".join(lines)), found * 1.1)


def test_garbled_step_fails():
    with pytest.raises(CharError, match="garbled"):
        char.parse_steps("toggle_step 1.65E+10 abc\n")


# ------------------------------------------------------------------ corners
def test_corners_come_from_the_limits():
    corners = char.load_corners(LIMITS)
    assert corners["ss"].vdd == pytest.approx(1.08)
    assert corners["ss"].res == "wcs"
    assert corners["tt"].temp == pytest.approx(25)
    assert {"ff", "sf", "fs"} <= set(corners)


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="unknown corner"):
        char.select_corners(char.load_corners(LIMITS), ["tt", "xx"])


def test_another_kit_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(CharError, match="nokit"):
        char.load_corners(limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharError, match="missing"):
        char.load_corners(tmp_path / "none.toml")


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("kit = \n")
    with pytest.raises(CharError, match="garbled"):
        char.load_corners(limits)


# ------------------------------------------------------------------ decks
def test_deck_names_corner_and_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt x a\n.ends\n")
    deck = char.deck_text(char.load_corners(LIMITS)["ss"], netlist, ROOT / "benches" / "buf.sp")
    assert "mos_ss" in deck and "res_wcs" in deck and "cap_wcs" in deck
    assert ".temp 125" in deck and ".param vdd = 1.08" in deck
    assert str(netlist.resolve()) in deck


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        char.deck_text(char.load_corners(LIMITS)["tt"], tmp_path / "none.spice",
                       ROOT / "benches" / "buf.sp")


def test_bench_without_title_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(".end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n")
    with pytest.raises(CharError, match="title"):
        char.deck_text(char.load_corners(LIMITS)["tt"], netlist, bench)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharError):
        char.run_deck(deck, tmp_path / "run")


def test_ngspice_figures_are_read(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half_v = $&half\"\n.endc\n.end\n"
    log = char.run_deck(deck, tmp_path / "run")
    assert char.parse_figures(log, ["half_v"])["half_v"] == pytest.approx(0.5)


# ------------------------------------------------------------------ tables
def results():
    return {"tt": dict(zip(NAMES, [358, 192.9, 1.537, 26.7, 9.23])),
            "ss": dict(zip(NAMES, [363, 180.5, 1.444, 29.4, 8.39]))}


def test_table_round_trip(tmp_path):
    corners = char.select_corners(char.load_corners(LIMITS), ["tt", "ss"])
    table = tmp_path / "cell.csv"
    char.write_table(table, "cell.spice with bench.sp", corners, NAMES, results(), "abc1234")
    text = table.read_text().splitlines()
    assert text[0].startswith("# generated by jetcml/char")
    columns, rows = char.read_table(table)
    assert columns[-1] == "run"
    assert rows["ss"]["delay_ps"] == pytest.approx(29.4)
    assert rows["tt"]["run"] == "abc1234"


def test_table_keeps_other_corners(tmp_path):
    all_corners = char.load_corners(LIMITS)
    table = tmp_path / "cell.csv"
    ff = {"ff": dict(zip(NAMES, [300, 200, 1.6, 22, 10]))}
    char.write_table(table, "x", char.select_corners(all_corners, ["ff"]), NAMES, ff, "old1")
    char.write_table(table, "x", char.select_corners(all_corners, ["tt", "ss"]), NAMES,
                     results(), "new2")
    _, rows = char.read_table(table)
    assert [rows[name]["run"] for name in ("tt", "ss", "ff")] == ["new2", "new2", "old1"]
    assert list(rows) == ["tt", "ss", "ff"]


def test_table_with_missing_figure_fails(tmp_path):
    corners = char.select_corners(char.load_corners(LIMITS), ["tt", "ss"])
    broken = results()
    del broken["ss"]["toggle_ghz"]
    with pytest.raises(CharError, match="toggle_ghz"):
        char.write_table(tmp_path / "cell.csv", "x", corners, NAMES, broken, "abc")


def test_table_with_missing_corner_fails(tmp_path):
    corners = char.select_corners(char.load_corners(LIMITS), ["tt", "ss"])
    with pytest.raises(CharError, match="ss"):
        char.write_table(tmp_path / "cell.csv", "x", corners, NAMES, {"tt": results()["tt"]}, "a")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "cell.csv"
    table.write_text("# generated by jetcml/char from x\ncorner,process,vdd_v,temp_c,swing_mv,run\n"
                     "tt,tt,1.2,25,abc,r1\n")
    with pytest.raises(CharError, match="garbled"):
        char.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        char.read_table(tmp_path / "none.csv")

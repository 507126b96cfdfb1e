# ==============================================================================
# test_char.py    characterisation driver: parsing, search, corners, tables
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import pytest

from jetcml import char
from jetcml.char import CharError, supply

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
NAMES = ["swing_mv", "tail_ua", "gain_vv", "delay_ps", "toggle_ghz"]
HEADER = "corner,process,res,cap,vdd_v,temp_c,swing_mv,run"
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


# ------------------------------------------------------------------ includes
def test_relative_include_is_taken_from_the_bench_folder(tmp_path):
    (tmp_path / "data.inc").write_text("* data\n")
    lines = char.resolve_includes("r1 a 0 1k\n.include data.inc\n.INCLUDE data.inc\n",
                                  tmp_path).splitlines()
    assert lines == ["r1 a 0 1k", f".include {(tmp_path / 'data.inc').resolve()}",
                     f".include {(tmp_path / 'data.inc').resolve()}"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(CharError, match="none.inc"):
        char.resolve_includes(".include none.inc\n", tmp_path)


def test_absolute_include_stays(tmp_path):
    line = f".include {LIMITS}"
    assert char.resolve_includes(line + "\n", tmp_path / "elsewhere") == line + "\n"


def test_supply_bench_includes_its_source_from_benches(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt x a\n.ends\n")
    deck = char.deck_text(char.load_corners(LIMITS)["tt"], netlist,
                          ROOT / "benches" / "buf_supply.sp")
    assert f".include {(ROOT / 'benches' / 'prbs7.inc').resolve()}" in deck.splitlines()


# ------------------------------------------------------------------ time step
def test_max_step_replaces_its_one_line():
    text = "* bench\n.csparam maxstep = 5p\n.csparam settle  = 5n\n.end\n"
    assert char.with_max_step(text, "1p").splitlines() == [
        "* bench", ".csparam maxstep = 1p", ".csparam settle  = 5n", ".end"]


@pytest.mark.parametrize("text", [
    "* bench\n.csparam settle = 5n\n.end\n",
    "* bench\n.csparam maxstep = 5p\n.csparam maxstep = 2p\n.end\n",
])
def test_max_step_set_other_than_once_fails(text):
    with pytest.raises(CharError, match="maxstep"):
        char.with_max_step(text, "1p")


def test_supply_bench_takes_the_fine_step(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt x a\n.ends\n")
    deck = char.deck_text(char.load_corners(LIMITS)["tt"], netlist,
                          ROOT / "benches" / "buf_supply.sp")
    lines = char.with_max_step(deck, "1p").splitlines()
    assert [line for line in lines if "maxstep" in line and "csparam" in line] == [
        ".csparam maxstep = 1p"]


# ------------------------------------------------------------------ benches
# A resistor and a sine current source on a VDD source of their own, written out
# as the supply benches write their waveform.
PROBE_BENCH = """* supply probe bench
vdut    vdut    0       {vdd}
rload   vdut    0       10k
isig    vdut    0       sin(0 10u 1g)
.csparam maxstep = 5p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran $&maxstep 10n 0 $&maxstep
let idd = -i(vdut)
wrdata WAVEFORM idd
echo "window_from_s = 2e-9"
echo "window_to_s = 1e-8"
.endc

.end
"""


def probe(tmp_path, waveform="supply.txt"):
    bench = tmp_path / "probe.sp"
    bench.write_text(PROBE_BENCH.replace("WAVEFORM", waveform))
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* no cell\n")
    return SimpleNamespace(deck=str(bench), names=supply.FIGURES, supply="supply.txt"), netlist


def test_supply_bench_figures_come_from_its_waveform(tmp_path):
    bench, netlist = probe(tmp_path)
    corner = char.load_corners(LIMITS)["ss"]
    figures = char.run_bench(corner, netlist, bench, tmp_path / "run")
    assert figures["idd_mean_ua"] == pytest.approx(1.08 / 10e3 * 1e6, rel=1e-3)
    assert figures["idd_pp_ua"] == pytest.approx(20.0, rel=1e-2)
    assert figures["idd_rms_ua"] == pytest.approx(10.0 / 2 ** 0.5, rel=1e-2)
    assert figures["power_uw"] == pytest.approx(figures["idd_mean_ua"] * 1.08)


def test_stale_waveform_of_an_earlier_run_fails(tmp_path):
    bench, netlist = probe(tmp_path)
    corner = char.load_corners(LIMITS)["tt"]
    char.run_bench(corner, netlist, bench, tmp_path / "run")
    bench, _ = probe(tmp_path, waveform="other.txt")
    with pytest.raises(CharError):
        char.run_bench(corner, netlist, bench, tmp_path / "run")


def test_every_bench_runs_at_every_corner(tmp_path, monkeypatch):
    ran = []

    def run(corner, netlist, bench, workdir, others=()):
        ran.append((corner.name, bench.deck, Path(workdir)))
        return {name: corner.vdd for name in bench.names}

    monkeypatch.setattr(char, "run_bench", run)
    benches = [SimpleNamespace(deck="benches/one.sp", names=["first_v"], supply=None),
               SimpleNamespace(deck="benches/two.sp", names=["second_v", "third_v"],
                               supply=None)]
    corners = char.select_corners(char.load_corners(LIMITS), ["tt", "ss"])
    results = char.characterise("cell.spice", benches, corners, tmp_path, workers=3)
    assert results == {"tt": {"first_v": 1.2, "second_v": 1.2, "third_v": 1.2},
                       "ss": {"first_v": 1.08, "second_v": 1.08, "third_v": 1.08}}
    assert sorted(ran) == sorted((corner, deck, tmp_path / corner / Path(deck).stem)
                                 for corner in ("tt", "ss")
                                 for deck in ("benches/one.sp", "benches/two.sp"))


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
    assert text[1] == ",".join(char.CORNER_COLUMNS + NAMES + ["run"])
    columns, rows = char.read_table(table)
    assert columns[:6] == ["corner", "process", "res", "cap", "vdd_v", "temp_c"]
    assert columns[-1] == "run"
    assert rows["ss"]["delay_ps"] == pytest.approx(29.4)
    assert rows["tt"]["run"] == "abc1234"
    assert (rows["ss"]["res"], rows["ss"]["cap"]) == ("wcs", "wcs")
    assert (rows["tt"]["res"], rows["tt"]["cap"]) == ("typ", "typ")
    assert rows["ss"]["vdd_v"] == pytest.approx(1.08)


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


def test_table_of_the_layout_before_res_and_cap_is_written_afresh(tmp_path):
    # the build seeds its table from the committed one, which may predate the layout
    table = tmp_path / "cell.csv"
    table.write_text("# generated by jetcml/char from x, do not edit\n"
                     "corner,process,vdd_v,temp_c,swing_mv,tail_ua,gain_vv,delay_ps,toggle_ghz,run\n"
                     "ff,ff,1.32,-40,349,206.5,1.562,24.84,9.719,5a8f93c\n")
    corners = char.select_corners(char.load_corners(LIMITS), ["tt", "ss"])
    char.write_table(table, "x", corners, NAMES, results(), "new2")
    _, rows = char.read_table(table)
    assert list(rows) == ["tt", "ss"]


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
    table.write_text(f"# generated by jetcml/char from x\n{HEADER}\ntt,tt,typ,typ,1.2,25,abc,r1\n")
    with pytest.raises(CharError, match="garbled value in swing_mv"):
        char.read_table(table)


@pytest.mark.parametrize("header", [
    "corner,process,vdd_v,temp_c,swing_mv,run",
    "corner,process,cap,res,vdd_v,temp_c,swing_mv,run",
    "corner,process,res,cap,vdd_v,temp_c,swing_mv,swing_mv,run",
    "corner,process,res,cap,vdd_v,temp_c,run,swing_mv",
])
def test_table_with_garbled_columns_fails(tmp_path, header):
    table = tmp_path / "cell.csv"
    cells = len(header.split(","))
    row = ",".join(["tt", "tt", "typ", "typ", "1.2", "25", "1", "1", "r1"][:cells])
    table.write_text(f"# generated by jetcml/char from x\n{header}\n{row}\n")
    with pytest.raises(CharError, match="garbled columns"):
        char.read_table(table)


def test_table_row_of_too_few_cells_fails(tmp_path):
    table = tmp_path / "cell.csv"
    table.write_text(f"# generated by jetcml/char from x\n{HEADER}\ntt,tt,typ,1.2,25,358,r1\n")
    with pytest.raises(CharError, match="garbled row"):
        char.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        char.read_table(tmp_path / "none.csv")

# ==============================================================================
# test_latch_char.py    divider search, latch margins and used netlists
# ==============================================================================

import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from jetcml import cells, char
from jetcml.char import CharError
from jetcml.char import __main__ as command
from jetcml.char import hold

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
DIVIDER = ["swing_mv", "tail_ua", "clk_q_ps", "fmax_ghz"]
WINDOW = 16
GOOD_LOG = """
tail_ua = 200.156
swing_mv = 332.187
clk_q_ps = 75.526
fmax_ghz = 5.35938
"""
MARGIN_LOG = """
r_tail_vds_mv = {r_vds}
r_tail_margin_mv = {r_margin}
p_tail_vds_mv = {p_vds}
p_tail_margin_mv = {p_margin}
tail_margin_mv = {r_margin}
tail_margin_mv = {p_margin}
"""


def divider_log(steps, low=1.0, high=32.0):
    """Steps as the divider benches print them, for (swing, crossings) at each midpoint."""
    lines = []
    for swing, crossings in steps:
        middle = (low + high) / 2
        lines.append(f"fmax_step {middle * 1e9:.6E} {swing} {crossings} {WINDOW}")
        if swing >= 200 and crossings == WINDOW:
            low = middle
        else:
            high = middle
    return "\n".join(lines), low


def replayed(log, reported):
    return char.check_divider(char.parse_divider_steps(log), reported)


# ------------------------------------------------------------------ fmax search
def test_search_of_eight_steps_is_accepted():
    log, found = divider_log([(57, 5), (48, 9), (225, 16), (46, 14), (167, 16), (200, 16),
                              (185, 16), (193, 16)])
    assert found == pytest.approx(5.359375)
    assert replayed(log, found) == pytest.approx(found)


@pytest.mark.parametrize("count", [7, 9])
def test_search_of_another_count_fails(count):
    log, found = divider_log([(150, WINDOW)] * count)
    with pytest.raises(CharError, match=f"took {count} steps, not 8"):
        replayed(log, found)


@pytest.mark.parametrize("crossings", [WINDOW - 1, WINDOW + 1])
def test_step_that_does_not_divide_by_two_fails(crossings):
    # full swing at every step, but the third does not cross once per period
    steps = [(300, WINDOW)] * 8
    _, as_if_divided = divider_log(steps)
    steps[2] = (300, crossings)
    log, found = divider_log(steps)
    assert found < as_if_divided
    assert replayed(log, found) == pytest.approx(found)
    with pytest.raises(CharError, match="does not follow"):
        replayed(log, as_if_divided)


def test_swing_threshold_is_inclusive():
    log, found = divider_log([(200.0, WINDOW)] + [(199.9, WINDOW)] * 7)
    assert found == pytest.approx(16.5)
    assert replayed(log, 16.5) == pytest.approx(16.5)


def test_step_off_its_midpoint_fails():
    log, found = divider_log([(150, WINDOW)] * 8)
    lines = log.splitlines()
    lines[3] = lines[3].replace("E+09", "E+08", 1)
    with pytest.raises(CharError, match="midpoint"):
        replayed("\n".join(lines), found)


@pytest.mark.parametrize("first, second", [(16, 8), (8, 16)])
def test_steps_expecting_different_counts_fail(first, second):
    log, found = divider_log([(150, WINDOW)] * 8)
    lines = log.splitlines()
    lines[0] = lines[0].rsplit(" ", 1)[0] + f" {first}"
    lines[1] = lines[1].rsplit(" ", 1)[0] + f" {second}"
    with pytest.raises(CharError, match="different crossing counts"):
        replayed("\n".join(lines), found)


@pytest.mark.parametrize("line", [
    "fmax_step 4.875E+09 224.7 1x 16",
    "fmax_step 4.875E+09 224.7 15.5 16",
    "fmax_step 4.875E+09 nan 16 16",
    "fmax_step 4.875E+09 224.7 16 0",
])
def test_garbled_step_fails(line):
    with pytest.raises(CharError, match="garbled"):
        char.parse_divider_steps(line + "\n")


def test_step_without_its_counts_is_not_a_step():
    log, found = divider_log([(150, WINDOW)] * 8)
    lines = log.splitlines()
    lines[5] = lines[5].rsplit(" ", 2)[0]
    with pytest.raises(CharError, match="7 steps"):
        replayed("\n".join(lines), found)


# ------------------------------------------------------------------ figures
@pytest.mark.parametrize("name", DIVIDER)
def test_missing_divider_figure_fails(name):
    log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(CharError, match=name):
        char.parse_figures(log, DIVIDER)


def test_garbled_divider_figure_fails():
    with pytest.raises(CharError, match="garbled"):
        char.parse_figures(GOOD_LOG.replace("clk_q_ps = 75.526", "clk_q_ps = 75.5.26"), DIVIDER)


@pytest.mark.parametrize("r_margin, p_margin", [(67.99, 71.18), (71.18, 67.99)])
def test_each_latch_reads_its_own_margin(r_margin, p_margin):
    log = MARGIN_LOG.format(r_vds=244.4, r_margin=r_margin, p_vds=247.6, p_margin=p_margin)
    r_figures = char.parse_figures(log, ["r_tail_vds_mv", "r_tail_margin_mv"])
    p_figures = char.parse_figures(log, ["p_tail_vds_mv", "p_tail_margin_mv"])
    assert r_figures == {"r_tail_vds_mv": 244.4, "r_tail_margin_mv": r_margin}
    assert p_figures == {"p_tail_vds_mv": 247.6, "p_tail_margin_mv": p_margin}


def test_missing_latch_margin_fails():
    log = MARGIN_LOG.format(r_vds=244.4, r_margin=67.99, p_vds=247.6, p_margin=71.18)
    log = log.replace("p_tail_margin_mv = 71.18\n", "")
    with pytest.raises(CharError, match="p_tail_margin_mv"):
        char.parse_figures(log, ["p_tail_vds_mv", "p_tail_margin_mv"])


def test_bench_with_a_wrong_search_fails(tmp_path, monkeypatch):
    log, found = divider_log([(300, WINDOW)] * 3 + [(300, WINDOW + 2)] + [(300, WINDOW)] * 4)
    _, as_if_divided = divider_log([(300, WINDOW)] * 8)
    text = GOOD_LOG.replace("fmax_ghz = 5.35938", f"fmax_ghz = {as_if_divided}") + log
    monkeypatch.setattr(char, "run_deck", lambda deck, workdir: text)
    monkeypatch.setattr(char, "deck_text", lambda *args, **kwargs: "* deck\n")
    bench = SimpleNamespace(deck="benches/div_r.sp", names=DIVIDER, supply=None)
    with pytest.raises(CharError, match="fmax rate"):
        char.run_bench(char.load_corners(LIMITS)["tt"], "cell.spice", bench, tmp_path / "run")


# ------------------------------------------------------------------ used cells
def test_latches_name_the_cells_of_their_benches():
    assert cells.load("cml_latch_r", ROOT).uses == ("cml_buf", "cml_latch_p")
    assert cells.load("cml_latch_p", ROOT).uses == ("cml_buf", "cml_latch_r")
    assert cells.load("cml_buf", ROOT).uses == ()


def test_latch_files_hold_their_signoff_rows():
    for cell, bench, own in [("cml_latch_r", "div_r", ["r_tail_vds_mv", "r_tail_margin_mv"]),
                             ("cml_latch_p", "div_p", ["vbp_v", "p_tail_vds_mv",
                                                       "p_tail_margin_mv"])]:
        entry = cells.load(cell, ROOT)
        assert entry.signoff_bench == bench
        assert set(DIVIDER + hold.FIGURES + own) == {figure.name for figure in entry.figures}
        assert all((ROOT / item.deck).is_file() for item in entry.benches)


@pytest.mark.parametrize("uses, problem", [
    ('["cml_buf", "cml_buf"]', "twice"),
    ('["cml_buf", "cml_latch_r"]', "itself"),
    ('["cml_buf", ""]', "garbled"),
    ('"cml_buf"', "garbled"),
])
def test_garbled_uses_fails(tmp_path, uses, problem):
    folder = tmp_path / "cells" / "cml_latch_r"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "cml_latch_r" / "cml_latch_r.toml").read_text()
    old = 'uses          = ["cml_buf", "cml_latch_p"]'
    assert old in text
    (folder / "cml_latch_r.toml").write_text(text.replace(old, f"uses = {uses}"))
    with pytest.raises(CharError, match=problem):
        cells.load("cml_latch_r", tmp_path)


def netlists(tmp_path, names):
    paths = []
    for name in names:
        path = tmp_path / f"{name}.spice"
        path.write_text(f".subckt {name} a\n.ends\n")
        paths.append(path)
    return paths


def test_deck_includes_the_netlists_of_used_cells(tmp_path):
    own, *others = netlists(tmp_path, ["cml_latch_r", "cml_buf", "cml_latch_p"])
    deck = char.deck_text(char.load_corners(LIMITS)["tt"], own, ROOT / "benches" / "latch_margin.sp",
                          others=others).splitlines()
    includes = [line for line in deck if line.startswith(".include")]
    assert includes[:3] == [f".include {path.resolve()}" for path in [own] + others]
    assert f".include {(ROOT / 'benches' / 'vbp_replica.inc').resolve()}" in includes


def test_deck_with_a_missing_used_netlist_fails(tmp_path):
    own, buf = netlists(tmp_path, ["cml_latch_r", "cml_buf"])
    with pytest.raises(CharError, match="cml_latch_p.spice is missing"):
        char.deck_text(char.load_corners(LIMITS)["tt"], own, ROOT / "benches" / "div_r.sp",
                       others=[buf, tmp_path / "cml_latch_p.spice"])


def test_command_fails_on_a_missing_used_netlist(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "cells" / "cml_latch_r", tmp_path / "cells" / "cml_latch_r")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    netlists(extracted, ["cml_latch_r", "cml_buf"])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(command, "current_run", lambda: "abc1234")
    status = command.main(["cml_latch_r", "--corners", "tt", "--limits", str(LIMITS),
                           "--out", str(tmp_path / "table.csv")])
    assert status == 1
    assert "build/extracted/cml_latch_p.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_schematic_netlists_are_the_cdl_files():
    assert command.netlist_path("cml_buf") == "build/extracted/cml_buf.spice"
    assert command.netlist_path("cml_buf", schematic=True) == "cells/cml_buf/cml_buf.cdl"


# ------------------------------------------------------------------ bench
def test_divider_bench_on_the_schematic(tmp_path):
    bench = cells.load("cml_latch_r", ROOT).benches[0]
    assert bench.deck == "benches/div_r.sp"
    bench = SimpleNamespace(deck=str(ROOT / bench.deck), names=bench.names, supply=None)
    figures = char.run_bench(char.load_corners(LIMITS)["tt"],
                             ROOT / "cells" / "cml_latch_r" / "cml_latch_r.cdl", bench,
                             tmp_path / "run", others=[ROOT / "cells" / "cml_buf" / "cml_buf.cdl"])
    log = (tmp_path / "run" / "ngspice.log").read_text()
    steps = char.parse_divider_steps(log)
    window = int(re.search(r"^set window = (\d+)$", (ROOT / bench.deck).read_text(), re.M).group(1))
    assert len(steps) == 8 and {expected for *_, expected in steps} == {window}
    assert figures["tail_ua"] == pytest.approx(200, rel=0.05)
    assert figures["swing_mv"] > 200 and 0 < figures["clk_q_ps"] < 500
    assert math.isfinite(figures["fmax_ghz"]) and figures["fmax_ghz"] >= 1.0

# ==============================================================================
# test_latch_check.py    latch clock-to-Q and fmax against second runs
# ==============================================================================

import math
from pathlib import Path

import pytest

from jetcml import char
from jetcml.char import CharError
from jetcml.char import crosscheck as check

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
BENCH = (ROOT / "benches" / "div_r.sp").read_text()


def step_log(frequency_hz, swing, crossings, expected=16):
    return f"tail_ua = 200\nfmax_step {frequency_hz:.6e} {swing} {crossings} {expected}\n"


# ------------------------------------------------------------------ deck
def test_single_step_cuts_the_search_to_one_run():
    text = check.single_step(BENCH, 4.5)
    assert "set flo = 4.5e+09" in text and "set fhi = 4.5e+09" in text
    assert "repeat 1" in text and "repeat 8" not in text


@pytest.mark.parametrize("line", check.SEARCH_LINES)
def test_deck_without_a_search_line_fails(line):
    with pytest.raises(CharError, match="not one"):
        check.single_step(BENCH.replace(line, ""), 4.5)


@pytest.mark.parametrize("deck", ["div_r.sp", "div_p.sp"])
def test_fmax_runs_leave_out_the_hold_case(deck):
    text = check.without_hold((ROOT / "benches" / deck).read_text())
    assert "tran 20p 69n" not in text and "wrdata hold_" not in text
    assert "tran 0.5p 10n" in text and "repeat 8" in text
    assert text.rstrip().endswith(".end") and text.count(".endc") == 1


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace(check.HOLD_CASE, ""), "0 hold cases"),
    (lambda text: text + "\n" + check.HOLD_CASE + "\n", "2 hold cases"),
    (lambda text: text[:text.index(check.HOLD_CASE) + len(check.HOLD_CASE)], "no .endc"),
])
def test_deck_with_a_garbled_hold_case_fails(change, problem):
    with pytest.raises(CharError, match=problem):
        check.without_hold(change(BENCH))


def test_deck_with_a_search_line_twice_fails():
    with pytest.raises(CharError, match="not one"):
        check.single_step(BENCH + "\nrepeat 8\n", 4.5)


# ------------------------------------------------------------------ steps
def test_step_that_divides():
    assert check.divider_step(step_log(4.5e9, 230.1, 16), 4.5) == (230.1, True)


@pytest.mark.parametrize("swing, crossings", [(199.9, 16), (230.1, 15), (230.1, 17)])
def test_step_short_of_swing_or_count_does_not_divide(swing, crossings):
    assert check.divider_step(step_log(4.5e9, swing, crossings), 4.5)[1] is False


@pytest.mark.parametrize("log", ["tail_ua = 200\n", step_log(5.0e9, 230.1, 16),
                                 step_log(4.5e9, 230.1, 16) * 2])
def test_run_without_its_one_step_fails(log):
    with pytest.raises(CharError, match="steps"):
        check.divider_step(log, 4.5)


def test_garbled_step_fails():
    with pytest.raises(CharError, match="garbled"):
        check.divider_step("fmax_step 4.5e9 2x0 16 16\n", 4.5)


# ------------------------------------------------------------------ rows
def test_divides_at_fmax_and_not_above_passes():
    rows = check.fmax_rows("ss", 4.5, (230.1, True), (150.0, False))
    assert [row.passed for row in rows] == [True, True]
    assert rows[1].estimate == pytest.approx(5.625)


def test_conditions_swapped_fail():
    rows = check.fmax_rows("ss", 4.5, (150.0, False), (230.1, True))
    assert [row.passed for row in rows] == [False, False]


def test_fmax_not_a_number_fails():
    with pytest.raises(CharError):
        check.fmax_rows("ss", math.nan, (230.1, True), (150.0, False))


@pytest.mark.parametrize("clk_q, passed", [(29.7 / 0.22, True), (29.7 / 0.5, True),
                                          (29.7 / 0.219, False), (29.7 / 0.501, False)])
def test_clock_to_q_window_edges(clk_q, passed):
    assert check.compare("ss", "clk_q_ps", clk_q, 29.7, check.LATCH_WINDOWS).passed is passed


def test_clock_to_q_off_by_two_fails():
    # a clock-to-Q near three buffer delays passes, and twice or half of it fails
    windows = check.LATCH_WINDOWS
    assert check.compare("ss", "clk_q_ps", 90.0, 29.7, windows).passed
    assert not check.compare("ss", "clk_q_ps", 180.0, 29.7, windows).passed
    assert not check.compare("ss", "clk_q_ps", 45.0, 29.7, windows).passed


# ------------------------------------------------------------------ tables
def write_table(path, names, corners=("tt", "ss")):
    all_corners = char.load_corners(LIMITS)
    results = {name: {figure: 100.0 for figure in names} for name in corners}
    char.write_table(path, "cell.spice with bench.sp", [all_corners[name] for name in corners],
                     names, results, "abc1234")
    return path


def test_buffer_table_without_the_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = write_table(tmp_path / "latch.csv", ["clk_q_ps", "fmax_ghz"])
    buffer = write_table(tmp_path / "buf.csv", ["delay_ps"], corners=("tt",))
    with pytest.raises(CharError, match="corner ss"):
        check.latch_check("cml_latch_r", table, ["tt", "ss"], buffer, tmp_path / "none.spice",
                          LIMITS, tmp_path / "work")


def test_missing_buffer_table_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = write_table(tmp_path / "latch.csv", ["clk_q_ps", "fmax_ghz"])
    with pytest.raises(CharError, match="missing"):
        check.latch_check("cml_latch_r", table, ["tt"], tmp_path / "none.csv", None, LIMITS,
                          tmp_path / "work")

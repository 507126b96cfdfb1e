# ==============================================================================
# test_hold.py    edge counter and window of the PRBS7 hold case
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from jetcml.char import hold

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hold"

# the made-up records clock at 4 ns: rising at 1, 5, 9 and 13 ns
START = 2e-9
END = 14e-9


def count(name, start=START, end=END):
    return hold.count_edges(CASES / name, start, end)


# ------------------------------------------------------------------ counting
def test_steady_record_has_no_error():
    assert count("steady.txt") == {"clock_edges": 3, "output_edges": 3, "edge_error": 0}


def test_extra_output_crossing_is_counted():
    assert count("extra.txt") == {"clock_edges": 3, "output_edges": 4, "edge_error": 1}


def test_missing_output_crossing_is_counted():
    assert count("missing.txt") == {"clock_edges": 3, "output_edges": 2, "edge_error": 1}


def test_crossing_at_the_start_is_left_out_and_at_the_end_is_kept():
    assert count("edge.txt") == {"clock_edges": 3, "output_edges": 4, "edge_error": 1}


def test_crossing_is_timed_between_its_samples():
    found = hold.crossing_times([0.0, 1.0, 2.0, 3.0], [-0.3, 0.1, 0.1, 0.0])
    assert found == [(pytest.approx(0.75), True), (3.0, False)]


def test_touching_zero_is_no_crossing():
    assert hold.crossing_times([0.0, 1.0, 2.0], [-0.3, 0.0, -0.3]) == []


# ------------------------------------------------------------------ failures
@pytest.mark.parametrize("name, problem", [
    ("none.txt", "is missing"),
    ("no_column.txt", "no time and clock, output columns"),
    ("nan.txt", "not finite"),
    ("garbled.txt", "garbled"),
])
def test_bad_record_fails(name, problem):
    with pytest.raises(hold.HoldError, match=problem):
        count(name)


def test_record_shorter_than_the_window_fails():
    with pytest.raises(hold.HoldError, match="not the window"):
        count("steady.txt", end=18e-9)


def test_clock_edge_near_the_window_fails():
    with pytest.raises(hold.HoldError, match="clock edge at 1 ns"):
        count("steady.txt", start=1.2e-9)


def test_run_folder_without_records_fails(tmp_path):
    with pytest.raises(hold.HoldError, match="hold_quiet.txt is missing"):
        hold.figures(tmp_path)


def test_post_without_its_folder_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------ window
def test_pattern_is_prbs7():
    bits = hold.pattern(2 * hold.BITS)
    assert bits[:hold.BITS] == bits[hold.BITS:]
    assert sum(bits[:hold.BITS]) == 64
    assert "".join(map(str, bits[:16])) == "1000000100000110"
    assert all(bits[:period] != bits[period:period + hold.BITS]
               for period in range(1, hold.BITS))


def test_window_is_one_period_in_the_middle_of_a_long_run():
    start, end = hold.window()
    assert (start, end) == (pytest.approx(5e-9), pytest.approx(68.5e-9))
    assert end - start == pytest.approx(hold.PERIOD_S)
    assert start >= hold.LEAD_IN_S
    bits = hold.pattern(2 * hold.BITS)
    changes = [hold.change_time(index) for index in range(1, len(bits))
               if bits[index] != bits[index - 1]]
    for edge in (start, end):
        assert min(abs(edge - time) for time in changes) >= 1.25e-9 - 1e-15


def test_window_holds_every_rising_edge_of_a_period():
    assert hold.pattern_edges(*hold.window()) == 32


def test_window_without_a_long_enough_run_fails():
    with pytest.raises(hold.HoldError, match="no run of 8"):
        hold.window(run_bits=8)


# ------------------------------------------------------------------ decks
def pwl_bits(text):
    """Bit changes of the vbit source of a deck as (time, new bit)."""
    body = re.search(r"^vbit\s+bit\s+0\s+pwl\((.*?)\)", text, re.M | re.S)
    assert body, "the deck has no vbit pwl source"
    words = body.group(1).replace("+", " ").split()
    points = [(float(words[index].rstrip("n")) * 1e-9, int(words[index + 1]))
              for index in range(0, len(words), 2)]
    return points[0][1], [(t0, v1) for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 != v1]


@pytest.mark.parametrize("deck", ["benches/div_r.sp", "benches/div_p.sp"])
def test_deck_pattern_and_stop_cover_the_window(deck):
    text = (ROOT / deck).read_text()
    first, changes = pwl_bits(text)
    bits = hold.pattern(2 * hold.BITS)
    expected = [(hold.change_time(index), bits[index]) for index in range(1, len(bits))
                if bits[index] != bits[index - 1]]
    start, end = hold.window()
    assert first == bits[0]
    assert changes == [(pytest.approx(time), bit) for time, bit in expected if time <= changes[-1][0]]
    assert all(time > end for time, _ in expected[len(changes):])

    stops = re.findall(r"^tran 20p (\S+)n$", text, re.M)
    assert len(stops) == 2 and all(float(stop) * 1e-9 >= end for stop in stops)
    assert "wrdata hold_quiet.txt clock output" in text
    assert "wrdata hold_tone.txt clock output" in text


def test_post_prints_both_cases_under_the_row_name(tmp_path, capsys, monkeypatch):
    for case in hold.CASES:
        shutil.copy(CASES / "steady.txt", tmp_path / f"hold_{case}.txt")
    monkeypatch.setattr(hold, "window", lambda: (START, END))
    monkeypatch.setattr(hold, "pattern_edges", lambda start, end: 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("prbs_edge_error = 0") == 2
    assert "prbs_edge_error_tone = 0" in lines and "prbs_output_edges_quiet = 3" in lines


def test_clock_that_lost_an_edge_fails(tmp_path, monkeypatch):
    for case in hold.CASES:
        shutil.copy(CASES / "steady.txt", tmp_path / f"hold_{case}.txt")
    monkeypatch.setattr(hold, "window", lambda: (START, END))
    monkeypatch.setattr(hold, "pattern_edges", lambda start, end: 4)
    with pytest.raises(hold.HoldError, match="quiet clock has 3 rising edges"):
        hold.figures(tmp_path)


# ------------------------------------------------------------------ tables without sign-off
def test_divider_bench_run_alone_adds_the_hold_figures(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from jetcml import char

    records = tmp_path / "run"

    def deck_run(text, workdir):
        workdir.mkdir(parents=True, exist_ok=True)
        for case in hold.CASES:
            shutil.copy(CASES / "steady.txt", workdir / hold.RECORD.format(case=case))
        return "swing_mv = 300\n"

    monkeypatch.setattr(hold, "window", lambda: (START, END))
    monkeypatch.setattr(hold, "pattern_edges", lambda start, end: 3)
    monkeypatch.setattr(char, "run_deck", deck_run)
    monkeypatch.setattr(char, "deck_text", lambda *args, **kwargs: "")
    bench = SimpleNamespace(deck="benches/div_r.sp", names=["swing_mv"] + hold.FIGURES,
                            supply=None)
    found = char.run_bench(None, "cell.spice", bench, records)
    assert found["swing_mv"] == 300
    assert found["prbs_edge_error_quiet"] == 0 and found["prbs_edge_error_tone"] == 0

# ==============================================================================
# test_signoff_tables.py    table figures read from a sign-off run
# ==============================================================================

import pytest

from jetcml.char import CharError, Corner, signoff_benches, signoff_figures, signoff_name
from jetcml.cells import Bench, Figure

TT = Corner("tt", "tt", 1.2, 25)
SS = Corner("ss", "ss", 1.08, 125)
LIMITS = """
kind = "cells"
kit  = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
[[spec]]
name   = "buf_swing"
figure = "buf.swing_mv"
min    = 250
"""
CONFIG = """
include = "{limits}"
[[bench]]
name = "buf"
deck = "benches/buf.sp"
[[bench]]
name = "margin"
deck = "benches/margin.sp"
[[bench]]
name    = "bias"
cell    = "cml_bias"
command = "python3 -m bias"
[[bench]]
name = "spare"
deck = "benches/spare.sp"
[[spec]]
name    = "margin_row"
figure  = "margin.tail_margin_mv"
min     = 100
corners = ["ss"]
[[spec]]
name   = "bias_row"
figure = "bias.itail_ua"
min    = 150
"""


def bench(deck, *names, runner=None):
    return Bench(deck, "title", "setup", tuple(Figure(name, name, "u") for name in names),
                 runner=runner)


@pytest.fixture
def names(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    return signoff_benches(config)


def write_log(root, name, corner, text, log="run.log"):
    folder = root / "spec" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


# ------------------------------------------------------------------ which benches
def test_bench_of_a_locked_row_runs_at_every_corner(names):
    assert signoff_name(bench("benches/buf.sp", "swing_mv"), names, TT) == "buf"
    assert signoff_name(bench("benches/buf.sp", "swing_mv"), names, SS) == "buf"


def test_bench_of_a_one_corner_row_runs_there_alone(names):
    margin = bench("benches/margin.sp", "tail_margin_mv")
    assert signoff_name(margin, names, SS) == "margin"
    assert signoff_name(margin, names, TT) is None


def test_command_bench_is_found_by_its_runner(names):
    assert signoff_name(bench("benches/bias.sp", "itail_ua", runner="bias"), names, TT) == "bias"


def test_bench_without_a_row_is_simulated_by_the_table(names):
    assert signoff_name(bench("benches/spare.sp", "x"), names, TT) is None
    assert signoff_name(bench("benches/other.sp", "x"), names, TT) is None


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharError):
        signoff_benches(tmp_path / "none.toml")


# ------------------------------------------------------------------ reading the logs
def test_figures_are_read_from_the_run_log(tmp_path):
    write_log(tmp_path, "buf", "tt", "noise\nswing_mv = 381.8\ntail_ua = 198.8\n")
    found = signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "swing_mv", "tail_ua"))
    assert found == {"swing_mv": 381.8, "tail_ua": 198.8}


def test_figures_are_read_from_a_command_log(tmp_path):
    write_log(tmp_path, "bias", "tt", "itail_ua = 170.2\n", log="command.log")
    found = signoff_figures(tmp_path, "bias", TT, bench("benches/bias.sp", "itail_ua", runner="bias"))
    assert found == {"itail_ua": 170.2}


def test_figures_of_a_post_script_are_read_with_its_deck(tmp_path):
    write_log(tmp_path, "div_r", "tt", "swing_mv = 402.8\n")
    write_log(tmp_path, "div_r", "tt", "prbs_edge_error = 0\nprbs_edge_error = 1\n"
              "prbs_edge_error_quiet = 0\nprbs_edge_error_tone = 1\n", log="post.log")
    found = signoff_figures(tmp_path, "div_r", TT, bench("benches/div_r.sp", "swing_mv",
                                                        "prbs_edge_error_quiet",
                                                        "prbs_edge_error_tone"))
    assert found == {"swing_mv": 402.8, "prbs_edge_error_quiet": 0, "prbs_edge_error_tone": 1}


def test_missing_post_log_fails(tmp_path):
    write_log(tmp_path, "div_r", "tt", "swing_mv = 402.8\n")
    with pytest.raises(CharError, match="prbs_edge_error_quiet is missing"):
        signoff_figures(tmp_path, "div_r", TT, bench("benches/div_r.sp", "swing_mv",
                                                    "prbs_edge_error_quiet"))


@pytest.mark.parametrize("post, problem", [("prbs_edge_error_quiet = none\n", "garbled"),
                                           ("swing_mv = 402.8\n", "printed twice")])
def test_garbled_or_repeated_post_log_fails(tmp_path, post, problem):
    write_log(tmp_path, "div_r", "tt", "swing_mv = 402.8\n")
    write_log(tmp_path, "div_r", "tt", post, log="post.log")
    with pytest.raises(CharError, match=problem):
        signoff_figures(tmp_path, "div_r", TT, bench("benches/div_r.sp", "swing_mv",
                                                    "prbs_edge_error_quiet"))


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(CharError, match="0 logs"):
        signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "swing_mv"))


def test_missing_corner_fails(tmp_path):
    write_log(tmp_path, "buf", "tt", "swing_mv = 381.8\n")
    with pytest.raises(CharError, match="at ss"):
        signoff_figures(tmp_path, "buf", SS, bench("benches/buf.sp", "swing_mv"))


def test_garbled_figure_line_fails(tmp_path):
    write_log(tmp_path, "buf", "tt", "swing_mv = 38x1.8\n")
    with pytest.raises(CharError, match="garbled"):
        signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "swing_mv"))


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "buf", "tt", "tail_ua = 198.8\n")
    with pytest.raises(CharError, match="missing"):
        signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "swing_mv", "tail_ua"))


def test_rate_search_is_replayed(tmp_path):
    steps = "".join(f"toggle_step {frequency:g} 150\n" for frequency in
                    (16.5e9, 8.75e9, 4.875e9, 2.9375e9, 1.96875e9, 1.484375e9, 1.2421875e9,
                     1.12109375e9))
    write_log(tmp_path, "buf", "tt", steps + "toggle_ghz = 2\n")
    with pytest.raises(CharError, match="does not follow"):
        signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "toggle_ghz"))


def test_two_logs_of_one_run_fail(tmp_path):
    write_log(tmp_path, "buf", "tt", "swing_mv = 1\n")
    write_log(tmp_path, "buf", "tt", "swing_mv = 2\n", log="command.log")
    with pytest.raises(CharError, match="2 logs"):
        signoff_figures(tmp_path, "buf", TT, bench("benches/buf.sp", "swing_mv"))

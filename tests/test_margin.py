# ==============================================================================
# test_margin.py    tail margin of the buf bench and its hand estimate
# ==============================================================================

import math
from pathlib import Path

import pytest

from jetcml import char, unit
from jetcml.char import CharError
from jetcml.char import crosscheck as check

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jetcml.limits.toml"
BENCH = ROOT / "benches" / "buf.sp"
CDL = ROOT / "cells" / "cml_buf" / "cml_buf.cdl"
TRIODE = ROOT / "tests" / "cases" / "triode" / "cml_buf.cdl"
MARGIN_LIMIT_MV = 100.0


def margin_run(netlist, workdir):
    """The buf bench on a schematic netlist at ss, stopped after its margin block."""
    corner = char.load_corners(LIMITS)["ss"]
    text = char.deck_text(corner, netlist, BENCH)
    stop = text.index("* gain at balance")
    text = text[:stop] + 'echo "tail_vds_mv = $tail_vds_mv"\necho "tail_margin_mv = $tail_margin_mv"\n'
    text += ".endc\n.end\n"
    log = char.run_deck(text, workdir)
    return corner, char.parse_figures(log, ["tail_vds_mv", "tail_margin_mv"])


# ------------------------------------------------------------------ bench
def test_tail_in_triode_is_below_the_limit(tmp_path):
    _, figures = margin_run(TRIODE, tmp_path / "triode")
    assert figures["tail_margin_mv"] < 0 < MARGIN_LIMIT_MV


def test_bench_margin_agrees_with_the_hand_estimate(tmp_path):
    corner, figures = margin_run(CDL, tmp_path / "cell")
    bench_text = BENCH.read_text()
    slice_ua = check.reference_current(bench_text, "buf.sp", check.SLICE_GATE) * 1e6
    assert slice_ua == pytest.approx(230.0)
    deck = check.margin_deck(corner, unit.unit_tail(ROOT / "template" / "jetcml.rb"), slice_ua,
                             figures["tail_vds_mv"])
    tail = char.parse_figures(char.run_deck(deck, tmp_path / "estimate"), ["tail_gm_s", "tail_id_a"])
    assert 180e-6 < tail["tail_id_a"] < 230e-6
    estimate = check.margin_estimate(figures["tail_vds_mv"], tail["tail_id_a"], tail["tail_gm_s"])
    assert check.compare("ss", "tail_margin_mv", figures["tail_margin_mv"], estimate, signed=True).passed


# ------------------------------------------------------------------ estimate
def test_margin_estimate_by_hand():
    # gm / Id of 11.78 /V, about that of the unit tail at 230 uA at ss
    assert check.margin_estimate(250.0, 230e-6, 11.78 * 230e-6) == pytest.approx(250.0 - 169.78, abs=0.01)


@pytest.mark.parametrize("id_a, gm_s", [(230e-6, 0.0), (0.0, 2.7e-3), (-1e-6, 2.7e-3)])
def test_unusable_operating_point_fails(id_a, gm_s):
    with pytest.raises(CharError, match="not usable"):
        check.margin_estimate(250.0, id_a, gm_s)


# ------------------------------------------------------------------ comparison
@pytest.mark.parametrize("table, estimate, passed", [
    (70.0, 56.0, True),      # window edges are inclusive
    (70.0, 101.5, True),
    (70.0, 55.9, False),     # just past each edge
    (70.0, 101.6, False),
    (70.0, 35.0, False),     # a factor of 2 either way
    (70.0, 140.0, False),
    (70.0, -70.0, False),    # swapped sign
    (-70.0, 70.0, False),
    (-70.0, -80.0, True),    # a tail in triode on both
])
def test_margin_window(table, estimate, passed):
    assert check.compare("ss", "tail_margin_mv", table, estimate, signed=True).passed is passed


@pytest.mark.parametrize("table, estimate", [(0.0, 10.0), (math.nan, 10.0), (70.0, math.inf)])
def test_margin_without_ratio_fails(table, estimate):
    with pytest.raises(CharError):
        check.compare("ss", "tail_margin_mv", table, estimate, signed=True)


def test_bench_without_slice_reference_fails():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("islice"))
    with pytest.raises(CharError, match="vbn_slice"):
        check.reference_current(text, "buf.sp", check.SLICE_GATE)


def test_margin_log_without_figure_fails():
    with pytest.raises(CharError, match="tail_margin_mv"):
        char.parse_figures("tail_vds_mv = 250.1\n", ["tail_vds_mv", "tail_margin_mv"])


def test_garbled_margin_fails():
    with pytest.raises(CharError, match="garbled"):
        char.parse_figures("tail_vds_mv = 250.1\ntail_margin_mv = 7o.9\n",
                           ["tail_vds_mv", "tail_margin_mv"])

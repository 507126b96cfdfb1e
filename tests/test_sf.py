# ==============================================================================
# test_sf.py    S(f) readers of the supply study
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from jetcml.char import sf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sf"

# the made-up output records cross at 2, 4, 6 and 8 ns
START = 1e-9
STOP = 9e-9

EDGES = sf.prbs_edges()
TIMES = numpy.array([time for time, _ in EDGES])
RISING = numpy.array([rising for _, rising in EDGES])


def tone(m, amplitude_ps, times=TIMES):
    """TIE of a sine from t = 0, as the supply source starts it."""
    return amplitude_ps * 1e-12 * numpy.sin(2 * math.pi * m * times / sf.RECORD_S)


def edges(name, kind="cml"):
    return sf.output_edges(CASES / name, kind, start=START, stop=STOP)


# ------------------------------------------------------------------ PRBS edges
def test_divider_has_64_alternating_edges_in_the_record():
    gaps = numpy.diff(TIMES)
    assert len(EDGES) == 64
    assert gaps.min() == pytest.approx(1e-9) and gaps.max() == pytest.approx(6.5e-9)
    assert all(a != b for a, b in zip(RISING, RISING[1:]))
    assert sf.START_S < TIMES[0] and TIMES[-1] <= sf.STOP_S


# ------------------------------------------------------------------ readers
@pytest.mark.parametrize("m", sf.TONES)
def test_pure_tone_reads_within_4_percent(m):
    found = sf.sensitivity(TIMES, tone(m, 5.0), m, 20.0)
    assert found["fft"] == pytest.approx(0.5, rel=0.04)
    assert found["fit"] == pytest.approx(0.5, rel=0.04)


@pytest.mark.parametrize("rise, fall", [(1.0, 0.75), (0.75, 1.0)])
@pytest.mark.parametrize("m", sf.TONES)
def test_interleaved_amplitudes_read_as_their_mean(m, rise, fall):
    tie = numpy.where(RISING, rise, fall) * tone(m, 5.0)
    found = sf.sensitivity(TIMES, tie, m, 20.0)
    mean = (rise + fall) / 2 * 0.5
    assert found["fft"] == pytest.approx(mean, rel=0.05)
    assert found["fit"] == pytest.approx(mean, rel=0.05)


@pytest.mark.parametrize("m", [1, 4, 9])
def test_fft_of_a_tone_on_the_grid_is_exact(m):
    # 3 ps amplitude is 6 ps peak to peak, over 20 mVpp
    grid = sf.START_S + sf.GRID_S * numpy.arange(1, 255)
    tie = 2e-12 + 3e-12 * numpy.cos(2 * math.pi * m * (grid - sf.START_S) / sf.RECORD_S + 0.3)
    assert sf.fft_sensitivity(grid, tie, m, 20.0) == pytest.approx(0.3, rel=1e-9)
    assert sf.fft_sensitivity(grid, tie, m + 1, 20.0) == pytest.approx(0.0, abs=1e-12)


def test_fit_is_the_same_whichever_start_phase_comes_first():
    tie = tone(7, 5.0) + 1e-12
    forward = sf.fit_sensitivity(TIMES, tie, 7, 20.0, phases=sf.START_PHASES)
    backward = sf.fit_sensitivity(TIMES, tie, 7, 20.0, phases=sf.START_PHASES[::-1])
    assert forward == pytest.approx(backward, rel=1e-9) == pytest.approx(0.5, rel=1e-6)


def test_fit_that_runs_out_of_steps_fails():
    with pytest.raises(sf.SfError, match="did not converge in 2 evaluations"):
        sf.fit_sensitivity(TIMES, tone(5, 5.0), 5, 20.0, phases=[2.0], max_nfev=2)


@pytest.mark.parametrize("m, mvpp, problem", [
    (0, 20.0, "not a positive whole number"),
    (32, 20.0, "cannot be read from 64 edges"),
    (3, 0.0, "not positive"),
])
def test_reader_refuses_a_bad_tone(m, mvpp, problem):
    with pytest.raises(sf.SfError, match=problem):
        sf.sensitivity(TIMES, tone(3, 5.0), m, mvpp)


def test_reader_refuses_a_nan_tie():
    tie = tone(3, 5.0)
    tie[10] = math.nan
    with pytest.raises(sf.SfError, match="TIE is not finite"):
        sf.sensitivity(TIMES, tie, 3, 20.0)


# ------------------------------------------------------------------ polarity
@pytest.mark.parametrize("rise, fall", [(1.0, 0.75), (0.75, 1.0)])
@pytest.mark.parametrize("m", sf.POLARITY_TONES)
def test_each_polarity_reads_its_own_amplitude(m, rise, fall):
    tie = numpy.where(RISING, rise, fall) * tone(m, 5.0)
    found = sf.polarity_sensitivity(TIMES, RISING, tie, m, 20.0)
    for name, amplitude in (("rising", rise), ("falling", fall)):
        assert found[name]["fft"] == pytest.approx(amplitude * 0.5, rel=0.04)
        assert found[name]["fit"] == pytest.approx(amplitude * 0.5, rel=0.04)


def test_polarity_past_m_5_is_refused():
    with pytest.raises(sf.SfError, match="past the polarity tones 1 to 5"):
        sf.polarity_sensitivity(TIMES, RISING, tone(6, 5.0), 6, 20.0)


# ------------------------------------------------------------------ agreement
def results(fits):
    return {m: {"fft": 1.0, "fit": fit} for m, fit in zip(sf.TONES, fits)}


@pytest.mark.parametrize("fit, agrees", [
    (1.049, True), (1.051, False), (0.951, True), (0.949, False),
])
def test_agreement_limit_is_5_percent(fit, agrees):
    found = sf.agreement(results([1.0] * 9 + [fit]))
    assert found["misses"] == ([] if agrees else [10])


def test_8_of_10_agreeing_passes():
    found = sf.agreement(results([1.0, 1.1, 1.0, 1.0, 1.0, 1.0, 0.9, 1.0, 1.0, 1.0]))
    assert (found["agreeing"], found["misses"], found["passes"]) == (8, [2, 7], True)


def test_7_of_10_agreeing_fails():
    found = sf.agreement(results([1.0, 1.1, 1.0, 1.0, 1.0, 1.0, 0.9, 1.0, 1.2, 1.0]))
    assert (found["agreeing"], found["misses"], found["passes"]) == (7, [2, 7, 9], False)


@pytest.mark.parametrize("fits, worst", [
    ([1.0, 1.06, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.92, 1.0], 9),
    ([1.0, 1.08, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.94, 1.0], 2),
])
def test_worst_tone_is_the_largest_difference(fits, worst):
    found = sf.agreement(results(fits))
    assert found["worst_tone"] == worst
    assert found["worst_difference"] == pytest.approx(0.08)


def test_zero_fft_value_is_a_miss():
    found = sf.agreement(results([1.0] * 10) | {4: {"fft": 0.0, "fit": 0.0}})
    assert found["misses"] == [4]


def test_agreement_without_every_tone_fails():
    found = results([1.0] * 10)
    del found[6]
    with pytest.raises(sf.SfError, match="no S\\(f\\) at m = 6"):
        sf.agreement(found)


def test_agreement_on_nan_fails():
    with pytest.raises(sf.SfError, match="not finite"):
        sf.agreement(results([1.0] * 9 + [math.nan]))


# ------------------------------------------------------------------ linearity
def test_linearity_is_the_40_mvpp_value_over_the_20_mvpp_value():
    low = {m: 0.5 for m in sf.TONES}
    high = {1: 0.55, 4: 0.45, 7: 0.5, 10: 0.6}
    assert sf.linearity(low, high) == pytest.approx({1: 1.1, 4: 0.9, 7: 1.0, 10: 1.2})


@pytest.mark.parametrize("low, high, problem", [
    (0.0, 0.5, "undefined"),
    (math.nan, 0.5, "undefined"),
    (0.5, math.inf, "undefined"),
    (0.5, None, "no S\\(f\\) at m = 7"),
])
def test_linearity_of_a_bad_or_missing_value_fails(low, high, problem):
    high = {1: 0.5, 4: 0.5, 10: 0.5} | ({} if high is None else {7: high})
    with pytest.raises(sf.SfError, match=problem):
        sf.linearity({1: 0.5, 4: 0.5, 7: low, 10: 0.5}, high)


# ------------------------------------------------------------------ edges
def test_cml_edges_are_zero_crossings_in_the_window():
    found = edges("toned.txt")
    assert [rising for _, rising in found] == [True, False, True, False]
    assert [time for time, _ in found] == pytest.approx([2.001e-9, 4.002e-9, 5.999e-9, 8.0e-9])


def test_static_edges_cross_at_0_6_v():
    found = edges("static.txt", "static")
    assert found == [(pytest.approx(2e-9), True), (pytest.approx(4e-9), False)]


def test_window_leaves_out_edges_before_it_and_keeps_its_end():
    found = sf.output_edges(CASES / "quiet.txt", "cml", start=2e-9, stop=8e-9)
    assert [time for time, _ in found] == pytest.approx([4e-9, 6e-9, 8e-9])


@pytest.mark.parametrize("name, kind, problem", [
    ("none.txt", "cml", "is missing"),
    ("no_column.txt", "cml", "no time and output columns"),
    ("nan.txt", "cml", "not finite"),
    ("garbled.txt", "cml", "garbled"),
    ("quiet.txt", "bipolar", "no edge threshold"),
])
def test_bad_output_record_fails(name, kind, problem):
    with pytest.raises(sf.SfError, match=problem):
        edges(name, kind)


def test_record_shorter_than_the_window_fails():
    with pytest.raises(sf.SfError, match="not the window"):
        sf.output_edges(CASES / "quiet.txt", "cml", start=START, stop=12e-9)


# ------------------------------------------------------------------ pairing
def test_tie_is_the_toned_edge_minus_the_quiet_edge():
    times, rising, tie = sf.pair(edges("quiet.txt"), edges("toned.txt"))
    assert times == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9])
    assert list(rising) == [True, False, True, False]
    assert tie == pytest.approx([1e-12, 2e-12, -1e-12, 0.0], abs=1e-18)


@pytest.mark.parametrize("name, problem", [
    ("toned_extra.txt", "edge count differs: 4 quiet, 6 toned"),
    ("toned_missing.txt", "edge count differs: 4 quiet, 3 toned"),
    ("toned_inverted.txt", "first edge differs in polarity"),
    ("toned_slipped.txt", "pairs the edge with a neighbour"),
])
def test_toned_run_that_does_not_pair_fails(name, problem):
    with pytest.raises(sf.SfError, match=problem):
        sf.pair(edges("quiet.txt"), edges(name))


def test_edge_list_with_a_missing_edge_fails():
    toned = edges("toned.txt")
    with pytest.raises(sf.SfError, match="toned run is missing an edge between 2.001 and 5.999"):
        sf.pair(edges("quiet.txt"), toned[:1] + toned[2:])


def test_edge_list_with_nan_fails():
    toned = edges("toned.txt")
    toned[2] = (math.nan, True)
    with pytest.raises(sf.SfError, match="toned run has an edge time that is not finite"):
        sf.pair(edges("quiet.txt"), toned)


def test_empty_quiet_run_fails():
    with pytest.raises(sf.SfError, match="quiet run has no edges"):
        sf.pair([], edges("toned.txt"))


# ------------------------------------------------------------------ TIE record
def test_committed_record_is_the_synthetic_tone(tmp_path):
    record = sf.read_record(CASES / "tone_m3.txt")
    assert (record["m"], record["mvpp"]) == (3, 20.0)
    assert list(record["times"]) == pytest.approx(list(TIMES), abs=1e-18)
    assert list(record["rising"]) == list(RISING)
    assert record["tie"] == pytest.approx(tone(3, 5.0), abs=1e-21)


def test_record_reads_back_what_was_written(tmp_path):
    path = tmp_path / "tone.txt"
    sf.write_record(path, 7, 40.0, TIMES, RISING, tone(7, 2.0), "round trip")
    record = sf.read_record(path)
    assert (record["m"], record["mvpp"]) == (7, 40.0)
    assert list(record["rising"]) == list(RISING)
    assert record["tie"] == pytest.approx(tone(7, 2.0), abs=1e-21)


@pytest.mark.parametrize("name, problem", [
    ("none.txt", "is missing"),
    ("tie_missing_edge.txt", "missing an edge between 17.25 and 20.25 ns"),
    ("tie_nan.txt", "line 21 is not finite"),
    ("tie_garbled.txt", "line 21 is garbled"),
    ("tie_no_header.txt", "line 2 is not a header line"),
    ("quiet.txt", "line 1 is not a header line"),
])
def test_bad_tie_record_fails(name, problem):
    with pytest.raises(sf.SfError, match=problem):
        sf.read_record(CASES / name)


def test_record_edge_outside_the_window_fails(tmp_path):
    path = tmp_path / "late.txt"
    sf.write_record(path, 3, 20.0, TIMES + 2e-9, RISING, tone(3, 5.0), "one edge past the end")
    with pytest.raises(sf.SfError, match="line 68 lies outside the window 5 to 132 ns"):
        sf.read_record(path)


# ------------------------------------------------------------------ command
def test_command_passes_on_the_committed_record(capsys):
    assert sf.main([str(CASES / "tone_m3.txt")]) == 0
    assert "S by FFT 0.5000 ps/mVpp, by fit 0.5000 ps/mVpp" in capsys.readouterr().out


def test_command_fails_when_fft_and_fit_disagree(monkeypatch, capsys):
    reader = sf.fft_sensitivity
    monkeypatch.setattr(sf, "fft_sensitivity", lambda *arguments: 0.94 * reader(*arguments))
    assert sf.main([str(CASES / "tone_m3.txt")]) == 1
    assert "FFT and fit disagree by 6.4% at m = 3" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, code", [
    ([str(CASES / "tie_nan.txt")], 1),
    ([str(CASES / "none.txt")], 1),
    ([], 2),
])
def test_command_fails_on_bad_input(arguments, code, capsys):
    assert sf.main(arguments) == code
    assert capsys.readouterr().err


def test_neighbour_bin_patch_makes_the_command_fail(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not installed"
    shutil.copytree(ROOT / "jetcml", tmp_path / "jetcml")
    applied = subprocess.run([patch, "-p1", "-i", str(ROOT / "tests/faults/sf_neighbour_bin.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([sys.executable, "-m", "jetcml.char.sf", str(CASES / "tone_m3.txt")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 1
    assert "FFT and fit disagree" in run.stderr


# ------------------------------------------------------------------ tone phase
# The reader holds its limits at the phase that the supply source gives, but
# not at every phase. These cases stay as listed misses (signoff/pending).
PHASE_MISS = "the spline FFT reads past the limit at this tone phase; listed in signoff/pending"


def phased(m, degrees, amplitude_ps=5.0):
    return amplitude_ps * 1e-12 * numpy.sin(2 * math.pi * m * TIMES / sf.RECORD_S
                                            + math.radians(degrees))


@pytest.mark.parametrize("m, degrees", [
    (9, 90), (10, 60),
    pytest.param(10, 90, marks=pytest.mark.xfail(strict=True, reason=PHASE_MISS)),
])
def test_pure_tone_reads_within_4_percent_at_other_phases(m, degrees):
    assert sf.sensitivity(TIMES, phased(m, degrees), m, 20.0)["fft"] == pytest.approx(0.5, rel=0.04)


@pytest.mark.parametrize("m, degrees", [
    (6, 90), (9, 60),
    pytest.param(8, 30, marks=pytest.mark.xfail(strict=True, reason=PHASE_MISS)),
    pytest.param(10, 30, marks=pytest.mark.xfail(strict=True, reason=PHASE_MISS)),
    pytest.param(10, 60, marks=pytest.mark.xfail(strict=True, reason=PHASE_MISS)),
    pytest.param(7, 150, marks=pytest.mark.xfail(strict=True, reason=PHASE_MISS)),
])
def test_interleaved_amplitudes_read_as_their_mean_at_other_phases(m, degrees):
    tie = numpy.where(RISING, 1.0, 0.75) * phased(m, degrees)
    assert sf.sensitivity(TIMES, tie, m, 20.0)["fft"] == pytest.approx(0.875 * 0.5, rel=0.05)

# ==============================================================================
# test_supply.py    supply current figures from a written waveform
# ==============================================================================

import math

import pytest

from jetcml.char import CharError, supply

DC_A        = 200e-6
AMPLITUDE_A = 20e-6
PERIOD_S    = 1e-9
PERIODS     = 4
VDD_V       = 1.2


def uneven_times(stop, points):
    """Steps of 0.6, 1.0 and 1.4 times the mean, in turn, ending exactly on stop."""
    shares = [0.6, 1.0, 1.4]
    steps = [shares[index % 3] for index in range(points)]
    scale = stop / sum(steps)
    times = [0.0]
    for step in steps:
        times.append(times[-1] + step * scale)
    times[-1] = stop
    return times


def sine(time):
    return DC_A + AMPLITUDE_A * math.sin(2 * math.pi * time / PERIOD_S)


def write_waveform(path, times, values, header=" time            idd            "):
    """A file laid out as ngspice wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [header] + [f" {time:.8e}  {value:.8e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sine_file(tmp_path):
    times = uneven_times(PERIODS * PERIOD_S, 1201)
    return write_waveform(tmp_path / "supply.txt", times, [sine(time) for time in times])


# ------------------------------------------------------------------ figures
def test_sine_gives_mean_peak_to_peak_and_rms(sine_file):
    times, values = supply.read_waveform(sine_file)
    figures = supply.figures(times, values, 0.0, PERIODS * PERIOD_S, VDD_V)
    assert figures["idd_mean_ua"] == pytest.approx(DC_A * 1e6, rel=0.01)
    assert figures["idd_pp_ua"] == pytest.approx(2 * AMPLITUDE_A * 1e6, rel=0.01)
    assert figures["idd_rms_ua"] == pytest.approx(AMPLITUDE_A / math.sqrt(2) * 1e6, rel=0.01)
    assert figures["power_uw"] == pytest.approx(figures["idd_mean_ua"] * VDD_V)
    assert list(figures) == supply.FIGURES


def test_window_inside_the_data(sine_file):
    times, values = supply.read_waveform(sine_file)
    figures = supply.figures(times, values, PERIOD_S, 3 * PERIOD_S, VDD_V)
    assert figures["idd_mean_ua"] == pytest.approx(DC_A * 1e6, rel=0.01)
    assert figures["idd_rms_ua"] == pytest.approx(AMPLITUDE_A / math.sqrt(2) * 1e6, rel=0.01)


@pytest.mark.parametrize("start, stop", [
    (0.0, PERIODS * PERIOD_S * 1.001),
    (-PERIOD_S * 0.001, PERIOD_S),
])
def test_window_past_the_data_fails(sine_file, start, stop):
    times, values = supply.read_waveform(sine_file)
    with pytest.raises(CharError, match="runs past the data"):
        supply.figures(times, values, start, stop, VDD_V)


@pytest.mark.parametrize("start, stop", [(PERIOD_S, PERIOD_S), (2 * PERIOD_S, PERIOD_S)])
def test_empty_window_fails(sine_file, start, stop):
    times, values = supply.read_waveform(sine_file)
    with pytest.raises(CharError, match="empty"):
        supply.figures(times, values, start, stop, VDD_V)


# ------------------------------------------------------------------ peak to peak
# A triangle that reaches its maximum first and its minimum second, and the
# same triangle mirrored in time.
TRIANGLE_TIMES = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
TRIANGLE_AMPS  = [100e-6, 130e-6, 100e-6, 60e-6, 100e-6]


def test_peak_to_peak_with_the_maximum_first():
    figures = supply.figures(TRIANGLE_TIMES, TRIANGLE_AMPS, 0.0, 4e-9, VDD_V)
    assert figures["idd_pp_ua"] == pytest.approx(70.0)


def test_peak_to_peak_with_the_minimum_first():
    figures = supply.figures(TRIANGLE_TIMES, TRIANGLE_AMPS[::-1], 0.0, 4e-9, VDD_V)
    assert figures["idd_pp_ua"] == pytest.approx(70.0)


def test_peak_outside_the_window_is_left_out():
    # the window ends halfway down to the minimum, at 80 uA
    figures = supply.figures(TRIANGLE_TIMES, TRIANGLE_AMPS, 0.0, 2.5e-9, VDD_V)
    assert figures["idd_pp_ua"] == pytest.approx(50.0)


# ------------------------------------------------------------------ clip
def test_clip_on_sample_times_keeps_the_samples():
    times, values = supply.clip(TRIANGLE_TIMES, TRIANGLE_AMPS, 1e-9, 3e-9)
    assert times == [1e-9, 2e-9, 3e-9]
    assert values == [130e-6, 100e-6, 60e-6]


def test_clip_between_samples_interpolates_the_ends():
    times, values = supply.clip(TRIANGLE_TIMES, TRIANGLE_AMPS, 0.5e-9, 2.25e-9)
    assert times == [0.5e-9, 1e-9, 2e-9, 2.25e-9]
    assert values == pytest.approx([115e-6, 130e-6, 100e-6, 90e-6])


def test_clip_of_the_whole_record():
    assert supply.clip(TRIANGLE_TIMES, TRIANGLE_AMPS, 0.0, 4e-9) == (TRIANGLE_TIMES,
                                                                     TRIANGLE_AMPS)


# ------------------------------------------------------------------ Parseval
def test_parseval_agrees_on_a_sine(sine_file):
    times, values = supply.read_waveform(sine_file)
    stop = PERIODS * PERIOD_S
    direct = supply.figures(times, values, 0.0, stop, VDD_V)["idd_rms_ua"]
    assert supply.parseval_rms(times, values, 0.0, stop, 4096) == pytest.approx(direct, rel=0.01)
    assert supply.parseval_rms(times, values, 0.0, stop, 4095) == pytest.approx(direct, rel=0.01)


def test_parseval_agrees_on_a_square_wave(tmp_path):
    # 1 ps edges between 180 and 220 uA, four periods of 1 ns
    times, values = [0.0], [180e-6]
    for period in range(PERIODS):
        start = period * PERIOD_S
        for edge, level in ((0.25, 220e-6), (0.75, 180e-6)):
            times += [start + edge * PERIOD_S, start + edge * PERIOD_S + 1e-12]
            values += [values[-1], level]
    times.append(PERIODS * PERIOD_S)
    values.append(180e-6)
    path = write_waveform(tmp_path / "supply.txt", times, values)
    times, values = supply.read_waveform(path)
    direct = supply.figures(times, values, 0.0, PERIODS * PERIOD_S, VDD_V)
    assert direct["idd_mean_ua"] == pytest.approx(200.0, rel=0.01)
    assert direct["idd_rms_ua"] == pytest.approx(20.0, rel=0.01)
    fourier = supply.parseval_rms(times, values, 0.0, PERIODS * PERIOD_S, 2 ** 14)
    assert fourier == pytest.approx(direct["idd_rms_ua"], rel=0.01)


def test_parseval_window_past_the_data_fails(sine_file):
    times, values = supply.read_waveform(sine_file)
    with pytest.raises(CharError, match="runs past the data"):
        supply.parseval_rms(times, values, 0.0, PERIODS * PERIOD_S * 1.001, 4096)


# ------------------------------------------------------------------ reader faults
def test_extra_columns_are_passed_over(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time  vdd  idd \n 0  1.2  1e-4 \n 1e-9  1.2  3e-4 \n")
    assert supply.read_waveform(path) == ([0.0, 1e-9], [1e-4, 3e-4])


@pytest.mark.parametrize("text, message", [
    (" time            vdd            \n 0  1e-4 \n 1e-9  2e-4 \n", "no time and idd"),
    (" idd            time            \n 0  1e-4 \n 1e-9  2e-4 \n", "no time and idd"),
    (" time  idd \n 0  1e-4 \n 1e-9  2e-4x \n", "line 3 is garbled"),
    (" time  idd \n 0  1e-4 \n 1e-9 \n", "line 3 is garbled"),
    (" time  idd \n 0  1e-4 \n 1e-9  2e-4  3e-4 \n", "line 3 is garbled"),
    (" time  idd \n 0  1e-4 \n 2e-9  2e-4 \n 1e-9  2e-4 \n", "line 4 goes back in time"),
    (" time  idd \n 0  1e-4 \n 0  2e-4 \n", "line 3 goes back in time"),
    (" time  idd \n 0  1e-4 \n 1e-9  nan \n", "not finite"),
    (" time  idd \n 0  1e-4 \n", "fewer than two points"),
    ("", "empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        supply.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        supply.read_waveform(tmp_path / "none.txt")

# ==============================================================================
# supply.py    supply current figures from an ngspice waveform
# ==============================================================================

import math
from pathlib import Path

from . import CharError

FIGURES = ["idd_mean_ua", "idd_pp_ua", "idd_rms_ua", "power_uw"]
WINDOW  = ["window_from_s", "window_to_s"]
COLUMN  = "idd"


class SupplyError(CharError):
    pass


# ------------------------------------------------------------------ reader
def read_waveform(path, column=COLUMN):
    """Time and current columns of a wrdata file written with wr_vecnames."""
    times, columns = read_columns(path, [column])
    return times, columns[column]


def read_columns(path, wanted, error=SupplyError):
    """Time and the named columns of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise error(f"waveform {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"waveform {path} is empty")
    names = lines[0].split()
    missing = [column for column in wanted if column not in names[1:]]
    if len(names) < 2 or names[0] != "time" or missing:
        raise error(f"waveform {path} has no time and {', '.join(wanted)} columns: "
                    f"{lines[0].strip()!r}")
    indexes = [names.index(column) for column in wanted]
    times, values = [], [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise error(f"waveform {path} line {number} is garbled: {line.strip()!r}")
        try:
            point = [float(words[0])] + [float(words[index]) for index in indexes]
        except ValueError:
            raise error(f"waveform {path} line {number} is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in point):
            raise error(f"waveform {path} line {number} is not finite: {line.strip()!r}")
        if times and point[0] <= times[-1]:
            raise error(f"waveform {path} line {number} goes back in time")
        times.append(point[0])
        for column, value in zip(values, point[1:]):
            column.append(value)
    if len(times) < 2:
        raise error(f"waveform {path} holds fewer than two points")
    return times, dict(zip(wanted, values))


# ------------------------------------------------------------------ window
def interpolate(times, values, index, time):
    """Value at time on the segment that ends at index."""
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def clip(times, values, start, stop):
    """The piecewise-linear waveform between start and stop, ends interpolated."""
    if not stop > start:
        raise SupplyError(f"window {start:g} s to {stop:g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise SupplyError(f"window {start:g} s to {stop:g} s runs past the data "
                          f"({times[0]:g} s to {times[-1]:g} s)")
    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    first = next(index for index, t in enumerate(times) if t >= start)
    last = next(index for index, t in enumerate(times) if t >= stop)
    head = values[first] if times[first] == start else interpolate(times, values, first, start)
    tail = values[last] if times[last] == stop else interpolate(times, values, last, stop)
    points = [(start, head)] + inner + [(stop, tail)]
    return [t for t, _ in points], [v for _, v in points]


# ------------------------------------------------------------------ figures
def figures(times, values, start, stop, vdd):
    """Mean, peak to peak and RMS about the mean of a current in A, over the window.

    The waveform is taken as linear between samples, as ngspice interpolates
    it, so the integrals are exact for uneven steps.
    """
    times, values = clip(times, values, start, stop)
    span = stop - start
    area = sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    mean = area / span
    square = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        a, b = v0 - mean, v1 - mean
        square += (t1 - t0) * (a * a + a * b + b * b) / 3
    return {
        "idd_mean_ua": mean * 1e6,
        "idd_pp_ua":   (max(values) - min(values)) * 1e6,
        "idd_rms_ua":  math.sqrt(square / span) * 1e6,
        "power_uw":    mean * vdd * 1e6,
    }


def parseval_rms(times, values, start, stop, points):
    """RMS about the mean from the FFT bins of the window resampled onto points steps."""
    import numpy

    times, values = clip(times, values, start, stop)
    grid = start + (stop - start) * numpy.arange(points) / points
    samples = numpy.interp(grid, times, values)
    spectrum = numpy.fft.rfft(samples)
    power = numpy.abs(spectrum[1:]) ** 2
    # every bin but DC and Nyquist stands for a pair of bins of the full FFT
    weights = numpy.full(len(power), 2.0)
    if points % 2 == 0:
        weights[-1] = 1.0
    return math.sqrt(float(numpy.sum(weights * power))) / points * 1e6

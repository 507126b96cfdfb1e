# ==============================================================================
# sf.py    supply sensitivity S(f) from divider output edges
# ==============================================================================

import math
import numbers
import sys
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from . import CharError
from .hold import BIT_S, change_time, crossing_times, pattern
from .supply import read_columns

# ------------------------------------------------------------------ record
START_S   = 5e-9
RECORD_S  = 127e-9
STOP_S    = START_S + RECORD_S
GRID_S    = 0.5e-9
COLUMN    = "output"
THRESHOLD = {"cml": 0.0, "static": 0.6}

# Two edges of a divider output are at least 1 ns apart, so a TIE of half that
# can no longer be told from a pairing with the neighbouring edge.
MAX_TIE_S = 0.5e-9

# ------------------------------------------------------------------ tones
TONES           = tuple(range(1, 11))
POLARITY_TONES  = tuple(range(1, 6))
LINEARITY_TONES = (1, 4, 7, 10)

# ------------------------------------------------------------------ limits
AGREEMENT   = 0.05
AGREE_TONES = 8

# ------------------------------------------------------------------ fit
FREQUENCY_SPAN = 0.02
START_PHASES   = tuple(2 * math.pi * index / 8 for index in range(8))
MAX_NFEV       = 200

# ------------------------------------------------------------------ TIE record
HEADER   = ("tone_m", "amplitude_mvpp")
COLUMNS  = ["time_s", "polarity", "tie_s"]
POLARITY = {"rise": True, "fall": False}


class SfError(CharError):
    pass


# ------------------------------------------------------------------ edges
def prbs_edges(start=START_S, stop=STOP_S, first_rising=True):
    """Output edges of a divide-by-two clocked by the PRBS7, as (time, rising).

    The divider toggles at every rising bit change, so its edges alternate.
    """
    bits = pattern(int(stop / BIT_S) + 2)
    times = [change_time(index) for index in range(1, len(bits))
             if bits[index - 1] == 0 and bits[index] == 1]
    times = [time for time in times if start < time <= stop]
    return [(time, (index % 2 == 0) == first_rising) for index, time in enumerate(times)]


def output_edges(path, kind, column=COLUMN, start=START_S, stop=STOP_S):
    """Crossings of an output record inside the window, as (time, rising)."""
    if kind not in THRESHOLD:
        raise SfError(f"no edge threshold for a {kind!r} divider")
    times, columns = read_columns(path, [column], SfError)
    if times[0] > start or times[-1] < stop:
        raise SfError(f"record {path} spans {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                      f"not the window {start * 1e9:g} to {stop * 1e9:g} ns")
    level = THRESHOLD[kind]
    found = crossing_times(times, [value - level for value in columns[column]])
    return [(time, rising) for time, rising in found if start < time <= stop]


def check_edges(edges, name):
    """Fail on an empty, unordered, non-finite or non-alternating edge list."""
    if not edges:
        raise SfError(f"{name} has no edges")
    for time, _ in edges:
        if not math.isfinite(time):
            raise SfError(f"{name} has an edge time that is not finite")
    for (t0, up0), (t1, up1) in zip(edges, edges[1:]):
        if not t1 > t0:
            raise SfError(f"{name} goes back in time at {t1 * 1e9:g} ns")
        if up0 == up1:
            raise SfError(f"{name} is missing an edge between "
                          f"{t0 * 1e9:g} and {t1 * 1e9:g} ns")


# ------------------------------------------------------------------ TIE
def pair(quiet, toned):
    """Times, polarities and TIE of the toned run against the quiet one, edge by edge."""
    check_edges(quiet, "the quiet run")
    check_edges(toned, "the toned run")
    if len(quiet) != len(toned):
        raise SfError(f"edge count differs: {len(quiet)} quiet, {len(toned)} toned")
    if quiet[0][1] != toned[0][1]:
        raise SfError("the first edge differs in polarity between the quiet and toned runs")

    times = numpy.array([time for time, _ in quiet])
    rising = numpy.array([up for _, up in quiet])
    tie = numpy.array([late for late, _ in toned]) - times
    worst = int(numpy.argmax(numpy.abs(tie)))
    if abs(tie[worst]) >= MAX_TIE_S:
        raise SfError(f"TIE of {tie[worst] * 1e12:g} ps at {times[worst] * 1e9:g} ns "
                      f"pairs the edge with a neighbour")
    return times, rising, tie


# ------------------------------------------------------------------ S(f)
def fft_sensitivity(times, tie, m, mvpp, start=START_S, period=RECORD_S, step=GRID_S):
    """S in ps/mVpp from bin m of the TIE on a uniform grid, by periodic spline."""
    knots = (numpy.asarray(times, dtype=float) - start) * 1e9
    values = numpy.asarray(tie, dtype=float) * 1e12
    span = period * 1e9
    spline = CubicSpline(numpy.append(knots, knots[0] + span), numpy.append(values, values[0]),
                         bc_type="periodic")

    points = round(period / step)
    grid = numpy.arange(points) * span / points
    spectrum = numpy.fft.rfft(spline(grid))
    return 4 * abs(spectrum[m]) / points / mvpp


def fit_sensitivity(times, tie, m, mvpp, start=START_S, period=RECORD_S,
                    phases=START_PHASES, max_nfev=MAX_NFEV):
    """S in ps/mVpp from a sine fitted to the TIE at the edge times."""
    t = (numpy.asarray(times, dtype=float) - start) * 1e9
    y = numpy.asarray(tie, dtype=float) * 1e12
    omega = 2 * math.pi * m / (period * 1e9)

    # frequency in units of the tone, so that it is of order one like the rest
    def residual(p):
        amplitude, phase, frequency, offset = p
        return amplitude * numpy.sin(omega * frequency * t + phase) + offset - y

    def jacobian(p):
        amplitude, phase, frequency, _ = p
        angle = omega * frequency * t + phase
        slope = amplitude * numpy.cos(angle)
        return numpy.column_stack([numpy.sin(angle), slope, slope * omega * t, numpy.ones_like(t)])

    lower = [0.0, -numpy.inf, 1 - FREQUENCY_SPAN, -numpy.inf]
    upper = [numpy.inf, numpy.inf, 1 + FREQUENCY_SPAN, numpy.inf]
    size = math.sqrt(2) * float(numpy.std(y))
    best = None
    for phase in phases:
        result = least_squares(residual, [size, phase, 1.0, float(numpy.mean(y))], jac=jacobian,
                               bounds=(lower, upper), max_nfev=max_nfev)
        if best is None or result.cost < best.cost:
            best = result
    if best.status <= 0:
        raise SfError(f"the fit at m = {m} did not converge in {max_nfev} evaluations")
    return 2 * best.x[0] / mvpp


def sensitivity(times, tie, m, mvpp, start=START_S, period=RECORD_S):
    """S(f) at tone m by FFT and by fit, in ps/mVpp."""
    if not (isinstance(m, numbers.Integral) and m >= 1):
        raise SfError(f"tone m = {m!r} is not a positive whole number")
    if not 2 * m < len(times):
        raise SfError(f"tone m = {m} cannot be read from {len(times)} edges")
    if not (math.isfinite(mvpp) and mvpp > 0):
        raise SfError(f"tone amplitude {mvpp!r} mVpp is not positive")
    if not numpy.all(numpy.isfinite(tie)):
        raise SfError("the TIE is not finite")
    return {"fft": fft_sensitivity(times, tie, m, mvpp, start, period),
            "fit": fit_sensitivity(times, tie, m, mvpp, start, period)}


def polarity_sensitivity(times, rising, tie, m, mvpp):
    """S(f) of the rising and of the falling edges alone."""
    if m not in POLARITY_TONES:
        raise SfError(f"tone m = {m} is past the polarity tones "
                      f"{POLARITY_TONES[0]} to {POLARITY_TONES[-1]}")
    rising = numpy.asarray(rising, dtype=bool)
    times = numpy.asarray(times, dtype=float)
    tie = numpy.asarray(tie, dtype=float)
    return {"rising":  sensitivity(times[rising], tie[rising], m, mvpp),
            "falling": sensitivity(times[~rising], tie[~rising], m, mvpp)}


# ------------------------------------------------------------------ agreement
def difference(fft, fit):
    """Disagreement of the fit with the FFT value, as a fraction of the FFT value."""
    if not (math.isfinite(fft) and math.isfinite(fit)):
        raise SfError(f"S by FFT {fft!r} or by fit {fit!r} is not finite")
    return abs(fit - fft) / fft if fft > 0 else math.inf


def agreement(results, tones=TONES):
    """Tones whose FFT and fit values agree, the misses and the worst tone."""
    missing = [m for m in tones if m not in results]
    if missing:
        raise SfError(f"no S(f) at m = {', '.join(map(str, missing))}")
    differences = {m: difference(results[m]["fft"], results[m]["fit"]) for m in tones}
    misses = [m for m in tones if not differences[m] <= AGREEMENT]
    worst = max(tones, key=differences.get)
    return {"agreeing":         len(tones) - len(misses),
            "misses":           misses,
            "worst_tone":       worst,
            "worst_difference": differences[worst],
            "passes":           len(tones) - len(misses) >= AGREE_TONES}


def linearity(low, high, tones=LINEARITY_TONES):
    """S at 40 mVpp over S at 20 mVpp, by tone, from the two sets of results."""
    ratios = {}
    for m in tones:
        if m not in low or m not in high:
            raise SfError(f"no S(f) at m = {m} for the linearity")
        if not (math.isfinite(low[m]) and math.isfinite(high[m]) and low[m] > 0):
            raise SfError(f"linearity at m = {m} of S {high[m]!r} over {low[m]!r} is undefined")
        ratios[m] = high[m] / low[m]
    return ratios


# ------------------------------------------------------------------ TIE record
def write_record(path, m, mvpp, times, rising, tie, comment):
    lines = [f"# {comment}",
             f"{HEADER[0]:<16}{m}",
             f"{HEADER[1]:<16}{mvpp:g}",
             f"{COLUMNS[0]:<19}{COLUMNS[1]:<10}{COLUMNS[2]}"]
    lines += [f"{time:<19.10e}{'rise' if up else 'fall':<10}{late:.10e}"
              for time, up, late in zip(times, rising, tie)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, start=START_S, stop=STOP_S):
    """Tone, edge times, polarities and TIE of a TIE record."""
    path = Path(path)
    if not path.is_file():
        raise SfError(f"TIE record {path} is missing")
    header, edges, ties, columns = {}, [], [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"TIE record {path} line {number}"
        if not columns:
            if words == COLUMNS and all(name in header for name in HEADER):
                columns = True
            elif len(words) == 2 and words[0] in HEADER and words[0] not in header:
                header[words[0]] = words[1]
            else:
                raise SfError(f"{where} is not a header line: {line.strip()!r}")
            continue

        if len(words) != 3 or words[1] not in POLARITY:
            raise SfError(f"{where} is garbled: {line.strip()!r}")
        try:
            time, late = float(words[0]), float(words[2])
        except ValueError:
            raise SfError(f"{where} is garbled: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(late)):
            raise SfError(f"{where} is not finite: {line.strip()!r}")
        if not start < time <= stop:
            raise SfError(f"{where} lies outside the window {start * 1e9:g} to {stop * 1e9:g} ns")
        edges.append((time, POLARITY[words[1]]))
        ties.append(late)

    if not columns:
        raise SfError(f"TIE record {path} has no {' and '.join(HEADER)} header and "
                      f"{' '.join(COLUMNS)} line")
    check_edges(edges, f"TIE record {path}")
    try:
        m, mvpp = int(header["tone_m"]), float(header["amplitude_mvpp"])
    except ValueError:
        raise SfError(f"TIE record {path} has a garbled header: {header}") from None
    return {"m":      m,
            "mvpp":   mvpp,
            "times":  numpy.array([time for time, _ in edges]),
            "rising": numpy.array([up for _, up in edges]),
            "tie":    numpy.array(ties)}


# ------------------------------------------------------------------ command
def main(arguments=None):
    """Print S by FFT and by fit of a TIE record, and fail when they disagree."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python -m jetcml.char.sf TIE_RECORD", file=sys.stderr)
        return 2
    try:
        record = read_record(arguments[0])
        found = sensitivity(record["times"], record["tie"], record["m"], record["mvpp"])
        gap = difference(found["fft"], found["fit"])
    except CharError as error:
        print(f"sf: error: {error}", file=sys.stderr)
        return 1

    print(f"sf: m = {record['m']} at {record['mvpp']:g} mVpp, {len(record['times'])} edges")
    print(f"sf: S by FFT {found['fft']:.4f} ps/mVpp, by fit {found['fit']:.4f} ps/mVpp, "
          f"difference {gap:.1%}")
    if not gap <= AGREEMENT:
        print(f"sf: FFT and fit disagree by {gap:.1%} at m = {record['m']}, "
              f"more than {AGREEMENT:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Waveform measurements"""

import warnings

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise MeasurementError(f"{path}: first column is not time")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, dtype=float, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasurementError(f"{path}: ragged or unparsed rows ({error})") from error
    if data.shape[0] == 0:
        raise MeasurementError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    waves = {name: data[:, column] for column, name in enumerate(header)}
    check_wave(waves["time"], waves[header[1]] if len(header) > 1 else waves["time"])
    return waves


def result_lines(text):
    """Values of a deck's "RESULT name value" lines."""
    values = {}
    for line in text.splitlines():
        if line.startswith("RESULT"):
            fields = line.split()
            if len(fields) != 3:
                raise MeasurementError(f"unparsed result line: {line!r}")
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise MeasurementError(f"unparsed result line: {line!r}") from None
    return values


def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value differ in shape")
    if t.size < 2:
        raise MeasurementError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossing_samples(above, direction):
    """Index of the sample before each crossing in the given direction."""
    if direction == "rise":
        return np.nonzero(~above[:-1] & above[1:])[0]
    if direction == "fall":
        return np.nonzero(above[:-1] & ~above[1:])[0]
    raise MeasurementError(f"unknown direction {direction!r}")


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = check_wave(t, v)
    index = crossing_samples(v >= level, direction)
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def tank_crossings(t, vd, direction="rise"):
    """Zero crossings of the tank, each a root of the cubic through the two samples on either side.

    Linear interpolation between samples 2 ps apart misplaces a crossing by a part of a femtosecond
    that follows the tank's shape, which moved single frequencies by up to 25 ppm against 1 ps.
    """
    t, vd = check_wave(t, vd)
    index = crossing_samples(vd >= 0.0, direction)
    v0, v1 = vd[index], vd[index + 1]
    width = t[index + 1] - t[index]
    # Take the first and last intervals as straight lines, since they lack a sample outside.
    u = -v0 / (v1 - v0)
    inner = (index >= 1) & (index + 2 < t.size)
    rows = index[inner]
    if rows.size:
        x = (t[rows[:, None] + np.arange(-1, 3)] - t[rows, None]) / width[inner, None]
        y = vd[rows[:, None] + np.arange(-1, 3)]
        coef = np.linalg.solve(x[:, :, None] ** np.arange(4), y[:, :, None])[:, :, 0]
        root = u[inner].copy()
        for _ in range(8):
            value = coef[:, 0] + root * (coef[:, 1] + root * (coef[:, 2] + root * coef[:, 3]))
            slope = coef[:, 1] + root * (2 * coef[:, 2] + root * 3 * coef[:, 3])
            root = np.clip(root - value / slope, 0.0, 1.0)
        value = coef[:, 0] + root * (coef[:, 1] + root * (coef[:, 2] + root * coef[:, 3]))
        if not np.all(np.abs(value) <= 1e-9 * np.abs(v1[inner] - v0[inner])):
            raise MeasurementError("a tank crossing has no single root between its samples")
        u[inner] = root
    return t[index] + u * width

def nearest_edges(ref_edges, div_edges, period):
    """Divided-clock edge nearest each reference edge.

    A reference edge with no divided edge within half a period is an error:
    the loop has slipped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasurementError("no edges")
    nearest = []
    for edge in ref_edges:
        found = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(found - edge) >= period / 2:
            raise MeasurementError(f"no divided edge within half a period of {edge:.4e} s")
        nearest.append(found)
    return np.array(nearest)


def phase_errors(ref_edges, div_edges, period):
    """Divided-clock edge minus the nearest reference edge; positive means that the divided clock lags."""
    return nearest_edges(ref_edges, div_edges, period) - np.asarray(ref_edges, dtype=float)


def mean_of_last(values, count):
    values = np.asarray(values, dtype=float)
    if count < 1 or values.size < count:
        raise MeasurementError(f"need {count} values, have {values.size}")
    return float(np.mean(values[-count:]))


def frequency(edges):
    """Mean frequency from successive edges of one direction."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges out of order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def time_mean(t, v, start, stop):
    """Mean of a waveform over [start, stop], weighted by time."""
    t, v = check_wave(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError("window outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop].

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    return -vdd * time_mean(t, current, start, stop)


def largest_difference(first, second):
    """Largest magnitude of first minus second, with the index where it falls."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("sequences differ in length")
    difference = np.abs(first - second)
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("non-finite value")
    index = int(np.argmax(difference))
    return float(difference[index]), index


def block_means(values, size):
    """Means of successive blocks of size values; a short tail is dropped."""
    values = np.asarray(values, dtype=float)
    count = values.size // size
    if size < 1 or count == 0:
        raise MeasurementError("no whole block")
    return values[: count * size].reshape(count, size).mean(axis=1)


def decisions(t, dec, sample_times, threshold):
    """Logic level of dec at each sample time."""
    t, dec = check_wave(t, dec)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0 or sample_times[0] < t[0] or sample_times[-1] > t[-1]:
        raise MeasurementError("sample times outside the waveform")
    levels = np.interp(sample_times, t, dec)
    return [int(level > threshold) for level in levels]



def decision_threshold(phases, decisions):
    """Phase at which the detector's decision changes, from pairs of phase and decision.

    A decision of 1 means that the divided clock lags. The threshold is the middle of
    the gap between the latest "early" phase and the earliest "late" phase; where the
    two overlap, it is the phase that leaves the fewest decisions on the wrong side.
    """
    phases = np.asarray(phases, dtype=float)
    decisions = np.asarray(decisions)
    if phases.shape != decisions.shape or phases.size == 0:
        raise MeasurementError("phases and decisions differ in length")
    if not np.all(np.isfinite(phases)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("garbled phase or decision")
    early, late = phases[decisions == 0], phases[decisions == 1]
    if early.size == 0 or late.size == 0:
        raise MeasurementError("decisions of one sign only")
    if early.max() < late.min():
        return float(0.5 * (early.max() + late.min()))
    candidates = np.sort(phases)
    cuts = np.concatenate(([candidates[0] - 1.0], 0.5 * (candidates[1:] + candidates[:-1]), [candidates[-1] + 1.0]))
    wrong = np.array([np.sum(early > cut) + np.sum(late < cut) for cut in cuts])
    best = cuts[wrong == wrong.min()]
    return float(0.5 * (best.min() + best.max()))


def switch_time(zeros, edge, before=(3e-9, 0.2e-9), after=(3e-9, 8e-9)):
    """Effective time after edge at which the tank's frequency steps to that of a new code.

    A straight line through the crossing times against their count before the
    edge, and one well after it, meet where a sudden step of the period
    would have to fall to give both lines; that instant less the edge is the
    result. before and after give each window as its distance before and after
    the edge.
    """
    zeros = np.asarray(zeros, dtype=float)
    count = np.arange(zeros.size)
    early = (zeros > edge - before[0]) & (zeros < edge - before[1])
    late = (zeros > edge + after[0]) & (zeros < edge + after[1])
    if early.sum() < 4 or late.sum() < 4:
        raise MeasurementError(f"too few tank crossings around the code change at {edge * 1e9:.3f} ns")
    p0, a0 = np.polyfit(count[early], zeros[early], 1)
    p1, a1 = np.polyfit(count[late], zeros[late], 1)
    if abs(p1 - p0) < 1e-6 * p0:
        raise MeasurementError(f"no frequency step at the code change at {edge * 1e9:.3f} ns")
    # the two lines give the same time at this count
    meet = (a0 - a1) / (p1 - p0)
    return float(a0 + p0 * meet - edge)


def window_frequency_noise(zeros, periods, hop=None):
    """Spread of the frequency measured over windows of a held run.

    zeros are the rising zero crossings of the tank at one code. Each window spans
    periods cycles, and the windows start hop cycles apart (periods by default).
    A quadratic fit over the windows removes the settling drift; the result is the rms
    of what is left, in Hz, with the drift's slope at the middle in Hz/s.
    """
    zeros = np.asarray(zeros, dtype=float)
    hop = hop or periods
    if periods < 1 or hop < 1:
        raise MeasurementError("window and hop must be whole cycles")
    if np.any(np.diff(zeros) <= 0):
        raise MeasurementError("crossings out of order")
    first = np.arange(0, zeros.size - periods, hop)
    if first.size < 4:
        raise MeasurementError("fewer than four windows")
    starts, stops = zeros[first], zeros[first + periods]
    freqs = periods / (stops - starts)
    centres = 0.5 * (starts + stops)
    x = centres - centres.mean()
    fit = np.polyfit(x, freqs, 2)
    residual = freqs - np.polyval(fit, x)
    return float(np.sqrt(np.mean(residual ** 2))), float(fit[1])


def fine_codes(t, cells, low, sample_times, vdd):
    """Fine code at each sample time from the logic's active-low bank lines.

    cells are the 15 unary cell lines, each worth 16 codes, and low the 4
    binary lines, least significant first. A line between a quarter and three
    quarters of vdd is switching, and that sample fails.
    """
    if len(cells) != 15 or len(low) != 4:
        raise MeasurementError(f"{len(cells)} cell and {len(low)} binary lines, need 15 and 4")
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0:
        raise MeasurementError("no sample times")
    codes = np.zeros(sample_times.size, dtype=int)
    for weight, line in [(16, line) for line in cells] + [(1 << bit, line) for bit, line in enumerate(low)]:
        t_line, v = check_wave(t, line)
        if sample_times[0] < t_line[0] or sample_times[-1] > t_line[-1]:
            raise MeasurementError("sample times outside the waveform")
        levels = np.interp(sample_times, t_line, v) / vdd
        if np.any((levels > 0.25) & (levels < 0.75)):
            raise MeasurementError("a fine line is switching at a sample time")
        codes += weight * (levels < 0.5)
    return codes

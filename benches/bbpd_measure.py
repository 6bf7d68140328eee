"""Detector measurements"""

import os

import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise ValueError("garbled waveform")
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_search(path):
    """Pin delays, decisions and resolution times that benches/bbpd.sp wrote, one run a line."""
    if not os.path.exists(path):
        raise ValueError(f"no search file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["delay_s", "decision", "resolve_s"]:
        raise ValueError(f"{path}: no header line")
    if lines[-1] != ["done"]:
        raise ValueError(f"{path}: the search did not finish")
    rows = []
    for words in lines[1:-1]:
        try:
            delay, decision, resolve = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}: unreadable line {' '.join(words)!r}") from None
        if decision not in (0.0, 1.0) or not np.isfinite(delay) or not resolve > 0:
            raise ValueError(f"{path}: bad values in line {' '.join(words)!r}")
        rows.append((delay, decision, resolve))
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} runs, too few")
    delays, decisions, resolves = (np.array(column) for column in zip(*rows))
    return delays, decisions.astype(bool), resolves


def offset_from_sweep(delays, decs):
    """Delay at which the decision changes from 0 to 1, midway between the two samples."""
    delays = np.asarray(delays, dtype=float)
    decs = np.asarray(decs, dtype=bool)
    if len(delays) != len(decs) or len(delays) < 2:
        raise ValueError("need equal delays and decisions, two or more")
    order = np.argsort(delays)
    delays, decs = delays[order], decs[order]
    if decs[0] or not decs[-1]:
        raise ValueError("sweep does not span the decision change")
    first_one = np.argmax(decs)
    if not np.all(decs[first_one:]):
        raise ValueError("decision is not monotonic in delay")
    return 0.5 * (delays[first_one - 1] + delays[first_one])


def log_fit(distance, resolve, span=2e-12):
    """Fit resolve = a - tau ln|distance| over the points within span; returns tau, a and the squared error."""
    distance = np.abs(np.asarray(distance, dtype=float))
    resolve = np.asarray(resolve, dtype=float)
    use = (distance > 0) & (distance < span) & np.isfinite(resolve)
    if use.sum() < 3:
        raise ValueError("too few cycles near the offset to fit")
    design = np.column_stack([np.ones(use.sum()), np.log(distance[use])])
    (intercept, slope), *_ = np.linalg.lstsq(design, resolve[use], rcond=None)
    error = float(np.sum((design @ (intercept, slope) - resolve[use]) ** 2))
    return -slope, intercept, error


def window_from_resolution(distance, resolve, available, span=2e-12):
    """Fit resolve = a - tau ln|distance| near the offset; return tau and the width of
    the input range left unresolved after the time available."""
    tau, intercept, _ = log_fit(distance, resolve, span)
    if tau <= 0:
        raise ValueError("resolution time does not grow toward the offset")
    return tau, 2 * np.exp((intercept - available) / tau)


def window_about_change(delays, decs, resolve, available, span=2e-12, grid=201):
    """Tau and window as window_from_resolution, with the distance taken from the point of the final
    bracket that fits best, since a search that ends near its bracket's middle leaves that point unknown
    by up to half the bracket. Returns tau, window and that point."""
    delays = np.asarray(delays, dtype=float)
    decs = np.asarray(decs, dtype=bool)
    resolve = np.asarray(resolve, dtype=float)
    middle = offset_from_sweep(delays, decs)
    low = delays[~decs & (delays < middle)].max()
    high = delays[decs & (delays > middle)].min()
    best = None
    for change in np.linspace(low, high, grid)[1:-1]:
        tau, intercept, error = log_fit(delays - change, resolve, span)
        if tau > 0 and (best is None or error < best[0]):
            best = (error, tau, intercept, change)
    if best is None:
        raise ValueError("resolution time does not grow toward the offset")
    _, tau, intercept, change = best
    return tau, 2 * np.exp((intercept - available) / tau), change


def read_latency(path):
    """Pin delays and dec levels that benches/bbpd_latency.sp wrote, one cycle a line."""
    if not os.path.exists(path):
        raise ValueError(f"no latency file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["ref_edge_s", "delay_s", "logic_edge_s", "dec_fraction"]:
        raise ValueError(f"{path}: no header line")
    if lines[-1] != ["done"]:
        raise ValueError(f"{path}: the run did not finish")
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:-1]])
    except ValueError:
        raise ValueError(f"{path}: unreadable line") from None
    if rows.ndim != 2 or rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: garbled lines")
    ref_edges, delays, logic_edges, levels = rows.T
    if np.any(np.diff(ref_edges) <= 0) or np.any(logic_edges <= ref_edges):
        raise ValueError(f"{path}: edges out of order")
    if np.any(logic_edges[:-1] >= ref_edges[1:]):
        raise ValueError(f"{path}: a logic edge falls after the next reference edge")
    if np.any(np.abs(delays) > 1e-9):
        raise ValueError(f"{path}: a pin delay over 1 ns")
    return delays, levels


def decisions_of(levels, low=0.1, high=0.9):
    """dec levels as a fraction of the supply, read as decisions; a level between low and high fails."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > low) & (levels < high)) or not np.all(np.isfinite(levels)):
        raise ValueError(f"dec between levels at a logic edge: {np.round(levels, 3).tolist()}")
    return levels >= high


def latency_from_decisions(delays, decisions, most=3, margin=5e-12):
    """Logic edges from the reference edge that decided to the first logic edge that reads the decision.

    delays are div minus ref at the detector's pins, one a cycle, so a positive delay
    (div lags) should give dec high; decisions are dec read at the logic's edge of each
    cycle. Every latency from 0 to most is tried on the same cycles, from cycle most on,
    and exactly one must match every one of them.
    """
    delays = np.asarray(delays, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if delays.ndim != 1 or delays.shape != decisions.shape:
        raise ValueError("need one delay and one decision a cycle")
    if len(delays) < most + 4:
        raise ValueError(f"{len(delays)} cycles, too few for latencies up to {most}")
    if np.any(np.abs(delays) < margin):
        raise ValueError(f"a pin delay within {margin * 1e12:g} ps of zero gives no certain decision")
    expected = delays > 0
    n = len(delays)
    reads = decisions[most:]
    shifted = {latency: expected[most - latency:n - latency] for latency in range(most + 1)}
    for a in range(most + 1):
        for b in range(a + 1, most + 1):
            if np.array_equal(shifted[a], shifted[b]):
                raise ValueError(f"the sign pattern can't tell latency {a} from {b}")
    matches = [latency for latency, signs in shifted.items() if np.array_equal(reads, signs)]
    if len(matches) != 1:
        raise ValueError(f"decisions {reads.astype(int).tolist()} follow the sign pattern at no single latency")
    return matches[0]

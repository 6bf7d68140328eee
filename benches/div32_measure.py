"""Divider edge measurements"""

import numpy as np


def crossings(t, v, level, rising=True):
    """Return the interpolated times where v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise ValueError("garbled waveform")
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_before(edges, time):
    """Return the last edge strictly before time."""
    earlier = edges[edges < time]
    if len(earlier) == 0:
        raise ValueError(f"no edge before {time:.4g} s")
    return earlier[-1]


def trigger_chain(div_rise, stage_rises, clk_rises):
    """Trace a div rising edge back through the ripple stages to its clk edge.

    stage_rises lists the rising edges of each stage output, last stage first.
    """
    time = div_rise
    for rises in stage_rises:
        time = last_before(rises, time)
    return last_before(clk_rises, time)


def first_edge_count(release, div_rises, stage_rises, clk_rises):
    """Count clk rising edges after release up to the one that makes div's first rise."""
    later = div_rises[div_rises > release]
    if len(later) == 0:
        raise ValueError("div never rises after release")
    trigger = trigger_chain(later[0], stage_rises, clk_rises)
    if trigger <= release:
        raise ValueError("first div edge was triggered before release")
    return int(np.count_nonzero((clk_rises > release) & (clk_rises <= trigger))), trigger


def margins(data_edges, clock_rises):
    """Least setup and hold of data edges against the clock rises either side of each.

    Setup is the time from a data edge to the next clock rise, hold the time
    from the clock rise before it. Only edges with a clock rise on both sides count.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    if clock_rises.ndim != 1 or len(clock_rises) < 2 or np.any(np.diff(clock_rises) <= 0):
        raise ValueError("the clock needs two or more rising edges in order")
    if not np.all(np.isfinite(data_edges)) or not np.all(np.isfinite(clock_rises)):
        raise ValueError("garbled edge times")
    inside = data_edges[(data_edges > clock_rises[0]) & (data_edges < clock_rises[-1])]
    if len(inside) == 0:
        raise ValueError("no data edge between two clock rises")
    after = np.searchsorted(clock_rises, inside, side="right")
    setup = clock_rises[after] - inside
    hold = inside - clock_rises[after - 1]
    return float(setup.min()), float(hold.min())

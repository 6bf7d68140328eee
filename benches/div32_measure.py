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

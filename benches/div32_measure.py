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


def flop_window(rows, vdd, push_out=1.1, settle=0.1, glitch=0.2):
    """Setup and hold that a flop needs, from runs that sweep its data edge past its clock edge.

    Each row holds the source time, the data edge td, the internal clock edge tc,
    the first output crossing tq after the clock, the output at the end and its
    least and greatest value after the clock. The earliest data must give the
    new value and the latest the old one. Setup is the least tc - td from which
    every earlier edge is taken with a clock-to-output delay within push_out of
    the earliest's; hold is the least td - tc from which every later edge leaves
    the output within glitch of the supply at its old value.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 7 or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise ValueError("garbled window sweep")
    if np.any(rows[:, 1] < 0) or np.any(rows[:, 2] < 0):
        raise ValueError("a data or clock edge was not found")
    delta = rows[:, 2] - rows[:, 1]
    order = np.argsort(-delta)
    delta, rows = delta[order], rows[order]
    new, old = rows[0, 4], rows[-1, 4]
    if abs(new - old) < vdd / 2:
        raise ValueError("the sweep never changes the captured value")
    if rows[0, 3] < 0:
        raise ValueError("the output never moves for early data")
    reference = rows[0, 3] - rows[0, 2]
    setup = None
    for d, row in zip(delta, rows):
        taken = abs(row[4] - new) < settle * vdd and row[3] > 0 and row[3] - row[2] <= push_out * reference
        if not taken:
            break
        setup = d
    hold = None
    for d, row in zip(delta[::-1], rows[::-1]):
        excursion = row[6] if old < vdd / 2 else vdd - row[5]
        if excursion > glitch * vdd:
            break
        hold = -d
    if setup is None or hold is None:
        raise ValueError("the sweep does not reach a clean capture on both sides")
    return {"setup_s": float(setup), "hold_s": float(hold), "clock_to_q_s": float(reference)}

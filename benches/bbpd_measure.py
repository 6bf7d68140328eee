"""Detector waveform measurements"""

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


def decisions(t, dec, op, on, ref_up, ref_down, div_up, vdd):
    """One record per ref cycle after the first: pin delay, decision and timing.

    The decision is the level of dec at the next rising edge of ref, where the logic reads it.
    """
    t = np.asarray(t, dtype=float)
    dec = np.asarray(dec, dtype=float)
    split = np.abs(np.asarray(op, dtype=float) - np.asarray(on, dtype=float))
    half = vdd / 2
    records = []
    for k in range(1, len(ref_up) - 1):
        edge, following = ref_up[k], ref_up[k + 1]
        period = following - edge
        near = div_up[np.abs(div_up - edge) < period / 2]
        if len(near) != 1:
            raise ValueError(f"cycle {k}: expected one div edge near ref, found {len(near)}")
        delay = near[0] - edge

        # resolution, comparator outputs apart by half the supply
        after = (t > edge) & (t < following)
        resolved = np.nonzero(after & (split > half))[0]
        resolve = t[resolved[0]] - edge if len(resolved) else np.inf

        # retimed output at the next rising edge
        level = np.interp(following, t, dec)
        falling = ref_down[(ref_down > edge) & (ref_down < following)]
        clk_to_dec = None
        if len(falling) == 1:
            moves = np.concatenate([crossings(t, dec, half, True), crossings(t, dec, half, False)])
            moves = moves[(moves > falling[0]) & (moves < following)]
            if len(moves):
                clk_to_dec = moves.max() - falling[0]
        records.append({"delay": delay, "dec": bool(level > half), "resolve": resolve,
                        "clk_to_dec": clk_to_dec})
    if not records:
        raise ValueError("no complete cycle")
    return records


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


def window_from_resolution(distance, resolve, available, span=2e-12):
    """Fit resolve = a - tau ln|distance| near the offset; return tau and the width of
    the input range left unresolved after the time available."""
    distance = np.abs(np.asarray(distance, dtype=float))
    resolve = np.asarray(resolve, dtype=float)
    use = (distance > 0) & (distance < span) & np.isfinite(resolve)
    if use.sum() < 3:
        raise ValueError("too few cycles near the offset to fit")
    slope, intercept = np.polyfit(np.log(distance[use]), resolve[use], 1)
    tau = -slope
    if tau <= 0:
        raise ValueError("resolution time does not grow toward the offset")
    return tau, 2 * np.exp((intercept - available) / tau)

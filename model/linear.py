"""Linearised bang-bang loop"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.blocks import F_REF_HZ


def kbb(sigma_ps):
    """Detector gain, decisions per ps, for Gaussian phase error of rms sigma."""
    return math.sqrt(2 / math.pi) / sigma_ps


def open_loop(f_hz, k_bb, kd_ps, kp, ki, f_ref=F_REF_HZ, latency=1, paired=False):
    """L(z) on the unit circle: detector, filter, z^-latency, DCO accumulator.

    A paired gear adds two decisions, (1 + z^-1), updates on every second
    edge and holds the code between, (1 + z^-1) / 2 with the images left out,
    and its integrator steps once in two edges, 1 / (1 - z^-2).
    """
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_ref)
    zi = 1 / z
    if paired:
        filter_ = (1 + zi) ** 2 / 2 * (kp + ki / (1 - zi ** 2))
    else:
        filter_ = kp + ki / (1 - zi)
    return k_bb * kd_ps * zi ** latency * zi * filter_ / (1 - zi)


@dataclass
class Map:
    sigma_ps: float
    crossover_mhz: float
    minus3db_mhz: float
    peaking_db: float
    phase_margin_deg: float


def loop_map(sigma_ps, kd_ps, kp, ki, f_ref=F_REF_HZ, latency=1, paired=False):
    """Crossover, closed-loop -3 dB, peaking and phase margin of one gear."""
    k_bb = kbb(sigma_ps)

    def loop(f):
        return open_loop(f, k_bb, kd_ps, kp, ki, f_ref, latency, paired)

    def closed(f):
        return np.abs(loop(f) / (1 + loop(f)))

    nyquist = f_ref / 2
    f = np.geomspace(f_ref * 1e-6, nyquist, 4000)
    above = np.nonzero(np.abs(loop(f)) >= 1)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        crossover = nyquist if len(above) else f[0]
    else:
        last = above[-1]
        crossover = optimize.brentq(lambda x: abs(loop(x)) - 1, f[last], f[last + 1])
    margin = 180 + math.degrees(np.angle(loop(crossover)))
    margin = (margin + 180) % 360 - 180

    peak = closed(f).max()
    below = np.nonzero(closed(f) < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        minus3db = nyquist
    else:
        first = below[0]
        minus3db = optimize.brentq(lambda x: closed(x) - 1 / math.sqrt(2), f[first - 1], f[first]) if first > 0 else f[0]
    return Map(sigma_ps, crossover / 1e6, minus3db / 1e6, 20 * math.log10(peak), margin)

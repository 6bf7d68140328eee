"""DCO, divider and detector, one reference cycle a step"""

import math
from dataclasses import dataclass

import numpy as np

from model.blocks import DIVIDE, F_TARGET_HZ, FINE_CODES, T_REF_PS, BlockError, bit_kicks, bits, fine_map


@dataclass
class Noise:
    dco_ps: float
    flicker_corner_hz: float
    refbuf_ps: float
    divider_ps: float
    detector_ps: float

    def draw(self, cycles, rng):
        """Per-cycle noise of one run: DCO period, reference, divider, detector, coin."""
        white = rng.standard_normal(cycles) * self.dco_ps
        if self.flicker_corner_hz > 0:
            size = 1 << max(1, (cycles - 1).bit_length())
            spectrum = np.fft.rfft(rng.standard_normal(size))
            f = np.fft.rfftfreq(size, T_REF_PS * 1e-12)
            f[0] = f[1]
            # shape the frequency noise to 1 + fc/f, so the phase noise turns 1/f^3 below the corner
            shaped = np.fft.irfft(spectrum * np.sqrt(1 + self.flicker_corner_hz / f), size)[:cycles]
            white = shaped * self.dco_ps
        return dict(dco=white,
                    ref=rng.standard_normal(cycles) * self.refbuf_ps,
                    div=rng.standard_normal(cycles) * self.divider_ps,
                    det=rng.standard_normal(cycles) * self.detector_ps,
                    coin=rng.random(cycles) < 0.5)


def dco_sigma_ps(pn_1mhz_dbc, f0_hz=F_TARGET_HZ, t_ps=T_REF_PS):
    """Rms period error over t of a DCO with a 1/f^2 phase noise L(1 MHz)."""
    return math.sqrt(10 ** (pn_1mhz_dbc / 10) * t_ps * 1e-12) * 1e6 / f0_hz * 1e12


def quiet():
    return Noise(0.0, 0.0, 0.0, 0.0, 0.0)


def noise_of(blocks):
    return Noise(dco_sigma_ps(blocks.pn_1mhz_dbc), blocks.flicker_corner_hz,
                 blocks.refbuf_jitter_ps, blocks.divider_jitter_ps, blocks.detector_jitter_ps)


@dataclass
class Plant:
    f_hz: np.ndarray
    kick_ps: np.ndarray
    offset_ps: float
    window_ps: float
    noise: Noise
    # logic edges from a decision's edge to the edge whose filter step takes it
    latency_cycles: int = 1
    # time from the edge to the DCO's frequency step when the code changes
    switch_delay_ps: float = 0.0

    @property
    def period_ps(self):
        return DIVIDE * 1e12 / self.f_hz

    def step_hz(self, code):
        """Local fine step by least squares over 32 codes either side."""
        low, high = max(0, int(code) - 32), min(FINE_CODES - 1, int(code) + 32)
        codes = np.arange(low, high + 1)
        return np.polyfit(codes, self.f_hz[low:high + 1], 1)[0]

    def lock_code(self, f_hz=F_TARGET_HZ):
        """Fractional fine code at which the DCO runs at f, by interpolation of the map."""
        order = np.argsort(self.f_hz)
        return float(np.interp(f_hz, self.f_hz[order], np.arange(FINE_CODES)[order]))

    def gain_ps(self, code):
        """Phase moved at the detector a reference cycle by one fine step."""
        return abs(self.step_hz(code)) * T_REF_PS / F_TARGET_HZ


def plant_of(blocks, error=0.0, noise=None, offset=True):
    """Plant of the blocks' band, shifted so that mid-scale fine runs at the target times (1 + error)."""
    f = fine_map(blocks.fine_hz)
    f = f - f[FINE_CODES // 2] + F_TARGET_HZ * (1 + error)
    table = np.array([bits(c) for c in range(FINE_CODES)])
    kick = table @ bit_kicks(blocks.carry_kicks_ps)
    return Plant(f, kick, blocks.offset_ps if offset else 0.0, blocks.window_ps if offset else 0.0,
                 noise_of(blocks) if noise is None else noise, blocks.latency_cycles)


def ideal_plant(step_hz=-312e3, error=0.0, noise=None, centre=FINE_CODES // 2):
    """Plant with equal fine steps, no kicks and a perfect detector, with code centre at the target times (1 + error)."""
    f = F_TARGET_HZ * (1 + error) + (np.arange(FINE_CODES) - centre) * step_hz
    return Plant(f, np.zeros(FINE_CODES), 0.0, 0.0, quiet() if noise is None else noise)


def measured_plant(f_hz, step_hz, offset_ps=0.0, noise=None, switch_delay_ps=0.0):
    """Plant from frequencies measured at some fine codes, with no kicks.

    Codes between two measured ones are interpolated, and codes beyond them
    move by step_hz a code from the nearest measured one. offset_ps is the
    phase at which the detector's decision changes, and switch_delay_ps the
    time after the edge at which a new code moves the frequency.
    """
    if not f_hz:
        raise BlockError("no measured fine codes")
    codes = np.array(sorted(f_hz))
    values = np.array([float(f_hz[code]) for code in codes])
    if codes[0] < 0 or codes[-1] >= FINE_CODES or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BlockError(f"measured fine map out of range: {dict(f_hz)}")
    if not math.isfinite(step_hz) or step_hz == 0 or not math.isfinite(offset_ps):
        raise BlockError(f"fine step {step_hz!r} Hz or offset {offset_ps!r} ps")
    if not 0.0 <= switch_delay_ps < T_REF_PS:
        raise BlockError(f"switch delay {switch_delay_ps!r} ps is not within a reference period")
    every = np.arange(FINE_CODES)
    f = np.interp(every, codes, values)
    f = np.where(every < codes[0], values[0] + (every - codes[0]) * step_hz, f)
    f = np.where(every > codes[-1], values[-1] + (every - codes[-1]) * step_hz, f)
    return Plant(f, np.zeros(FINE_CODES), float(offset_ps), 0.0, quiet() if noise is None else noise,
                 switch_delay_ps=float(switch_delay_ps))


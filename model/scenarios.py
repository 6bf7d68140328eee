"""Lock, relock and jitter runs over many starts"""

import copy
from dataclasses import dataclass

import numpy as np

from model import jitter, plant as plants, run, sequencer
from model.blocks import T_REF_PS

WINDOW = 16
TOLERANCE_PS = 2.0
TAIL = 512
START_ERROR = 0.003
# the alignment keeps the lagging preset, so the divided clock starts 0 to 1 DCO period late
START_PHASE_PS = 312.5
REF_STEP = 0.001


@dataclass
class Lock:
    worst_us: float
    median_us: float
    unsettled: int
    starts: int
    band_searches: int
    losses: int


def starts(count, seed):
    """Start phase and sign of error of each start, the four extremes first."""
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0.0, START_PHASE_PS, count)
    signs = np.where(rng.random(count) < 0.5, -1.0, 1.0)
    for k, (p, s) in enumerate([(1, 1), (1, -1), (0, 1), (0, -1)][:count]):
        phases[k], signs[k] = p * START_PHASE_PS, s
    return phases, signs


def summary(times, cycles, band_searches, losses):
    unsettled = sum(t is None for t in times)
    us = np.array([cycles if t is None else t for t in times]) * T_REF_PS * 1e-6
    return Lock(float(us.max()), float(np.median(us)), unsettled, len(times), band_searches, losses)


def lock(blocks, regs, fallback=False, count=200, cycles=None, seed=11):
    """Lock from a found band at 0.3% error and the alignment's worst phase."""
    cycles = cycles or (8000 if fallback else 1500)
    phases, signs = starts(count, seed)
    times, searches, losses = [], 0, 0
    for k in range(count):
        plant = plants.plant_of(blocks, error=signs[k] * START_ERROR)
        registers = copy.deepcopy(regs)
        controller = sequencer.Sequencer(registers, fallback)
        record = run.simulate(controller, plant, cycles, phases[k], np.random.default_rng(seed * 1000 + k))
        times.append(run.lock_time(record.phase, WINDOW, TOLERANCE_PS, TAIL))
        searches += controller.band_searches
        losses += controller.logic.losses
    return summary(times, cycles, searches, losses)


def relock(blocks, regs, count=100, before=None, after=None, seed=21, fallback=False):
    """Relock after a 0.1% step of the reference, from a loop locked with gears or in the fallback."""
    before = before or (1500 if fallback else 600)
    after = after or (10000 if fallback else 1500)
    rng = np.random.default_rng(seed)
    times, searches, losses = [], 0, 0
    for k in range(count):
        sign = 1.0 if k % 2 == 0 else -1.0
        step_at = before + int(rng.integers(0, 64))
        plant = plants.plant_of(blocks)
        controller = sequencer.Sequencer(copy.deepcopy(regs), fallback)
        record = run.simulate(controller, plant, step_at + after, rng.uniform(0.0, START_PHASE_PS),
                              np.random.default_rng(seed * 1000 + k),
                              ref_period_ps=T_REF_PS / (1 + sign * REF_STEP), step_at=step_at)
        before_losses = int(np.sum(np.diff(record.gear[:step_at]) < 0))
        times.append(run.lock_time(record.phase[step_at:], WINDOW, TOLERANCE_PS, TAIL))
        searches += controller.band_searches
        losses += controller.logic.losses - before_losses
    return summary(times, after, searches, losses)


def locked_jitter(blocks, regs, fallback=False, noise=True, cycles=1 << 17, settle=8192, seed=31):
    """Rms jitter of the output, 10 kHz to 50 MHz, once locked from a 0.3% start."""
    plant = plants.plant_of(blocks, error=START_ERROR)
    if not noise:
        plant.noise = plants.quiet()
        plant.window_ps = 0.0
    registers = copy.deepcopy(regs)
    controller = sequencer.Sequencer(registers, fallback)
    record = run.simulate(controller, plant, settle + cycles, START_PHASE_PS, np.random.default_rng(seed))
    return jitter.rms_jitter(record.output[settle:]), record

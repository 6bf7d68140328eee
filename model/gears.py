"""Steady state of each gear"""

from dataclasses import dataclass, replace

import numpy as np

from model import filter as rtl
from model.filter import ONE
from model import linear, plant as plants, run, sequencer

SETTLE = 1024


def held(regs, gear):
    """Registers that hold gear's gains for ever, with loss of lock ignored."""
    kp, ki = regs.kp[gear], regs.ki[gear]
    return rtl.Registers(kp=[kp] * 4, ki=[ki] * 4, length=list(regs.length), fallback=1)


def held_run(plant, regs, gear, cycles, seed=1):
    """Run one gear alone from its own lock code and zero phase."""
    registers = held(regs, gear)
    controller = sequencer.Filter(registers, integ=int(round(plant.lock_code() * ONE)))
    return run.simulate(controller, plant, cycles, 0.0, np.random.default_rng(seed))


@dataclass
class LimitCycle:
    period: int
    amplitude_ps: float
    exact: bool


def limit_cycle(plant, regs, gear, cycles=4096):
    """Period and half peak-to-peak of a gear's noiseless limit cycle."""
    quiet = replace(plant, noise=plants.quiet(), window_ps=0.0)
    record = held_run(quiet, regs, gear, SETTLE + cycles)
    dec = record.dec[SETTLE:]
    phase = record.phase[SETTLE:]
    amplitude = (phase.max() - phase.min()) / 2
    for p in range(1, cycles // 4):
        if np.array_equal(dec[p:], dec[:-p]):
            # take four periods only, because unequal up and down steps make the cycle drift
            return LimitCycle(p, float(np.ptp(phase[-4 * p:]) / 2), True)
    # quasi-periodic: take the strongest repeat of the phase
    x = phase - phase.mean()
    correlation = np.correlate(x, x, mode="full")[len(x):]
    p = int(np.argmax(correlation[1:cycles // 4])) + 2
    return LimitCycle(p, float(amplitude), False)


def gear_map(plant, regs, gear, cycles=8192, seed=1):
    """Linearised figures of a gear from its own noise-driven steady state."""
    record = held_run(plant, regs, gear, SETTLE + cycles, seed)
    sigma = float(np.std(record.comparator[SETTLE:]))
    code = plant.lock_code()
    kp, ki = regs.kp[gear] / ONE, regs.ki[gear] / ONE
    return linear.loop_map(sigma, plant.gain_ps(code), kp, ki, latency=plant.latency_cycles)


@dataclass
class Step:
    error_ps: float
    peak_to_peak_ps: float
    undershoot_ps: float


def step_response(plant, regs, gear, step_ps=8.0, cycles=20):
    """Noiseless response of a gear to a phase step, as the transistor loop starts."""
    quiet = replace(plant, noise=plants.quiet(), window_ps=0.0, offset_ps=0.0)
    registers = held(regs, gear)
    controller = sequencer.Filter(registers, integ=int(round(quiet.lock_code() * ONE)))
    phase = run.simulate(controller, quiet, cycles, step_ps).phase
    last = phase[-8:]
    return Step(float(last.mean()), float(np.ptp(last)), float(-min(0.0, phase.min())))


FRACTIONS = [k / 8 for k in range(8)]


def worst_map(plant, regs, gear, fractions=FRACTIONS):
    """Map of a gear at the lock-code fraction that gives the largest crossover.

    The limit cycle, and so sigma, changes with the fraction of the lock code,
    which drifts with temperature and supply, so the map is taken at each
    fraction with the fine map moved by that part of a step.
    """
    step = abs(plant.step_hz(plant.lock_code()))
    maps = []
    for fraction in fractions:
        moved = replace(plant, f_hz=plant.f_hz - fraction * step)
        maps.append(gear_map(moved, regs, gear))
    return max(maps, key=lambda m: m.crossover_mhz)

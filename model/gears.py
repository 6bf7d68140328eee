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
    return rtl.Registers(kp=[kp] * 4, ki=[ki] * 4, length=list(regs.length), fallback=1,
                         stage_gears=(3,) if gear in regs.stage_gears else (),
                         pair_gears=(3,) if gear in regs.pair_gears else ())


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
    latency = plant.latency_cycles + (gear in regs.stage_gears)
    return linear.loop_map(sigma, plant.gain_ps(code), kp, ki, latency=latency, paired=gear in regs.pair_gears)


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


START_ERRORS_PS = tuple(np.linspace(6.75, 9.25, 6))
POSITIONS = 32
LAST = 8


@dataclass
class Spread:
    worst_ps: float
    position: float
    start_ps: float
    share_over: float


def start_spread(plant, regs, gear=2, starts=START_ERRORS_PS, positions=POSITIONS, cycles=20, limit_ps=2.0):
    """Worst mean error of the last LAST cycles of the transistor loop's run, over its starts.

    The run starts in gear with the integrator loaded on the target, as the
    search's fraction puts it, and the divided edge starts late by each start
    error. The target moves over positions fractions of a fine step, with
    the map moved with it, and the detector keeps the plant's offset.
    """
    quiet = replace(plant, noise=plants.quiet(), window_ps=0.0)
    base = int(quiet.lock_code())
    step = quiet.step_hz(base)
    errors, cases = [], []
    for k in range(positions):
        position = k / positions
        moved = replace(quiet, f_hz=quiet.f_hz - (base + position - quiet.lock_code()) * step)
        integ = base * ONE + int(round(position * ONE))
        for start in starts:
            registers = replace(regs, start_gear=gear, fallback=0, manual=0)
            registers.kp, registers.ki = list(regs.kp), list(regs.ki)
            controller = sequencer.Filter(registers, integ=integ)
            phase = run.simulate(controller, moved, cycles, float(start)).phase
            errors.append(abs(float(np.mean(phase[-LAST:]))))
            cases.append((position, float(start)))
    errors = np.array(errors)
    worst = int(np.argmax(errors))
    return Spread(float(errors[worst]), cases[worst][0], cases[worst][1], float(np.mean(errors > limit_ps)))

"""Discrete-time loop run"""

from dataclasses import dataclass

import numpy as np

from model.blocks import T_REF_PS


@dataclass
class Record:
    phase: np.ndarray
    output: np.ndarray
    code: np.ndarray
    gear: np.ndarray
    dec: np.ndarray
    comparator: np.ndarray


def wrap(x, period=T_REF_PS):
    return (x + period / 2) % period - period / 2


def simulate(controller, plant, cycles, phase_ps=0.0, rng=None, ref_period_ps=T_REF_PS, step_at=None):
    """Run the loop for a number of reference cycles.

    phase is the divided clock's edge minus the reference's edge, positive when
    the divided clock lags. The reference period changes to ref_period_ps at
    cycle step_at, or from the start if step_at is None.
    """
    rng = rng if rng is not None else np.random.default_rng(1)
    noise = plant.noise.draw(cycles, rng)
    dco, ref, div, det, coin = noise["dco"], noise["ref"], noise["div"], noise["det"], noise["coin"]
    period = plant.period_ps
    kick = plant.kick_ps
    offset, half_window = plant.offset_ps, plant.window_ps / 2
    t_ref = np.full(cycles, T_REF_PS)
    if step_at is None:
        t_ref[:] = ref_period_ps
    else:
        t_ref[step_at:] = ref_period_ps

    phase_out = np.empty(cycles)
    output = np.empty(cycles)
    codes = np.empty(cycles, dtype=int)
    gears = np.empty(cycles, dtype=int)
    decisions = np.empty(cycles, dtype=int)
    comparator = np.empty(cycles)

    latency = plant.latency_cycles
    delay = plant.switch_delay_ps / T_REF_PS
    phase = phase_ps
    out = 0.0
    code_before = None
    for n in range(cycles):
        # filter takes the decision of latency edges before
        code = controller.edge(int(decisions[n - latency]) if n >= latency else None)

        # decide on this edge
        x = wrap(phase + div[n] - ref[n] - offset + det[n])
        dec = int(coin[n]) if abs(x) < half_window else int(x > 0)

        phase_out[n], output[n], codes[n], gears[n], decisions[n], comparator[n] = (
            phase, out, code, controller.gear, dec, x)

        # move the divided edge by one DCO period sum, the old code's for the switch delay
        jump = kick[code] - kick[code_before] if code_before is not None else 0.0
        late = (period[code_before] - period[code]) * delay if code_before is not None else 0.0
        drift = period[code] + dco[n] + jump + late
        phase += drift - t_ref[n]
        out += drift - T_REF_PS
        code_before = code
    return Record(phase_out, output, codes, gears, decisions, comparator)


def lock_time(phase, window=8, tolerance=2.0, tail=256):
    """First cycle from which every window mean stays within tolerance of the final mean.

    Returns the cycle count at the end of that first window, or None when the
    run's own tail is not settled (its window means spread over 2 tolerances).
    """
    phase = np.asarray(phase, dtype=float)
    if len(phase) < tail + window:
        raise ValueError("run shorter than its tail")
    means = np.convolve(phase, np.ones(window) / window, mode="valid")
    final = phase[-tail:].mean()
    tail_means = means[-(tail - window + 1):]
    if tail_means.max() - tail_means.min() > 2 * tolerance:
        return None
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return first + window

"""Model beside the transistor loop"""

import copy

from model import plant, run, sequencer
from model.blocks import BlockError


def anchored_map(open_hz, held, held_hz):
    """Open-loop frequency of each code, moved so that the held code runs at held_hz.

    The open-loop runs are short and still settling, so each sits some kHz
    below the closed run's held frequency, but the steps between codes are
    the same in both.
    """
    if held not in open_hz:
        raise BlockError(f"held code {held} has no open-loop frequency")
    shift = held_hz - open_hz[held]
    return {code: f + shift for code, f in open_hz.items()}


def model_run(registers, integ, f_hz, step_hz, threshold_ps, phase_ps, cycles, switch_delay_ps=0.0):
    """Noiseless run of the model from the transistor loop's start.

    registers hold the gains and start gear, integ the loaded integrator (8.8),
    f_hz the measured frequency of each fine code, step_hz the step beyond the
    measured codes, threshold_ps the phase at which the detector's decision
    changes, phase_ps the phase error at the first edge, which is held, and
    switch_delay_ps the measured time from an edge to the DCO's frequency step.
    """
    loop = plant.measured_plant(f_hz, step_hz, offset_ps=threshold_ps, switch_delay_ps=switch_delay_ps)
    controller = sequencer.Filter(copy.deepcopy(registers), integ=integ)
    return run.simulate(controller, loop, cycles, phase_ps)


def replay_codes(registers, integ, decisions):
    """Fine code of each cycle that the logic gives for the decisions, from the held first edge."""
    controller = sequencer.Filter(copy.deepcopy(registers), integ=integ)
    codes = [controller.edge(None)]
    for dec in decisions:
        if dec not in (0, 1):
            raise BlockError(f"decision {dec!r}")
        codes.append(controller.edge(dec))
    return codes

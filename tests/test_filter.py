"""Python copy of the loop filter and gear controller"""

import numpy as np
import pytest

from model import plant, sequencer
from model import run as loop_run
from model.filter import ONE, Logic, Registers, fixed

# Lock code and fine step of the plant around the filter
CENTRE = 100.25
STEP_HZ = -210e3


def logic(**fields):
    regs = Registers()
    for name, value in fields.items():
        setattr(regs, name, value)
    return Logic(regs)


def run(lg, decisions):
    return [lg.step(d) for d in decisions]


def test_known_codes_gear2():
    # pairs: both down, both up, mixed; twice the gains on agreement, none on a mixed pair
    lg = logic(start_gear=2, integ_load=fixed(100.25))
    assert lg.fine == 100
    out = run(lg, [1, 1, 0, 0, 1, 0])
    assert [o.fine for o in out] == [100, 99, 99, 102, 102, 100]
    assert [o.integ for o in out] == [25664, 25636, 25636, 25664, 25664, 25664]
    print("gear 2 codes", [o.fine for o in out])


def test_first_edge_of_a_pair_repeats_the_edge_before():
    # from a held loop the first edge keeps the floor of I; after a staged gear it keeps that gear's code
    lg = logic(start_gear=2, integ_load=fixed(100.75))
    assert lg.fine == 100
    assert lg.step(0).fine == 100
    assert lg.step(0).fine == 102
    lg = logic(start_gear=1, integ_load=fixed(100.25), length=[16, 4, 32])
    out = run(lg, [0, 0, 0, 0, 1])
    assert [o.gear for o in out] == [1, 1, 1, 2, 2]
    assert out[3].fine == out[4].fine == round(out[4].integ / ONE + 4)
    # an agreeing pair after it steps with twice gear 2's gains
    after = lg.step(1)
    assert after.integ == out[4].integ - 2 * 0x0E


def test_rounding_is_half_up():
    lg = logic(start_gear=3, integ_load=100 * ONE)
    lg.regs.kp[3], lg.regs.ki[3] = ONE // 4, 0
    assert [o.fine for o in run(lg, [0, 0, 1, 1, 0, 0])] == [100, 101, 101, 100, 100, 101]


def test_held_code_is_floor():
    lg = logic(integ_load=fixed(100.99))
    out = lg.step(1, run=0)
    assert out.fine == 100 and out.integ == fixed(100.99) and out.gear == 0


def test_final_gear_dithers_either_side():
    lg = logic(start_gear=3, integ_load=fixed(100.25))
    out = run(lg, [0, 0, 1, 1])
    assert [o.fine for o in out] == [100, 101, 101, 100]
    assert out[1].integ == fixed(100.25) + 16


def alternate(n):
    return [k % 2 for k in range(n)]


def gear_lengths(lg, decisions):
    lengths = {}
    for d in decisions:
        gear = lg.gear
        lg.step(d)
        lengths[gear] = lengths.get(gear, 0) + 1
    return lengths


def test_gear_lengths():
    lg = logic(start_gear=1)
    lengths = gear_lengths(lg, alternate(120))
    assert lengths == {1: 32, 2: 32, 3: 56}


def test_gear0_ends_16_after_third_change():
    # gear 0 takes each decision an edge late, so its third change comes at the seventh edge
    lg = logic()
    head = [1, 1, 1, 0, 0, 1, 1, 0]
    lengths = gear_lengths(lg, head + [0] * 16 + [1])
    assert lengths == {0: 7 + 16, 1: 2}
    print("gear 0 lasted", lengths[0], "cycles")


@pytest.mark.parametrize("gear", [2, 3])
def test_loss_after_31_equal_not_30(gear):
    lg = logic(start_gear=gear, length=[16, 40, 200])
    run(lg, [1] * 30)
    assert lg.gear == gear
    run(lg, [0] * 30)
    assert lg.gear == gear
    lg.step(0)
    assert lg.gear == 0 and lg.losses == 1


def test_no_loss_in_gear1_or_fallback():
    lg = logic(start_gear=1)
    run(lg, [1] * 30)
    assert lg.gear == 1 and lg.losses == 0
    lg = logic(fallback=1)
    run(lg, [1] * 100)
    assert lg.gear == 3 and lg.losses == 0


def test_clamp_and_rail():
    lg = logic(integ_load=fixed(250.0))
    out = run(lg, [0] * 80)
    assert max(o.fine for o in out) == 255
    assert out[-1].integ == 255 * ONE + 255
    # the code reaches 255 at the first edge, so 64 held cycles end at edge 65
    assert [o.fine_rail for o in out].index(1) == 64
    lg = logic(integ_load=fixed(5.0))
    out = run(lg, [1] * 70)
    assert min(o.fine for o in out) == 0 and out[-1].integ == 0
    assert out[-1].fine_rail == 1
    # the flag follows the registered code, which gear 0 moves an edge after the decision
    assert lg.step(0).fine_rail == 1
    assert lg.step(0).fine_rail == 1
    assert lg.step(0).fine_rail == 0


def test_locked_after_64_cycles_in_gear3():
    lg = logic(start_gear=3)
    out = run(lg, alternate(64))
    assert [o.locked for o in out].index(1) == 63
    run(lg, [0] * 30)
    assert lg.outputs().locked == 1
    lg.step(0)
    assert lg.outputs().locked == 0 and lg.gear == 0


def gear2_run(cycles, phase_ps=8.0, length2=40):
    """Gear 2 from the lock code with one cycle of latency; returns the record and the filter."""
    regs = Registers(start_gear=2)
    regs.length[2] = length2
    controller = sequencer.Filter(regs, integ=fixed(CENTRE))
    record = loop_run.simulate(controller, plant.ideal_plant(STEP_HZ, centre=CENTRE), cycles, phase_ps)
    return record, controller.logic


def test_loop_sign():
    record, _ = gear2_run(6)
    assert all(record.dec == 1)
    phases = record.phase
    assert all(b < a for a, b in zip(phases[1:], phases[2:]))
    assert phases[-1] < phases[0] - 3.0
    assert record.code[2] < 100


@pytest.mark.parametrize("length2", range(40, 48))
def test_handover_keeps_lock(length2):
    record, logic = gear2_run(600, length2=length2)
    entry = int(np.argmax(record.gear == 3))
    assert logic.losses == 0
    assert record.gear[entry - 1] == 2 and all(record.gear[entry:] == 3)
    # the integrator that the handover loads, from the same run cut after it
    _, handed = gear2_run(entry + 1, length2=length2)
    print(f"gear 2 of {length2} cycles, gear 3 from cycle {entry}, integrator {handed.integ / ONE:.4f}")
    assert abs(handed.integ / ONE - CENTRE) < 0.5

"""Limit cycles, lock runs and the aided start of the model"""

import numpy as np
import pytest

from model import filter as rtl
from model.filter import ONE
from model import blocks, gears, plant, run, scenarios, sequencer


def proportional_registers(kp):
    return rtl.Registers(kp=[kp * ONE] * 4, ki=[0] * 4, stage_gears=(), pair_gears=())


def test_latency_and_sign_on_a_trivial_plant():
    ideal = plant.ideal_plant()
    controller = sequencer.Filter(gears.held(proportional_registers(1), 0), integ=128 * ONE)
    phase = run.simulate(controller, ideal, 8, 10.0).phase
    kd = ideal.period_ps[128] - ideal.period_ps[127]
    assert kd == pytest.approx(0.975, rel=1e-3)
    # the decision of edge 0 reaches the phase at edge 2
    assert phase[1] == pytest.approx(10.0)
    assert phase[2:8] == pytest.approx(10.0 - kd * np.arange(1, 7), abs=1e-6)


def test_proportional_limit_cycle():
    ideal = plant.ideal_plant()
    cycle = gears.limit_cycle(ideal, proportional_registers(1), 0)
    assert cycle.exact and cycle.period == 6
    assert cycle.amplitude_ps == pytest.approx(1.5 * 0.975, rel=1e-3)
    cycle = gears.limit_cycle(ideal, proportional_registers(2), 0)
    assert cycle.amplitude_ps == pytest.approx(3.0 * 0.975, rel=1e-3)


def test_lock_time_of_a_known_phase():
    phase = np.concatenate((np.full(50, 100.0), np.zeros(600)))
    assert run.lock_time(phase, window=16, tail=512) == 66
    phase[300] = 40.0
    assert run.lock_time(phase, window=16, tail=512) == 301 + 16 - 1 + 1
    ramp = np.linspace(0, 100, 700)
    assert run.lock_time(ramp, window=16, tail=512) is None
    with pytest.raises(ValueError):
        run.lock_time(np.zeros(100), tail=512)


def test_gears_lock_from_the_budget():
    lock = scenarios.lock(blocks.budget_case(), rtl.Registers(), count=8)
    assert lock.unsettled == 0
    assert 0.3 < lock.worst_us < 3.0


def test_aided_start_finds_the_code():
    for error in (0.003, -0.003):
        ideal = plant.ideal_plant(error=error)
        controller = sequencer.Sequencer(rtl.Registers(), fallback=True)
        run.simulate(controller, ideal, 1500, 0.0)
        assert controller.closed_at is not None
        assert controller.target / ONE == pytest.approx(ideal.lock_code(), abs=1.0)
        print("aided start", error, controller.target / ONE, ideal.lock_code())


def test_wrap_keeps_half_a_period():
    assert run.wrap(5001.0) == pytest.approx(-4999.0)
    assert run.wrap(-5001.0) == pytest.approx(4999.0)
    assert run.wrap(3.0) == 3.0


def test_worst_fraction_is_not_below_the_whole_code():
    budget = plant.plant_of(blocks.budget_case())
    regs = rtl.Registers(pair_gears=())
    regs.kp[3] = ONE // 2
    whole = gears.gear_map(budget, regs, 3)
    worst = gears.worst_map(budget, regs, 3, fractions=[0.0, 0.5])
    assert worst.crossover_mhz >= whole.crossover_mhz
    # half a step puts the final gear's two codes exactly either side of the lock code
    assert worst.crossover_mhz > 1.5 * whole.crossover_mhz


def test_report_gives_every_gear_and_the_limit_cycle_apart():
    from model import report

    out = report.figures(blocks.budget_case(), rtl.Registers(), starts=4, relocks=4, fallback_starts=4)
    per_gear = [out[f"bandwidth_gear{g}_mhz"] for g in range(4)]
    assert out["bandwidth_max_mhz"] == max(per_gear)
    assert per_gear[out["bandwidth_worst_gear"]] == max(per_gear)
    assert len(set(per_gear)) > 1
    # the noiseless runs are printed apart; noise can dither the limit cycle down as well as add to it
    for mode in ("gears", "fallback"):
        assert out[f"limit_cycle_{mode}_ps"] > 0 and out[f"jitter_{mode}_ps"] > 0
        assert out[f"limit_cycle_{mode}_ps"] != out[f"jitter_{mode}_ps"]
    assert "limit_cycle_jitter_gears_ps" not in out


def test_switch_delay_takes_part_of_the_old_code():
    ideal = plant.ideal_plant()
    late = plant.measured_plant({c: ideal.f_hz[c] for c in (126, 127, 128, 129)}, -312e3, switch_delay_ps=2500.0)
    prompt = plant.measured_plant({c: ideal.f_hz[c] for c in (126, 127, 128, 129)}, -312e3)
    registers = rtl.Registers(kp=[ONE] * 4, ki=[0] * 4, stage_gears=(), pair_gears=())
    runs = [run.simulate(sequencer.Filter(gears.held(registers, 0), integ=128 * ONE), p, 6, 10.0)
            for p in (prompt, late)]
    kd = ideal.period_ps[128] - ideal.period_ps[127]
    # the first code change moves the phase by a quarter less; later cycles at the same code alike
    first = np.nonzero(np.diff(runs[0].code))[0][0] + 1
    steps = [np.diff(r.phase) for r in runs]
    assert steps[1][first] - steps[0][first] == pytest.approx(0.25 * kd, rel=1e-3)
    assert steps[1][first + 1] == pytest.approx(steps[0][first + 1])
    with pytest.raises(blocks.BlockError):
        plant.measured_plant({127: 3.2e9}, -312e3, switch_delay_ps=-1.0)

"""Detector latency in the model"""

import math
import os
from dataclasses import replace

import numpy as np
import pytest

from model import blocks, gears, linear, plant, run, sequencer
from model import filter as rtl
from model.filter import ONE

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_blocks_tt.toml")


def every_edge(kp, ki=0):
    """Gains on every gear, each gear stepping on every edge without a stage."""
    return rtl.Registers(kp=[kp] * 4, ki=[ki] * 4, stage_gears=(), pair_gears=())


def proportional_run(latency, cycles=8):
    ideal = replace(plant.ideal_plant(), latency_cycles=latency)
    registers = every_edge(ONE)
    controller = sequencer.Filter(gears.held(registers, 0), integ=128 * ONE)
    return run.simulate(controller, ideal, cycles, 10.0).phase, ideal.period_ps[128] - ideal.period_ps[127]


@pytest.mark.parametrize("latency", [1, 2, 3])
def test_decision_reaches_the_phase_after_latency_and_one(latency):
    phase, kd = proportional_run(latency)
    print(f"latency {latency}: phase {np.round(phase, 3).tolist()}")
    assert phase[:latency + 1] == pytest.approx(np.full(latency + 1, 10.0))
    steps = np.arange(1, 8 - latency)
    assert phase[latency + 1:] == pytest.approx(10.0 - kd * steps, abs=1e-6)


def test_one_more_cycle_widens_the_limit_cycle():
    ideal = plant.ideal_plant()
    registers = every_edge(ONE)
    one = gears.limit_cycle(ideal, registers, 0)
    two = gears.limit_cycle(replace(ideal, latency_cycles=2), registers, 0)
    # a first-order bang-bang loop of delay D cycles the phase with period 4D + 2
    assert (one.period, two.period) == (6, 10)
    assert two.amplitude_ps == pytest.approx(2.5 * 0.975, rel=1e-3)


def test_stage_is_one_more_cycle():
    ideal = plant.ideal_plant()
    staged = every_edge(ONE)
    staged.stage_gears = (0,)
    cycle = gears.limit_cycle(ideal, staged, 0)
    assert (cycle.period, cycle.exact) == (10, True)
    assert cycle.amplitude_ps == pytest.approx(2.5 * 0.975, rel=1e-3)
    assert gears.held(staged, 0).stage_gears == (3,)
    assert gears.held(staged, 1).stage_gears == ()


def test_pair_steps_on_every_second_edge():
    ideal = plant.ideal_plant()
    paired = every_edge(ONE // 2, ONE // 8)
    paired.pair_gears = (2,)
    controller = sequencer.Filter(gears.held(paired, 2), integ=128 * ONE)
    record = run.simulate(controller, ideal, 16, 10.0)
    # held start edge, then pairs: 2 Kp and 2 Ki on agreeing pairs, code moves on second edges only
    assert list(record.code) == [128, 128, 127, 127, 127, 127, 126, 126, 126, 126, 126, 126, 128, 128, 128, 128]
    assert list(record.dec[:12]) == [1] * 10 + [0] * 2


def test_paired_open_loop_by_hand():
    z = 1j
    by_hand = 0.5 * z ** -2 * (1 + 1 / z) ** 2 / 2 * (1 + 0.25 / (1 - z ** -2)) / (1 - 1 / z)
    assert linear.open_loop(25e6, 0.5, 1.0, 1.0, 0.25, paired=True) == pytest.approx(by_hand)


def test_open_loop_by_hand():
    # L at f = fref/4: z = j, so L = K z^-(D+1) (Kp + Ki/(1 - z^-1)) / (1 - z^-1)
    z = 1j
    for latency in (1, 2):
        by_hand = 0.5 * z ** -(latency + 1) * (1 + 0.25 / (1 - 1 / z)) / (1 - 1 / z)
        assert linear.open_loop(25e6, 0.5, 1.0, 1.0, 0.25, latency=latency) == pytest.approx(by_hand)


def test_proportional_margin_by_hand():
    sigma = math.sqrt(2 / math.pi)
    one = linear.loop_map(sigma, 1.0, 0.5, 0.0)
    two = linear.loop_map(sigma, 1.0, 0.5, 0.0, latency=2)
    # same crossover, one more cycle of phase lag at it
    assert two.crossover_mhz == pytest.approx(one.crossover_mhz, rel=1e-6)
    theta = 2 * math.pi * one.crossover_mhz / 100
    assert one.phase_margin_deg - two.phase_margin_deg == pytest.approx(math.degrees(theta), abs=0.01)


def test_gear_map_takes_the_plant_latency():
    budget = plant.plant_of(blocks.budget_case())
    regs = rtl.Registers()
    one = gears.gear_map(budget, regs, 3)
    two = gears.gear_map(replace(budget, latency_cycles=2), regs, 3)
    assert two.crossover_mhz < one.crossover_mhz
    assert two.sigma_ps > one.sigma_ps


def test_case_latency_reads_and_saves(tmp_path):
    case = blocks.load(CASE)
    assert case.latency_cycles == 1
    assert plant.plant_of(case).latency_cycles == 1
    case.latency_cycles = 2
    blocks.save(case, tmp_path / "blocks.toml")
    assert blocks.load(tmp_path / "blocks.toml").latency_cycles == 2


def test_missing_or_garbled_latency_fails(tmp_path):
    text = open(CASE).read()
    bad = tmp_path / "bad.toml"
    bad.write_text("\n".join(line for line in text.split("\n") if not line.startswith("latency_cycles")))
    with pytest.raises(blocks.BlockError):
        blocks.load(bad)
    for value in ("1.0", "0", "9", '"one"', "true"):
        bad.write_text(text.replace("latency_cycles = 1", f"latency_cycles = {value}"))
        with pytest.raises(blocks.BlockError):
            blocks.load(bad)
    case = blocks.load(CASE)
    with pytest.raises(blocks.BlockError):
        blocks.Blocks(**{**case.__dict__, "latency_cycles": None}).check()

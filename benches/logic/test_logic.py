"""Self-checking cases of pll_ctrl around the phase-domain plant"""

import json
import os
import statistics

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import Logic, LogicArray

from model.filter import ADDRESS, Registers
from model.pll_ctrl import (AIDED, ALIGN, BIAS, FAIL, IDLE, LOCKED, MID, SEARCH, STATE_NAMES,
                             TRACK, PllLogic)
from plant import Plant

OUTPUTS = ("bias_en", "div_rst_n", "preset", "coarse", "fine_cells", "fine_low",
           "gear", "locked", "fine_rail", "cal_fail", "rdata")
INPUTS = {"dec": 1, "run": 1, "div_pulses": 3, "addr": 5, "wdata": 16, "we": 1}
STATUS = ADDRESS["status"]
NOISE_S = 0.3e-12
OFFSET_S = 1.0e-12
SEED = 2026

# DCO at mid-scale fine and coarse 0 that puts 3.2 GHz near coarse 1.5, 16.3 and 29.4
F_TOP = {"top": 3.222e9, "middle": 3.44e9, "bottom": 3.66e9}

unknowns = {"bits": 0}


def results_path():
    return os.environ.get("LOGIC_RESULTS", "logic_results.json")


def save_unknowns():
    with open(results_path(), "w") as handle:
        json.dump(unknowns, handle)


class Mismatch(AssertionError):
    pass


class Harness:
    """Drives the RTL and model.pll_ctrl side by side, one reference period a step."""

    def __init__(self, dut, plant, regs=None):
        self.dut = dut
        self.plant = plant
        self.model = PllLogic(regs)
        self.expected = self.model.outputs()
        self.cycle_count = 0
        self.log = []

    def sample(self):
        """Read every output; count unknown bits and return integers."""
        values = {}
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            bad = sum(c not in "01" for c in text)
            if bad:
                unknowns["bits"] += bad
                save_unknowns()
                raise AssertionError(f"cycle {self.cycle_count}: {name} is {text}")
            values[name] = int(text, 2)
        return values

    def compare(self, got):
        want = self.expected
        model = {
            "bias_en": want.bias_en, "div_rst_n": want.div_rst_n, "preset": want.preset,
            "coarse": want.coarse, "fine_cells": want.fine_cells, "fine_low": want.fine_low,
            "gear": want.gear, "locked": want.locked, "fine_rail": want.fine_rail,
            "cal_fail": want.cal_fail, "rdata": want.rdata,
        }
        diff = {k: (got[k], model[k]) for k in OUTPUTS if got[k] != model[k]}
        if diff:
            raise Mismatch(f"cycle {self.cycle_count}: RTL and model.pll_ctrl differ (rtl, python) {diff}")

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 1
        await Timer(1, "ns")
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        self.model.reset()
        self.expected = self.model.outputs()
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
            self.step_plant_only()
        self.dut.rst_n.value = 1

    def step_plant_only(self):
        got = self.sample()
        self.compare(got)
        self.plant.detect()
        self.plant.advance(got["coarse"], fine_code(got), got["div_rst_n"], got["preset"])
        self.drive(0, 0, 0, STATUS, 0, 0)

    def drive(self, dec, pulses, run, addr, wdata, we):
        d = self.dut
        d.dec.value = dec
        d.div_pulses.value = pulses
        d.run.value = run
        d.addr.value = addr
        d.wdata.value = wdata
        d.we.value = we

    async def cycle(self, write=None, run=0):
        """One reference period: check the outputs of the last edge, then set up the next."""
        got = self.sample()
        self.compare(got)
        dec = self.plant.detect()
        pulses = self.plant.advance(got["coarse"], fine_code(got), got["div_rst_n"], got["preset"])
        addr, wdata, we = (ADDRESS[write[0]], write[1], 1) if write else (STATUS, 0, 0)
        self.drive(dec, pulses, run, addr, wdata, we)
        self.expected = self.model.clock(dec, pulses, run, we, addr, wdata)
        self.log.append((self.cycle_count, self.expected.state, got["gear"], fine_code(got),
                         self.plant.phase_s, got["locked"], got["coarse"], dec))
        self.cycle_count += 1
        await FallingEdge(self.dut.clk)
        return got

    async def run_until(self, condition, limit, write=None):
        """Clock until condition(outputs, state) holds; return the cycles taken."""
        for n in range(limit):
            got = await self.cycle(write if n == 0 else None)
            if condition(got, self.expected.state):
                return n
        raise AssertionError(f"condition not met within {limit} cycles, state "
                             f"{STATE_NAMES[self.expected.state]}")

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    def mean_phase_ps(self, cycles=64):
        return statistics.mean(rec[4] for rec in self.log[-cycles:]) * 1e12

    def states_since(self, start):
        return {rec[1] for rec in self.log[start:]}


def fine_code(got):
    return (bin(got["fine_cells"]).count("1") << 4) | got["fine_low"]


async def setup(dut, f_top, regs=None, **plant_args):
    """Reset with unknown inputs on every port, then start the sequencer."""
    save_unknowns()
    plant = Plant(f_top=f_top, offset_s=OFFSET_S, noise_s=NOISE_S, seed=SEED, **plant_args)
    h = Harness(dut, plant, regs)
    for name, width in INPUTS.items():
        getattr(dut, name).value = Logic("X") if width == 1 else LogicArray("X" * width)
    await FallingEdge(dut.clk)
    await h.reset()
    h.drive(0, 0, 0, STATUS, 0, 0)
    return h


async def cold_start(h, fallback=False):
    """Run from reset to the locked state and check each step."""
    if fallback:
        await h.run_until(lambda o, s: s == BIAS, 10)
        await h.cycle(write=("mode", 4))
    await h.run_until(lambda o, s: s == SEARCH, 1000 + Registers().bias_wait)
    search_start = h.cycle_count
    await h.run_until(lambda o, s: s in (ALIGN, FAIL), 16000)
    assert h.expected.state == ALIGN, "band search failed"
    coarse = h.expected.coarse
    nearest = min(range(32), key=lambda c: abs(h.plant.ideal_count(c) - 2048))
    assert abs(coarse - nearest) <= 1, f"coarse {coarse}, nearest band {nearest}"
    near = abs(h.plant.ideal_count(coarse) - 2048)
    assert near <= abs(h.plant.ideal_count(nearest) - 2048) + 1.0, "not the nearer band"
    await h.run_until(lambda o, s: s in (TRACK, AIDED), 200)
    track_start = h.cycle_count
    await h.cycle()
    residual = h.plant.phase_s
    if fallback:
        assert h.expected.state == AIDED, "fallback did not run the aided start"
        await h.run_until(lambda o, s: s == TRACK, 3000)
        ideal = h.plant.ideal_fine(coarse)
        aided = h.expected.fine
        h.dut._log.info(f"aided start took {h.cycle_count - track_start} cycles, "
                        f"code {aided} against {ideal:.2f}")
        assert abs(aided - ideal) <= 3, f"aided code {aided}, ideal {ideal:.2f}"
    await h.run_until(lambda o, s: s == LOCKED, 3000)
    lock_cycles = h.cycle_count - track_start
    await h.cycles(256)
    mean = h.mean_phase_ps()
    assert abs(mean - OFFSET_S * 1e12) < 3.0, f"mean phase {mean:.2f} ps after lock"
    assert h.expected.state == LOCKED
    if fallback:
        gears = {rec[2] for rec in h.log[track_start:]}
        assert gears == {3}, f"fallback used gears {gears}"
    h.dut._log.info(f"band {coarse} (nearest {nearest}), search {track_start - search_start} cycles, "
                    f"first phase {residual * 1e12:.1f} ps, locked after {lock_cycles} cycles, "
                    f"mean phase {mean:.2f} ps")
    return coarse


@cocotb.test()
async def reset_unknowns(dut):
    """Unknown inputs in reset, then 200 cycles: no unknown output bit."""
    h = await setup(dut, F_TOP["middle"])
    for _ in range(200):
        await h.cycle()
    save_unknowns()


@cocotb.test()
async def cold_start_middle(dut):
    h = await setup(dut, F_TOP["middle"])
    await cold_start(h)


@cocotb.test()
async def cold_start_top(dut):
    h = await setup(dut, F_TOP["top"])
    await cold_start(h)


@cocotb.test()
async def cold_start_bottom(dut):
    h = await setup(dut, F_TOP["bottom"])
    await cold_start(h)


@cocotb.test()
async def cold_start_fallback(dut):
    h = await setup(dut, 3.30e9)
    await cold_start(h, fallback=True)


@cocotb.test()
async def relock_reference_step(dut):
    """A 0.1% faster reference relocks in tracking, without a new search."""
    h = await setup(dut, F_TOP["middle"])
    coarse = await cold_start(h)
    step_at = len(h.log)
    h.plant.t_ref /= 1.001
    await h.cycles(64)
    await h.run_until(lambda o, s: s == LOCKED, 3000)
    h.dut._log.info(f"relocked after {len(h.log) - step_at} cycles")
    await h.cycles(256)
    assert not h.states_since(step_at) & {IDLE, BIAS, SEARCH, ALIGN}, "sequencer restarted"
    assert h.expected.coarse == coarse
    mean = h.mean_phase_ps()
    assert abs(mean - OFFSET_S * 1e12) < 3.0, f"mean phase {mean:.2f} ps after relock"


@cocotb.test()
async def loss_of_lock(dut):
    """A 400 ps phase jump trips loss of lock to gear 0, and the loop relocks."""
    h = await setup(dut, F_TOP["middle"])
    coarse = await cold_start(h)
    jump_at = len(h.log)
    h.plant.cycles_to_rise += 0.4e-9 * h.plant.frequency_now
    await h.run_until(lambda o, s: o["gear"] == 0, 100)
    assert h.expected.locked == 0
    await h.run_until(lambda o, s: s == LOCKED, 3000)
    h.dut._log.info(f"relocked after {len(h.log) - jump_at} cycles")
    await h.cycles(128)
    assert not h.states_since(jump_at) & {IDLE, BIAS, SEARCH, ALIGN}, "sequencer restarted"
    assert h.expected.coarse == coarse


@cocotb.test()
async def decision_timing(dut):
    """Gear 3 moves the code on every second edge only; gear 0 follows each decision two edges on."""
    h = await setup(dut, F_TOP["middle"])
    await cold_start(h)
    locked = len(h.log)
    await h.cycles(256)
    codes = [rec[3] for rec in h.log[locked:]]
    moves = [n for n in range(1, len(codes)) if codes[n] != codes[n - 1]]
    assert moves, "the locked code never moved"
    assert all(b - a >= 2 and (b - a) % 2 == 0 for a, b in zip(moves, moves[1:])), \
        f"gear 3 moved the code on edges {moves[:12]}"

    # a phase jump drops to gear 0, whose code moves against the decision of two cycles before
    h.plant.cycles_to_rise += 0.4e-9 * h.plant.frequency_now
    jump = len(h.log)
    await h.run_until(lambda o, s: o["gear"] == 0, 100)
    await h.run_until(lambda o, s: o["gear"] != 0, 200)
    checked = 0
    for n in range(jump, len(h.log) - 2):
        before, after = h.log[n + 1], h.log[n + 2]
        if before[2] == 0 and after[2] == 0 and 0 < after[3] < 255 and 0 < before[3] < 255:
            want = -1 if h.log[n][7] else 1
            assert (after[3] - before[3]) * want > 0, \
                f"cycle {h.log[n][0]}: decision {h.log[n][7]}, code {before[3]} then {after[3]}"
            checked += 1
    assert checked >= 8, f"only {checked} gear 0 edges checked"
    h.dut._log.info(f"gear 3 moves on edges {moves[:6]}..., {checked} gear 0 edges checked")
    await h.run_until(lambda o, s: s == LOCKED, 3000)


@cocotb.test()
async def fine_rail(dut):
    """A reference ramp that the fine range can't follow holds the code at 0 and raises fine_rail."""
    h = await setup(dut, F_TOP["middle"])
    coarse = await cold_start(h)

    # ramp the target up by an eighth of a fine step a cycle, 5 steps past code 0
    step_hz = h.plant.fine_step / 8
    while h.plant.ideal_fine(coarse) > -5:
        h.plant.t_ref = 32 / (h.plant.target() + step_hz)
        await h.cycle()
    await h.run_until(lambda o, s: o["fine_rail"] == 1, 2000)
    assert fine_code(await h.cycle()) == 0
    assert h.expected.cal_fail == 0 and h.expected.state in (TRACK, LOCKED)

    # ramp back inside the range
    while h.plant.ideal_fine(coarse) < 20:
        h.plant.t_ref = 32 / (h.plant.target() - step_hz)
        await h.cycle()
    await h.run_until(lambda o, s: o["fine_rail"] == 0, 2000)
    await h.run_until(lambda o, s: s == LOCKED, 5000)


@cocotb.test()
async def fallback_toggle(dut):
    """Setting fallback goes to gear 3 and clearing it to gear 1, both keeping the integrator."""
    h = await setup(dut, F_TOP["middle"])
    await cold_start(h)
    await h.cycle(write=("mode", 0))
    integ = h.expected.integ
    await h.cycle(write=("mode", 4))
    await h.cycle()
    assert h.expected.gear == 3
    assert abs(h.expected.integ - integ) <= 2 * 0x08, "integrator reloaded"
    await h.cycles(100)
    assert h.expected.gear == 3
    await h.cycle(write=("kp3", 0x0100))
    await h.cycles(50)
    integ = h.expected.integ
    await h.cycle(write=("mode", 0))
    await h.cycle()
    assert h.expected.gear == 1, f"gear {h.expected.gear} after clearing fallback"
    assert abs(h.expected.integ - integ) <= 2 * 0x08, "integrator reloaded"
    await h.cycle(write=("kp3", 0x0080))
    await h.run_until(lambda o, s: s == LOCKED, 3000)


@cocotb.test()
async def reset_while_locked(dut):
    """Reset in lock returns every output to its reset value; the sequence then runs again."""
    h = await setup(dut, F_TOP["middle"])
    await cold_start(h)
    for name, width in INPUTS.items():
        getattr(dut, name).value = Logic("X") if width == 1 else LogicArray("X" * width)
    await h.reset(cycles=4)
    h.drive(0, 0, 0, STATUS, 0, 0)
    got = await h.cycle()
    assert got["bias_en"] == 0 and got["gear"] == 0 and got["locked"] == 0
    assert got["coarse"] == 16 and fine_code(got) == MID
    await cold_start(h)


@cocotb.test()
async def cal_fail_too_fast(dut):
    """DCO above the target at coarse 31: cal_fail, codes held at 31 and mid-scale."""
    h = await setup(dut, 3.75e9)
    await h.run_until(lambda o, s: s == FAIL, 17000)
    await h.cycles(500)
    assert h.expected.cal_fail == 1 and h.expected.coarse == 31 and h.expected.fine == MID


@cocotb.test()
async def cal_fail_too_slow(dut):
    """DCO below the target at coarse 0: cal_fail, codes held at 0 and mid-scale."""
    h = await setup(dut, 3.15e9)
    await h.run_until(lambda o, s: s == FAIL, 17000)
    await h.cycles(500)
    assert h.expected.cal_fail == 1 and h.expected.coarse == 0 and h.expected.fine == MID

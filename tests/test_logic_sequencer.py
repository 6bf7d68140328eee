"""Python copy of the sequencer against known answers"""

import random
import sys
from pathlib import Path

import pytest

from model.filter import ADDRESS, FRAC, Logic, Registers
from model.pll_ctrl import (AIDED, ALIGN, FAIL, LOCKED, SEARCH, TRACK, Align, BandSearch,
                             FreqCounter, PllLogic, binary, cells, gray)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
from plant import Plant  # noqa: E402


def test_gray_round_trip_and_one_bit_steps():
    for value in (0, 1, 2, 3, 1000, 2047, 2048, 65535):
        assert binary(gray(value)) == value
        assert bin(gray(value) ^ gray((value + 1) & 0xFFFF)).count("1") == 1
    assert gray(2) == 3 and binary(3) == 2


def test_cells_are_a_thermometer_of_the_top_bits():
    assert cells(0x0F) == 0
    assert cells(0x10) == 1
    assert cells(0x8F) == 0xFF
    assert cells(0xFF) == 0x7FFF


@pytest.mark.parametrize("per_cycle, extra, expected", [(1, 0, 2048), (1, 12, 2060), (2, 0, 4096)])
def test_counter_counts_over_2048_edges(per_cycle, extra, expected):
    counter = FreqCounter()
    for _ in range(10):
        counter.divided(per_cycle)
        counter.clock(0)
    counter.divided(per_cycle)
    counter.clock(1)
    edges = [per_cycle] * 2100
    for n in range(extra):
        edges[100 * n + 7] += 1
    for n, k in enumerate(edges):
        counter.divided(k)
        counter.clock(0)
        if counter.done:
            break
    assert counter.count == expected
    assert n == 2047, "the window is not 2048 edges"


def search_run(count_of):
    """Drive BandSearch with an ideal counter; return the codes measured and the result."""
    search = BandSearch()
    search.clock(1, 0, 0)
    measured = []
    for _ in range(200):
        done, count = 0, 0
        if search.count_start:
            measured.append(search.coarse)
            done, count = 1, count_of(search.coarse)
        search.clock(0, done, count)
        if search.done or search.fail:
            break
    return measured, search


def counts(centre, step=9.2):
    return lambda code: int(round(2048 + (centre - code) * step))


@pytest.mark.parametrize("centre, expected", [(13.4, 13), (13.6, 14), (0.2, 0), (30.8, 31)])
def test_search_keeps_the_nearer_band(centre, expected):
    measured, search = search_run(counts(centre))
    assert measured[:3] == [0, 31, 15]
    assert len(measured) in (6, 7)
    assert search.done and not search.fail
    assert search.coarse == expected


@pytest.mark.parametrize("centre, held", [(-0.5, 0), (31.5, 31)])
def test_search_fails_beyond_either_end(centre, held):
    measured, search = search_run(counts(centre))
    assert search.fail and not search.done
    assert search.coarse == held
    assert measured == [0] if held == 0 else measured == [0, 31]


def align_run(aligned):
    """Drive Align with a detector that says late for the 16 presets from aligned onwards."""
    align = Align()
    align.clock(1, 0, 1)
    trials = []
    for _ in range(100):
        late = int((align.preset - aligned) % 32 < 16)
        if align.phase == align.WAIT and align.timer == 0:
            trials.append(align.preset)
        align.clock(0, late, 1)
        if align.done:
            break
    return trials, align


@pytest.mark.parametrize("aligned", [0, 1, 7, 15, 16, 24, 31])
def test_align_finds_the_first_lagging_preset(aligned):
    trials, align = align_run(aligned)
    assert len(trials) == 5
    assert align.preset == aligned
    assert align.div_rst_n == 1


def closed_loop(f_top, fallback, cycles=20000, seed=3):
    regs = Registers(integ_load=128 << FRAC, fallback=fallback)
    logic = PllLogic(regs)
    plant = Plant(f_top=f_top, offset_s=1e-12, noise_s=0.3e-12, seed=seed)
    out = logic.outputs()
    states = []
    # the bias wait comes before the counted cycles
    for _ in range(cycles + regs.bias_wait):
        dec = plant.detect()
        edges = plant.advance(out.coarse, out.fine, out.div_rst_n, out.preset)
        out = logic.clock(dec, edges)
        states.append(out.state)
    return logic, plant, states


@pytest.mark.parametrize("f_top", [3.37e9, 3.40e9, 3.43e9])
def test_aided_start_lands_within_one_step(f_top):
    logic, plant, states = closed_loop(f_top, fallback=1, cycles=17000)
    assert AIDED in states and states[-1] in (TRACK, LOCKED)
    ideal = plant.ideal_fine(logic.coarse)
    aided = logic.aid.load_value >> FRAC
    print(f"f_top {f_top / 1e9:.2f} GHz, band {logic.coarse}, ideal {ideal:.2f}, aided {aided}")
    assert abs(aided - ideal) <= 1.5
    assert {logic.logic.gear} == {3}


def test_gears_start_locks_on_the_nearer_band():
    logic, plant, states = closed_loop(3.40e9, fallback=0, cycles=16000)
    assert states.index(ALIGN) > states.index(SEARCH)
    assert AIDED not in states
    assert states[-1] == LOCKED
    assert logic.coarse == 13


def test_calibration_fails_when_the_dco_is_too_slow():
    logic, plant, states = closed_loop(3.15e9, fallback=0, cycles=3000)
    assert states[-1] == FAIL
    out = logic.outputs()
    assert out.cal_fail == 1 and out.coarse == 0 and out.fine == 128


def test_manual_mode_matches_the_filter_copy():
    regs = Registers(manual=1, start_gear=2, integ_load=25664)
    logic = PllLogic(regs)
    core = Logic(Registers(start_gear=2, integ_load=25664))
    rng = random.Random(5)
    logic.clock(0)
    logic.clock(0)
    for n in range(600):
        dec, run = rng.getrandbits(1), int(n > 3)
        out = logic.clock(dec, 0, run)
        ref = core.step(dec, run)
        assert (out.fine, out.gear, out.locked, out.fine_rail, out.integ) == \
            (ref.fine, ref.gear, ref.locked, ref.fine_rail, ref.integ)
        assert out.state == 0 and out.bias_en == 1 and out.div_rst_n == 1


def test_fallback_set_and_cleared_while_running():
    regs = Registers(manual=1, start_gear=2, integ_load=25664)
    logic = PllLogic(regs)
    for _ in range(4):
        logic.clock(0)
    for n in range(10):
        logic.clock(n % 2, 0, 1)
    assert logic.outputs().gear == 2
    # the write comes on the first edge of a pair, and the pair agrees: twice Ki2
    logic.clock(1, 0, 1, we=1, addr=ADDRESS["mode"], wdata=0b1110)
    integ = logic.outputs().integ
    out = logic.clock(1, 0, 1)
    assert out.gear == 3 and abs(out.integ - integ) == 2 * 0x0E
    # gear 3 starts on the first edge of a pair: twice Ki3 on the pair's second edge
    logic.clock(1, 0, 1, we=1, addr=ADDRESS["mode"], wdata=0b1010)
    integ = logic.outputs().integ
    out = logic.clock(1, 0, 1)
    assert out.gear == 1 and abs(out.integ - integ) == 2 * 0x08


def test_gain_write_acts_from_the_next_edge():
    regs = Registers(manual=1, start_gear=3, integ_load=100 << FRAC)
    logic = PllLogic(regs)
    for _ in range(3):
        logic.clock(0)
    # a pair at the old Kp3 of 0.3125, then a pair at 4
    logic.clock(0, 0, 1)
    assert logic.clock(0, 0, 1, we=1, addr=ADDRESS["kp3"], wdata=0x0400).fine == 101
    assert logic.clock(0, 0, 1).fine == 101
    assert logic.clock(0, 0, 1).fine == 108


@pytest.mark.parametrize("field, value", [("dec", 2), ("dec", None), ("div_edges", -1),
                                          ("addr", 40), ("wdata", 1.5)])
def test_garbled_input_fails(field, value):
    logic = PllLogic()
    args = dict(dec=0, div_edges=0, run=0, we=0, addr=0, wdata=0)
    args[field] = value
    with pytest.raises(ValueError):
        logic.clock(**args)

"""Model beside the transistor loop"""

import numpy as np
import pytest

from bbpll import spice
from bbpll.measure import MeasurementError
from model import compare, plant
from model.blocks import BlockError
from model.filter import ONE, Registers

F = 3.2e9
STEP = -285e3
CARRY = -70e3


def carry_map(codes, centre=127.5):
    """Equal steps with an extra jump into code 128."""
    return {c: F + (c - centre) * STEP + (CARRY if c >= 128 else 0.0) for c in codes}


def gear2():
    # a gear 2 that steps on every edge keeps the hand-worked codes below
    regs = Registers(start_gear=2, pair_gears=())
    regs.kp[2], regs.ki[2] = ONE, ONE // 16
    return regs


def test_anchored_map_moves_every_code_alike():
    open_hz = {126: 3.2004e9, 127: 3.2001e9, 128: 3.1997e9}
    anchored = compare.anchored_map(open_hz, 127, 3.2002e9)
    assert anchored[127] == 3.2002e9
    assert anchored[126] - anchored[127] == pytest.approx(300e3)
    assert anchored[128] - anchored[127] == pytest.approx(-400e3)
    with pytest.raises(BlockError):
        compare.anchored_map(open_hz, 125, 3.2e9)


def test_measured_plant_keeps_interpolates_and_extends():
    measured = carry_map([126, 127, 128, 130])
    loop = plant.measured_plant(measured, STEP, offset_ps=0.4)
    for code, f in measured.items():
        assert loop.f_hz[code] == f
    assert loop.f_hz[129] == pytest.approx(0.5 * (measured[128] + measured[130]))
    assert loop.f_hz[120] == pytest.approx(measured[126] + 6 * -STEP)
    assert loop.f_hz[140] == pytest.approx(measured[130] + 10 * STEP)
    assert loop.offset_ps == 0.4 and not loop.kick_ps.any()


@pytest.mark.parametrize("measured, step", [({}, STEP), ({127: float("nan")}, STEP), ({300: F}, STEP),
                                            ({127: F}, 0.0), ({127: -F}, STEP)])
def test_measured_plant_garbled(measured, step):
    with pytest.raises(BlockError):
        plant.measured_plant(measured, step)


def test_replay_codes_of_gear2():
    codes = compare.replay_codes(gear2(), 127 * ONE + ONE // 2, [1, 1, 0, 0])
    assert codes == [127, 126, 126, 128, 129]
    with pytest.raises(BlockError):
        compare.replay_codes(gear2(), 127 * ONE, [1, 2])


def test_replay_codes_of_paired_gear2():
    # held loop at the floor of I, then pairs: held, both down, held, mixed, held, both up
    regs = Registers(start_gear=2)
    codes = compare.replay_codes(regs, 127 * ONE + ONE // 2, [1, 1, 0, 1, 0, 0])
    assert codes == [127, 127, 126, 126, 127, 127, 129]


def periods(measured, codes):
    return np.array([32e12 / measured[c] for c in codes])


def test_model_run_from_a_late_start():
    measured = carry_map(range(120, 136))
    record = compare.model_run(gear2(), 127 * ONE + ONE // 2, measured, STEP, 0.0, 8.0, 6)
    # held first edge, then the code falls while the divided clock lags
    assert list(record.code[:3]) == [127, 126, 126]
    assert list(record.dec[:4]) == [1, 1, 1, 1]
    expected = 8.0 + np.cumsum(periods(measured, record.code[:5]) - 10000.0)
    assert record.phase[1:6] == pytest.approx(expected, abs=1e-9)
    assert record.phase[1] == pytest.approx(8.0 - 0.4453, abs=1e-3)
    assert record.phase[5] < record.phase[1] - 3.0


def test_model_run_threshold_and_carry():
    measured = carry_map(range(120, 136))
    plain = {c: F + (c - 127.5) * STEP for c in range(120, 136)}
    late = compare.model_run(gear2(), 127 * ONE + ONE // 2, measured, STEP, 10.0, 8.0, 6)
    flat = compare.model_run(gear2(), 127 * ONE + ONE // 2, plain, STEP, 10.0, 8.0, 6)
    # a threshold above the phase reads as early, so the code rises across the carry
    assert late.dec[0] == 0 and list(late.code[:3]) == [127, 129, 129]
    extra = 32e12 / measured[129] - 32e12 / plain[129]
    assert extra == pytest.approx(0.2187, abs=1e-3)
    assert late.phase[2] - flat.phase[2] == pytest.approx(extra, abs=1e-9)
    assert late.phase[3] - flat.phase[3] == pytest.approx(2 * extra, abs=1e-9)


# Start levels of the coarse switch nodes

LOOP = spice.load_bench("loop")
VDD = 1.89
OFF = "xtop.xcore.xcoarse.xbit2.a"
ON = "xtop.xcore.xcoarse.xbit0.a"


def linear_means(levels, bias, fall, slope):
    """Early mean of each node that falls by fall[name] from its bias level and follows slope[name] of its start."""
    return {name: bias[name] - fall[name] + slope[name] * (levels[name] - bias[name]) for name in bias}


def test_switch_bias_of_coarse_19():
    bias = LOOP.switch_bias(19, VDD)
    assert len(bias) == 10
    assert [bias[f"xtop.xcore.xcoarse.xbit{bit}.b"] for bit in range(5)] == [0.0, 0.0, VDD, VDD, 0.0]
    assert "xbit2.bias)=1.89" in LOOP.coarse_levels(19, VDD) and "xbit4.a)=0.0000" in LOOP.coarse_levels(19, VDD)


def test_secant_levels_land_on_the_bias_levels():
    bias = LOOP.switch_bias(19, VDD)
    fall = {name: 0.0005 for name in bias}
    slope = {name: 1.0 for name in bias}
    fall[OFF], slope[OFF] = 0.159, 0.77
    fall[ON], slope[ON] = -0.020, 0.9
    first = linear_means(bias, bias, fall, slope)
    corrected = {name: 2 * bias[name] - first[name] for name in bias}
    levels = LOOP.secant_levels(bias, bias, first, corrected, linear_means(corrected, bias, fall, slope))
    assert levels[OFF] == pytest.approx(VDD + 0.159 / 0.77, abs=1e-9)
    assert levels[ON] == pytest.approx(-0.020 / 0.9, abs=1e-9)
    # a correction under 2 mV is kept
    assert levels["xtop.xcore.xcoarse.xbit1.b"] == pytest.approx(0.0005, abs=1e-12)
    settled = linear_means(levels, bias, fall, slope)
    assert settled[OFF] == pytest.approx(VDD, abs=1e-9) and settled[ON] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("garble", ["reversed", "nan", "missing"])
def test_secant_levels_garbled(garble):
    bias = {OFF: VDD}
    first, corrected = {OFF: VDD}, {OFF: VDD + 0.159}
    first_means, second_means = {OFF: VDD - 0.159}, {OFF: VDD - 0.040}
    if garble == "reversed":
        second_means[OFF] = VDD - 0.200
    elif garble == "nan":
        second_means[OFF] = float("nan")
    else:
        del second_means[OFF]
    with pytest.raises(MeasurementError):
        LOOP.secant_levels(bias, first, first_means, corrected, second_means)


def test_switch_start_error_picks_the_worst_in_either_order():
    bias = {OFF: VDD, ON: 0.0}
    assert LOOP.switch_start_error({OFF: VDD - 0.037, ON: 0.004}, bias) == pytest.approx(0.037)
    assert LOOP.switch_start_error({OFF: VDD - 0.004, ON: -0.037}, bias) == pytest.approx(0.037)
    with pytest.raises(MeasurementError):
        LOOP.switch_start_error({OFF: VDD}, bias)
    with pytest.raises(MeasurementError):
        LOOP.switch_start_error({OFF: VDD, ON: float("nan")}, bias)


def test_early_means_over_whole_tank_cycles():
    t = np.arange(0.0, 5e-9, 1e-12)
    swing = np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    waves = {f"v({name})": np.full(t.size, 0.5) + 0.4 * swing for name in LOOP.SWITCH_NODES}
    waves[f"v({OFF})"] = VDD - 0.037 + 0.45 * swing
    # a slow ramp outside the window must not count
    waves[f"v({ON})"] = np.where(t < 2e-9, 0.3, 0.0) - 0.45 * swing
    means = LOOP.early_means({"t": t, "tank": 1.2 * swing, "waves": waves})
    assert means[OFF] == pytest.approx(VDD - 0.037, abs=2e-4)
    assert means[ON] == pytest.approx(0.0, abs=2e-4)
    with pytest.raises(MeasurementError):
        LOOP.early_means({"t": t, "tank": np.zeros(t.size), "waves": waves})

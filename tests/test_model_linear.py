"""Linearised loop of the model"""

import math

import pytest

from model import linear


def test_detector_gain():
    assert linear.kbb(1.0) == pytest.approx(0.7979, abs=1e-4)
    assert linear.kbb(2.0) == pytest.approx(0.3989, abs=1e-4)


def proportional(kp):
    # sigma chosen so that Kbb is exactly 1 per ps, Kd 1 ps a step
    return linear.loop_map(math.sqrt(2 / math.pi), 1.0, kp, 0.0)


def test_proportional_crossover_by_hand():
    # |L| = K / (2 sin(pi f T)) with L = K z^-2 / (1 - z^-1)
    m = proportional(0.5)
    fc = 100 / math.pi * math.asin(0.25)
    assert m.crossover_mhz == pytest.approx(fc, rel=1e-3)
    theta = 2 * math.pi * fc / 100
    assert m.phase_margin_deg == pytest.approx(90 - 1.5 * math.degrees(theta), abs=0.1)
    print("crossover", m.crossover_mhz, "margin", m.phase_margin_deg)


def test_doubled_gain_is_caught():
    assert proportional(1.0).crossover_mhz == pytest.approx(100 / math.pi * math.asin(0.5), rel=1e-3)
    assert proportional(1.0).crossover_mhz > 1.9 * proportional(0.5).crossover_mhz


def test_swapped_sign_loses_margin():
    assert proportional(0.5).phase_margin_deg > 40
    assert linear.loop_map(math.sqrt(2 / math.pi), 1.0, -0.5, 0.0).phase_margin_deg < -90


def test_integral_path_by_hand():
    # L at f = fref/4: z = j, so L = K z^-2 (Kp + Ki/(1 - z^-1)) / (1 - z^-1)
    z = 1j
    by_hand = 0.5 * z ** -2 * (1 + 0.25 / (1 - 1 / z)) / (1 - 1 / z)
    assert linear.open_loop(25e6, 0.5, 1.0, 1.0, 0.25) == pytest.approx(by_hand)


def test_closed_loop_of_a_slow_loop():
    m = linear.loop_map(math.sqrt(2 / math.pi), 1.0, 0.05, 0.0)
    # a first-order loop has no peaking and its -3 dB point near the crossover
    assert m.peaking_db < 0.1
    assert m.minus3db_mhz == pytest.approx(m.crossover_mhz, rel=0.1)

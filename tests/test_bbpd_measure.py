"""Detector bench measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from bbpd_measure import crossings, offset_from_sweep, window_about_change, window_from_resolution  # noqa: E402


def test_offset_known_answer_in_both_orders():
    print("decision changes between -1.5 ps and -1.0 ps")
    delays = np.array([-3, -2, -1.5, -1.0, 0, 1, 2]) * 1e-12
    decs = [0, 0, 0, 1, 1, 1, 1]
    assert offset_from_sweep(delays, decs) == pytest.approx(-1.25e-12)
    assert offset_from_sweep(delays[::-1], decs[::-1]) == pytest.approx(-1.25e-12)


def test_offset_sign():
    delays = np.array([-1, 0, 1, 2, 3]) * 1e-12
    assert offset_from_sweep(delays, [0, 0, 0, 1, 1]) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("decs", [[1, 1, 1, 1], [0, 0, 0, 0], [0, 1, 0, 1], [1, 1, 0, 0]])
def test_offset_refuses_bad_sweeps(decs):
    with pytest.raises(ValueError):
        offset_from_sweep(np.arange(4) * 1e-12, decs)


def test_crossings_rise_and_fall():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.3e-9, 0.0, 1.8) - np.where(t < 0.7e-9, 0.0, 1.8)
    assert crossings(t, v, 0.9, True)[0] == pytest.approx(0.3e-9, abs=1.1e-12)
    assert crossings(t, v, 0.9, False)[0] == pytest.approx(0.7e-9, abs=1.1e-12)


def test_crossings_garbled():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, float("nan")], 0.5)


def test_window_from_a_known_time_constant():
    print("resolution 40 ps longer per factor e closer to the offset")
    distance = np.array([0.1, 0.2, 0.5, 1.0, 1.5]) * 1e-12
    tau = 40e-12
    resolve = 0.2e-9 - tau * np.log(distance / 1e-12)
    fitted, width = window_from_resolution(distance, resolve, 5e-9)
    assert fitted == pytest.approx(tau, rel=1e-6)
    assert width == pytest.approx(2e-12 * np.exp((0.2e-9 - 5e-9) / tau), rel=1e-3)


def test_window_about_a_change_off_the_middle():
    print("the decision changes at +0.26 ps inside a bracket from 0.23 to 0.47 ps; resolution 50 ps longer per factor e")
    delays = np.array([-0.25, 0.71, 0.23, 0.47]) * 1e-12
    decs = delays > 0.26e-12
    tau = 50e-12
    resolve = 0.2e-9 - tau * np.log(np.abs(delays - 0.26e-12) / 1e-12)
    fitted, width, change = window_about_change(delays, decs, resolve, 5e-9)
    assert change == pytest.approx(0.26e-12, abs=0.002e-12)
    assert fitted == pytest.approx(tau, rel=0.01)
    # from the bracket's middle the same points give a time constant far off
    middle = offset_from_sweep(delays, decs)
    assert abs(window_from_resolution(delays - middle, resolve, 5e-9)[0] - tau) > 0.1 * tau
    assert width == pytest.approx(2e-12 * np.exp((0.2e-9 - 5e-9) / tau), rel=0.2)


def test_window_about_change_refuses_a_resolution_that_falls_toward_it():
    delays = np.array([-1.0, -0.5, 0.5, 1.0]) * 1e-12
    with pytest.raises(ValueError):
        window_about_change(delays, delays > 0, 0.3e-9 + 50e-12 * np.log(np.abs(delays) / 1e-12), 5e-9)

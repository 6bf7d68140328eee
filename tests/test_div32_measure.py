"""Tests of the divider edge measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from div32_measure import crossings, first_edge_count, flop_window, margins, trigger_chain  # noqa: E402


def square(t, period, delay=0.0):
    return np.where(((t - delay) % period) < period / 2, 1.0, 0.0)


def test_crossings_known_period():
    t = np.linspace(0.1e-9, 10e-9, 99001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = crossings(t, v, 0.0, rising=True)
    fall = crossings(t, v, 0.0, rising=False)
    assert np.allclose(np.diff(rise), 1e-9, rtol=1e-4)
    # rising at 1, 2, ... ns and falling half a period earlier
    assert rise[0] == pytest.approx(1e-9, rel=1e-4)
    assert fall[0] == pytest.approx(0.5e-9, rel=1e-4)


def test_first_edge_count_ripple():
    # clk edges every 1 ns from 0.5 ns; div rises 2.5 ns after the 7th edge after release
    clk = 0.5e-9 + 1e-9 * np.arange(40)
    release = 3.2e-9
    trigger = clk[clk > release][6]
    stage = [np.array([trigger + 1.9e-9, trigger + 30e-9]), np.array([trigger + 0.6e-9])]
    div = np.array([trigger + 2.5e-9])
    n, found = first_edge_count(release, div, stage, clk)
    assert n == 7
    assert found == trigger


def test_trigger_chain_order_matters():
    clk = 1e-9 * np.arange(1, 20)
    late = np.array([10.3e-9])
    early = np.array([5.3e-9])
    # last stage first: the chain must go through 10.3 ns, then 5.3 ns
    assert trigger_chain(10.5e-9, [late, early], clk) == 5e-9
    with pytest.raises(ValueError):
        trigger_chain(10.5e-9, [early, late], clk)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        first_edge_count(5.0, np.array([1.0]), [], np.array([0.5, 1.5]))


def test_margins_known_window():
    # clock rises every 600 ps; data 150 ps after one rise and 200 ps before another
    clock = 600e-12 * np.arange(1, 10)
    data = np.array([clock[1] + 150e-12, clock[5] - 200e-12])
    setup, hold = margins(data, clock)
    assert setup == pytest.approx(200e-12)
    assert hold == pytest.approx(150e-12)


def test_margins_worst_in_either_order():
    clock = 1e-9 * np.arange(1, 10)
    tight_setup = clock[2] - 100e-12
    tight_hold = clock[6] + 50e-12
    for data in ([tight_setup, tight_hold], [tight_hold, tight_setup]):
        setup, hold = margins(np.array(data), clock)
        assert setup == pytest.approx(100e-12)
        assert hold == pytest.approx(50e-12)


def test_margins_bad_input_fails():
    clock = 1e-9 * np.arange(1, 5)
    with pytest.raises(ValueError):
        margins(np.array([0.5e-9]), clock)
    with pytest.raises(ValueError):
        margins(np.array([1.5e-9]), clock[::-1])
    with pytest.raises(ValueError):
        margins(np.array([np.nan]), clock)


def window_rows(setup, hold, vdd=1.8, cq=60e-12):
    """Synthetic sweep: clock at 1 ns, new value 0 for data earlier than setup, old value vdd after hold."""
    rows = []
    for td in np.linspace(0.8e-9, 1.2e-9, 81):
        delta = 1e-9 - td
        if delta >= setup:
            rows.append([td, td, 1e-9, 1e-9 + cq, 0.0, 0.0, vdd])
        elif -delta >= hold:
            rows.append([td, td, 1e-9, -1, vdd, vdd, vdd])
        else:
            rows.append([td, td, 1e-9, 1e-9 + 3 * cq, 0.9, 0.5, vdd])
    return rows


def test_flop_window_known_answer():
    found = flop_window(window_rows(40e-12, 20e-12), 1.8)
    assert found["setup_s"] == pytest.approx(40e-12, abs=6e-12)
    assert found["hold_s"] == pytest.approx(20e-12, abs=6e-12)
    assert found["clock_to_q_s"] == pytest.approx(60e-12)


def test_flop_window_row_order_does_not_matter():
    rows = window_rows(80e-12, 30e-12)
    a = flop_window(rows, 1.8)
    b = flop_window(rows[::-1], 1.8)
    assert a == b
    assert a["setup_s"] == pytest.approx(80e-12, abs=6e-12)


def test_flop_window_bad_input_fails():
    rows = window_rows(40e-12, 20e-12)
    with pytest.raises(ValueError):
        flop_window([row[:6] for row in rows], 1.8)
    with pytest.raises(ValueError):
        flop_window([[r[0], -1] + r[2:] for r in rows], 1.8)
    # never captures the new value
    with pytest.raises(ValueError):
        flop_window([r[:4] + [1.8, 1.8, 1.8] for r in rows], 1.8)

"""Measurement code"""

import numpy as np
import pytest

from bbpll import measure
from bbpll.measure import MeasurementError


def square(t, period, delay, rise=20e-12, high=1.8):
    phase = np.mod(t - delay, period)
    ramp = np.clip(phase / rise, 0, 1)
    fall = np.clip((phase - period / 2) / rise, 0, 1)
    return high * (ramp - fall)


def test_crossings_of_a_sine():
    print("crossings of a 3.2 GHz sine")
    t = np.linspace(0, 2e-9, 20001)
    v = np.sin(2 * np.pi * 3.2e9 * t)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises[0] == pytest.approx(1 / 3.2e9, abs=1e-15)
    assert falls[0] == pytest.approx(0.5 / 3.2e9, abs=1e-15)
    assert measure.frequency(rises) == pytest.approx(3.2e9, rel=1e-6)


def test_phase_error_sign_and_size():
    print("divided clock 8 ps late, then 8 ps early")
    t = np.arange(0, 100e-9, 1e-12)
    ref = square(t, 10e-9, 1e-9)
    late = square(t, 10e-9, 1e-9 + 8e-12)
    early = square(t, 10e-9, 1e-9 - 8e-12)
    ref_edges = measure.crossings(t, ref, 0.9)
    lag = measure.phase_errors(ref_edges, measure.crossings(t, late, 0.9), 10e-9)
    lead = measure.phase_errors(ref_edges, measure.crossings(t, early, 0.9), 10e-9)
    assert np.allclose(lag, 8e-12, atol=1e-14)
    assert np.allclose(lead, -8e-12, atol=1e-14)


def test_falling_edges_are_not_rising_edges():
    print("falling edges sit half a period from rising ones")
    t = np.arange(0, 40e-9, 1e-12)
    v = square(t, 10e-9, 1e-9)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9 + 10e-12, abs=1e-14)
    assert falls[0] == pytest.approx(6e-9 + 10e-12, abs=1e-14)


def test_slip_is_an_error():
    print("a divided clock half a period away is refused")
    with pytest.raises(MeasurementError):
        measure.phase_errors([10e-9], [15.1e-9, 4.9e-9], 10e-9)


def test_nearest_edges_pick_each_own_edge():
    print("divided edges 3 ps late, 4 ps early and 2 ps late, given out of order")
    ref = [10e-9, 20e-9, 30e-9]
    div = [29.998e-9, 10.003e-9, 20.002e-9, 19.996e-9 - 3e-9]
    found = measure.nearest_edges(ref, div, 10e-9)
    assert np.allclose(found, [10.003e-9, 20.002e-9, 29.998e-9], atol=1e-16)
    with pytest.raises(MeasurementError):
        measure.nearest_edges(ref, [], 10e-9)
    with pytest.raises(MeasurementError):
        measure.nearest_edges(ref, [10.0e-9, 25.5e-9], 10e-9)


def test_mean_of_last():
    values = [9, 9, 9, 1, 2, 3]
    assert measure.mean_of_last(values, 3) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        measure.mean_of_last(values, 7)


def test_supply_power_known_answer():
    print("2 mA from 1.8 V is 3.6 mW")
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, -2e-3)
    assert measure.supply_power(t, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3, rel=1e-9)
    dense = np.linspace(0, 10e-9, 100001)
    pulse = np.where((dense >= 2e-9) & (dense < 4e-9), -4e-3, 0.0)
    assert measure.supply_power(dense, pulse, 1.8, 0, 10e-9) == pytest.approx(1.44e-3, rel=1e-3)


def test_time_mean_over_whole_cycles():
    print("a sine over whole cycles averages to its offset, over a half cycle it does not")
    t = np.linspace(0, 2e-9, 20001)
    v = 1.7 + 0.4 * np.sin(2 * np.pi * 3.2e9 * t)
    period = 1 / 3.2e9
    assert measure.time_mean(t, v, 0.2e-9, 0.2e-9 + 4 * period) == pytest.approx(1.7, abs=1e-6)
    half = measure.time_mean(t, v, 0, period / 2)
    assert half == pytest.approx(1.7 + 0.8 / np.pi, abs=1e-5)
    with pytest.raises(MeasurementError):
        measure.time_mean(t, v, 1e-9, 0.5e-9)


def test_supply_power_window_outside():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.supply_power(t, np.zeros_like(t), 1.8, 0, 20e-9)


def test_largest_difference_in_both_orders():
    print("the worst difference is found wherever it stands")
    first = np.array([1.0, 2.0, 3.0])
    assert measure.largest_difference(first, [1.0, 2.0, 0.0]) == (3.0, 2)
    assert measure.largest_difference(first, [-2.0, 2.0, 3.0]) == (3.0, 0)
    assert measure.largest_difference([0.0, 5.0], [0.0, 1.0]) == (4.0, 1)
    assert measure.largest_difference([5.0, 0.0], [1.0, 0.0]) == (4.0, 0)


def test_block_means():
    assert list(measure.block_means([1, 3, 5, 7, 9], 2)) == [2.0, 6.0]
    with pytest.raises(MeasurementError):
        measure.block_means([1, 2], 4)


def test_decisions():
    t = np.linspace(0, 4e-9, 5)
    dec = np.array([0, 1.8, 1.8, 0, 0])
    assert measure.decisions(t, dec, [0, 1e-9, 3e-9], 0.9) == [0, 1, 0]


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([0.0, 1.0], [0.0]),
])
def test_garbled_waves_fail(t, v):
    with pytest.raises(MeasurementError):
        measure.crossings(np.array(t), np.array(v), 0.5)


def test_read_wrdata(tmp_path):
    print("wrdata file with names and one time column")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0.5\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"][1] == 0.5


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 zero\n 1e-9 1\n",
    " time v(a)\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_decision_threshold_gap_and_sign():
    phases = np.array([-3.0, -1.0, 0.5, 2.0, 4.0]) * 1e-12
    assert measure.decision_threshold(phases, [0, 0, 0, 1, 1]) == pytest.approx(1.25e-12)
    # swapped decisions put the threshold elsewhere and leave one side wrong
    assert measure.decision_threshold(phases, [0, 0, 1, 1, 1]) == pytest.approx(-0.25e-12)


def test_decision_threshold_overlap():
    phases = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    # one late decision below an early one; the cut leaves one wrong
    threshold = measure.decision_threshold(phases, [0, 1, 0, 1, 1, 1])
    assert -1.5 <= threshold <= 0.5


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], [0, 2, 1], [0, 1]])
def test_decision_threshold_garbled(decisions):
    with pytest.raises(measure.MeasurementError):
        measure.decision_threshold([1.0, 2.0, 3.0], decisions)


def test_window_frequency_noise_known_answer():
    rng = np.random.default_rng(3)
    f0, drift = 3.2e9, 1e3 / 1e-9
    t = 0.0
    zeros = []
    for n in range(32 * 40 + 1):
        zeros.append(t)
        t += 1.0 / (f0 + drift * t)
    noise, slope = measure.window_frequency_noise(zeros, 32)
    assert noise < 1e3
    assert slope == pytest.approx(drift, rel=0.05)
    # 200 kHz of alternate-window frequency error shows as about 100 kHz rms or more
    jitter = np.array(zeros)
    step = np.diff(jitter)
    step[np.arange(step.size) // 32 % 2 == 1] *= 1 + 200e3 / f0
    noisy = np.concatenate(([0.0], np.cumsum(step)))
    noise, _ = measure.window_frequency_noise(noisy, 32)
    assert 60e3 < noise < 150e3


def test_window_frequency_noise_short():
    with pytest.raises(measure.MeasurementError):
        measure.window_frequency_noise(np.arange(100) / 3.2e9, 32)
    # sliding windows reach four in the same span
    noise, _ = measure.window_frequency_noise(np.arange(100) / 3.2e9, 32, hop=8)
    assert noise < 1.0


def bank_lines(t, codes_at, vdd=1.8):
    """Active-low cell and binary lines that hold each (start, code) from its start time."""
    cells = [np.full(t.size, vdd) for _ in range(15)]
    low = [np.full(t.size, vdd) for _ in range(4)]
    for start, code in codes_at:
        after = t >= start
        for cell in range(15):
            cells[cell][after] = 0.0 if cell < code // 16 else vdd
        for bit in range(4):
            low[bit][after] = 0.0 if (code >> bit) & 1 else vdd
    return cells, low


def test_fine_codes_known_answer():
    print("code 139 for 10 ns, then 120")
    t = np.linspace(0, 20e-9, 2001)
    cells, low = bank_lines(t, [(0.0, 139), (10e-9, 120)])
    codes = measure.fine_codes(t, cells, low, [5e-9, 15e-9], 1.8)
    assert list(codes) == [139, 120]
    # the binary lines in the other order read 141
    assert list(measure.fine_codes(t, cells, low[::-1], [5e-9], 1.8)) == [141]


def test_fine_codes_garbled():
    t = np.linspace(0, 20e-9, 2001)
    cells, low = bank_lines(t, [(0.0, 139)])
    low[2] = np.full(t.size, 0.9)
    with pytest.raises(MeasurementError):
        measure.fine_codes(t, cells, low, [5e-9], 1.8)
    with pytest.raises(MeasurementError):
        measure.fine_codes(t, cells[:14], low, [5e-9], 1.8)
    cells, low = bank_lines(t, [(0.0, 139)])
    with pytest.raises(MeasurementError):
        measure.fine_codes(t, cells, low, [25e-9], 1.8)
    with pytest.raises(MeasurementError):
        measure.fine_codes(t, cells, low, [], 1.8)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_tank_crossings_of_a_distorted_tone(direction):
    print(f"3.3 GHz with second and third harmonics on a 2 ps grid, {direction} crossings")
    t = np.arange(0, 3e-9, 2e-12)
    phase = 2 * np.pi * 3.3e9 * t + 0.3
    vd = 0.6 * np.sin(phase) + 0.12 * np.sin(3 * phase + 0.5) + 0.05 * np.cos(2 * phase)
    edges = measure.tank_crossings(t, vd, direction)
    assert edges.size == {"rise": 9, "fall": 10}[direction]
    # linear interpolation reads these cycles up to about 24 kHz off
    assert np.max(np.abs(1 / np.diff(edges) - 3.3e9)) < 1e3
    later = measure.tank_crossings(t + 0.5e-9, vd, direction)
    assert np.allclose(later - edges, 0.5e-9, atol=1e-18)


def test_tank_crossings_of_garbled_waves_fail():
    t = np.arange(0, 1e-9, 2e-12)
    vd = np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementError):
        measure.tank_crossings(t, vd, "up")
    vd[100] = np.nan
    with pytest.raises(Exception):
        measure.tank_crossings(t, vd, "rise")


def stepped_crossings(step_at, before=312.5e-12, after=312.4e-12, start=0.0, stop=20e-9):
    """Crossings of a tank whose period steps at step_at."""
    times, t = [], start
    while t < stop:
        times.append(t)
        t += before if t < step_at else after
    return np.array(times)


def test_switch_time_finds_the_step():
    zeros = stepped_crossings(10.4e-9)
    # the first shorter period starts at the first crossing from 10.4 ns on
    first = zeros[zeros >= 10.4e-9][0]
    assert measure.switch_time(zeros, 10e-9) == pytest.approx(first - 10e-9, abs=1e-12)
    print("a step after the later window is not seen, and a missing one is an error")
    with pytest.raises(measure.MeasurementError):
        measure.switch_time(stepped_crossings(30e-9), 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.switch_time(zeros[zeros < 11e-9], 10e-9)

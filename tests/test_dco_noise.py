"""DCO noise bench measurements"""

import math
import os

import numpy as np
import pytest

from bbpll import spice
from bbpll.measure import MeasurementError
from bbpll.spice import SimulationError

bench = spice.load_bench("dco_noise")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_resonance_of_a_parallel_tank():
    print("2.5 nH and 1 pF differential with -2 mS: resonance 3.183 GHz")
    inductance, capacitance, conductance = 2.5e-9, 1e-12, -2e-3
    freq = np.linspace(2.5e9, 4e9, 301)
    omega = 2 * np.pi * freq
    z = 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    found, real = bench.resonance_admittance(freq, z.real, z.imag)
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=1e-4)
    assert real == pytest.approx(conductance, rel=1e-3)


def test_no_resonance_is_an_error():
    print("a sweep that misses the resonance is refused")
    freq = np.linspace(2.5e9, 3e9, 51)
    z = 1 / (1e-3 + 1j * 2 * np.pi * freq * 1e-12)
    with pytest.raises(MeasurementError):
        bench.resonance_admittance(freq, z.real, z.imag)


def test_startup_gain_and_sign():
    print("gm 20 mS against 5 mS a side gives 4; a lossy tank with the sign swapped does not")
    gain, loss = bench.startup_gain(20e-3, (5e-3 - 20e-3) / 2)
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert loss == pytest.approx(5e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        bench.startup_gain(20e-3, -(30e-3) / 2)


def test_worst_gain_in_both_orders():
    print("the lower gain is chosen whichever code comes first")
    low, high = {"gain": 2.1}, {"gain": 3.4}
    assert bench.worst_gain({0: low, 31: high}) is low
    assert bench.worst_gain({0: high, 31: low}) is low
    with pytest.raises(MeasurementError):
        bench.worst_gain({})


def phase_jumps(jump_times, jumps, freq=3.2e9, drift=2e13, stop=30e-9):
    t = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * freq * t + np.pi * drift * t ** 2
    for when, size in zip(jump_times, jumps):
        phase += size * (t >= when)
    return t, np.sin(phase)


def test_phase_steps_of_known_jumps():
    print("jumps of +0.01 and -0.004 rad at known places, on a drifting 3.2 GHz tone")
    charge = 5e-15
    times = [6.0e-9 + 0.1e-12, 9.1e-9 + 0.3e-12]
    t, vd = phase_jumps(times, [0.01, -0.004])
    places, steps = bench.phase_steps(t, vd, times, charge)
    assert steps[0] == pytest.approx(0.01 / charge, rel=0.02)
    assert steps[1] == pytest.approx(-0.004 / charge, rel=0.02)
    # place from the rising crossing at the drifting frequency at that time
    for when, place in zip(times, places):
        cycles = 3.2e9 * when + 1e13 * when ** 2
        assert place == pytest.approx(2 * np.pi * (cycles % 1.0), abs=0.02)


def test_phase_steps_need_crossings():
    print("a kick with no crossings after it is refused")
    t, vd = phase_jumps([6e-9], [0.01], stop=6.5e-9)
    with pytest.raises(MeasurementError):
        bench.phase_steps(t, vd, [6e-9], 5e-15)


def test_isf_fit_returns_its_series():
    print("a known series sampled at 16 places comes back")
    coef = np.array([-2.0, 3.9, -2.5, 1.0, 0.0, 0.1, -0.5, 0, 0, 0, 0, 0, 0]) * 1e11
    places = np.linspace(0, 2 * np.pi, 16, endpoint=False) + 0.05
    found = bench.fit_isf(places, bench.isf_at(coef, places), 6)
    assert np.allclose(found, coef, atol=1e-3 * 1e11)
    with pytest.raises(MeasurementError):
        bench.fit_isf(places[:8], bench.isf_at(coef, places[:8]), 6)


def test_isf_fit_of_eight_kicks_to_the_third_harmonic():
    print("a tank-like series to the third harmonic, 8 places, comes back; a fourth harmonic does not alias into it")
    coef = np.array([-2.2, 4.9, 0.3, 0.8, -0.2, 0.4, 0.2]) * 1e11
    places = np.linspace(0, 2 * np.pi, 8, endpoint=False) + 0.05
    found = bench.fit_isf(places, bench.isf_at(coef, places), 3)
    assert np.allclose(found, coef, atol=1e-3 * 1e11)
    fourth = np.concatenate([coef, [0.1e11, 0.0]])
    found = bench.fit_isf(places, bench.isf_at(fourth, places), 3)
    assert np.allclose(found, coef, atol=0.02 * 1e11)


def test_kick_source_charge():
    print("two kicks of 5 fC as 4 ps and 5 ps triangles, every corner on the 2 ps and 2.5 ps grid")
    for ramp, level in ((2, 2.5e-3), (2.5, 2e-3)):
        line = bench.kick_source("ikp", "tankp", [1000, 75012.5], ramp_ps=ramp)
        values = [float(field) for field in line[line.index("(") + 1:-1].split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        assert np.trapezoid(i, t) == pytest.approx(2 * 5e-15, rel=1e-6)
        assert t[1] == pytest.approx(1e-9) and np.all(np.diff(t) > 0)
        assert np.allclose(t[1:4] * 1e12, [1000, 1000 + ramp, 1000 + 2 * ramp])
        assert np.allclose(t[4:7] * 1e12, [75012.5, 75012.5 + ramp, 75012.5 + 2 * ramp])
        assert i[2] == pytest.approx(level) and i[3] == 0
        grid = t * 1e12 / 0.5
        assert np.allclose(grid, np.round(grid), atol=1e-6)
        assert bench.kick_centre(1000, ramp) == pytest.approx((1000 + ramp) * 1e-12)
    assert bench.kick_source("ikp", "tankp", []) == "ikp 0 tankp dc 0"


def test_kicks_stay_on_the_step_grid():
    print("every planned kick starts on the grid of its step at 1, 2 and 2.5 ps; a ramp off the grid is refused")
    for step in (1, 2, 2.5):
        kicks = bench.plan_kicks(4.0e-9, 309.03e-12, step_ps=step)
        assert all(abs(start / step - round(start / step)) < 1e-9 for start, _ in kicks)
    with pytest.raises(MeasurementError):
        bench.plan_kicks(4.0e-9, 309.03e-12, step_ps=2, ramp_ps=3)
    with pytest.raises(MeasurementError):
        bench.plan_kicks(4.0e-9, 309.03e-12, step_ps=2.5, ramp_ps=4)


def test_point_blocks_replace_the_deck_lines():
    print("each bias point's lines replace the deck's one point; a deck without the marks fails")
    text = "title\n.control\n* points\nnoise v(out) vin dec 1 1 10 1\n* end of points\n.endc\n"
    held = {"tankp": 0.9, "tankn": 0.4, "ct": 0.63}
    weight = {"tankp": 2.5e11, "tankn": -5.2e11, "ct": -1.1e11}
    blocks = [bench.point_block(0, held, weight), bench.point_block(1, held, weight)]
    found = bench.with_points(text, blocks)
    assert "dec 1 1 10" not in found
    assert found.count("alter vtp dc = 0.9\n") == 2
    assert "alter hwcn gain = -5.2e+11" in found and "alter hwtct gain = -1.1e+11" in found
    assert "wrdata dco_noise_high_01.txt all" in found and "echo RESULT done01 1" in found
    assert found.index("dco_noise_low_00.txt") < found.index("dco_noise_low_01.txt")
    assert found.endswith(".endc\n")
    with pytest.raises(SimulationError):
        bench.with_points("title\n.control\n.endc\n", blocks)


def test_noise_tables_at_the_wrong_frequencies_fail():
    print("a table at 100 kHz and 1 MHz passes for the low run and fails as the carrier's")
    low = bench.read_table(os.path.join(CASES, "dco_noise_low.txt"))
    assert bench.check_table(low, (1e5, 1e6), "low") is low
    with pytest.raises(MeasurementError):
        bench.check_table(low, (3.2e9,), "high")
    with pytest.raises(MeasurementError):
        bench.check_table(low, (1e6, 1e5), "low")


def test_device_names_and_groups():
    print("noise vectors split into devices and generators")
    assert bench.device_name("onoise.m.xcore.xtail.msky130_fd_pr__pfet_01v8.1overf") == \
        ("m.xcore.xtail.msky130_fd_pr__pfet_01v8", "1overf")
    assert bench.device_name("onoise_r.xcoil.rp_thermal") == ("r.xcoil.rp", "thermal")
    assert bench.device_name("onoise_r.xcoil.rp") == ("r.xcoil.rp", None)
    assert bench.device_name("onoise_spectrum") == (None, None)
    assert bench.group_of("m.xbias.xm1.msky130_fd_pr__nfet_01v8") == "bias"
    assert bench.group_of("m.xcore.xtail.msky130_fd_pr__pfet_01v8") == "tail"
    assert bench.group_of("r.xcore.xrfilt.rend1") == "bias"
    assert bench.group_of("m.xcore.xpairn.msky130_fd_pr__nfet_01v8_lvt") == "pair"
    assert bench.group_of("r.xcore.xcoarse.xbit0.xra.rend1") == "banks"
    assert bench.group_of("m.xbufdiv.xn1n.msky130_fd_pr__nfet_01v8") == "buffers"


def read_case():
    low = bench.read_table(os.path.join(CASES, "dco_noise_low.txt"))
    high = bench.read_table(os.path.join(CASES, "dco_noise_high.txt"))
    return bench.device_noise(low, high, 1e6)


def test_device_noise_from_tables():
    print("tail flicker 100 at 1 MHz falling 9x a decade, coil white 40, pair white 30")
    found = read_case()
    tail = found["m.xcore.xtail.msky130_fd_pr__pfet_01v8"]
    assert tail["flicker"] == pytest.approx(100.0)
    assert tail["white"] == pytest.approx(50.0)
    assert tail["slope"] == pytest.approx(math.log10(9), rel=1e-6)
    assert found["r.xcoil.rp"]["white"] == pytest.approx(40.0)
    assert found["r.xcoil.rp"]["flicker"] == 0.0


def test_flicker_sign_follows_the_tail_isf():
    print("tail flicker adds up where the tail ISF keeps its sign and cancels where it alternates")
    point = read_case()
    points = [point] * 4
    steady = {"tankp": np.array([1.0, 1, 1, 1]), "tankn": np.array([-1.0, -1, -1, -1]), "ct": -np.ones(4)}
    alternating = dict(steady, ct=np.array([1.0, -1, 1, -1]))
    omega = 2 * math.pi * 1e6
    parts = bench.noise_parts(points, steady)
    assert parts["tail"]["flicker"] == pytest.approx(100.0 ** 2 / (2 * omega ** 2), rel=1e-9)
    assert parts["tail"]["white"] == pytest.approx(50.0 ** 2 / (2 * omega ** 2), rel=1e-9)
    assert parts["coil"]["white"] == pytest.approx(40.0 ** 2 / (2 * omega ** 2), rel=1e-9)
    assert parts["tail"]["slope"] == pytest.approx(math.log10(9), rel=1e-6)
    parts = bench.noise_parts(points, alternating)
    assert parts["tail"]["flicker"] == pytest.approx(0.0, abs=1e-30)


def test_flicker_corner():
    print("flicker 10 dB over white at 1 MHz: corner 10 MHz with a 1/f source, 3.16 MHz with 1/f^2")
    parts = {"tail": {"white": 0.0, "flicker": 1e-11, "slope": 1.0}, "pair": {"white": 1e-12, "flicker": 0.0}}
    assert bench.flicker_corner(parts) == pytest.approx(1e7, rel=1e-6)
    parts["tail"]["slope"] = 2.0
    assert bench.flicker_corner(parts) == pytest.approx(10 ** 6.5, rel=1e-6)
    parts["tail"]["flicker"] = 1e-13
    assert bench.flicker_corner(parts) == pytest.approx(10 ** 5.5, rel=1e-6)
    assert bench.level_at(parts, 1e6) == pytest.approx(1.1e-12)
    assert bench.dbc(1e-12) == pytest.approx(-120.0)


def test_garbled_and_missing_tables_fail():
    print("a garbled table and a missing table are refused")
    with pytest.raises(MeasurementError):
        bench.read_table(os.path.join(CASES, "dco_noise_garbled.txt"))
    with pytest.raises(MeasurementError):
        bench.read_table(os.path.join(CASES, "dco_noise_absent.txt"))


def test_results_and_parameters():
    print("result lines parse; a garbled one and an unknown parameter fail")
    assert bench.parse_results("RESULT freq 3.2E+09\nother line\n") == {"freq": 3.2e9}
    with pytest.raises(MeasurementError):
        bench.parse_results("RESULT freq\n")
    with pytest.raises(MeasurementError):
        bench.need({"freq": float("nan")}, ("freq",), "run")
    text = ".param coarse=16 fine=128 supply=1\n"
    assert bench.spice.with_params(text, {"fine": 64, "supply": 0.95}, digits=6) == ".param coarse=16 fine=64 supply=0.95\n"
    with pytest.raises(SimulationError):
        bench.spice.with_params(text, {"mode": 1}, digits=6)


def test_pushed_total_rescales_tail_flicker_only():
    print("pushing twice the ISF's dc part raises tail and bias flicker 4x and leaves the rest")
    parts = {"tail": {"white": 1.0, "flicker": 2.0}, "bias": {"white": 0.0, "flicker": 3.0},
             "pair": {"white": 4.0, "flicker": 5.0}}
    isf_dc = -2e11
    pushing = 2 * isf_dc / (2 * math.pi)
    assert bench.pushed_total(parts, isf_dc, pushing) == pytest.approx(1 + 4 * 2 + 4 * 3 + 4 + 5)
    assert bench.pushed_total(parts, isf_dc, -pushing) == pytest.approx(1 + 4 * 2 + 4 * 3 + 4 + 5)
    with pytest.raises(MeasurementError):
        bench.pushed_total(parts, 0.0, pushing)


def test_planned_kicks_spread_over_the_cycle():
    print("each node's kicks land evenly over the cycle, whatever the period: 8 at each tank node, 16 at the tail")
    counts = {"tankp": 8, "tankn": 8, "ct": 16}
    offsets = {"tankp": 0, "ct": 1, "tankn": 2}
    for period in (310.27e-12, 313.94e-12):
        rise = 3.9e-9
        kicks = bench.plan_kicks(rise, period)
        starts = np.array([start for start, _ in kicks]) * 1e-12
        assert np.all(np.diff(starts) > 1.5e-9)
        assert len(kicks) == 32
        for node in bench.KICK_NODES:
            centres = np.array([bench.kick_centre(start) for start, where in kicks if where == node])
            places = ((centres - rise) / period) % 1.0
            expected = (np.arange(counts[node]) * 32 / counts[node] + offsets[node]) / 32
            # rounding to the 2.5 ps kick grid misses by up to 1.25 ps, 0.004 of a cycle
            miss = (places[:, None] - expected[None, :] + 0.5) % 1.0 - 0.5
            assert np.all(np.min(np.abs(miss), axis=1) < 0.0041)
            assert sorted(np.argmin(np.abs(miss), axis=1)) == list(range(counts[node]))


def test_tail_and_tank_kicks_alternate():
    print("every tank kick follows a tail kick and every tail kick a tank kick")
    kicks = bench.plan_kicks(5.9e-9, 310.27e-12)
    nodes = [where for _, where in kicks]
    assert all((previous == "ct") != (node == "ct") for previous, node in zip(nodes, nodes[1:]))
    print("one kick of each node in turn, 16 times, as the nodes in turn")
    kicks = bench.plan_kicks(5.9e-9, 310.27e-12, pattern=bench.KICK_NODES, repeats=16)
    assert [where for _, where in kicks[:6]] == ["tankp", "tankn", "ct"] * 2
    with pytest.raises(MeasurementError):
        bench.plan_kicks(5.9e-9, 310.27e-12, pattern=("tankp", "ct"), repeats=8)

"""Jitter of the reference buffer, divider and detector"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import jitter_sources as js  # noqa: E402
from bbpll.measure import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def ramp(t, start, stop, rising=True):
    """A rail-to-rail ramp from start to stop."""
    v = np.clip((t - start) / (stop - start), 0.0, 1.0) * VDD
    return v if rising else VDD - v


def test_edge_of_a_ramp():
    t = np.arange(0, 200e-12, 0.5e-12)
    found = js.edge(t, ramp(t, 50e-12, 150e-12), VDD, t[-1])
    assert found["direction"] == "rise"
    assert found["time"] == pytest.approx(100e-12, abs=0.1e-12)
    # the window opens where the node leaves its rail by a tenth of the supply
    assert found["start"] == pytest.approx(60e-12, abs=0.6e-12)
    assert found["slew"] == pytest.approx(VDD / 100e-12, rel=1e-3)
    falling = js.edge(t, ramp(t, 50e-12, 150e-12, rising=False), VDD, t[-1])
    assert falling["direction"] == "fall" and falling["slew"] < 0
    assert js.edge(t, ramp(t, 50e-12, 150e-12), VDD, t[-1], direction="fall") is None
    assert js.edge(t, ramp(t, 50e-12, 150e-12), VDD, 90e-12) is None


def test_path_edges_follow_the_chain():
    t = np.arange(0, 400e-12, 0.5e-12)
    # a toggles twice, so only its edge before b's counts
    a = ramp(t, 20e-12, 60e-12) - ramp(t, 300e-12, 340e-12) + 0.0
    waves = {"time": t, "a": np.clip(a, 0, VDD), "b": ramp(t, 60e-12, 120e-12, rising=False),
             "out": ramp(t, 120e-12, 200e-12)}
    nodes = [("out", None, "rise", None), ("b", "out", None, None), ("a", "b", None, None)]
    edges = js.path_edges(waves, nodes, VDD)
    assert edges["out"]["time"] == pytest.approx(160e-12, abs=0.2e-12)
    assert edges["b"]["direction"] == "fall" and edges["b"]["time"] == pytest.approx(90e-12, abs=0.2e-12)
    assert edges["a"]["direction"] == "rise" and edges["a"]["time"] == pytest.approx(40e-12, abs=0.2e-12)
    del waves["a"]
    with pytest.raises(MeasurementError):
        js.path_edges(waves, nodes, VDD)


def test_grid_and_weights():
    times = js.grid([(0.0, 10e-12), (20e-12, 24e-12)], 2e-12)
    assert times[0] == 0.0 and times[-1] == pytest.approx(24e-12)
    assert 10e-12 in times and 20e-12 in times
    inside = times <= 10e-12 + 1e-18
    weights = js.trapezoid_weights(times, inside)
    assert weights.sum() == pytest.approx(10e-12)
    assert weights[~inside].sum() == 0


def test_noise_table_splits_white_and_flicker():
    table = js.read_table(os.path.join(CASES, "model_jitter_noise.txt"), "frequency")
    white, flicker = js.split_noise(table)
    assert white == pytest.approx([2.4e-13, 1.6e-15], rel=1e-6)
    assert list(flicker) == ["m.xa.x1.msky130_fd_pr__nfet_01v8"]
    assert flicker["m.xa.x1.msky130_fd_pr__nfet_01v8"] == pytest.approx([1e-7, 3e-8])


def test_jitter_by_hand():
    white, flicker = np.array([2.4e-13, 1.6e-15]), {"m1": np.array([1e-7, 3e-8])}
    white_s, flicker_s = js.jitter_from_noise([1e-12, 1e-12], white, flicker)
    # variance of a white current's charge over T is S T / 2
    assert white_s == pytest.approx(math.sqrt(1e-12 * (2.4e-13 + 1.6e-15) / 2), rel=1e-9)
    assert flicker_s == pytest.approx(1.3e-19 * math.sqrt(1e6 * math.log(5000)), rel=1e-9)
    # white adds in power over instants, flicker in amplitude
    double_white, double_flicker = js.jitter_from_noise([2e-12, 2e-12], white, flicker)
    assert double_white == pytest.approx(math.sqrt(2) * white_s)
    assert double_flicker == pytest.approx(2 * flicker_s)


def test_garbled_or_missing_noise_fails(tmp_path):
    with pytest.raises(MeasurementError):
        js.read_table(os.path.join(CASES, "model_jitter_noise_garbled.txt"), "frequency")
    with pytest.raises(MeasurementError):
        js.read_table(tmp_path / "none.txt", "frequency")
    text = open(os.path.join(CASES, "model_jitter_noise.txt")).read().split("\n")
    changed = tmp_path / "changed.txt"
    changed.write_text("\n".join(text[:2] + [text[2].replace("onoise.rload ", "onoise.rother ")] + text[3:]))
    with pytest.raises(MeasurementError):
        js.read_table(changed, "frequency")
    with pytest.raises(MeasurementError):
        js.split_noise({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1e-7])})
    with pytest.raises(MeasurementError):
        js.split_noise({"onoise.m1.1overf": np.array([1e-7])})


def test_latch_slope_and_kick_weight():
    balance = js.read_kicks(os.path.join(CASES, "model_jitter_kicks.txt"), 4)
    sample, slope = js.linear_sample(balance, 1, 2, 0.25e-12, VDD)
    # the last sample is beyond the linear range
    assert sample == 4
    assert slope == pytest.approx(0.04 / 0.5e-12)
    runs = [{"name": "xdet.op", "time": 1e-10}]
    weights = js.kick_weights(runs, balance, sample, slope, 0.2e-15)
    assert weights["xdet.op"][0][1] == pytest.approx(0.004 / 0.2e-15 / slope)
    # div early and late swapped gives the opposite sign
    _, swapped = js.linear_sample(balance, 2, 1, 0.25e-12, VDD)
    assert swapped == pytest.approx(-slope)


def test_bent_or_short_kicks_fail(tmp_path):
    balance = js.read_kicks(os.path.join(CASES, "model_jitter_kicks.txt"), 4)
    bent = balance.copy()
    bent[2] = bent[0] + 3 * (bent[2] - bent[0])
    with pytest.raises(MeasurementError):
        js.linear_sample(bent, 1, 2, 0.25e-12, VDD)
    with pytest.raises(MeasurementError):
        js.read_kicks(os.path.join(CASES, "model_jitter_kicks.txt"), 5)
    short = tmp_path / "short.txt"
    short.write_text(open(os.path.join(CASES, "model_jitter_kicks.txt")).read().replace(" 0.6000 0.6000\n", "\n"))
    with pytest.raises(MeasurementError):
        js.read_kicks(short, 4)


def test_coupled_input_by_slope():
    t = np.arange(0, 400e-12, 0.5e-12)
    slope = 1e10
    waves = {"time": t, "xbufdiv.gp": slope * t, "xbufdiv.gn": -slope * t,
             "xbufdiv.ap": ramp(t, 100e-12, 200e-12, rising=False),
             "xbufdiv.an": ramp(t, 100e-12, 200e-12)}
    values = {"gp_noise_v": 3e-4, "gn_noise_v": 4e-4}
    assert js.coupled_inputs(values, waves, VDD) == pytest.approx(5e-4 / slope, rel=1e-6)
    with pytest.raises(MeasurementError):
        js.coupled_inputs({"gp_noise_v": 3e-4}, waves, VDD)


def test_hold_include_holds_and_weights():
    t = np.array([0.0, 10e-12, 20e-12])
    waves = {"time": t, "a": np.array([0.0, 0.9, 1.8]), "vdd": np.full(3, VDD), "ref_src": np.array([0, 1.8, 1.8]),
             "m.x1.m0#body": np.zeros(3)}
    text, names = js.hold_text(waves, np.array([5e-12, 15e-12]), {"a": np.array([2.0, 0.0])}, ["ref_src"])
    assert names == ["a"]
    assert "bh0 hh0 0 v = pwl(v(point), 0, 0.45, 1, 1.35)" in text
    assert ".func held_ref_src(x) {pwl(x, 0, 0.9, 1, 1.8)}" in text
    assert "bout out 0 v = pwl(v(point), 0, 2, 1, 0) * i(vh0)" in text


def test_failed_runs_fail():
    with pytest.raises(Exception):
        js.check_log("x", "Error: no such device\nRESULT done 1\n", 0)
    with pytest.raises(Exception):
        js.check_log("x", "nothing finished\n", 0)
    with pytest.raises(Exception):
        js.check_log("x", "RESULT done 1\n", 1)
    js.check_log("x", "RESULT done 1\n", 0)
    with pytest.raises(MeasurementError):
        js.results("RESULT gp_noise_v\n")


def test_kick_plan_never_kicks_a_measuring_edge():
    segments = [(["a", "b"], "m1"), (["m1", "c", "d", "quiet"], "m2"), (["m2", "e"], "out"), (["out"], "out")]
    windows = {"a": (0, 20), "b": (10, 30), "m1": (30, 40), "c": (45, 65), "d": (38, 48), "m2": (60, 70),
               "e": (75, 95), "out": (90, 110)}
    edges = {name: {"start": start * 1e-12, "time": stop * 1e-12} for name, (start, stop) in windows.items()}
    plan = js.kick_plan(segments, edges, 0.5, 1e-15, guard=12e-12)
    # d's kick comes 3 ps after m1's edge, too near to share a run with m1's segment
    assert [[kick["node"] for kick in kicks] for kicks in plan] == [["b", "m2"], ["m1", "out"], ["d"], ["a", "c", "e"]]
    references = {kick["node"]: kick["reference"] for kicks in plan for kick in kicks}
    assert references == {"a": None, "b": None, "c": 0, "e": 1, "m2": 0, "m1": None, "out": 1, "d": None}
    assert plan[3][1]["time"] == pytest.approx(55e-12)
    text = js.kick_sources(plan)
    assert text.count("bkick") == 8 and "bkick2 0 m1 i = (abs(v(kick) - 2) < 0.5)" in text


def test_local_shift_takes_off_the_reference_edge():
    segments = [(["a"], "m1"), (["c"], "m2"), (["d"], "m3")]
    plan = [[{"node": "a", "segment": 0, "charge": 1e-15, "reference": None},
             {"node": "d", "segment": 2, "charge": 1e-15, "reference": 0}],
            [{"node": "c", "segment": 1, "charge": 1e-15, "reference": 0}]]
    shifts = [{"m1": 1e-12, "m2": 1e-12, "m3": 1.5e-12}, {"m1": 0.2e-12, "m2": 0.7e-12, "m3": 0.7e-12}]
    local = js.local_shifts(plan, shifts, segments)
    assert local["a"] == pytest.approx(1e3)
    assert local["d"] == pytest.approx(0.5e3)
    assert local["c"] == pytest.approx(0.5e3)


def test_runs_split_at_their_headers(tmp_path):
    waves = js.split_runs(os.path.join(CASES, "model_jitter_runs.txt"), 2)
    assert list(waves[0]) == ["time", "ref"] and len(waves[1]["time"]) == 3
    with pytest.raises(MeasurementError):
        js.split_runs(os.path.join(CASES, "model_jitter_runs.txt"), 3)
    bad = tmp_path / "bad.txt"
    bad.write_text(open(os.path.join(CASES, "model_jitter_runs.txt")).read().replace("9.00000000e-01", "nan?"))
    with pytest.raises(MeasurementError):
        js.split_runs(bad, 2)
    with pytest.raises(MeasurementError):
        js.split_runs(tmp_path / "none.txt", 2)


def test_restarted_kick_runs_start_before_the_first_kick():
    plan = [[{"node": "a", "time": 2500.0e-12, "charge": 1e-15}],
            [{"node": "b", "time": 2215.3e-12, "charge": 1e-15}, {"node": "c", "time": 2700e-12, "charge": 1e-15}]]
    assert js.restart_time(plan, 100e-12, 2e-12) == pytest.approx(2114e-12, abs=1e-18)
    assert js.restart_time([[{"node": "a", "time": 50e-12}]], 100e-12, 2e-12) == 0.0
    # kick times move into the restarted run's own time
    text = js.kick_sources(plan, 2114e-12)
    assert "kick_pulse(time - 3.86e-10)" in text and "kick_pulse(time - 1.013e-10)" in text
    assert "kick_pulse(time - 2.5e-09)" in js.kick_sources(plan)


def test_initial_conditions_of_a_restart():
    t = np.array([0.0, 10e-12, 20e-12])
    waves = {"time": t, "a": np.array([0.0, 0.9, 1.8]), "b": np.array([1.8, 1.0, 0.2]), "vdd": np.full(3, VDD),
             "tank_p": np.zeros(3), "m.x1.m0#body": np.zeros(3), "vh0#branch": np.zeros(3)}
    lines = js.initial_text(waves, 15e-12).split("\n")
    assert ".ic v(a)=1.35" in lines and ".ic v(b)=0.6" in lines
    assert not any("vdd" in line or "tank_p" in line or "m.x1" in line or "branch" in line for line in lines)
    with pytest.raises(MeasurementError):
        js.initial_text(waves, 25e-12)


def test_window_never_opens_before_the_lower_bound():
    t = np.arange(0, 400e-12, 0.5e-12)
    # a node that leaves its rail by 20 ps, sits at 0.5 V until 250 ps, then rises
    v = np.where(t < 250e-12, 0.5, 0.5 + (t - 250e-12) / 50e-12 * 1.3)
    v = np.clip(np.where(t < 20e-12, t / 20e-12 * 0.5, v), 0, VDD)
    free = js.edge(t, v, VDD, t[-1])
    assert free["start"] == pytest.approx(7e-12, abs=0.6e-12)
    bounded = js.edge(t, v, VDD, t[-1], after=240e-12)
    assert bounded["time"] == pytest.approx(265.4e-12, abs=0.5e-12)
    assert bounded["start"] == pytest.approx(240e-12, abs=1e-18)




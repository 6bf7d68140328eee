"""Fine bank bench measurements"""

import os

import numpy as np
import pytest

from bbpll import measure, spice

fine = spice.load_bench("dco_fine")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def chain_waves(codes, freqs, kicks_ps, vdd=1.8, start=None):
    """Tank and bank lines of a chain with known frequencies and phase advances at each edge.

    start, as (amount, tau), lowers the first code's frequency by amount exp(-t / tau).
    """
    t = np.arange(0.0, fine.T_SWITCH + (len(codes) - 1) * fine.T_HOLD + 1e-12, 1e-12)
    edges = [fine.T_SWITCH + s * fine.T_HOLD for s in range(len(codes) - 1)]
    frequency = np.full(t.size, freqs[0])
    if start is not None:
        first = t < edges[0]
        frequency[first] -= start[0] * np.exp(-t[first] / start[1])
    phase = np.zeros(t.size)
    for s, edge in enumerate(edges, start=1):
        frequency[t >= edge] = freqs[s]
        phase[t >= edge] += kicks_ps[s - 1] * 1e-12 * freqs[s]
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))]) + phase
    waves = {"time": t,
             "v(tankp)": 0.65 + 0.6 * np.sin(2 * np.pi * cycles),
             "v(tankn)": 0.65 - 0.6 * np.sin(2 * np.pi * cycles)}
    for line in fine.LINES:
        level = np.full(t.size, 0.0 if line in fine.lines_on(codes[0]) else vdd)
        for s, edge in enumerate(edges, start=1):
            level[t >= edge + 60e-12] = 0.0 if line in fine.lines_on(codes[s]) else vdd
            # a 40 ps ramp, so that each change crosses mid-supply once
            ramp = (t >= edge + 40e-12) & (t < edge + 80e-12)
            if (line in fine.lines_on(codes[s])) != (line in fine.lines_on(codes[s - 1])):
                start = 0.0 if line in fine.lines_on(codes[s - 1]) else vdd
                stop = vdd - start
                level[ramp] = start + (stop - start) * (t[ramp] - edge - 40e-12) / 40e-12
        waves[f"v({line})"] = level
    return waves


def test_carry_types_and_lines():
    assert [fine.carry_type(k) for k in (0, 1, 3, 7, 15, 16, 239, 240, 241, 243, 247)] == \
        ["bit0", "bit1", "bit2", "bit3", "cell", "bit0", "cell", "bit0", "bit1", "bit2", "bit3"]
    assert fine.lines_on(128) == {f"fcell{k}" for k in range(8)}
    assert fine.lines_on(19) == {"fcell0", "fine1", "fine0"}
    with pytest.raises(ValueError):
        fine.carry_type(255)
    with pytest.raises(ValueError):
        fine.lines_on(256)


def test_chain_frequencies_steps_and_kicks():
    codes = [14, 15, 16, 17]
    freqs = [3.2e9, 3.2e9 - 300e3, 3.2e9 - 650e3, 3.2e9 - 950e3]
    kicks = [0.05, -0.2, 0.1]
    result = fine.analyse_band(chain_waves(codes, freqs, kicks), codes, 1.8)
    for code, freq in zip(codes, freqs):
        assert result["freq"][code] == pytest.approx(freq, abs=1e3)
    assert result["steps"][14] == pytest.approx(300e3, abs=2e3)
    assert result["steps"][15] == pytest.approx(350e3, abs=2e3)
    assert result["steps"][16] == pytest.approx(300e3, abs=2e3)
    # a phase advance is positive, and the kicks keep their order
    assert result["kicks"][14] * 1e12 == pytest.approx(0.05, abs=0.01)
    assert result["kicks"][15] * 1e12 == pytest.approx(-0.2, abs=0.01)
    assert result["kicks"][16] * 1e12 == pytest.approx(0.1, abs=0.01)
    early, late = result["landing"][15]
    assert early == pytest.approx(60e-12, abs=2e-12) and late == pytest.approx(60e-12, abs=2e-12)


def test_first_step_after_a_slow_start():
    print("the first code still settling from the start with 0.75 ns, 3 MHz below at t = 0")
    codes = [239, 240, 240, 241]
    freqs = [3.2e9, 3.2e9 - 300e3, 3.2e9 - 300e3, 3.2e9 - 580e3]
    result = fine.analyse_band(chain_waves(codes, freqs, [0.0, 0.0, 0.0], start=(3e6, 0.75e-9)), codes, 1.8)
    assert result["steps"][239] == pytest.approx(300e3, abs=3e3)
    assert result["steps"][240] == pytest.approx(280e3, abs=3e3)


def test_buffer_level_over_whole_cycles():
    print("a 0.85 V level under 0.3 V of the tank's swing, averaged over the last whole cycles")
    t = np.arange(0, 5e-9, 2e-12)
    tank = 1.2 * np.sin(2 * np.pi * 3.2e9 * t + 0.4)
    level = 0.85 + 0.3 * np.sin(2 * np.pi * 3.2e9 * t + 1.0)
    start, stop = fine.whole_cycles(t, tank, fine.T_HOLD)
    assert stop - start == pytest.approx(3 / 3.2e9, rel=1e-6)
    assert measure.time_mean(t, level, start, stop) == pytest.approx(0.85, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        fine.whole_cycles(t[:100], tank[:100], fine.T_HOLD)


def test_edges_off_the_step_grid_fail():
    with pytest.raises(ValueError):
        fine.chain_run({}, 19, [127, 128], "grid", switch=3.701e-9)
    with pytest.raises(ValueError):
        fine.chain_run({"fine_step": 3e-12}, 19, [127, 128], "grid")


def test_deck_steps_at_the_bench_step():
    with open(fine.DECK) as handle:
        text = fine.set_params(handle.read(), {"t_step": f"{fine.STEP:.4e}"})
    assert "t_step=2.0000e-12" in text
    assert "tran $&t_step $&t_stop 0 $&t_step" in text


def test_chain_that_stops_short_fails():
    codes = [0, 1, 2]
    waves = chain_waves(codes, [3.2e9, 3.1997e9, 3.1994e9], [0.0, 0.0])
    cut = waves["time"] < fine.T_SWITCH + 0.5 * fine.T_HOLD
    with pytest.raises(measure.MeasurementError):
        fine.analyse_band({name: wave[cut] for name, wave in waves.items()}, codes, 1.8)


def test_state_capacitance():
    freq, amp = 3.2e9, 0.6
    caps = [10e-15, 12e-15, 9e-15]
    t = np.arange(0.0, 3 * 4 / freq + 1e-12, 1e-12)
    state = np.minimum((t * freq / 4).astype(int), 2)
    # the source resistance turns the node's swing, so the current leads it by a quarter cycle
    volt_p = 0.68 + amp * np.sin(2 * np.pi * freq * t + 0.3) + 0.04 * np.sin(4 * np.pi * freq * t)
    volt_n = 0.68 - amp * np.sin(2 * np.pi * freq * t + 0.3) + 0.04 * np.sin(4 * np.pi * freq * t)
    slope = amp * 2 * np.pi * freq * np.cos(2 * np.pi * freq * t + 0.3)
    # ngspice gives a source's current into its positive node, so a load draws -i
    current_p = -np.array(caps)[state] * slope
    current_n = np.array(caps)[state] * slope
    found = fine.state_capacitance(t, current_p, current_n, volt_p, volt_n, freq, 3)
    assert found == pytest.approx(caps, rel=1e-3)
    # a current that lags is a loss or an inductance, never a capacitance
    assert np.all(fine.state_capacitance(t, -current_p, -current_n, volt_p, volt_n, freq, 3) < 0)
    with pytest.raises(measure.MeasurementError):
        fine.state_capacitance(t, current_p, current_n, volt_p, volt_n, freq, 4)
    with pytest.raises(measure.MeasurementError):
        fine.state_capacitance(t, current_p, current_n, volt_p, np.zeros(t.size), freq, 3)


@pytest.mark.parametrize("phase", [-120.0, 35.0])
def test_tank_swing(phase):
    freq = 3.2e9
    t = np.arange(0.0, 3e-9, 1e-12)
    theta = 2 * np.pi * freq * t + 0.7
    common = 0.66 + 0.037 * np.sin(2 * theta + np.radians(phase))
    found = fine.tank_swing(t, common + 0.71 * np.sin(theta), common - 0.71 * np.sin(theta), freq, 0.5e-9, 2.9e-9)
    assert found["vcm"] == pytest.approx(0.66, abs=1e-3)
    assert found["amp"] == pytest.approx(0.71, abs=1e-3)
    assert found["cm2"] == pytest.approx(0.037, abs=1e-3)
    assert found["phase"] == pytest.approx(phase, abs=1.0)
    with pytest.raises(measure.MeasurementError):
        fine.tank_swing(t, common, common, freq, 0.5e-9, 0.6e-9)


def band(low, high):
    """A band result whose every carry type steps by low at code 0 and by high at code 255."""
    result = {"steps": {}, "freq": {}}
    for kind in fine.CARRIES:
        for end in (fine.LOW_END[kind], fine.HIGH_END[kind]):
            result["steps"][end] = low + (high - low) * end / 255
    steps = [low + (high - low) * k / 255 for k in range(255)]
    freqs = 3.3e9 - np.concatenate([[0.0], np.cumsum(steps)])
    result["freq"] = {code: float(freqs[code]) for code in range(256)}
    return result


def test_derived_steps_and_code_map(monkeypatch):
    result = band(300e3, 360e3)
    steps = fine.derived_steps(result)
    assert steps[0] == pytest.approx(300e3)
    assert steps[127] == pytest.approx(300e3 + 60e3 * 127 / 255)
    assert steps[254] == pytest.approx(300e3 + 60e3 * 254 / 255)
    monkeypatch.setattr(fine, "band_run", lambda setting, coarse: result)
    table = fine.code_map({}, 16, [0, 128, 255])
    assert table[0] == pytest.approx(3.3e9)
    assert table[128] == pytest.approx(result["freq"][128], abs=1.0)
    assert table[255] < table[128] < table[0]


def test_mismatch_moves_the_right_step():
    result = band(330e3, 330e3)
    nominal = {line: fine.UNITS[line] * 0.4e-15 for line in fine.LINES}
    assert fine.mismatch_steps(result, nominal, nominal)[15] == pytest.approx(330e3)
    heavier = dict(nominal, fcell0=nominal["fcell0"] + 0.1e-15)
    moved = fine.mismatch_steps(result, nominal, heavier)
    # 16 units span 16 steps, so 0.1 fF is a quarter of a step, on the carry into cell 0 only
    assert moved[15] == pytest.approx(330e3 * 1.25, rel=1e-3)
    assert moved[31] == pytest.approx(330e3)
    lighter = dict(nominal, fine0=nominal["fine0"] - 0.1e-15)
    moved = fine.mismatch_steps(result, nominal, lighter)
    assert moved[0] == pytest.approx(330e3 * 0.75, rel=1e-2)
    assert moved[1] == pytest.approx(330e3 * 1.25, rel=1e-2)


def test_covering_bands(monkeypatch):
    # 1 / f^2 in proportion to the code, about 0.45% a step near 3.2 GHz
    mids = {code: (3.43e9 ** -2 * (1 + 0.0092 * code)) ** -0.5 for code in range(32)}
    ran = []

    def probe(setting, coarse):
        ran.append(coarse)
        return mids[coarse]

    monkeypatch.setattr(fine, "probe", probe)
    picked, measured = fine.covering_bands({}, 16, mids[16])
    expected = [code for code in range(32)
                if (mids[code] + mids[min(code + 1, 31)]) / 2 <= 3.28e9 and (mids[code] + mids[max(code - 1, 0)]) / 2 >= 3.12e9]
    assert picked == expected and len(picked) > 5
    # the two ends are measured, each band once, and the bands between them are not
    top, bottom = picked[0], picked[-1]
    assert {top, bottom} <= set(measured)
    assert len(set(ran)) == len(ran) and len(ran) <= 4
    assert not set(ran) & set(range(top + 2, bottom - 1))


def test_covering_bands_near_an_edge(monkeypatch):
    # a half-way point 0.5 MHz above 3.28 GHz is measured on both sides
    mids = {code: 3.43e9 - 14e6 * code for code in range(32)}
    shift = 3.2805e9 - (mids[10] + mids[11]) / 2
    mids = {code: f + shift for code, f in mids.items()}
    ran = []

    def probe(setting, coarse):
        ran.append(coarse)
        return mids[coarse]

    monkeypatch.setattr(fine, "probe", probe)
    picked, measured = fine.covering_bands({}, 16, mids[16])
    assert picked[0] == 11 and {10, 11} <= set(ran)


def test_covering_bands_bent_and_out_of_order(monkeypatch):
    # a curve that the straight line misses at first still ends on measured bands
    mids = {code: 3.45e9 - 14e6 * code + 0.2e6 * code ** 2 for code in range(32)}
    monkeypatch.setattr(fine, "probe", lambda setting, coarse: mids[coarse])
    picked, measured = fine.covering_bands({}, 12, mids[12])
    assert picked == fine.picked_bands(mids)
    # a band measured above its upper neighbour fails
    swapped = dict(mids)
    swapped[picked[0]], swapped[picked[0] + 1] = mids[picked[0] + 1], mids[picked[0]]
    monkeypatch.setattr(fine, "probe", lambda setting, coarse: swapped[coarse])
    with pytest.raises(measure.MeasurementError):
        fine.covering_bands({}, 12, swapped[12])


def test_middle_prediction():
    # steps of every type in proportion to f^3, bands at 3.3 and 3.1 GHz at mid-scale
    def band_at(f_mid):
        result = {"steps": {}, "freq": {}}
        step = 320e3 * (f_mid / 3.2e9) ** 3
        for kind in fine.CARRIES:
            for end in (fine.LOW_END[kind], fine.HIGH_END[kind]):
                result["steps"][end] = step
        result["freq"] = {code: f_mid + step * (128 - code) for code in range(256)}
        return result
    middle = {"freq": {code: 3.2e9 + 320e3 * (128 - code) for code in range(125, 131)}}
    found = fine.middle_prediction(band_at(3.3e9), band_at(3.1e9), middle)
    for k in (126, 127, 128):
        assert found[k] == pytest.approx(320e3, rel=2e-3)
    # swapped ends give the same answer
    assert fine.middle_prediction(band_at(3.1e9), band_at(3.3e9), middle)[127] == pytest.approx(found[127])


def test_params_and_garbled_waves():
    text = ".param coarse=16\n.param fine0=127 fine1=128\n"
    assert "fine1=5" in fine.set_params(text, {"fine1": 5})
    with pytest.raises(spice.SimulationError):
        fine.set_params(text, {"fine2": 5})
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(os.path.join(CASES, "dco_fine_garbled.txt"))
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_mismatch_header_from_signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    setting = {"header": str(header), "dir": str(tmp_path), "corner": "tt"}
    text = open(fine.header_file(setting, 7)).read()
    assert "MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert fine.header_file(setting) == str(header)
    header.write_text(".temp 27\n")
    with pytest.raises(spice.SimulationError):
        fine.header_file(setting, 7)

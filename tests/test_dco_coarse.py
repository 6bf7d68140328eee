"""DCO coarse bench: figures, settling fit, log parsing and code drive"""

import os
import re
import subprocess

import numpy as np
import pytest

from bbpll import spice

dco_coarse = spice.load_bench("dco_coarse")
BenchError = dco_coarse.BenchError
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def linear_bands(extra_step_at=None):
    """3.5 GHz at coarse 0 fine 0, 10 MHz a coarse code and 100 kHz a fine code down."""
    bands = {}
    for code in range(32):
        shift = 10e6 if extra_step_at is not None and code > extra_step_at else 0.0
        bands[code] = {fine: 3.5e9 - code * 10e6 - fine * 100e3 - shift for fine in (0, 128, 255)}
    return bands


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_of_linear_bands():
    print("linear bands: 10 MHz coarse steps, 25.5 MHz fine span")
    result = dco_coarse.figures(linear_bands())
    assert result["f_high_ghz"] == pytest.approx(3.5)
    assert result["f_low_ghz"] == pytest.approx(3.1645)
    # largest relative step at the bottom: 3.1745 to 3.1645 GHz
    assert result["coarse_step_max_pct"] == pytest.approx(0.31601, abs=1e-5)
    assert result["coarse_step_min_pct"] == pytest.approx(0.28653, abs=1e-5)
    assert result["overlap_min_steps"] == pytest.approx(1.55)


@pytest.mark.parametrize("code", [3, 27])
def test_worst_step_and_overlap_found_anywhere(code):
    print(f"one 20 MHz step, after coarse {code}")
    result = dco_coarse.figures(linear_bands(extra_step_at=code))
    upper = 3.5e9 - code * 10e6 - 255 * 100e3
    lower = 3.5e9 - (code + 1) * 10e6 - 10e6 - 255 * 100e3
    assert result["coarse_step_max_pct"] == pytest.approx((upper / lower - 1) * 100, abs=1e-6)
    assert result["overlap_min_steps"] == pytest.approx(5.5 / 20)
    assert result["overlap_min_code"] == code


def test_rising_frequency_fails():
    print("frequency rising with the coarse code")
    bands = {code: {fine: 3.0e9 + code * 10e6 - fine * 100e3 for fine in (0, 255)} for code in range(4)}
    with pytest.raises(BenchError):
        dco_coarse.figures(bands)


def test_missing_band_end_fails():
    print("coarse 5 without fine 255")
    bands = linear_bands()
    del bands[5][255]
    with pytest.raises(BenchError):
        dco_coarse.figures(bands)


def test_gap_in_codes_fails():
    print("coarse 7 missing")
    bands = linear_bands()
    del bands[7]
    with pytest.raises(BenchError):
        dco_coarse.figures(bands)


def settling_tone(settled, amount, tau, stop=2.2e-9, step=1e-12):
    """Tank difference whose frequency is settled - amount exp(-t / tau), on a 1 ps grid."""
    t = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * (settled * t + amount * tau * (np.exp(-t / tau) - 1))
    return t, 0.6 * np.sin(phase + 0.3)


@pytest.mark.parametrize("amount", [9e6, -6e6])
def test_settled_frequency_of_a_known_settling(amount):
    print(f"3.25 GHz reached from {amount / 1e6:+.0f} MHz below with a 0.55 ns time constant")
    t, vd = settling_tone(3.25e9, amount, 0.55e-9)
    settled, tau, residual = dco_coarse.settled_frequency(t, vd)
    # the last cycle alone is still 0.2 to 0.3 MHz off
    assert settled == pytest.approx(3.25e9, abs=20e3)
    assert tau == pytest.approx(0.55e-9, rel=0.05)
    assert residual < 10e3


def test_settled_frequency_of_a_steady_tone():
    print("a steady 3.1 GHz tone")
    t, vd = settling_tone(3.1e9, 0.0, 0.55e-9)
    settled, _, _ = dco_coarse.settled_frequency(t, vd)
    assert settled == pytest.approx(3.1e9, abs=5e3)


def test_settling_that_is_no_exponential_fails():
    print("a tone whose frequency jumps by 1 MHz halfway is refused")
    t = np.arange(0, 2.2e-9, 1e-12)
    freq = np.where(t < 1.4e-9, 3.2e9, 3.201e9)
    vd = np.sin(2 * np.pi * np.cumsum(freq) * 1e-12)
    with pytest.raises(BenchError):
        dco_coarse.settled_frequency(t, vd)


def test_too_few_cycles_fail():
    print("a run that stops after 1 ns")
    t, vd = settling_tone(3.25e9, 9e6, 0.55e-9, stop=1.0e-9)
    with pytest.raises(BenchError):
        dco_coarse.settled_frequency(t, vd)


def test_garbled_tank_fails():
    t, vd = settling_tone(3.25e9, 9e6, 0.55e-9)
    vd[1000] = np.nan
    with pytest.raises(Exception):
        dco_coarse.settled_frequency(t, vd)


def test_parse_a_real_log():
    print("log of three runs at tt")
    pairs = [(0, 0), (0, 255), (31, 255)]
    runs = dco_coarse.parse_log(read_case("dco_coarse_tt_three.log"), pairs)
    assert len(runs) == 3
    assert runs[2]["core_current"] < 0 and runs[2]["tank_max"] > runs[2]["tank_min"] + 1


def test_log_of_other_codes_fails():
    print("a log whose second run is not the pair asked for")
    with pytest.raises(BenchError):
        dco_coarse.parse_log(read_case("dco_coarse_tt_three.log"), [(0, 0), (1, 255), (31, 255)])


def test_unfinished_log_fails():
    print("a log that stops after two runs")
    text = read_case("dco_coarse_tt_three.log")
    text = text[:text.index("RESULT 2 ")]
    with pytest.raises(BenchError):
        dco_coarse.parse_log(text, [(0, 0), (0, 255), (31, 255)])


def test_failed_measurement_fails():
    print("a run whose measurements kept their failing start values")
    text = read_case("dco_coarse_tt_three.log")
    text = re.sub(r"^RESULT 1 0 255 .*$", "RESULT 1 0 255 -1 10 1", text, flags=re.M)
    with pytest.raises(BenchError):
        dco_coarse.parse_log(text, [(0, 0), (0, 255), (31, 255)])


def test_garbled_result_fails():
    print("log with an unparsed figure")
    text = read_case("dco_coarse_tt_three.log")
    text = re.sub(r"^(RESULT 0 0 0 \S+)", r"\1e+0.9", text, flags=re.M)
    with pytest.raises(BenchError):
        dco_coarse.parse_log(text, [(0, 0), (0, 255), (31, 255)])


def test_deck_codes_out_of_range_fail():
    with pytest.raises(BenchError):
        dco_coarse.deck_text([(32, 0)])
    with pytest.raises(BenchError):
        dco_coarse.deck_text([(0, 0), (0, 256)])
    with pytest.raises(BenchError):
        dco_coarse.deck_text([])


def test_deck_lists_every_pair():
    text = dco_coarse.deck_text([(3, 0), (3, 255), (4, 0)])
    assert re.search(r"^compose codes values 3 0 3 255 4 0$", text, re.M)
    assert re.search(r"^\.param coarse=3 fine=0 .* t_step=2p$", text, re.M)
    assert re.search(r"^  tran \$&t_step \$&t_stop 0 \$&t_step$", text, re.M)


def test_deck_step_above_2ps_fails():
    assert re.search(r" t_step=1p$", dco_coarse.deck_text([(3, 0)], step=1e-12), re.M)
    with pytest.raises(BenchError):
        dco_coarse.deck_text([(3, 0)], step=4e-12)


def drive_levels(coarse, fine, folder):
    """Levels of the deck's bank inputs at the codes, from an operating point of its sources alone."""
    text = dco_coarse.deck_text([(coarse, fine)])
    lines = [line for line in text.splitlines()
             if line.startswith(".param") or re.match(r"^v(cn|fc|fn)\d+ ", line)]
    names = [line.split()[1] for line in lines if line.startswith("v")]
    deck = ["bank inputs", ".param vdd=1.8"] + lines + [f"r{name} {name} 0 1k" for name in names]
    deck += [".control", "op", "print " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    path = os.path.join(folder, "drive.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=60)
    levels = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", done.stdout, re.M))
    if set(levels) != set(names):
        raise BenchError("operating point of the drive incomplete")
    return {name: float(value) for name, value in levels.items()}


def test_deck_drives_each_bit(tmp_path):
    print("coarse 21 and fine 183 at the active-low driver inputs")
    levels = drive_levels(21, 183, str(tmp_path))
    # 21 is 10101; 183 is 11 cells and low bits 0111
    coarse_on = {k: levels[f"coarse_n{k}"] < 0.9 for k in range(5)}
    assert coarse_on == {4: True, 3: False, 2: True, 1: False, 0: True}
    cells_on = [k for k in range(15) if levels[f"fcell_n{k}"] < 0.9]
    assert cells_on == list(range(11))
    fine_on = {k: levels[f"fine_n{k}"] < 0.9 for k in range(4)}
    assert fine_on == {3: False, 2: True, 1: True, 0: True}
    assert max(levels.values()) == pytest.approx(1.8)

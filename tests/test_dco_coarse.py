"""DCO coarse bench: figures, log parsing and code drive"""

import os
import re
import subprocess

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


def test_parse_a_real_log():
    print("log of ss, coarse 0, fine 0")
    values = dco_coarse.parse_log(read_case("dco_coarse_ss_c0_f0.log"))
    assert values["freq"] == pytest.approx(3.4853066442e9)
    assert 5 / (values["t_last"] - values["t_first"]) == pytest.approx(values["freq"], rel=1e-5)
    assert values["core_current"] == pytest.approx(-3.456359e-3)


def test_failed_measurement_fails():
    print("log with a failed crossing and no frequency")
    with pytest.raises(BenchError):
        dco_coarse.parse_log(read_case("dco_coarse_failed.log"))


def test_garbled_frequency_fails():
    print("log with an unparsed frequency")
    text = read_case("dco_coarse_ss_c0_f0.log").replace("freq = 3.4853066442e+09", "freq = 3.48e+0.9")
    with pytest.raises(BenchError):
        dco_coarse.parse_log(text)


def test_deck_codes_out_of_range_fail():
    with pytest.raises(BenchError):
        dco_coarse.deck_text(32, 0)
    with pytest.raises(BenchError):
        dco_coarse.deck_text(0, 256)


def drive_levels(coarse, fine, folder):
    """Levels of the deck's bank inputs at the codes, from an operating point of its sources alone."""
    text = dco_coarse.deck_text(coarse, fine)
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

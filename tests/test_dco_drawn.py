"""Tests of the drawn DCO band-end bench"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco_drawn  # noqa: E402


def write_run(folder, frequencies, log_lines=None):
    """A run folder as the deck leaves it: two tank waveforms at 2 ps and the log."""
    t = np.arange(0, 3.2e-9, 2e-12)
    for k, freq in enumerate(frequencies):
        with open(folder / f"dco_drawn_tank_{k}.txt", "w") as handle:
            handle.write("time vd\n")
            for time, value in zip(t, 1.2 * np.sin(2 * np.pi * freq * t + 0.3)):
                handle.write(f"{time:.12e} {value:.12e}\n")
    lines = log_lines or ["SETTLE 1e-09", "RESULT 0 0 0 1.28 -0.03 -4.16e-3", "Total analysis time (seconds) = 1.4",
                          "RESULT 1 31 255 1.20 0.00 -4.17e-3", "Total analysis time (seconds) = 1.5", "DONE 2"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_known_band_ends(tmp_path):
    write_run(tmp_path, [3.40e9, 3.05e9])
    result = dco_drawn.figures(str(tmp_path))
    assert result["f_high"] == pytest.approx(3.40e9, rel=1e-6)
    assert result["f_low"] == pytest.approx(3.05e9, rel=1e-6)
    assert result["top"] == pytest.approx(120e6, abs=5e3)
    assert result["bottom"] == pytest.approx(70e6, abs=5e3)
    assert result["band"] == pytest.approx(70e6, abs=5e3)
    assert result["cpu"] == pytest.approx(2.9)


@pytest.mark.parametrize("f_high, f_low, worst", [(3.30e9, 3.00e9, 20e6), (3.45e9, 3.11e9, 10e6)])
def test_least_margin_either_end(f_high, f_low, worst):
    assert dco_drawn.margins(f_high, f_low)["band"] == pytest.approx(worst)


def test_missed_end_is_negative():
    assert dco_drawn.margins(3.27e9, 3.05e9)["band"] == pytest.approx(-10e6)


def test_swapped_ends_fail():
    with pytest.raises(dco_drawn.coarse.BenchError):
        dco_drawn.margins(3.05e9, 3.40e9)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, [3.40e9, 3.05e9], ["RESULT 0 0 0 1.28 -0.03 -4.16e-3", "DONE 1"])
    with pytest.raises(dco_drawn.coarse.BenchError):
        dco_drawn.figures(str(tmp_path))


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, [3.40e9, 3.05e9])
    (tmp_path / "dco_drawn_tank_1.txt").write_text("time vd\n0 0.1\n2e-12 nonsense\n")
    with pytest.raises(dco_drawn.measure.MeasurementError):
        dco_drawn.figures(str(tmp_path))


def test_log_without_fit_start_fails(tmp_path):
    write_run(tmp_path, [3.40e9, 3.05e9], ["RESULT 0 0 0 1.28 -0.03 -4.16e-3", "RESULT 1 31 255 1.20 0.00 -4.17e-3",
                                           "DONE 2"])
    with pytest.raises(dco_drawn.coarse.BenchError):
        dco_drawn.figures(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(dco_drawn.coarse.BenchError):
        dco_drawn.figures(str(tmp_path))


def test_band_end_with_a_drift_counts_it_against_the_margin():
    t = np.arange(0, 3.2e-9, 2e-12)
    # frequency rising linearly by 2 MHz over the window: no exponential settles within 3 ns
    freq = 3.0e9 + 2e6 * t / 3.2e-9
    phase = 2 * np.pi * np.cumsum(freq) * 2e-12
    frequency, spread, how = dco_drawn.band_end(t, 1.2 * np.sin(phase), 1e-9)
    assert frequency == pytest.approx(3.002e9, abs=0.3e6)
    assert 0.3e6 < spread < 1.5e6 and "drift" in how
    assert dco_drawn.margins(3.4e9, frequency, 0.0, spread)["bottom"] == pytest.approx(3.12e9 - frequency - spread)


def test_spread_lowers_both_margins():
    plain = dco_drawn.margins(3.40e9, 3.05e9)
    spread = dco_drawn.margins(3.40e9, 3.05e9, 1e6, 2e6)
    assert spread["top"] == pytest.approx(plain["top"] - 1e6)
    assert spread["bottom"] == pytest.approx(plain["bottom"] - 2e6)

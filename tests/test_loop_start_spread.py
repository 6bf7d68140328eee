"""Lock error spread over loop starts"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loop_start_spread as spread  # noqa: E402


def test_reads_the_bench_log():
    (fine, fraction), freqs, step, threshold, start = spread.read_log(os.path.join(CASES, "loop_log_good.log"))
    assert (fine, fraction) == (101, 245)
    print("the map's four codes, fine 96 and 112 from the search line are not map lines")
    assert sorted(freqs) == [100, 101, 102, 103]
    assert freqs[102] == pytest.approx(3.200006e9)
    assert step == pytest.approx(-261.28e3)
    assert threshold == pytest.approx(0.008)
    assert start == pytest.approx(8.517)


def test_own_start_gives_the_bench_model():
    print("the model at the log's own start, 1.22 ps in the bench's run")
    (fine, fraction), freqs, step, threshold, start = spread.read_log(os.path.join(CASES, "loop_log_good.log"))
    error, swing = spread.lock_error(fine, fraction, freqs, step, threshold, start)
    assert error == pytest.approx(1.22, abs=0.02)
    assert 0 < swing < 8


def test_missing_value_fails():
    with pytest.raises(ValueError):
        spread.read_log(os.path.join(CASES, "loop_log_no_threshold.log"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "loop_start_spread.py"),
                             os.path.join(CASES, "loop_log_no_threshold.log")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lock error" not in result.stdout

"""Lock error spread over loop starts"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "loop_start_spread.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loop_start_spread as spread  # noqa: E402

F_TARGET = 3.2e9
T_REF_PS = 10e3


def case(name):
    return os.path.join(CASES, name)


def uniform_run(step=-250e3, fine=100, threshold=0.0, start=0.0):
    """A run whose map has equal steps, with fine 100 at the target."""
    freqs = {code: F_TARGET + (code - fine) * step for code in range(fine - 2, fine + 3)}
    return spread.Run("uniform", "tt", fine, 0, freqs, step, threshold, start, freqs[fine])


def test_reads_the_bench_log():
    run = spread.read_log(case("loop_log_good.log"))
    assert (run.corner, run.fine, run.fraction) == ("tt", 101, 245)
    print("the map's four codes, fine 96 and 112 from the search line are not map lines")
    assert sorted(run.freqs) == [100, 101, 102, 103]
    assert run.freqs[102] == pytest.approx(3.200006e9)
    assert run.step == pytest.approx(-261.28e3)
    assert run.threshold == pytest.approx(0.008)
    assert run.start == pytest.approx(8.517)
    print("held from the map: 266 kHz fast, 15.9 kHz more than 245/256 of a step")
    assert run.held_hz == pytest.approx(3.200266e9)
    assert run.held_error_hz == pytest.approx(266e3 - 245 / 256 * 261.28e3)
    assert run.position == pytest.approx(266e3 / 261.28e3, abs=1e-4)


def test_reads_the_printed_held_offset():
    run = spread.read_log(case("loop_log_held.log"))
    assert run.held_hz == pytest.approx(F_TARGET + 266.35e3)


def test_printed_held_offset_off_the_map_fails():
    with pytest.raises(ValueError, match="held frequency"):
        spread.read_log(case("loop_log_held_garbled.log"))


def test_garbled_map_line_fails():
    with pytest.raises(ValueError, match="garbled"):
        spread.read_log(case("loop_log_garbled_map.log"))


def test_missing_value_fails():
    with pytest.raises(ValueError):
        spread.read_log(case("loop_log_no_threshold.log"))
    with pytest.raises(OSError):
        spread.read_log(case("loop_log_absent.log"))


@pytest.mark.parametrize("name", ["loop_log_no_threshold.log", "loop_log_garbled_map.log",
                                  "loop_log_held_garbled.log", "loop_log_absent.log"])
def test_command_fails_on_a_bad_log(name):
    result = subprocess.run([sys.executable, TOOL, case(name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "loop start spread failed" in result.stderr
    assert "worst" not in result.stdout


def test_garbled_start_range_fails():
    result = subprocess.run([sys.executable, TOOL, "--starts", "9.25", case("loop_log_good.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        spread.parse_range("9.25,6.75", "--starts")


@pytest.mark.parametrize("position", [0.25, 0.75])
def test_moved_map_puts_the_target_at_the_position(position):
    run = uniform_run()
    moved = spread.moved_map(run.freqs, run.step, 100 + position)
    print(f"target {position} steps past fine 100: fine 100 that much fast, every step kept")
    assert moved[100] == pytest.approx(F_TARGET + position * 250e3, abs=1)
    assert moved[101] == pytest.approx(F_TARGET - (1 - position) * 250e3, abs=1)
    assert np.diff([moved[code] for code in sorted(moved)]) == pytest.approx(np.full(4, -250e3))


@pytest.mark.parametrize("position, held", [(0.0, 0.0), (0.5, 0.0), (0.25, 0.5), (0.5, -0.25)])
def test_start_holds_the_code_at_the_target_drift(position, held):
    run = uniform_run()
    record = spread.start_run(run, position, 0.0, held)
    print("the held cycle runs the held code, fast by the target's distance past it")
    assert record.code[0] == 100
    drift = record.phase[1] - record.phase[0]
    assert drift == pytest.approx(-(position + held) * 250e3 / F_TARGET * T_REF_PS, abs=2e-3)


def test_load_follows_the_position():
    run = uniform_run(start=0.0)
    print("on its locked code with no start error the loop stays within its limit cycle")
    for position in (0.0, 0.5, 0.875):
        assert spread.lock_error(run, position, 0.0) < 2.0
    print("a start error that the loop has not pulled in is still seen")
    late = spread.start_run(run, 0.5, 8.0)
    early = spread.start_run(run, 0.5, -8.0)
    assert late.phase[0] == pytest.approx(8.0)
    assert early.phase[0] == pytest.approx(-8.0)
    assert late.dec[0] == 1 and early.dec[0] == 0


def test_own_start_gives_the_bench_model(monkeypatch):
    print("the model at the log's own start, 1.22 ps in the bench's run, whose gear 2 stepped on every edge")
    monkeypatch.setattr(spread, "GEAR2", [256, 16])
    monkeypatch.setattr(spread, "SCHEME", {"pair_gears": ()})
    run = spread.read_log(case("loop_log_good.log"))
    assert spread.own_error(run) == pytest.approx(1.22, abs=0.02)


@pytest.mark.parametrize("errors, worst_index", [([1.0, 2.5, 0.5], 1), ([2.5, 1.0, 0.5], 0), ([0.5, 1.0, 2.5], 2)])
def test_summary_picks_the_worst_in_any_order(errors, worst_index):
    cases = [("a",), ("b",), ("c",)]
    worst, where, share = spread.summary(errors, cases)
    assert worst == 2.5
    assert where == cases[worst_index]
    assert share == pytest.approx(1 / 3)


def test_summary_rejects_bad_errors():
    with pytest.raises(ValueError):
        spread.summary([], [])
    with pytest.raises(ValueError):
        spread.summary([1.0, float("nan")], [("a",), ("b",)])
    with pytest.raises(ValueError):
        spread.summary([1.0, 2.0], [("a",)])


def test_command_prints_each_corner():
    result = subprocess.run([sys.executable, TOOL, case("loop_log_good.log"), "--gear2", "256", "16", "--every-edge"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    row = result.stdout.strip().splitlines()[-1].split()
    assert row[0] == "tt"
    assert float(row[1]) == pytest.approx(1.22, abs=0.02)
    assert 0 < float(row[2]) < 4

"""Crossing run summary"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import crossing_summary  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "crossing_summary.py")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_one_value_and_range(tmp_path):
    first = write(tmp_path, "a.log", "progress line\noffset_ps = 1.5\nf_low_ghz = 3.018\n")
    second = write(tmp_path, "b.log", "  offset_ps = 0.25\n")
    line, missing = crossing_summary.summary("ss_cold bbpd", 0, [first, second], ["f_low_ghz", "offset_ps"])
    assert not missing
    assert line == "ss_cold bbpd: ok; f_low_ghz 3.018; offset_ps 0.25 to 1.5 over 2"


def test_range_in_both_orders(tmp_path):
    rising = write(tmp_path, "r.log", "x = -2\nx = 3\n")
    falling = write(tmp_path, "f.log", "x = 3\nx = -2\n")
    for path in (rising, falling):
        assert crossing_summary.summary("t", 0, [path], ["x"])[0] == "t: ok; x -2 to 3 over 2"


def test_failed_bench_and_missing_figure(tmp_path):
    path = write(tmp_path, "a.log", "startup_gain = 2.35\n")
    line, missing = crossing_summary.summary("t", 1, [path], ["startup_gain", "pn_1mhz_dbc"])
    assert missing
    assert line.startswith("t: FAILED, exit 1")
    assert line.endswith("missing pn_1mhz_dbc")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "a.log", "offset_ps = 1.2x\n")
    with pytest.raises(ValueError):
        crossing_summary.figures([path], ["offset_ps"])
    path = write(tmp_path, "b.log", "offset_ps = nan\n")
    with pytest.raises(ValueError):
        crossing_summary.figures([path], ["offset_ps"])


def test_cpu_time(tmp_path):
    path = write(tmp_path, "time.txt", "Command exited with non-zero status 1\n12.5 0.5\n")
    assert crossing_summary.cpu_seconds(path) == 13.0
    with pytest.raises(ValueError):
        crossing_summary.cpu_seconds(write(tmp_path, "empty.txt", ""))


def test_command_line(tmp_path):
    path = write(tmp_path, "a.log", "ratio_min = 32\n")
    done = subprocess.run([sys.executable, SCRIPT, "--title", "t", "--status", "0", "--log", path, "ratio_min"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "t: ok; ratio_min 32\n"
    done = subprocess.run([sys.executable, SCRIPT, "--title", "t", "--status", "0", "--log", path + ".none", "x"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "crossing summary failed" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT, "--title", "t", "--status", "2", "--log", path, "ratio_min"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "FAILED, exit 2" in done.stdout


def test_cpu_time_summed(tmp_path):
    log = write(tmp_path, "a.log", "x = 1\n")
    times = [write(tmp_path, f"t{k}.txt", f"{k}.0 1.0\n") for k in (2, 5)]
    assert crossing_summary.summary("t", 0, [log], ["x"], times)[0] == "t: ok; x 1; cpu 9 s"

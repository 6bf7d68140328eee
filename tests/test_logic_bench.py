"""Logic bench: one cocotb case, and results it must refuse"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases" / "logic"


def runner():
    spec = importlib.util.spec_from_file_location("logic_bench", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def test_one_case_runs_and_passes(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "--case", "cal_fail_too_slow",
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"cases": 1, "failures": 0, "reset_unknowns": 0}


def test_results_are_read():
    found = runner().cases(CASES / "results_one_miss.xml")
    assert found == [("cold_start_middle", None), ("fine_rail", "condition not met")]


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_empty.xml", "results_missing.xml"])
def test_bad_results_fail(name):
    module = runner()
    with pytest.raises(module.BenchError):
        module.cases(CASES / name)


def test_missing_simulator_fails(tmp_path):
    path = os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep)
                           if not (Path(p) / "iverilog").exists())
    result = subprocess.run([sys.executable, str(RUNNER), "--folder", str(tmp_path)],
                            capture_output=True, text=True, timeout=60, env={**os.environ, "PATH": path})
    assert result.returncode != 0
    assert "cases =" not in result.stdout

"""Detector bench post script"""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
from bbpll import spice  # noqa: E402

bbpd = spice.load_bench("bbpd")


def case(name):
    return os.path.join(CASES, f"bbpd_search_{name}.txt")


def test_known_search():
    print("decision changes between -0.3 and -0.2 ps, 40 ps resolution time constant")
    values = bbpd.figures(case("good"))
    assert values["offset"] == pytest.approx(-0.25e-12, abs=1e-16)
    assert values["tau"] == pytest.approx(40e-12, rel=1e-3)
    assert math.log10(values["window"] * 1e12) == pytest.approx(0.30103 - 120 / math.log(10), abs=0.05)
    assert values["resolve_max"] == pytest.approx(319.829e-12, rel=1e-5)
    assert values["runs"] == 8


def post(search, log="bbpd_run_good.log"):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "bbpd.py"), "--post", "--dir", CASES,
                           "--search", search, "--log", log], capture_output=True, text=True)


def test_post_prints_magnitude_and_sign():
    result = post("bbpd_search_good.txt")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["offset_ps"]) == pytest.approx(0.25)
    assert float(printed["offset_signed_ps"]) == pytest.approx(-0.25)
    print("eight runs' analysis times, 20.5 s in all")
    assert float(printed["cpu_s"]) == pytest.approx(20.5)


@pytest.mark.parametrize("log", ["bbpd_run_short.log", "bbpd_run_none.log"])
def test_post_fails_without_every_run_time(log):
    print("seven analysis times for eight runs, or no deck output")
    with pytest.raises(ValueError):
        bbpd.analysis_cpu(os.path.join(CASES, log), 8)
    result = post("bbpd_search_good.txt", log)
    assert result.returncode != 0
    assert "offset_ps" not in result.stdout


@pytest.mark.parametrize("name", ["unfinished", "garbled", "flipped", "missing"])
def test_bad_search_fails(name):
    with pytest.raises(ValueError):
        bbpd.figures(case(name))
    result = post(f"bbpd_search_{name}.txt")
    assert result.returncode != 0
    assert "offset_ps" not in result.stdout


def test_deck_takes_the_setting():
    setting = {"header": "/h/header.spice", "netlist": "/n/cells.spice", "vdd": 1.71}
    text = bbpd.deck_for(setting, {"span": "6p"})
    lines = text.split("\n")
    assert lines[0] == "Bang-bang detector offset"
    assert ".include /h/header.spice" in lines and ".include /n/cells.spice" in lines
    assert not any(line.startswith(".lib") or "circuits/" in line for line in lines)
    # the setting's supply and the overrides come after the deck's own values
    assert lines.index(".param vdd=1.71") > lines.index(".param vdd=1.8")
    assert lines.index(".param span=6p") > lines.index(".param span=4p")


def test_pin_edges():
    edges = bbpd.pin_edges(os.path.join(CASES, "bbpd_edges_good.txt"))
    assert edges["ref_rise"] == pytest.approx(129.903e-12)
    assert edges["div_rise"] == pytest.approx(129.93e-12)


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_pin_edges_refuse_bad_files(name):
    with pytest.raises((ValueError, OSError)):
        bbpd.pin_edges(os.path.join(CASES, f"bbpd_edges_{name}.txt"))

"""Flow bench: report parsers and worst-of picks"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = bench()

SESSION = """\
OpenROAD 26Q2
@@ setup
worst slack max 0.4321
Startpoint: a (rising edge-triggered flip-flop clocked by clk)
@@ hold
worst slack min -0.0125
@@ derate
derate late 2.1e-09 2e-09
derate early 1.9e-09 2e-09
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.000000e-04   2.000000e-05   1.000000e-09   1.200010e-04  40.0%
Combinational          1.000000e-04   8.000000e-05   1.000000e-09   1.800010e-04  60.0%
----------------------------------------------------------------
Total                  2.000000e-04   1.000000e-04   2.000000e-09   3.000020e-04 100.0%
                        66.7%          33.3%           0.0%
"""

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def test_session_known_answer():
    parts = flow.sections(SESSION)
    assert sorted(parts) == ["derate", "hold", "setup"]
    assert flow.worst_slack(parts["setup"], "max") == pytest.approx(0.4321)
    assert flow.worst_slack(parts["hold"], "min") == pytest.approx(-0.0125)
    assert flow.derate_pct(parts["derate"]) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    text = "derate late 2.04e-09 2e-09\nderate early 1.9e-09 2e-09\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)
    text = "derate late 2.1e-09 2e-09\nderate early 1.96e-09 2e-09\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "derate late 2.1e-09 2e-09\n",
    "derate late 2.1e-09 2e-09\nderate early nan 2e-09\n",
    "derate late 2.1e-09 0\nderate early 1.9e-09 2e-09\n",
])
def test_derate_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.derate_pct(text)


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max abc\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.worst_slack(text, "max")


def test_hold_is_not_read_as_setup():
    with pytest.raises(flow.BenchError):
        flow.worst_slack("worst slack min 0.2\n", "max")


def test_missing_section_fails():
    with pytest.raises(flow.BenchError):
        flow.section(flow.sections(SESSION), "power")


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.5), (0.5, -0.3)])
def test_worst_of_picks_the_smaller_in_either_order(slow, fast):
    assert flow.worst_of({"slow": slow, "fast": fast}) == -0.3


def test_worst_of_nothing_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_of({})


def test_route_violations_last_iteration():
    assert flow.route_violations(ROUTE) == 3


@pytest.mark.parametrize("text", ["", ROUTE.replace("Complete detail routing", "Start detail routing"),
                                  "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_log_missing_or_unfinished_fails(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


def test_antenna_known_answer():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(text) == 2


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 2 net violations.\n"])
def test_antenna_missing_fails(text):
    with pytest.raises(flow.BenchError):
        flow.antenna_violations(text)


def test_power_known_answer():
    assert flow.total_power_mw(POWER) == pytest.approx(0.300002)


@pytest.mark.parametrize("text", ["", POWER.replace("3.000020e-04", "6.000020e-04"),
                                  POWER.replace("Total                  2.000000e-04", "Total  x")])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.total_power_mw(text)


def test_area_known_answer():
    assert flow.cell_area_um2("cell area 41234.5 um2 in 4100 cells\n") == pytest.approx(41234.5)


@pytest.mark.parametrize("text", ["", "cell area 0.0 um2 in 0 cells\n", "cell area x um2 in 10 cells\n"])
def test_area_missing_or_empty_fails(text):
    with pytest.raises(flow.BenchError):
        flow.cell_area_um2(text)

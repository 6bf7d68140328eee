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


POWER_GROUPS = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.800000e-03 3.000000e-05 1.000000e-08 1.830010e-03  36.4%
Combinational        2.000000e-04 4.000000e-04 2.000000e-08 6.000200e-04  11.9%
Clock                1.600000e-03 1.000000e-03 2.000000e-09 2.600002e-03  51.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.600000e-03 1.430000e-03 3.200000e-08 5.030032e-03 100.0%
                            71.6%        28.4%         0.0%
"""


def test_power_groups_known_answer():
    groups = flow.power_groups_mw(POWER_GROUPS)
    assert groups["sequential"] == pytest.approx(1.830010)
    assert groups["combinational"] == pytest.approx(0.600020)
    assert groups["clock"] == pytest.approx(2.600002)


@pytest.mark.parametrize("text", [POWER, POWER_GROUPS.replace("6.000200e-04", "1.200020e-03"),
                                  POWER_GROUPS.replace("Clock ", "Clocks ")])
def test_power_groups_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.power_groups_mw(text)


def test_annotation_known_answer():
    text = "Annotated 29115 pin activities.\nvcd         29115\nunannotated     6\n"
    assert flow.annotated_share(text) == pytest.approx(29115 / 29121)


@pytest.mark.parametrize("text", ["", "vcd 29115\n", "unannotated 6\n", "vcd 79\nunannotated 29042\n",
                                  "vcd 0\nunannotated 0\n", "vcd 100\nvcd 100\nunannotated 0\n"])
def test_annotation_missing_or_short_fails(text):
    with pytest.raises(flow.BenchError):
        flow.annotated_share(text)


LOCK_LOG = """\
tb_power: locked 155 edges after run
VCD info: dumpfile locked.vcd opened for output.
tb_power: window 2000 edges from 6668.5 ns to 26668.5 ns
tb_power: edges out of lock 0, out of gear 3 0
tb_power: dec changed on 578 edges, fine code 136 to 138
"""


def test_lock_window_known_answer():
    window = flow.lock_window(LOCK_LOG)
    assert window["lock_edges"] == 155
    assert window["start_ns"] == pytest.approx(6668.5)
    assert window["end_ns"] == pytest.approx(26668.5)
    assert window["dec_activity"] == pytest.approx(0.289)
    assert (window["code_low"], window["code_high"]) == (136, 138)


@pytest.mark.parametrize("text", [
    "",
    "FATAL: tb_power.sv:107: tb_power: no lock within 4000 edges\n",
    LOCK_LOG + "FATAL: tb_power.sv:125: tb_power: the window left lock\n",
    LOCK_LOG.replace("out of lock 0", "out of lock 3"),
    LOCK_LOG.replace("out of gear 3 0", "out of gear 3 1"),
    LOCK_LOG.replace("26668.5 ns", "16668.5 ns"),
    LOCK_LOG.replace("window 2000", "window 1000"),
    LOCK_LOG.replace("tb_power: locked 155 edges after run\n", ""),
    LOCK_LOG + LOCK_LOG,
])
def test_lock_window_missing_or_unlocked_fails(text):
    with pytest.raises(flow.BenchError):
        flow.lock_window(text)


VCD = """\
$timescale
\t1ps
$end
$scope module tb_power $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#6668500
$dumpvars
0!
$end
#6670000
1!
#26668500
"""


def test_vcd_span_known_answer():
    assert flow.vcd_span_ns(VCD.splitlines()) == pytest.approx((6668.5, 26668.5))
    text = VCD.replace("1ps", "1ns").replace("#6668500", "#6668").replace("#6670000", "#6670")
    assert flow.vcd_span_ns(text.replace("#26668500", "#26668").splitlines()) == pytest.approx((6668.0, 26668.0))
    text = VCD.replace("$timescale\n\t1ps\n$end", "$timescale 10ps $end")
    assert flow.vcd_span_ns(text.splitlines()) == pytest.approx((66685.0, 266685.0))


@pytest.mark.parametrize("text", ["", VCD.replace("1ps", "1 lightyear"), VCD.replace("#26668500\n", "#6668500\n"),
                                  VCD.replace("#6670000", "#x"), VCD.replace("1!", "x!"),
                                  VCD.replace("1!", "b01z1 !")])
def test_vcd_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.vcd_span_ns(text.splitlines())

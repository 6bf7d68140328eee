"""Loop deck: the move of the reference to the start error"""

import os
import re
import subprocess

import pytest

from bbpll import spice

LOOP = spice.load_bench("loop")
VDD = 1.8
REF_DELAY = 5.5e-9
# DCO 50 ppm slow, divided edges 3 ps after the reference's
F_DCO = 3.2e9 * (1 - 50e-6)
DIV_LEAD = 3e-12


def move_lines():
    """The closed deck's control lines from its held run to its resume."""
    with open(LOOP.DECK) as handle:
        lines = handle.read().splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip() == "stop when time = $&t_align")
    last = next(index for index, line in enumerate(lines) if index > first and line.strip() == "resume")
    return lines[first:last + 1]


def move_reference(folder, swing=0.6, div_lead=DIV_LEAD):
    """Run the deck's move on a sine tank and an ideal divided clock; returns the log and the new delay."""
    period = LOOP.DIVIDE / F_DCO
    align = REF_DELAY + (LOOP.START_EDGE - 1) * LOOP.REF_PERIOD + 7.5e-9
    back = REF_DELAY + (LOOP.FIRST_EDGE - 0.5) * LOOP.REF_PERIOD
    stop = align + 3e-9
    deck = ["reference move",
            f".csparam vdd={VDD} half={VDD / 2} ref_delay={REF_DELAY:.6e} ref_period={LOOP.REF_PERIOD:.4e}",
            f".csparam step_error={LOOP.STEP_ERROR:.4e} t_stop={stop:.6e} t_align={align:.6e} t_back={back:.6e}",
            f".csparam f_target={LOOP.F_TARGET:.4e} divide={LOOP.DIVIDE}",
            f".csparam max_shift={LOOP.TAIL / 2:.4e} t_step={LOOP.STEP:.4e}",
            f"vref ref_clk 0 pulse(0 {VDD} {REF_DELAY:.6e} 100p 100p 4.9n 10n)",
            f"vtp xtop.tankp 0 sin(0.65 {swing} {F_DCO:.6e})",
            f"vtn xtop.tankn 0 sin(0.65 {-swing} {F_DCO:.6e})",
            f"vdiv div 0 pulse(0 {VDD} {REF_DELAY + div_lead:.6e} 100p 100p {period / 2:.6e} {period:.6e})",
            "rref ref_clk 0 1k", "rdiv div 0 1k",
            ".control", "set num_threads=1", "option method=trap"]
    deck += move_lines()
    deck += [f"meas tran moved when v(ref_clk)={VDD / 2} rise=1 td={align:.6e}", "quit 0", ".endc", ".end"]
    path = os.path.join(folder, "move.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=60)
    text = done.stdout + done.stderr
    spice.check_log("move.sp", text, done.returncode)
    found = re.search(r"reference moved from \S+ to (\S+) s", text)
    edge = re.search(r"^moved\s*=\s*(\S+)", text, re.M)
    if found is None or edge is None:
        raise spice.SimulationError("the deck did not move the reference")
    return float(found.group(1)), float(edge.group(1))


def expected_delay(div_lead):
    """Reference delay that puts the divided clock step_error late at the start edge, on the step grid."""
    period = LOOP.DIVIDE / F_DCO
    # divided and reference edges cross mid-supply halfway up their 100 ps edges
    div_start = REF_DELAY + div_lead + LOOP.START_EDGE * period
    shift = div_start - LOOP.STEP_ERROR - (REF_DELAY + LOOP.START_EDGE * LOOP.REF_PERIOD)
    return round((REF_DELAY + shift) / LOOP.STEP) * LOOP.STEP


def test_move_puts_the_divided_clock_8ps_late(tmp_path):
    assert (LOOP.START_EDGE, LOOP.STEP) == (2, 2.5e-12)
    print("sine tank 50 ppm slow, divided clock 3 ps late at edge 0")
    delay, edge = move_reference(str(tmp_path))
    # two divided periods of 10.0005 ns, 3 ps late and 8 ps less: 4 ps early, 5 ps on the 2.5 ps grid
    assert expected_delay(DIV_LEAD) == pytest.approx(REF_DELAY - 5e-12, abs=1e-15)
    assert delay == pytest.approx(expected_delay(DIV_LEAD), abs=1e-15)
    assert round(delay / LOOP.STEP) * LOOP.STEP == pytest.approx(delay, abs=1e-16)
    assert edge == pytest.approx(delay + LOOP.START_EDGE * LOOP.REF_PERIOD + 50e-12, abs=0.1e-12)


def test_move_follows_a_later_divided_clock(tmp_path):
    print("divided clock 23 ps late at edge 0")
    delay, _ = move_reference(str(tmp_path), div_lead=23e-12)
    assert delay == pytest.approx(expected_delay(23e-12), abs=1e-15)
    assert delay - REF_DELAY == pytest.approx(15e-12, abs=1e-15)


def test_move_without_a_tank_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        move_reference(str(tmp_path), swing=0.0)


def test_move_too_far_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        move_reference(str(tmp_path), div_lead=400e-12)


@pytest.mark.parametrize("fallback", [0, 1])
def test_logic_built_with_the_fallback_bit(monkeypatch, tmp_path, fallback):
    print(f"fallback {fallback}: the bit reaches the compiled logic")
    calls = []

    def run(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(LOOP, "FALLBACK", [fallback])
    monkeypatch.setattr(LOOP.subprocess, "run", run)
    LOOP.compile_logic(str(tmp_path), 25600, 16, 2)
    assert f"-Ppll_cosim.FALLBACK={fallback}" in calls[0]
    assert "-Ppll_cosim.START_GEAR=2" in calls[0]

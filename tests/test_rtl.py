"""Loop logic in Icarus against the Python copy"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model import plant
from model.blocks import T_REF_PS
from model.filter import ADDRESS, Logic, Registers, fixed

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "bbpll_pkg.sv"
RTL = [PACKAGE, *sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != PACKAGE)]
BENCHES = ROOT / "tests" / "rtl"
SEED = 20261
# Lock code and fine step of the plant in the closed-loop parts
C0 = 100.25
STEP_HZ = -210e3
# pll_ctrl replays in manual mode, so every mode write keeps its manual bit
MANUAL_BIT = 1 << 3
# the sequencer's status registers, which the filter's copy does not hold
STATUS_FIRST = ADDRESS["found"]


def manual_logic():
    return Logic(Registers(manual=1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the RTL can't be checked")
    return path


def compile_and_run(top, bench, build, plusargs=()):
    print(f"compiling {top}")
    image = build / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", top,
                    *map(str, RTL), str(BENCHES / bench)], check=True, timeout=60)
    print(f"running {top}")
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


class Stimulus:
    """Builds the replay file, keeping a Python copy in step for closed-loop parts."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.logic = manual_logic()
        self.lines = []

    def edge(self, dec, run=1, we=0, addr=0, wdata=0):
        if we and addr == ADDRESS["mode"]:
            wdata |= MANUAL_BIT
        self.lines.append((run, int(dec), we, addr, wdata))
        self.logic.clock(dec, run, we, addr, wdata)

    def write(self, name, value):
        self.edge(0, run=0, we=1, addr=ADDRESS[name], wdata=value)

    def hold(self, cycles=2):
        for _ in range(cycles):
            self.edge(0, run=0)

    def closed_loop(self, cycles, phase_ps, centre, noise_ps=0.3):
        periods = plant.ideal_plant(STEP_HZ, centre=centre).period_ps
        phase = phase_ps
        for _ in range(cycles):
            dec = int(phase + self.random.gauss(0.0, noise_ps) > 0)
            code = self.logic.fine
            self.edge(dec)
            phase += periods[code] - T_REF_PS

    def random_decisions(self, cycles):
        for _ in range(cycles):
            self.edge(self.random.getrandbits(1))

    def constant(self, dec, cycles):
        for _ in range(cycles):
            self.edge(dec)


def build_stimulus():
    s = Stimulus(SEED)
    s.hold()

    # gear 0 start from 0.3 percent, then noise
    s.closed_loop(400, phase_ps=0.0, centre=54.3)
    s.random_decisions(300)

    # loss of lock after 31 equal decisions
    s.constant(1, 30)
    s.constant(0, 1)
    s.constant(0, 31)
    s.random_decisions(60)

    # gear 2 start at the target with 8 ps of error
    s.hold(3)
    s.write("mode", 2)
    s.write("load_value", fixed(C0))
    s.write("load", 1)
    s.hold(2)
    s.closed_loop(200, phase_ps=8.0, centre=C0)

    # fallback set and cleared while running
    s.edge(0, run=1, we=1, addr=ADDRESS["mode"], wdata=6)
    s.random_decisions(30)
    s.edge(1, run=1, we=1, addr=ADDRESS["mode"], wdata=2)
    s.random_decisions(60)

    # short gear 2 without handover, then a window of exactly 16
    for length in (10, 16):
        s.hold(2)
        s.write("length2", length)
        s.write("load", 1)
        s.hold(2)
        s.closed_loop(120, phase_ps=-5.0, centre=C0 + 0.6)

    # both rails
    s.hold(2)
    s.write("mode", 0)
    s.hold(1)
    s.constant(1, 150)
    s.constant(0, 140)

    # fallback with other gains and saturating integrator steps
    s.hold(2)
    s.write("mode", 4)
    s.write("kp3", 0x0100)
    s.write("ki3", 0x0013)
    s.hold(1)
    s.random_decisions(150)
    s.constant(0, 40)
    s.random_decisions(50)

    # large gains against the clamps
    s.hold(2)
    s.write("mode", 1)
    s.write("kp1", 0xFFFF)
    s.write("ki1", 0x7FFF)
    s.hold(1)
    s.random_decisions(40)

    # large gains in a paired gear, whose agreeing pairs double them
    s.hold(2)
    s.write("mode", 2)
    s.write("length2", 0)
    s.write("kp2", 0xFFFF)
    s.write("ki2", 0xFFFF)
    s.hold(1)
    s.random_decisions(60)
    s.constant(1, 20)
    s.constant(0, 20)

    # odd gear 2 length, whose handover falls on a pair's first edge
    s.hold(2)
    s.write("kp2", 0x00CC)
    s.write("ki2", 0x000E)
    s.write("length2", 21)
    s.write("load", 1)
    s.hold(2)
    s.closed_loop(80, phase_ps=3.0, centre=C0 + 0.3)

    # read every address while running
    for addr in range(0x18):
        s.lines.append((1, s.random.getrandbits(1), 0, addr, 0))
    return s.lines


def replay(lines):
    logic = manual_logic()
    rows = []
    for run, dec, we, addr, wdata in lines:
        read = logic.read(addr)
        out = logic.clock(dec, run, we, addr, wdata)
        r = logic.regs
        rows.append((out.fine, out.gear, out.locked, out.fine_rail, out.integ,
                     r.coarse, r.preset, read))
    return rows, logic


def test_rtl_matches_python(tmp_path):
    lines = build_stimulus()
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(" ".join(map(str, line)) + "\n" for line in lines))
    log = tmp_path / "codes.txt"
    print(f"{len(lines)} edges of stimulus")
    compile_and_run("tb_replay", "tb_replay.sv", tmp_path,
                    [f"+stimulus={stimulus}", f"+log={log}"])

    rtl = [tuple(int(v) for v in row.split()) for row in log.read_text().splitlines()]
    expected, logic = replay(lines)
    assert len(rtl) == len(expected), f"{len(rtl)} logged edges against {len(lines)}"
    # status reads are left out on both sides
    rtl = [row[:-1] + (0 if line[3] >= STATUS_FIRST else row[-1],) for row, line in zip(rtl, lines)]
    expected = [row[:-1] + (0 if line[3] >= STATUS_FIRST else row[-1],) for row, line in zip(expected, lines)]
    names = ("fine", "gear", "locked", "fine_rail", "integ", "coarse", "preset", "rdata")
    for n, (got, want) in enumerate(zip(rtl, expected)):
        if got != want:
            diff = {k: (g, w) for k, g, w in zip(names, got, want) if g != w}
            pytest.fail(f"edge {n}: RTL and Python differ (rtl, python) {diff}, stimulus {lines[n]}")
    print(f"{len(rtl)} edges agree")

    # the run must reach every case
    gears = {row[1] for row in expected}
    assert gears == {0, 1, 2, 3}, gears
    assert any(row[2] for row in expected), "never locked"
    assert any(row[3] for row in expected), "never on a rail"
    assert {row[0] for row in expected} >= {0, 255}, "clamps not reached"
    assert logic.losses >= 1, "no loss of lock"


def test_reset_leaves_no_unknown_output(tmp_path):
    output = compile_and_run("tb_reset", "tb_reset.sv", tmp_path)
    assert "tb_reset: PASS" in output

#!/usr/bin/env python3
"""Behavioural loop run against the phase-domain model"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant, sequencer  # noqa: E402
from model import run as loop_run  # noqa: E402
from model.blocks import F_TARGET_HZ  # noqa: E402
from model.filter import Registers, fixed  # noqa: E402

DECK = ROOT / "benches" / "loop_behavioural.sp"
# packages first, since Icarus reads them before their users
RTL = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name))
TREF = 10e-9
TRELEASE = 25e-9
TRUN = 65e-9
# Behavioural DCO of the deck: the target at code C0, and STEP_HZ a code
C0 = 100.25
STEP_HZ = -210e3

# Integrator start for a 0.3 percent slow DCO
SLOW_CODE = C0 + 0.003 * F_TARGET_HZ / -STEP_HZ

CASES = {
    "short": dict(cycles=20, start_gear=2, load=fixed(C0), phase_ps=8.0, exact=True),
    "long": dict(cycles=300, start_gear=0, load=fixed(SLOW_CODE), phase_ps=8.0, exact=False),
}


class BenchError(RuntimeError):
    pass


def compile_logic(folder, case):
    command = ["iverilog", "-g2012", "-o", str(folder / "pll_cosim.vvp"), "-s", "pll_cosim",
               f"-Ppll_cosim.INTEG_LOAD={case['load']}",
               f"-Ppll_cosim.START_GEAR={case['start_gear']}",
               "-Ppll_cosim.FALLBACK=0", *map(str, RTL)]
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    subprocess.run(command, check=True, timeout=120)


def simulate(folder, tstop, first_edge, tag):
    (folder / "params.inc").write_text(
        f".param tstop={tstop:.6e} refphase={reference_phase(first_edge):.12f} "
        f"trelease={TRELEASE:.6e} trun={TRUN:.6e}\n")
    log = folder / f"{tag}.log"
    print(f"ngspice {tag}: {tstop * 1e9:.0f} ns in {folder}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text()
    if result.returncode != 0 or "Time or Step" not in text:
        raise BenchError(f"ngspice failed, see {log}")
    return parse_events(text)


def parse_events(text):
    """Return node names and rows of (time, states) from eprint's table."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "Time or Step")
    names = []
    i = start + 1
    while lines[i].strip():
        names.append(lines[i].strip())
        i += 1
    rows = []
    for line in lines[i:]:
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        rows.append((time, [f[0] for f in fields[1:]]))
    if not rows:
        raise BenchError("no event rows in the ngspice output")
    return names, rows


class Trace:
    def __init__(self, names, rows):
        self.times = np.array([t for t, _ in rows])
        self.states = {n: [r[k] for _, r in rows] for k, n in enumerate(names)}

    def rising(self, node):
        s = self.states[node]
        return np.array([self.times[k] for k in range(1, len(s)) if s[k - 1] == "0" and s[k] == "1"])

    def value(self, node, time):
        """Return the state of node just before time."""
        k = np.searchsorted(self.times, time, side="left") - 1
        return self.states[node][k]

    def code(self, time):
        cells = [self.value(f"fcell_n{c}", time) for c in range(15)]
        bits = [self.value(f"fine_n{b}", time) for b in range(4)]
        if any(b not in "01" for b in cells + bits):
            raise BenchError(f"unknown fine bit at {time * 1e9:.3f} ns")
        return 16 * sum(1 - int(c) for c in cells) + sum((1 - int(b)) << k for k, b in enumerate(bits))

    def gear(self, time):
        return int(self.value("gear1", time)) * 2 + int(self.value("gear0", time))


def reference_phase(first_edge):
    """Return d_osc's init_phase in degrees for a first rising edge at first_edge."""
    return 360.0 * ((0.5 - first_edge / TREF) % 1.0)


def run_case(name, case, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(DECK, folder / DECK.name)
    compile_logic(folder, case)

    # place the reference edge whose decision the loop uses first
    trace = Trace(*simulate(folder, TRUN - 1e-9, 2.5e-9, "calibrate"))
    div = trace.rising("div")
    target = div[div < TRUN - 2e-9][-1] - case["phase_ps"] * 1e-12
    first = target % TREF

    tstop = TRUN + (case["cycles"] + 2) * TREF
    trace = Trace(*simulate(folder, tstop, first, "run"))
    ref = trace.rising("ref")
    div = trace.rising("div")
    start_index = int(np.argmin(abs(ref - target)))
    if abs(ref[start_index] - target) > 1e-15:
        raise BenchError(f"reference edge at {ref[start_index]:.6e}, not {target:.6e}")
    if len(ref) < start_index + case["cycles"] + 2:
        raise BenchError("too few reference edges")

    records = []
    for n in range(case["cycles"]):
        edge = ref[start_index + n]
        phase = (div[np.argmin(abs(div - edge))] - edge) * 1e12
        dec = trace.value("dec", ref[start_index + n + 1])
        probe = edge + TREF / 2
        records.append(dict(phase=phase, dec=int(dec), code=trace.code(probe),
                            gear=trace.gear(probe), locked=int(trace.value("locked", probe))))

    # model from the same start
    controller = sequencer.Filter(Registers(start_gear=case["start_gear"]), integ=case["load"])
    model = loop_run.simulate(controller, plant.ideal_plant(STEP_HZ, centre=C0), case["cycles"], records[0]["phase"])
    expected = [dict(phase=phase, dec=dec, code=code, gear=gear)
                for phase, dec, code, gear in zip(model.phase, model.dec, model.code, model.gear)]
    return records, expected


def report(name, case, records, expected):
    failures = []
    print(f"\ncase {name}: cycle, phase error (ngspice, model, difference in ps), decision, code, gear")
    for n, (r, m) in enumerate(zip(records, expected)):
        print(f"{n:4d} {r['phase']:9.3f} {m['phase']:9.3f} {r['phase'] - m['phase']:8.4f}"
              f"   {r['dec']} {m['dec']}   {r['code']:3d} {m['code']:3d}   {r['gear']} {m['gear']}")
    phases = np.array([r["phase"] for r in records])
    model_phases = np.array([m["phase"] for m in expected])
    difference = np.max(abs(phases - model_phases))
    codes = [r["code"] for r in records]

    # outputs must move and follow the detector
    if len(set(codes)) < 2:
        failures.append("fine code never moved")
    for n, r in enumerate(records):
        if r["dec"] != int(r["phase"] > 0):
            failures.append(f"cycle {n}: decision {r['dec']} against phase {r['phase']:.3f} ps")
    differ = [n for n, (r, m) in enumerate(zip(records, expected))
              if (r["dec"], r["code"], r["gear"]) != (m["dec"], m["code"], m["gear"])]
    if differ and case["exact"]:
        failures.append(f"decisions, codes or gears differ from the model from cycle {differ[0]}")
    if not case["exact"] and len({r["gear"] for r in records}) < 4:
        failures.append("not every gear acted")
    if abs(phases[0] - case["phase_ps"]) > 0.01:
        failures.append(f"start phase {phases[0]:.4f} ps")

    print(f"{name}_start_phase_ps = {phases[0]:.4f}")
    print(f"{name}_mean_phase_last8_ps = {phases[-8:].mean():.4f}")
    print(f"{name}_model_mean_phase_last8_ps = {model_phases[-8:].mean():.4f}")
    print(f"{name}_max_phase_difference_ps = {difference:.4f}")
    print(f"{name}_first_model_divergence_cycle = {differ[0] if differ else -1}")
    print(f"{name}_gears_seen = {len({r['gear'] for r in records})}")
    print(f"{name}_locked_cycles = {sum(r['locked'] for r in records)}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", choices=[*CASES, "all"], default="all")
    parser.add_argument("--folder", type=Path, default=Path("/tmp/rtl/behavioural"))
    args = parser.parse_args()
    names = list(CASES) if args.case == "all" else [args.case]
    failures = []
    for name in names:
        try:
            records, expected = run_case(name, CASES[name], args.folder / name)
        except (BenchError, subprocess.SubprocessError, OSError) as error:
            failures.append(f"{name}: {error}")
            continue
        failures += [f"{name}: {f}" for f in report(name, CASES[name], records, expected)]
    for f in failures:
        print(f"FAIL {f}")
    print("behavioural loop: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

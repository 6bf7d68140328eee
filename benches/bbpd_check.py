#!/usr/bin/env python3
"""Detector offset, decision and delay bench"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bbpll import corners  # noqa: E402
from bbpd_measure import crossings, decisions, offset_from_sweep, window_from_resolution  # noqa: E402

PERIOD = 10e-9
START = 1e-9
EDGE = 100e-12


def deck_text(header, vdd, source_delays, tmax, netlist=os.path.join(ROOT, "circuits", "bbpd.sp")):
    """Return a deck with one ref cycle for each div delay, plus one warm-up cycle."""
    delays = [2e-9] + list(source_delays)
    cycles = len(delays)
    stop = START + (cycles + 0.5) * PERIOD

    # div source: one rising edge a cycle, 50% duty
    points = ["0 0"]
    for k, d in enumerate(delays):
        rise = START + k * PERIOD + d
        fall = rise + PERIOD / 2
        points += [f"{rise:.15e} 0", f"{rise + EDGE:.15e} {vdd}",
                   f"{fall:.15e} {vdd}", f"{fall + EDGE:.15e} 0"]
    pwl = " ".join(points)

    return f"""* Detector sweep
{header}
.include {corners.kit_cells()}
.include {netlist}

* supplies, detector and refbuf apart from the bench drivers
vpd vpd 0 {vdd}
vaux vaux 0 {vdd}

* reference: 50 ohm, 100 ps edges, kit clkbuf_4 as refbuf
vrefsrc refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rref refsrc refin 50
xrefbuf refin 0 0 vpd vpd ref sky130_fd_sc_hd__clkbuf_4
* logic flops' clock pins on ref, about 20 fF (estimate)
xlogic ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* divided clock: 50 ohm and a kit inverter pair, about 40 ps edges like the divider
vdivsrc divsrc 0 pwl({pwl})
rdiv divsrc divin 50
xdiv1 divin 0 0 vaux vaux divm sky130_fd_sc_hd__inv_1
xdiv2 divm 0 0 vaux vaux div sky130_fd_sc_hd__inv_2

xdut ref div dec vpd 0 bbpd

* next stage on dec, one logic input
xload dec 0 0 vaux vaux decb sky130_fd_sc_hd__inv_1

.options method=trap
.tran 1p {stop:.6e} 0 {tmax:.3e}
.control
set num_threads=1
save v(ref) v(div) v(dec) v(xdut.op) v(xdut.on) i(vpd)
run
set wr_singlescale
set wr_vecnames
wrdata out.txt v(ref) v(div) v(dec) v(xdut.op) v(xdut.on) i(vpd)
quit
.endc
.end
"""


def run_deck(text, folder, name):
    """Run one deck in its own folder and return its columns by name."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    out = os.path.join(folder, "out.txt")
    if os.path.exists(out):
        os.remove(out)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    with open(out) as f:
        names = f.readline().split()
    data = np.loadtxt(out, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}, cpu


def measure(columns, vdd):
    """Pin delays, decisions and timing for every cycle after the warm-up."""
    t = columns["time"]
    half = vdd / 2
    ref_up = crossings(t, columns["v(ref)"], half, rising=True)
    ref_down = crossings(t, columns["v(ref)"], half, rising=False)
    div_up = crossings(t, columns["v(div)"], half, rising=True)
    return decisions(t, columns["v(dec)"], columns["v(xdut.op)"], columns["v(xdut.on)"],
                     ref_up, ref_down, div_up, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "0")))
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--tmax", type=float, default=1e-12)
    parser.add_argument("--span", type=float, default=5e-12, help="coarse sweep reaches +/-span")
    parser.add_argument("--step", type=float, default=0.5e-12, help="coarse sweep step")
    parser.add_argument("--fine-step", type=float, default=0.05e-12)
    parser.add_argument("--fine-count", type=int, default=10, help="fine points each side")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "/tmp/bbpd/check"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuits", "bbpd.sp"))
    args = parser.parse_args()

    mismatch = args.mismatch or args.seed > 0
    header = corners.header(args.corner, mismatch=mismatch, seed=max(args.seed, 1))
    vdd = corners.CORNERS[args.corner]["vdd"]
    folder = os.path.join(args.dir, f"{args.corner}_{'mm' if mismatch else 'nom'}_{args.seed}")
    cpu_total = 0.0

    # find the skew of the two bench drivers
    print(f"bbpd: {args.corner} seed {args.seed}, calibrating drivers", flush=True)
    cols, cpu = run_deck(deck_text(header, vdd, [0.0, 0.0], args.tmax, args.netlist), folder, "calibrate")
    cpu_total += cpu
    skew = np.mean([c["delay"] for c in measure(cols, vdd)])
    print(f"bbpd: driver skew {skew * 1e12:.2f} ps", flush=True)

    # coarse sweep, -5 to +5 ps in 0.5 ps steps unless told
    count = int(round(args.span / args.step))
    coarse = np.arange(-count, count + 1) * args.step
    cols, cpu = run_deck(deck_text(header, vdd, coarse - skew, args.tmax, args.netlist), folder, "coarse")
    cpu_total += cpu
    cycles = measure(cols, vdd)
    print(f"bbpd: coarse sweep took {cpu:.1f} s of CPU", flush=True)
    for c in cycles:
        print(f"  delay {c['delay'] * 1e12:7.3f} ps  dec {int(c['dec'])}  resolve {c['resolve'] * 1e12:7.1f} ps")
    centre = offset_from_sweep([c["delay"] for c in cycles], [c["dec"] for c in cycles])

    # fine sweep about the coarse centre
    # Alternate the sides so that each decision follows one of the other sign, to expose hysteresis.
    steps = np.arange(-args.fine_count, args.fine_count + 1)
    steps = steps[np.argsort(np.abs(steps) * 2 - (steps > 0), kind="stable")][::-1]
    fine = centre + steps * args.fine_step
    cols, cpu = run_deck(deck_text(header, vdd, fine - skew, args.tmax, args.netlist), folder, "fine")
    cpu_total += cpu
    fine_cycles = measure(cols, vdd)
    print(f"bbpd: fine sweep took {cpu:.1f} s of CPU", flush=True)
    for c in fine_cycles:
        print(f"  delay {c['delay'] * 1e12:7.3f} ps  dec {int(c['dec'])}  resolve {c['resolve'] * 1e12:7.1f} ps")
    offset = offset_from_sweep([c["delay"] for c in fine_cycles], [c["dec"] for c in fine_cycles])

    # correctness at +/-1 ps about zero
    everything = cycles + fine_cycles
    wrong = [c for c in everything if abs(c["delay"]) >= 1e-12 and c["dec"] != (c["delay"] > 0)]

    # resolution time against distance from the offset
    tau, window = window_from_resolution(
        [c["delay"] - offset for c in everything], [c["resolve"] for c in everything],
        PERIOD / 2)

    clk_to_dec = [c["clk_to_dec"] for c in everything if c["clk_to_dec"] is not None]
    power = -np.mean(cols["i(vpd)"]) * vdd
    print(f"bbpd.offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"bbpd.offset_signed_ps = {offset * 1e12:.3f}")
    print(f"bbpd.wrong_beyond_1ps = {len(wrong)}")
    print(f"bbpd.tau_ps = {tau * 1e12:.2f}")
    print(f"bbpd.window_ps = {window * 1e12:.3g}")
    if clk_to_dec:
        print(f"bbpd.clk_to_dec_ps = {max(clk_to_dec) * 1e12:.1f}")
    print(f"bbpd.power_uw = {power * 1e6:.1f}")
    print(f"bbpd.cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()

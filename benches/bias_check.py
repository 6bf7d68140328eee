#!/usr/bin/env python3
"""Bias block bench"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from bbpll.corners import CORNERS, header  # noqa: E402

RAMP = 10e-6
EN_FALL = 25e-6
EN_RISE = 35e-6
STOP = 50e-6
SETTLE = 0.02
OP_NAMES = ["itail", "ibias", "vbp", "vct", "vref"]


def log(msg):
    print(f"bias_check: {msg}", file=sys.stderr, flush=True)


def deck(corner, tail_units, out_file):
    vdd = CORNERS[corner]["vdd"]
    t = {"r": RAMP, "f": EN_FALL, "f2": EN_FALL + 100e-12, "r2": EN_RISE + 100e-12}
    return f"""* Bias block bench
{header(corner)}
.include {os.path.join(REPO, 'circuits', 'bias.sp')}

* supplies, the tail on its own source to read its current
vbias vdd 0 dc {vdd} pwl(0 0 {t['r']:.6g} {vdd})
vtail vddt 0 dc {vdd} pwl(0 0 {t['r']:.6g} {vdd})

* enable follows the supply, then steps low and high through 50 ohm
ven enr 0 dc {vdd} pwl(0 0 {t['r']:.6g} {vdd} {t['f']:.6g} {vdd} {t['f2']:.6g} 0 {EN_RISE:.6g} 0 {t['r2']:.6g} {vdd})
ren enr en 50

xbias en vbp vref vdd 0 bias

* DCO tail, unit sky130_fd_pr__pfet_01v8 W=5 L=1
xtail ct vbp vddt vddt sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={tail_units}
* stand-in for the pair's common mode: diode-connected lvt, 4 mA near 0.7 V
xpair ct ct 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
* gate wiring of the tail, estimated
cvbp vbp 0 0.1p

.control
set num_threads=1
set wr_singlescale
option method=trap
op
let itail=-i(vtail)
let ibias=-i(vbias)
let vbp=v(vbp)
let vct=v(ct)
let vref=v(vref)
print itail ibias vbp vct vref
tran 1n {STOP:.6g} 0 1n
let itail=-i(vtail)
let ibias=-i(vbias)
linearize
wrdata {out_file} itail ibias v(vbp) v(en)
.endc
.end
"""


def parse_op(text):
    values = {}
    for name in OP_NAMES:
        m = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise RuntimeError(f"operating point {name} missing from the ngspice output")
        values[name] = float(m.group(1))
    return values


def settle_time(t, x, start, stop, final, tol):
    """Time from start until x enters final +- tol*|final| and stays there until stop."""
    outside = np.nonzero((t >= start) & (t < stop) & (np.abs(x - final) > tol * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise RuntimeError("never settled")
    return t[last + 1] - start


def fall_time(t, x, start, stop, level):
    """Time from start until x falls below level and stays there until stop."""
    above = np.nonzero((t >= start) & (t < stop) & (x > level))[0]
    if len(above) == 0:
        return 0.0
    if above[-1] + 1 >= len(t):
        raise RuntimeError("never fell")
    return t[above[-1] + 1] - start


def run(corner, tail_units, run_dir):
    data = os.path.join(run_dir, f"bias_{corner}_{tail_units}.dat")
    path = os.path.join(run_dir, f"bias_{corner}_{tail_units}.sp")
    with open(path, "w") as f:
        f.write(deck(corner, tail_units, data))
    start = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "simulation(s) aborted" in text:
        raise RuntimeError(f"ngspice failed at {corner}:\n{text[-2000:]}")
    op = parse_op(result.stdout)
    raw = np.loadtxt(data, ndmin=2)
    t, itail, ibias = raw[:, 0], raw[:, 1], raw[:, 2]
    # Read the settled values just before the enable falls and at the end
    on1 = (t > EN_FALL - 2e-6) & (t < EN_FALL - 0.1e-6)
    on2 = t > STOP - 2e-6
    final1 = float(np.mean(itail[on1]))
    final2 = float(np.mean(itail[on2]))
    out = {
        "itail_ma": op["itail"] * 1e3,
        "ibias_ua": op["ibias"] * 1e6,
        "pbias_mw": op["ibias"] * CORNERS[corner]["vdd"] * 1e3,
        "vbp": op["vbp"],
        "vct": op["vct"],
        "vref": op["vref"],
        "itail_tran_ma": final2 * 1e3,
        "power_on_us": settle_time(t, itail, 0, EN_FALL, final1, SETTLE) * 1e6,
        "enable_us": settle_time(t, itail, EN_RISE, STOP, final2, SETTLE) * 1e6,
        "disable_us": fall_time(t, itail, EN_FALL, EN_RISE, 0.01 * final1) * 1e6,
        "itail_off_ua": float(np.max(itail[(t > EN_RISE - 2e-6) & (t < EN_RISE)])) * 1e6,
        "ibias_off_ua": float(np.max(ibias[(t > EN_RISE - 2e-6) & (t < EN_RISE)])) * 1e6,
        "cpu_s": time.time() - start,
    }
    if abs(final1 - final2) > SETTLE * final1 or abs(final2 - op["itail"]) > SETTLE * op["itail"]:
        raise RuntimeError(f"tail current differs between .op and transient at {corner}")
    return out


def main():
    parser = argparse.ArgumentParser(description="Operating point and start-up of the bias block.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--tail-units", type=int, default=160)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    run_dir = args.run_dir or tempfile.mkdtemp(prefix="bias-", dir="/tmp")
    os.makedirs(run_dir, exist_ok=True)
    log(f"{len(corners)} corners, {args.tail_units} tail units, runs in {run_dir}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(corners, pool.map(lambda c: run(c, args.tail_units, run_dir), corners)))
    for corner in corners:
        for name, value in results[corner].items():
            print(f"{corner}.{name} = {value:.4g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""DCO tuning bench"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from bbpll.corners import header, kit_cells  # noqa: E402

BLOCKS = ["dco_core", "coarse_bank", "fine_bank", "coil", "cml2cmos", "bias"]
NAMES = ["freq", "idd", "vdiff_max", "vdiff_min", "vcm", "ict"]


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def deck(corner, coarse, fine, stop_ns=10.0, window_ns=4.0, seed=1):
    lines = ["* DCO tuning bench", header(corner, seed=seed)]
    lines += [f".include {kit_cells()}"]
    lines += [f".include {os.path.join(REPO, 'circuits', b + '.sp')}" for b in BLOCKS]
    lines += ["""
* supplies, the core on its own source
vcore vddcore 0 {vdd}
vaux vdd 0 {vdd}

* tail bias
xbias vddcore vbp vref vddcore 0 bias

* core and coil
xcore tankp tankn ct vbp c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 vddcore 0 dco_core
xcoil tankp tankn ct 0 coil
vctsense ct ctc 0

* output buffers with their loads, the divider's clock input estimated as one clkbuf_4
xbufadc tankp tankn adc vdd 0 cml2cmos
xadc adc 0 0 vdd vdd adcbuf sky130_fd_sc_hd__clkbuf_8
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbufdiv tankp tankn dclk vdd 0 cml2cmos
xdivin dclk 0 0 vdd vdd divbuf sky130_fd_sc_hd__clkbuf_4
"""]
    # drive each bank bit through one kit inverter from its complement
    lines.append("* bank drivers")
    for name, width, code in (("c", 5, coarse), ("f", 8, fine)):
        for k, b in zip(reversed(range(width)), bits(code, width)):
            level = "0" if b else "{vdd}"
            lines.append(f"v{name}n{k} {name}n{k} 0 {level}")
            lines.append(f"xd{name}{k} {name}n{k} 0 0 vdd vdd {name}{k} sky130_fd_sc_hd__inv_2")
    lines.append("")
    start = stop_ns - window_ns
    lines += [f"""* kick the tank
.ic v(tankp)=0.715 v(tankn)=0.585

.control
set num_threads=1
option method=trap
tran 1p {stop_ns}n 0 1p
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 td={start}n
meas tran tb when vd=0 rise=11 td={start}n
let freq = 10/(tb-ta)
meas tran idd avg i(vcore) from={start}n to={stop_ns}n
meas tran ict avg i(vctsense) from={start}n to={stop_ns}n
meas tran vdiff_max max vd from={start}n to={stop_ns}n
meas tran vdiff_min min vd from={start}n to={stop_ns}n
let vc = (v(tankp)+v(tankn))/2
meas tran vcm avg vc from={start}n to={stop_ns}n
echo RESULT freq = $&freq
echo RESULT idd = $&idd
echo RESULT ict = $&ict
echo RESULT vdiff_max = $&vdiff_max
echo RESULT vdiff_min = $&vdiff_min
echo RESULT vcm = $&vcm
.endc
.end
"""]
    return "\n".join(lines)


def parse(text):
    values = {}
    for name, value in re.findall(r"^RESULT (\w+) = (\S+)", text, re.M):
        values[name] = float(value)
    if re.search(r"^\w+\s*=?\s*failed", text, re.M | re.I) or set(values) != set(NAMES):
        raise RuntimeError("a measurement failed")
    if not (ta := re.search(r"^ta\s+=\s+(\S+)", text, re.M)) or not (tb := re.search(r"^tb\s+=\s+(\S+)", text, re.M)):
        raise RuntimeError("zero crossings missing")
    return values


def run(corner, coarse, fine, folder, stop_ns=10.0):
    tag = f"{corner}_c{coarse}_f{fine}"
    path = os.path.join(folder, tag + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, coarse, fine, stop_ns=stop_ns))
    log = os.path.join(folder, tag + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        _, _, usage = os.wait4(process.pid, 0)
    with open(log) as handle:
        text = handle.read()
    try:
        values = parse(text)
    except RuntimeError as error:
        print(f"{tag}: {error}, see {tag}.log", flush=True)
        return tag, None
    values["cpu"] = usage.ru_utime + usage.ru_stime
    print(f"{tag}: {values['freq']/1e9:.5f} GHz, {-values['idd']*1e3:.2f} mA, "
          f"swing {values['vdiff_max']:.3f}/{values['vdiff_min']:.3f} V, cm {values['vcm']:.3f} V, "
          f"{values['cpu']:.0f} s CPU", flush=True)
    return tag, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--coarse", default="0,16,31")
    parser.add_argument("--fine", default="0,128,255")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--stop", type=float, default=10.0)
    parser.add_argument("--folder", default="/tmp/dco/tune")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    cases = [(c, int(a), int(b)) for c in args.corners.split(",")
             for a in args.coarse.split(",") for b in args.fine.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, args.folder, args.stop), cases))
    failed = [tag for tag, values in results if values is None]
    if failed:
        sys.exit(f"failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()

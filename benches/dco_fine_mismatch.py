#!/usr/bin/env python3
"""Fine bank major carry under mismatch"""

import math
import os
import re
import statistics
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from bbpll.corners import header  # noqa: E402

FOLDER = "/tmp/dco/mismatch"
FREQ = 3.2e9


def deck(seed, vcm):
    gates = " ".join(f"g{k}" for k in reversed(range(8)))
    lines = ["* Fine bank carry under mismatch", header("tt", mismatch=True, seed=seed),
             f".include {os.path.join(REPO, 'circuits', 'fine_bank.sp')}",
             "vdd vdd 0 {vdd}",
             f"vp p 0 dc {vcm} ac 0.5", f"vn n 0 dc {vcm} ac 0.5 180",
             f"xfb p n {gates} vdd 0 fine_bank"]
    lines += [f"vg{k} g{k} 0 0" for k in range(8)]
    lines += [".control", "set num_threads=1"]
    # code 127, then code 128
    lines += [f"alter vg{k} dc = 1.8" for k in range(7)]
    lines += [f"ac lin 1 {FREQ} {FREQ}", "let c127 = 2*imag(-i(vp))/(2*pi*" + str(FREQ) + ")", "echo C127 $&c127"]
    lines += [f"alter vg{k} dc = 0" for k in range(7)] + ["alter vg7 dc = 1.8"]
    lines += [f"ac lin 1 {FREQ} {FREQ}", "let c128 = 2*imag(-i(vp))/(2*pi*" + str(FREQ) + ")", "echo C128 $&c128"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def carry(seed, vcm=0.65):
    path = os.path.join(FOLDER, f"seed{seed}.sp")
    with open(path, "w") as handle:
        handle.write(deck(seed, vcm))
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=FOLDER)
    text = done.stdout + done.stderr
    low = re.search(r"^C127 (\S+)", text, re.M)
    high = re.search(r"^C128 (\S+)", text, re.M)
    if not low or not high:
        raise RuntimeError(f"seed {seed}: measurement missing")
    return float(high.group(1)) - float(low.group(1))


def main():
    os.makedirs(FOLDER, exist_ok=True)
    steps = []
    for seed in range(1, 11):
        step = carry(seed)
        steps.append(step)
        print(f"seed {seed}: carry 127 to 128 changes {step*1e15:+.3f} fF a side", flush=True)
    mean = statistics.mean(steps)
    sigma = statistics.stdev(steps)
    print(f"mean {mean*1e15:.3f} fF, sigma {sigma*1e15:.3f} fF ({100*sigma/mean:.1f}% of the mean)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Loop bench's lock error over start fractions and start errors"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import spice  # noqa: E402
from model import compare  # noqa: E402
from model import filter as logic_model  # noqa: E402

loop = spice.load_bench("loop")

HELD = re.compile(r"^closed loop from fine (\d+) \+ (\d+)/256")
FINE = re.compile(r"^\s+fine (\d+): ([0-9.]+) GHz")
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def read_log(path):
    """Held code and fraction, fine map, step, threshold and start error that the loop bench printed."""
    held, freqs, values, in_map = None, {}, {}, False
    with open(path) as handle:
        for line in handle:
            if match := HELD.match(line):
                held = (int(match.group(1)), int(match.group(2)))
            elif line.startswith("open loop"):
                in_map = "for the fine map" in line
            elif in_map and (match := FINE.match(line)):
                freqs[int(match.group(1))] = float(match.group(2)) * 1e9
            elif match := VALUE.match(line):
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("fine_step_khz", "threshold_ps", "start_error_ps") if name not in values]
    if held is None or len(freqs) < 2 or missing:
        raise ValueError(f"{path}: no held code, fine map or {', '.join(missing) or 'values'}")
    return held, freqs, -values["fine_step_khz"] * 1e3, values["threshold_ps"], values["start_error_ps"]


def lock_error(fine, fraction, freqs, step, threshold, start):
    """Mean phase error of the last cycles and their swing, model from the bench's start."""
    integ = fine * 256 + fraction
    regs = logic_model.Registers(start_gear=2, integ_load=integ, coarse=0, preset=loop.PRESET)
    regs.kp[2], regs.ki[2] = loop.GEAR2
    record = compare.model_run(regs, integ, freqs, step, threshold, start, loop.CYCLES)
    last = record.phase[-loop.LAST:]
    return abs(float(np.mean(last))), float(np.ptp(last))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="+", help="command.log of a loop bench run")
    parser.add_argument("--starts", default="6.75,9.25", help="start errors scanned, ps")
    args = parser.parse_args()
    low, high = (float(word) for word in args.starts.split(","))
    for path in args.log:
        (fine, fraction), freqs, step, threshold, start = read_log(path)
        own, own_swing = lock_error(fine, fraction, freqs, step, threshold, start)
        grid = np.array([lock_error(fine, f, freqs, step, threshold, s)
                         for f in range(0, 256, 8) for s in np.linspace(low, high, 6)])
        print(f"{path}: fine {fine} + {fraction}/256, start {start:.2f} ps: lock error {own:.2f} ps "
              f"(swing {own_swing:.2f}); over fractions 0 to 248 and starts {low:g} to {high:g} ps: "
              f"{grid[:, 0].min():.2f} to {grid[:, 0].max():.2f} ps, median {np.median(grid[:, 0]):.2f}, "
              f"90 % {np.percentile(grid[:, 0], 90):.2f}, over 2 ps in {np.mean(grid[:, 0] > 2) * 100:.0f} %")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"loop start spread failed: {error}", file=sys.stderr)
        sys.exit(1)

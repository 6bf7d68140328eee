#!/usr/bin/env python3
"""Fine bank elements under mismatch"""

import argparse
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bbpll import spice  # noqa: E402

fine = spice.load_bench("dco_fine")


def cells_with(setting, replace):
    """A copy of the run's cell netlist with some leaf cells taken from other files."""
    path = os.path.join(setting["dir"], "cells_trial.spice")
    with open(path, "w") as handle:
        for cell in spice.LEAF_CELLS:
            source = replace.get(cell, os.path.join(spice.ROOT, "circuits", cell + ".sp"))
            with open(source) as part:
                handle.write(part.read() + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--vcm", type=float, default=0.64)
    parser.add_argument("--amp", type=float, default=0.61)
    parser.add_argument("--freq", type=float, default=3.2e9)
    parser.add_argument("--cm2", type=float, default=0.05, help="common mode at twice the frequency, amplitude in V")
    parser.add_argument("--phase", type=float, default=0.0, help="phase of that common mode in degrees")
    parser.add_argument("--step", type=float, default=340e3, help="nominal unit step in Hz, to express the carries")
    parser.add_argument("--fine-bank", default=None, help="trial netlist of fine_bank")
    parser.add_argument("--drivers", default=None, help="trial netlist of bank_drivers")
    args = parser.parse_args()
    folder = args.folder or os.path.join(spice.ROOT, "build", "runs", "fine", f"mismatch_{args.corner}")
    setting = spice.setting(args.corner, folder)
    replace = {}
    if args.fine_bank:
        replace["fine_bank"] = os.path.abspath(args.fine_bank)
    if args.drivers:
        replace["bank_drivers"] = os.path.abspath(args.drivers)
    if replace:
        setting["netlist"] = cells_with(setting, replace)

    swing = {"vcm": args.vcm, "amp": args.amp, "freq": args.freq, "cm2": args.cm2, "phase": args.phase}
    nominal, cpu = fine.bank_elements(setting, swing)
    unit = nominal["fine0"]
    spice.log("nominal, in units of fine0: cell " + " ".join(f"{nominal[f'fcell{k}'] / unit:.3f}" for k in range(15))
              + ", bits " + " ".join(f"{nominal[f'fine{j}'] / unit:.3f}" for j in range(3, -1, -1)))
    carries = []
    for seed in range(1, args.seeds + 1):
        elements, seconds = fine.bank_elements(setting, swing, seed=seed)
        cpu += seconds
        steps = [fine.step_capacitance(elements, k) / unit * args.step for k in range(15, 255, 16)]
        carries += steps
        spice.log(f"seed {seed}: major carries {min(steps) / 1e3:.1f} to {max(steps) / 1e3:.1f} kHz")
    nominal_carry = fine.step_capacitance(nominal, 15) / unit * args.step
    print(f"unit_ff = {unit * 1e15:.4f}")
    print(f"cell_units = {nominal['fcell0'] / unit:.4f}")
    print(f"carry_nominal_khz = {nominal_carry / 1e3:.1f}")
    if len(carries) > 1:
        print(f"carry_sigma_khz = {statistics.stdev(carries) / 1e3:.1f}")
        print(f"carry_min_khz = {min(carries) / 1e3:.1f}")
        print(f"carry_max_khz = {max(carries) / 1e3:.1f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"fine mismatch bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

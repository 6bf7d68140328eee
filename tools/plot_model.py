#!/usr/bin/env python3
"""Lock transient plot of the model"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import filter as logic_model  # noqa: E402
from model import blocks as block_figures, plant as plants, run, scenarios, sequencer  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def transient(blocks, fallback, phase, sign, cycles, seed=11):
    plant = plants.plant_of(blocks, error=sign * scenarios.START_ERROR)
    registers = logic_model.Registers()
    controller = sequencer.Sequencer(registers, fallback)
    return run.simulate(controller, plant, cycles, phase, np.random.default_rng(seed))


def main():
    parser = argparse.ArgumentParser(description="Draw the model's lock transients")
    parser.add_argument("--blocks", default=os.path.join(ROOT, "tests", "cases", "model_blocks_tt.toml"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "model_lock.png"))
    args = parser.parse_args()
    blocks = block_figures.load(args.blocks)

    print("running the lock transients", flush=True)
    gears = transient(blocks, False, scenarios.START_PHASE_PS, 1.0, 300)
    fallback = transient(blocks, True, scenarios.START_PHASE_PS, 1.0, 1000)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    t = np.arange(len(gears.phase)) * 0.01
    top.plot(t, gears.phase, lw=0.8)
    top.set_ylim(-300, 300)
    top.set_ylabel("phase at detector (ps)")
    top.set_title("with gears, +0.3 % and +156 ps start", fontsize=9)
    for n in np.nonzero(np.diff(gears.gear))[0]:
        top.axvline(t[n + 1], color="grey", lw=0.6, ls=":")
    t = np.arange(len(fallback.phase)) * 0.01
    bottom.plot(t, fallback.phase, lw=0.8)
    bottom.set_ylim(-300, 300)
    bottom.set_ylabel("phase at detector (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_title("fallback with the aided start", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Gear gains against the model's rows"""

import argparse
import os
import sys
import time
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import filter as logic_model  # noqa: E402
from model.filter import fixed  # noqa: E402
from model import blocks as block_figures, gears, plant as plants, report, scenarios  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def reset_gains():
    regs = logic_model.Registers()
    return ",".join(f"{kp / logic_model.ONE:g}/{ki / logic_model.ONE:g}" for kp, ki in zip(regs.kp, regs.ki))


# Kp/Ki of gears 0 to 3, in fine steps
CANDIDATES = {
    "reset": reset_gains(),
    "ki3_64": "16/1,4/0.25,1/0.0625,0.5/0.015625",
    "ki3_32": "16/1,4/0.25,1/0.0625,0.5/0.03125",
    "proposed": "16/1,4/0.25,1.5/0.046875,0.5/0.015625",
    "half": "16/8,4/2,1.5/0.09375,0.5/0.015625",
    "third": "16/5.333,4/1.333,1.5/0.09375,0.5/0.015625",
    "under10": "16/6,4/1.5,1.5/0.046875,0.5/0.015625",
    "eighth": "16/2,8/1,1.5/0.046875,0.5/0.015625",
}


def registers(text, lengths):
    pairs = [item.split("/") for item in text.split(",")]
    if len(pairs) != 4 or any(len(p) != 2 for p in pairs):
        raise ValueError(f"gains {text!r} are not four Kp/Ki pairs")
    return logic_model.Registers(kp=[fixed(float(kp)) for kp, _ in pairs],
                                 ki=[fixed(float(ki)) for _, ki in pairs], length=list(lengths))


def relock_fractions(blocks, regs, count):
    """Relock with the plant's whole map moved by k/8 of a step, which moves the lock code's fraction."""
    original = plants.plant_of
    try:
        for k in range(8):
            def moved(b, error=0.0, noise=None, offset=True, fraction=k / 8):
                plant = original(b, error=error, noise=noise, offset=offset)
                plant.f_hz = plant.f_hz - fraction * abs(plant.step_hz(128))
                return plant
            scenarios.plants.plant_of = moved
            relock = scenarios.relock(blocks, regs, count=count)
            print(f"  fraction {k / 8:.3f}: relock {relock.worst_us:.2f} us worst of {relock.starts}, "
                  f"median {relock.median_us:.2f} us, {relock.losses} losses of lock", flush=True)
    finally:
        scenarios.plants.plant_of = original


def main():
    parser = argparse.ArgumentParser(description="Run the model's rows for candidate gear gains")
    parser.add_argument("--blocks", default=os.path.join(ROOT, "tests", "cases", "model_blocks_tt.toml"))
    parser.add_argument("--gains", default="reset,proposed",
                        help="names of CANDIDATES or Kp/Ki pairs joined by commas and separated by ';'")
    parser.add_argument("--step-khz", type=float, help="replace the fine step of the case")
    parser.add_argument("--offset-ps", type=float, help="replace the detector offset of the case")
    parser.add_argument("--fraction", type=float, default=0.0, help="move the lock code this many steps below 128")
    parser.add_argument("--lengths", default=",".join(str(n) for n in logic_model.Registers().length))
    parser.add_argument("--fallback", action="store_true", help="also run the fallback's lock")
    parser.add_argument("--starts", type=int, default=100)
    parser.add_argument("--rows", action="store_true",
                        help="print the model bench's figures instead, with 200 lock and 100 relock and fallback runs")
    parser.add_argument("--fractions", action="store_true",
                        help="print the relock with the whole map moved by eighths of a step instead")
    args = parser.parse_args()

    blocks = block_figures.load(args.blocks)
    if args.step_khz:
        blocks = replace(blocks, fine_hz=block_figures.budget_case(step_hz=args.step_khz * 1e3).fine_hz)
    if args.offset_ps is not None:
        blocks = replace(blocks, offset_ps=args.offset_ps)
    lengths = [int(x) for x in args.lengths.split(",")]
    plant = plants.plant_of(blocks)
    # lower the map so that the step responses start from a lock code with a fraction
    plant.f_hz = plant.f_hz - args.fraction * abs(plant.step_hz(128))
    print(f"case {args.blocks}, fine step {abs(plant.step_hz(plant.lock_code())) / 1e3:.0f} kHz, "
          f"offset {blocks.offset_ps:g} ps, lengths {lengths}", flush=True)

    for item in args.gains.split(";"):
        names = item.split(",") if all(name in CANDIDATES for name in item.split(",")) else [item]
        for name in names:
            started = time.process_time()
            regs = registers(CANDIDATES.get(name, name), lengths)
            if args.rows:
                out = report.figures(blocks, regs, starts=200, relocks=100, fallback_starts=100)
                print(f"{name}: {CANDIDATES.get(name, name)}, lengths {lengths}", flush=True)
                report.show(out)
                continue
            if args.fractions:
                print(f"{name}: {CANDIDATES.get(name, name)}, lengths {lengths}", flush=True)
                relock_fractions(blocks, regs, args.starts // 2)
                continue
            maps = [gears.gear_map(plant, regs, g) for g in range(4)]
            lock = scenarios.lock(blocks, regs, count=args.starts)
            relock = scenarios.relock(blocks, regs, count=args.starts // 2)
            fallback = scenarios.lock(blocks, regs, fallback=True, count=args.starts // 2) if args.fallback else None
            jitter, _ = scenarios.locked_jitter(blocks, regs)
            steps = [gears.step_response(plant, regs, g) for g in range(4)]
            crossings = " ".join(f"{m.crossover_mhz:4.1f} MHz {m.phase_margin_deg:3.0f} deg" for m in maps)
            print(f"{name}: {CANDIDATES.get(name, name)}", flush=True)
            print(f"  crossover and margin by gear: {crossings}", flush=True)
            print("  8 ps step, last 8 of 20 cycles by gear: "
                  + " ".join(f"{x.error_ps:5.2f} ps mean {x.peak_to_peak_ps:5.2f} ps pp" for x in steps), flush=True)
            print(f"  lock {lock.worst_us:.2f} us worst of {lock.starts} ({lock.unsettled} unsettled, "
                  f"{lock.losses} losses of lock), relock {relock.worst_us:.2f} us worst of {relock.starts} "
                  f"({relock.unsettled} unsettled, {relock.losses} losses of lock, median {relock.median_us:.2f} us), "
                  + (f"fallback lock {fallback.worst_us:.2f} us worst of {fallback.starts}, " if fallback else "")
                  + f"jitter {jitter:.2f} ps, "
                  f"{time.process_time() - started:.1f} s of CPU", flush=True)


if __name__ == "__main__":
    main()

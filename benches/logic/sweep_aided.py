#!/usr/bin/env python3
"""Frequency-aided start of the Python copy over band errors"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

from model.pll_ctrl import AIDED, FRAC, LOCKED, MID, TRACK, PllLogic, Registers  # noqa: E402
from plant import Plant  # noqa: E402


def run(f_top, seed):
    """Cold start in the fallback; return band error, codes and edge counts from the aided start."""
    logic = PllLogic(Registers(integ_load=MID << FRAC, fallback=1))
    plant = Plant(f_top=f_top, coarse_step=0.006, offset_s=1e-12, noise_s=0.3e-12, seed=seed)
    out = logic.outputs()
    aided = track = locked = None
    phases = []
    for n in range(1, 30000):
        dec = plant.detect()
        edges = plant.advance(out.coarse, out.fine, out.div_rst_n, out.preset)
        out = logic.clock(dec, edges)
        phases.append(plant.phase_s)
        if out.state == AIDED and aided is None:
            aided = n
        if out.state == TRACK and aided and track is None:
            track = n
        if out.state == LOCKED and locked is None:
            locked = n
        if locked and n > locked + 300:
            break
    if locked is None:
        raise RuntimeError(f"no lock from f_top {f_top:.4g} Hz")

    # last edge where the 8-edge mean phase is more than 2 ps from its final value
    phase = np.array(phases[aided:]) * 1e12
    mean = np.convolve(phase, np.ones(8) / 8, mode="valid")
    far = np.nonzero(np.abs(mean - phase[-64:].mean()) > 2.0)[0]
    settled = far[-1] + 8 if len(far) else 0
    error = (plant.frequency(out.coarse, MID) / plant.target() - 1) * 100
    return error, logic.aid.load_value >> FRAC, plant.ideal_fine(out.coarse), track - aided, locked - aided, settled


def main():
    print("band error %, corrected code, ideal code, edges of the aided start, to locked, to settled within 2 ps")
    rows = [run(f_top, seed) for f_top in np.linspace(3.38e9, 3.42e9, 9) for seed in (1, 2)]
    for row in sorted(rows):
        print("%+7.3f  %4d  %7.2f  %5d  %5d  %5d" % row)


if __name__ == "__main__":
    main()

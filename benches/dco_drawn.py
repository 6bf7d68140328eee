#!/usr/bin/env python3
"""Drawn DCO band ends"""

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bbpll import measure, spice  # noqa: E402

# Runs of the deck: every capacitor off, then every one on
PAIRS = [(0, 0), (31, 255)]
# Output range that the two band ends must cover
F_TOP = 3.28e9
F_BOTTOM = 3.12e9
RUN_LOG = "run.log"
TANK = "dco_drawn_tank_{}.txt"
SETTLE_LINE = re.compile(r"^SETTLE ([0-9.eE+-]+)\s*$", re.M)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)

coarse = spice.load_bench("dco_coarse")


def band_end(time, vd, settle):
    """Frequency of a band end and its uncertainty, in Hz.

    The coarse bench's settling fit gives the frequency where it holds. Where the switch nodes
    are still drifting at the window's end the fit's time constant runs out of its range; the
    band end is then the last cycle's frequency, and the spread of the window's later half is its
    uncertainty, which the margin takes on its worse side.
    """
    try:
        frequency, tau, residual = coarse.settled_frequency(time, vd, settle)
        return frequency, 0.0, f"settling {tau * 1e9:.2f} ns, fit within {residual / 1e3:.1f} kHz"
    except coarse.BenchError as error:
        if "end of its range" not in str(error):
            raise
    edges = measure.tank_crossings(time, vd, "rise")
    edges = edges[edges > settle]
    cycles = 1 / np.diff(edges)
    later = cycles[cycles.size // 2:]
    if later.size < 3 or not np.all((cycles > 2e9) & (cycles < 5e9)):
        raise coarse.BenchError("too few tank cycles for a band end without the settling fit")
    spread = float(later.max() - later.min())
    return float(cycles[-1]), spread, f"no settling fit, last cycle, {spread / 1e3:.1f} kHz of drift counted"


def margins(f_high, f_low, spread_high=0.0, spread_low=0.0):
    """Margin of each band end beyond the output range, less each end's uncertainty, and the least, in Hz."""
    top = f_high - spread_high - F_TOP
    bottom = F_BOTTOM - f_low - spread_low
    if not f_high > f_low:
        raise coarse.BenchError(f"every capacitor off gives {f_high / 1e9:.4f} GHz, "
                                f"not above {f_low / 1e9:.4f} GHz with every one on")
    return {"top": top, "bottom": bottom, "band": min(top, bottom)}


def analysis_cpu(text, runs):
    times = [float(value) for value in ANALYSIS_TIME.findall(text)]
    if len(times) != runs:
        raise coarse.BenchError(f"{len(times)} analysis times for {runs} runs")
    return sum(times)


def figures(folder):
    """Band ends, margins and CPU from the deck's log and waveforms in a run folder."""
    log_path = os.path.join(folder, RUN_LOG)
    if not os.path.exists(log_path):
        raise coarse.BenchError(f"no deck output {log_path}")
    with open(log_path) as handle:
        text = handle.read()
    runs = coarse.parse_log(text, PAIRS)
    settle = SETTLE_LINE.findall(text)
    if len(settle) != 1 or not 0 < float(settle[0]) < 3e-9:
        raise coarse.BenchError("the log gives no single start of the settling fit")
    settle = float(settle[0])
    for k, (pair, values) in enumerate(zip(PAIRS, runs)):
        waves = measure.read_wrdata(os.path.join(folder, TANK.format(k)))
        values["freq"], values["spread"], how = band_end(waves["time"], waves["vd"], settle)
        spice.log(f"coarse {pair[0]:2d} fine {pair[1]:3d}  {values['freq'] / 1e9:.5f} GHz  "
                  f"tank {values['tank_min']:.3f} to {values['tank_max']:.3f} V  {how}")
    result = margins(runs[0]["freq"], runs[1]["freq"], runs[0]["spread"], runs[1]["spread"])
    result.update(f_high=runs[0]["freq"], f_low=runs[1]["freq"], cpu=analysis_cpu(text, len(PAIRS)),
                  current_high=-runs[0]["core_current"], current_low=-runs[1]["core_current"])
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None, help="run folder, when run by hand")
    args = parser.parse_args()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("dco_drawn: needs SIGNOFF_DIR or --dir")
    result = figures(folder)
    print(f"f_high_ghz = {result['f_high'] / 1e9:.5f}")
    print(f"f_low_ghz = {result['f_low'] / 1e9:.5f}")
    print(f"top_margin_mhz = {result['top'] / 1e6:.2f}")
    print(f"bottom_margin_mhz = {result['bottom'] / 1e6:.2f}")
    print(f"band_margin_mhz = {result['band'] / 1e6:.2f}")
    print(f"core_current_high_ma = {result['current_high'] * 1e3:.3f}")
    print(f"core_current_low_ma = {result['current_low'] * 1e3:.3f}")
    print(f"cpu_s = {result['cpu']:.1f}", flush=True)


if __name__ == "__main__":
    spice.main_guard(main)

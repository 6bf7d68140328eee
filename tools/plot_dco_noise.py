#!/usr/bin/env python3
"""DCO phase noise by source, plotted from the noise bench's summary"""

import argparse
import json
import math
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = {"tail": "tab:red", "bias": "tab:brown", "pair": "tab:blue", "coil": "tab:green", "banks": "tab:purple",
           "buffers": "tab:orange", "other": "tab:gray"}


def curves(summary, offsets):
    """Each source's L(f) in dBc/Hz: white falls as 1/f^2, flicker as 1/f^(2+slope) with its own slope."""
    base = summary["offset_hz"]
    found = {}
    total = np.zeros_like(offsets)
    for group, part in summary["parts"].items():
        power = part["white"] * (base / offsets) ** 2 + part["flicker"] * (base / offsets) ** (2 + part["slope"])
        if power.max() <= 0:
            continue
        found[group] = 10 * np.log10(power)
        total += power
    found["total"] = 10 * np.log10(total)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summary", help="summary.json from benches/dco_noise.py")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "dco_noise_by_source.png"))
    parser.add_argument("--limit", type=float, default=-105.0)
    args = parser.parse_args()
    with open(args.summary) as handle:
        summary = json.load(handle)
    # the slopes come from 100 kHz and 1 MHz, so the plot starts at 100 kHz
    offsets = np.logspace(5, 8, 61)
    found = curves(summary, offsets)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for group, level in found.items():
        if group == "total":
            continue
        if level.max() < -200:
            continue
        axes.semilogx(offsets, level, color=COLOURS.get(group, "black"), label=group)
    axes.semilogx(offsets, found["total"], color="black", linewidth=2, label="total")
    axes.plot([summary["offset_hz"]], [args.limit], marker="v", color="black", linestyle="none",
              label=f"limit {args.limit:.0f} dBc/Hz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(math.floor(found["total"].min() / 10) * 10 - 30, math.ceil(found["total"].max() / 10) * 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"DCO phase noise by source, schematic, {summary['corner']}, "
                   f"{summary['f0_hz']/1e9:.3f} GHz (estimate)", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

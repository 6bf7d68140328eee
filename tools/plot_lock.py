#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the loop bench's phase error against reference cycle")
    parser.add_argument("table", help="phase_errors.csv written by benches/loop.py")
    parser.add_argument("image")
    parser.add_argument("--title", default="Transistor loop at tt, schematic")
    args = parser.parse_args()

    with open(args.table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{args.table}: no rows")
    cycles = [int(row["cycle"]) for row in rows]
    measured = [float(row["phase_error_ps"]) for row in rows]
    model = [float(row["model_ps"]) for row in rows]

    print(f"plotting {len(rows)} cycles from {args.table}")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhspan(-2, 2, color="0.9", label="±2 ps")
    axes.plot(cycles, measured, "o-", label="transistor loop")
    axes.plot(cycles, model, "s--", markersize=4, label="model, same start")
    axes.axvline(len(cycles) - 8 - 0.5, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error at detector (ps)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.image, metadata={"Software": "tools/plot_lock.py", "Description": f"generated from {args.table}"})
    print(f"wrote {args.image}")


if __name__ == "__main__":
    main()

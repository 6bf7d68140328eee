#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """Cycles, phase errors and codes of the loop and the model; the loop's last code may be blank."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    try:
        table = {
            "cycle": [int(row["cycle"]) for row in rows],
            "measured": [float(row["phase_error_ps"]) for row in rows],
            "model": [float(row["model_ps"]) for row in rows],
            "code": [int(row["code"]) if row["code"] else None for row in rows],
            "model_code": [int(row["model_code"]) for row in rows],
        }
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: missing or garbled column ({error})")
    return table


def main():
    parser = argparse.ArgumentParser(description="plot the loop bench's phase error and fine code against reference cycle")
    parser.add_argument("table", help="phase_errors.csv written by benches/loop.py")
    parser.add_argument("image")
    parser.add_argument("--title", default="Transistor loop at tt (schematic) and the model")
    args = parser.parse_args()

    table = read_table(args.table)
    cycles = table["cycle"]
    print(f"plotting {len(cycles)} cycles from {args.table}")
    figure, (phase_axes, code_axes) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                                   gridspec_kw={"height_ratios": [2.2, 1]})
    phase_axes.axhspan(-2, 2, color="0.9", label="±2 ps")
    phase_axes.plot(cycles, table["measured"], "o-", label="transistor loop")
    phase_axes.plot(cycles, table["model"], "s--", markersize=4, label="model, same start and fine map")
    for axes in (phase_axes, code_axes):
        axes.axvline(len(cycles) - 8 - 0.5, color="0.5", linewidth=0.8)
        axes.grid(alpha=0.3)
    phase_axes.set_ylabel("phase error at detector (ps)")
    phase_axes.set_title(args.title, fontsize=10)
    phase_axes.legend(fontsize=8)

    # code held from each edge to the next
    measured = [(cycle, code) for cycle, code in zip(cycles, table["code"]) if code is not None]
    code_axes.step([c for c, _ in measured] + [measured[-1][0] + 1], [code for _, code in measured] + [measured[-1][1]],
                   where="post", label="transistor loop")
    code_axes.step(cycles + [cycles[-1] + 1], table["model_code"] + [table["model_code"][-1]], "--", where="post",
                   label="model")
    code_axes.xaxis.get_major_locator().set_params(integer=True)
    code_axes.set_xlabel("reference cycle")
    code_axes.set_ylabel("fine code")
    code_axes.yaxis.get_major_locator().set_params(integer=True)
    figure.tight_layout()
    figure.savefig(args.image, metadata={"Software": "tools/plot_lock.py", "Description": f"generated from {args.table}"})
    print(f"wrote {args.image}")


if __name__ == "__main__":
    main()

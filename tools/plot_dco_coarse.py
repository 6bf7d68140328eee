#!/usr/bin/env python3
"""DCO coarse tuning plot"""

import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT_RANGE = (3.12, 3.28)


def read_table(path):
    bands = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["coarse"]), {})[int(row["fine"])] = float(row["freq_hz"]) / 1e9
    if not bands:
        raise SystemExit(f"{path}: no rows")
    for code, band in bands.items():
        if 0 not in band or 255 not in band:
            raise SystemExit(f"{path}: coarse {code} lacks fine 0 or 255")
    return bands


def main():
    parser = argparse.ArgumentParser(description="plot the frequency of every coarse band against the fine code")
    parser.add_argument("tables", nargs="+", help="dco_coarse_CORNER.csv files written by benches/dco_coarse.py")
    parser.add_argument("--image", default="doc/img/dco_coarse_tuning.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(args.tables), figsize=(2.4 * len(args.tables) + 0.6, 3.2), dpi=100,
                                sharey=True, squeeze=False)
    for axis, path in zip(axes[0], args.tables):
        corner = os.path.basename(path).rsplit("_", 1)[-1].split(".")[0]
        bands = read_table(path)
        print(f"plotting {len(bands)} bands at {corner} from {path}")
        axis.axhspan(*OUTPUT_RANGE, color="0.88")
        for code in sorted(bands):
            fines = sorted(bands[code])
            axis.plot(fines, [bands[code][fine] for fine in fines], color="C0" if code % 2 else "C1", linewidth=0.9)
        for code in (0, 31):
            axis.annotate(str(code), (255, bands[code][255]), xytext=(3, 0), textcoords="offset points",
                          fontsize=7, va="center")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fine code")
        axis.set_xlim(0, 290)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("DCO bands, coarse 0 to 31, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.image, metadata={"Software": "tools/plot_dco_coarse.py",
                                         "Description": "generated from " + " ".join(args.tables)})
    print(f"wrote {args.image}")


if __name__ == "__main__":
    main()

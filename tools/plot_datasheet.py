#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import plot_dco_coarse  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss", "ff")
OUTPUT_RANGE_GHZ = (3.12, 3.28)
TUNING_FINES = (0, 128, 255)
NOISE_SOURCES = ("pair", "tail", "coil", "banks", "bias", "buffers")
NOISE_LIMIT_DBC = -105.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def log(message):
    print(message, flush=True)


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def printed_figures(path):
    """Figures that a bench printed as name = number; a garbled number fails."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number ({match.group(2)})")
    if not figures:
        raise PlotError(f"{path}: no printed figures")
    return figures


def noise_sources(figures, path="the log"):
    """Each source's phase noise at 1 MHz and the total, in dBc/Hz."""
    try:
        sources = {name: figures[f"pn_{name}_dbc"] for name in NOISE_SOURCES}
        total = figures["pn_1mhz_dbc"]
    except KeyError as error:
        raise PlotError(f"{path}: no figure {error}")
    return sources, total


def tuning_table(run, corner):
    path = os.path.join(bench_folder(run, "dco_coarse", corner), f"dco_coarse_{corner}.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    bands = plot_dco_coarse.read_table(path)
    if sorted(bands) != list(range(32)):
        raise PlotError(f"{path}: coarse codes {sorted(bands)}, not 0 to 31")
    return bands, path


def save(figure, path, run, sources):
    names = " ".join(os.path.relpath(source, run) for source in sources)
    figure.savefig(path, dpi=100, metadata={"Software": "tools/plot_datasheet.py",
                                            "Description": f"generated from the sign-off run folder's {names}"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    log(f"wrote {path}, {size // 1000} kB")


def plot_tuning(run, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.2, 3.0), sharey=True)
    sources = []
    for axis, corner in zip(axes, CORNERS):
        bands, path = tuning_table(run, corner)
        sources.append(path)
        log(f"tuning curves at {corner} from {path}")
        axis.axhspan(*OUTPUT_RANGE_GHZ, color="0.88", label="3.12 to 3.28 GHz")
        for fine, style in zip(TUNING_FINES, ("v-", "o", "^-")):
            codes = [code for code in sorted(bands) if fine in bands[code]]
            # the bench measures fine 128 only at the ends and the middle of the bank
            axis.plot(codes, [bands[code][fine] for code in codes], style, markersize=3, linewidth=0.9,
                      label=f"fine {fine}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("coarse code")
        axis.set_xlim(-1, 32)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DCO frequency (GHz)")
    axes[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle("DCO tuning, extracted core, dco_coarse bench", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(out, "datasheet_tuning.png"), run, sources)


def plot_phase_noise(run, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    width = 0.8 / len(CORNERS)
    sources = []
    for k, corner in enumerate(CORNERS):
        path = os.path.join(bench_folder(run, "dco_noise", corner), "command.log")
        parts, total = noise_sources(printed_figures(path), path)
        sources.append(path)
        log(f"phase noise at {corner} from {path}: total {total:.1f} dBc/Hz")
        names = list(NOISE_SOURCES) + ["total"]
        levels = [parts[name] for name in NOISE_SOURCES] + [total]
        places = [n + (k - 1) * width for n in range(len(names))]
        # bars grow up from -170 dBc/Hz, under every source worth showing
        axis.bar(places, [level + 170 for level in levels], width, bottom=-170, label=corner)
    axis.axhline(NOISE_LIMIT_DBC, color="black", linewidth=0.8, linestyle="--", label="limit, total")
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels(names, fontsize=8)
    axis.set_ylim(-170, -100)
    axis.set_ylabel("L(1 MHz) (dBc/Hz)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="upper left")
    axis.set_title("DCO phase noise at 1 MHz by source, extracted core, estimate", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(out, "datasheet_phase_noise.png"), run, sources)


def plot_lock(run, out):
    for corner in CORNERS:
        table = os.path.join(bench_folder(run, "loop", corner), "phase_errors.csv")
        if not os.path.isfile(table):
            raise PlotError(f"{table}: missing")
        image = os.path.abspath(os.path.join(out, f"datasheet_lock_{corner}.png"))
        log(f"lock transient at {corner} from {table}")
        title = f"Transistor loop at {corner} (extracted DCO core) and the model"
        # run inside the run folder, so that the image names its table by its place in the run
        subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_lock.py"), os.path.relpath(table, run), image,
                        "--title", title], check=True, cwd=run)
        size = os.path.getsize(image)
        if size > MAX_BYTES:
            raise PlotError(f"{image}: {size} bytes, over {MAX_BYTES}")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default=os.path.join("build", "signoff", "pll"),
                        help="run folder of signoff run signoff/pll.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    args = parser.parse_args()
    if not os.path.isfile(os.path.join(args.run, "report.json")):
        raise PlotError(f"{args.run}: no report.json, not a sign-off run folder")
    os.makedirs(args.out, exist_ok=True)
    log(f"plotting from {args.run}")
    plot_tuning(args.run, args.out)
    plot_phase_noise(args.run, args.out)
    plot_lock(args.run, args.out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, subprocess.CalledProcessError) as error:
        print(f"plot_datasheet failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

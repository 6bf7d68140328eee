#!/usr/bin/env python3
"""Gear map table from a sign-off run"""

import argparse
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
GEAR = re.compile(r"^gear (\d): Kp ([0-9.e+-]+), Ki ([0-9.e+-]+) fine steps, (staged|paired|every edge)$")
# figure, heading, format
COLUMNS = (
    ("bandwidth_gear{g}_mhz", "Crossover, worst (MHz)", "{:.2f}"),
    ("gear{g}_crossover_mhz", "Crossover at the lock code (MHz)", "{:.2f}"),
    ("gear{g}_phase_margin_deg", "Margin at the lock code (°)", "{:.1f}"),
    ("gear{g}_worst_phase_margin_deg", "Margin at the worst fraction (°)", "{:.1f}"),
    ("gear{g}_minus3db_mhz", "Closed-loop -3 dB (MHz)", "{:.2f}"),
    ("gear{g}_peaking_db", "Peaking (dB)", "{:.2f}"),
    ("gear{g}_sigma_ps", "σ at the detector (ps)", "{:.2f}"),
)


class TableError(Exception):
    pass


def read_log(path):
    """Figures and the gears' gains and timing that one model bench log printed."""
    figures, gears = {}, {}
    with open(path) as handle:
        for line in handle:
            if match := FIGURE.match(line.strip()):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: {line.strip()!r} is not a number") from None
            elif match := GEAR.match(line.strip()):
                gears[int(match.group(1))] = (f"{float(match.group(2)):g}, {float(match.group(3)):g}", match.group(4))
    if sorted(gears) != [0, 1, 2, 3]:
        raise TableError(f"{path}: gains and timing of gears {sorted(gears)} only")
    return figures, gears


def read_run(run):
    """Figures of every corner, and the gears, which must agree between corners."""
    figures, gears = {}, None
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "command.log")
        if not os.path.isfile(path):
            raise TableError(f"{path}: no model bench log at {corner}")
        figures[corner], these = read_log(path)
        if gears is not None and these != gears:
            raise TableError(f"{path}: gears differ from another corner's")
        gears = these
    return figures, gears


def table(run):
    figures, gears = read_run(run)
    lines = ["| Gear | Timing | Kp, Ki | Figure | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for g in range(4):
        for k, (name, heading, form) in enumerate(COLUMNS):
            key = name.format(g=g)
            values = []
            for corner in CORNERS:
                if key not in figures[corner]:
                    raise TableError(f"{run}: no {key} at {corner}")
                values.append(form.format(figures[corner][key]))
            head = f"{g} | {gears[g][1]} | {gears[g][0]}" if k == 0 else " | | "
            lines.append(f"| {head} | {heading} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def brief(run):
    """One line a gear: the worst crossover and the margin there, at each corner."""
    figures, gears = read_run(run)
    lines = ["| Gear | Timing | Kp, Ki (fine steps) | Worst crossover, tt / ss / ff (MHz) "
             "| Margin there, tt / ss / ff (°) |", "|---|---|---|---|---|"]
    for g in range(4):
        cross, margin = [], []
        for c in CORNERS:
            f = figures[c]
            for key in (f"bandwidth_gear{g}_mhz", f"gear{g}_crossover_mhz", f"gear{g}_phase_margin_deg",
                        f"gear{g}_worst_crossover_mhz", f"gear{g}_worst_phase_margin_deg"):
                if key not in f:
                    raise TableError(f"{run}: no {key} at {c}")
            worst = f[f"bandwidth_gear{g}_mhz"]
            at_code = f[f"gear{g}_crossover_mhz"] >= f[f"gear{g}_worst_crossover_mhz"]
            cross.append(f"{worst:.2f}")
            margin.append(f"{f[f'gear{g}_phase_margin_deg' if at_code else f'gear{g}_worst_phase_margin_deg']:.0f}")
        lines.append(f"| {g} | {gears[g][1]} | {gears[g][0]} | "
                     + " / ".join(cross) + " | " + " / ".join(margin) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder of signoff/pll.toml, such as build/signoff/pll")
    parser.add_argument("--brief", action="store_true", help="one line a gear")
    args = parser.parse_args()
    print(brief(args.run) if args.brief else table(args.run))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"gear map table failed: {error}", file=sys.stderr)
        sys.exit(1)

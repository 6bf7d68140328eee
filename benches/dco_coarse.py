#!/usr/bin/env python3
"""DCO coarse tuning bench"""

import argparse
import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import corners, spice  # noqa: E402

ROOT = spice.ROOT
DECK = os.path.join(ROOT, "benches", "dco_coarse.sp")
CODES = range(32)
FINE_ENDS = (0, 255)
# Mid-scale runs for the table and the plot only
MID_CODES = (0, 1, 15, 16, 31)
SETTLE = 1.5e-9
STOP = 3.6e-9
TIMEOUT = 300
PARAM_LINE = re.compile(r"^\.param coarse=.*$", re.M)
FIGURES = {"freq": r"^freq = (\S+)$", "t_first": r"^t_first\s+=\s+(\S+)", "t_last": r"^t_last\s+=\s+(\S+)",
           "tank_max": r"^tank_max\s+=\s+(\S+)", "tank_min": r"^tank_min\s+=\s+(\S+)",
           "core_current": r"^core_current\s+=\s+(\S+)"}


class BenchError(RuntimeError):
    """A run or a figure that the bench cannot trust."""


def setup_text(setting):
    # Copy dco_core once a setting, as the leaf cells are, so that every run of a sweep sees one netlist.
    if "dco_core" not in setting:
        setting["dco_core"] = os.path.join(setting["dir"], "dco_core.sp")
        shutil.copy(os.path.join(ROOT, "circuits", "dco_core.sp"), setting["dco_core"])
    return (f".include {setting['header']}\n.include {setting['netlist']}\n"
            f".include {corners.kit_cells()}\n.include {setting['dco_core']}\n")


def deck_text(coarse, fine, stop=STOP, settle=SETTLE):
    if not (0 <= coarse <= 31 and 0 <= fine <= 255):
        raise BenchError(f"code out of range: coarse {coarse}, fine {fine}")
    with open(DECK) as handle:
        text = handle.read()
    line = f".param coarse={coarse} fine={fine} t_stop={stop * 1e9:g}n t_settle={settle * 1e9:g}n"
    text, count = PARAM_LINE.subn(line, text)
    if count != 1:
        raise BenchError(f"{DECK}: expected one .param line of codes, found {count}")
    return text


def parse_log(text):
    """Figures of one run; a missing or failed measurement is an error."""
    values = {}
    for name, pattern in FIGURES.items():
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise BenchError(f"measurement {name} missing or repeated")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"measurement {name} unparsed: {found[0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"measurement {name} is not finite")
    if not values["t_first"] < values["t_last"]:
        raise BenchError("zero crossings out of order")
    if not 2e9 < values["freq"] < 5e9:
        raise BenchError(f"frequency {values['freq'] / 1e9:.3f} GHz is not an oscillation of the tank")
    if values["tank_max"] - values["tank_min"] < 0.3:
        raise BenchError("tank swing under 0.3 V")
    return values


def write_run(setting, coarse, fine, stop=STOP, settle=SETTLE):
    """Run folder of one code pair, with its setup and its deck."""
    folder = os.path.join(setting["dir"], "dco_coarse", f"c{coarse}_f{fine}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "dco_coarse.inc"), "w") as handle:
        handle.write(setup_text(setting))
    with open(os.path.join(folder, "dco_coarse.sp"), "w") as handle:
        handle.write(deck_text(coarse, fine, stop, settle))
    return folder


def run(setting, coarse, fine, stop=STOP, settle=SETTLE):
    """One deck at one code pair; returns its figures with its CPU seconds."""
    path = os.path.join(write_run(setting, coarse, fine, stop, settle), "dco_coarse.sp")
    process = spice.start(path)
    cpu = spice.finish(process, TIMEOUT)
    with open(process.log_path) as handle:
        try:
            values = parse_log(handle.read())
        except BenchError as error:
            raise BenchError(f"coarse {coarse} fine {fine}: {error}, see {process.log_path}") from None
    values["cpu"] = cpu
    spice.log(f"coarse {coarse:2d} fine {fine:3d}  {values['freq'] / 1e9:.5f} GHz  "
              f"tank {values['tank_min']:.3f} to {values['tank_max']:.3f} V  {cpu:.1f} s")
    return values


def frequencies(setting, codes, fine=128):
    """Frequency in Hz of each coarse code at one fine code."""
    return {code: run(setting, code, fine)["freq"] for code in codes}


def figures(bands):
    """Coverage, steps and overlap from {coarse: {fine: Hz}} with fine 0 and 255 at every code."""
    codes = sorted(bands)
    if codes != list(range(codes[0], codes[0] + len(codes))) or len(codes) < 2:
        raise BenchError("coarse codes must be consecutive")
    for code in codes:
        if not all(fine in bands[code] for fine in FINE_ENDS):
            raise BenchError(f"coarse {code} lacks fine 0 or 255")
    result = {"f_high_ghz": bands[codes[0]][0] / 1e9, "f_low_ghz": bands[codes[-1]][255] / 1e9}
    steps, overlaps = [], []
    for upper, lower in zip(codes[:-1], codes[1:]):
        shared = [fine for fine in bands[upper] if fine in bands[lower]]
        pct = [(bands[upper][fine] / bands[lower][fine] - 1) * 100 for fine in shared]
        steps += pct
        # overlap of the upper band's bottom with the lower band's top, in the larger of the end steps
        step_hz = max(bands[upper][fine] - bands[lower][fine] for fine in FINE_ENDS)
        if step_hz <= 0:
            raise BenchError(f"coarse {upper} to {lower}: frequency does not fall")
        overlaps.append((bands[lower][0] - bands[upper][255]) / step_hz)
    result["coarse_step_max_pct"] = max(steps)
    result["coarse_step_min_pct"] = min(steps)
    result["overlap_min_steps"] = min(overlaps)
    result["overlap_min_code"] = codes[overlaps.index(min(overlaps))]
    return result


def write_table(bands, path):
    with open(path, "w") as handle:
        handle.write("coarse,fine,freq_hz\n")
        for code in sorted(bands):
            for fine in sorted(bands[code]):
                handle.write(f"{code},{fine},{bands[code][fine]:.6f}\n")


def main():
    parser = argparse.ArgumentParser(description="DCO frequency over every coarse band")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder, when run outside signoff")
    parser.add_argument("--codes", default=None, help="first and last coarse code, for a partial sweep (for example 0,3)")
    parser.add_argument("--hand", default=None, help="write the run folder of one code pair (for example 16,128) and stop")
    args = parser.parse_args()
    setting = spice.setting(args.corner, args.folder)
    if args.hand:
        coarse, fine = (int(value) for value in args.hand.split(","))
        folder = write_run(setting, coarse, fine)
        init = os.environ.get("SPICE_USERINIT_DIR")
        prefix = f"SPICE_USERINIT_DIR={init} " if init else ""
        spice.log(f"run it with: cd {folder} && {prefix}ngspice -b dco_coarse.sp")
        return
    codes = CODES
    if args.codes:
        first, last = (int(value) for value in args.codes.split(","))
        codes = range(first, last + 1)
    spice.log(f"dco_coarse at corner {setting['corner']}, coarse {codes[0]} to {codes[-1]}, run folder {setting['dir']}")

    bands = {code: {} for code in codes}
    cpu = 0.0
    for code in codes:
        for fine in FINE_ENDS + tuple(f for f in (128,) if code in MID_CODES):
            values = run(setting, code, fine)
            bands[code][fine] = values["freq"]
            cpu += values["cpu"]
    result = figures(bands)
    table = os.path.join(setting["dir"], f"dco_coarse_{setting['corner']}.csv")
    write_table(bands, table)

    spice.log(f"bands written to {table}")
    spice.log(f"least overlap between coarse {result['overlap_min_code']} and {result['overlap_min_code'] + 1}")
    for code in (0, 1, 15, 16, 31):
        for fine in (0, 128, 255):
            if code in bands and fine in bands[code]:
                print(f"f_c{code}_f{fine}_ghz = {bands[code][fine] / 1e9:.5f}")
    for name in ("f_low_ghz", "f_high_ghz", "coarse_step_max_pct", "coarse_step_min_pct", "overlap_min_steps"):
        print(f"{name} = {result[name]:.4f}")
    print(f"cpu_s = {cpu:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"dco_coarse failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

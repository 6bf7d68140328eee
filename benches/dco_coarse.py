#!/usr/bin/env python3
"""DCO coarse tuning bench"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import corners, measure, spice  # noqa: E402

ROOT = spice.ROOT
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "dco_coarse.sp")
CODES = range(32)
FINE_ENDS = (0, 255)
# Mid-scale runs for the table and the plot only
MID_CODES = (0, 1, 15, 16, 31)
# Start of the fitted crossings and end of each run
SETTLE = 0.3e-9
STOP = 1.6e-9
# Largest time step of trap. A 2 ps step lowers every frequency by about 0.01 % against 1 ps,
# the same at every code, so the steps and the overlap do not move.
STEP = 2e-12
# Time constants that the settling fit may take
TAU_RANGE = (0.1e-9, 3e-9)
# Largest fit residual, and largest step from the last cycle to the settled frequency
RESIDUAL_MAX = 50e3
CORRECTION_MAX = 2e-3
# time-out of each pair of codes
TIMEOUT = 120
PARAM_LINE = re.compile(r"^\.param coarse=.*$", re.M)
CODES_LINE = re.compile(r"^compose codes values .*$", re.M)
FIGURES = ("tank_max", "tank_min", "core_current")


class BenchError(RuntimeError):
    """A run or a figure that the bench cannot trust."""


def setup_text(setting):
    # The core is written once a setting, as the leaf cells are, so that every run of a sweep sees one netlist.
    return (f".include {setting['header']}\n.include {setting['netlist']}\n"
            f".include {corners.kit_cells()}\n{spice.core_include(setting)}\n")


def deck_text(pairs, stop=STOP, settle=SETTLE, step=STEP):
    """The deck with its runs set, one (coarse, fine) pair a run."""
    if not pairs:
        raise BenchError("no codes to run")
    if not 0 < step <= 2e-12:
        raise BenchError(f"time step of {step * 1e12:g} ps, above the 2 ps that the frequencies allow")
    for coarse, fine in pairs:
        if not (0 <= coarse <= 31 and 0 <= fine <= 255):
            raise BenchError(f"code out of range: coarse {coarse}, fine {fine}")
    with open(DECK) as handle:
        text = handle.read()
    coarse, fine = pairs[0]
    line = (f".param coarse={coarse} fine={fine} t_stop={stop * 1e9:g}n t_settle={settle * 1e9:g}n "
            f"t_step={step * 1e12:g}p")
    text, count = PARAM_LINE.subn(line, text)
    if count != 1:
        raise BenchError(f"{DECK}: expected one .param line of codes, found {count}")
    codes = " ".join(f"{coarse} {fine}" for coarse, fine in pairs)
    text, count = CODES_LINE.subn(f"compose codes values {codes}", text)
    if count != 1:
        raise BenchError(f"{DECK}: expected one compose line of codes, found {count}")
    return text


def settled_frequency(t, vd, start=SETTLE):
    """Settled frequency of a tank started near its swing, with the fit's time constant and worst residual.

    The frequency of each cycle, rising crossing to rising and falling to falling, after start, is fitted
    with f - a exp(-(t - start) / tau): least squares in f and a for each tau, and the best tau.
    """
    points = []
    for direction in ("rise", "fall"):
        edges = measure.tank_crossings(t, vd, direction)
        edges = edges[edges > start]
        if edges.size < 4:
            raise BenchError(f"fewer than four {direction} crossings after {start * 1e9:g} ns")
        points += list(zip(0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)))
    times, freqs = (np.array(column) for column in zip(*points))
    if not np.all((freqs > 2e9) & (freqs < 5e9)):
        raise BenchError("a cycle's frequency is not an oscillation of the tank")

    def solve(tau):
        design = np.column_stack([np.ones(times.size), -np.exp(-(times - start) / tau)])
        coef, *_ = np.linalg.lstsq(design, freqs, rcond=None)
        residual = freqs - design @ coef
        return float(np.sum(residual ** 2)), coef, residual

    taus = np.geomspace(*TAU_RANGE, 121)
    errors = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, taus.size - 1)]
    for _ in range(60):
        one, two = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(one)[0] < solve(two)[0]:
            high = two
        else:
            low = one
    tau = 0.5 * (low + high)
    _, (settled, amount), residual = solve(tau)
    last = freqs[np.argmax(times)]
    worst = float(np.max(np.abs(residual)))
    if worst > RESIDUAL_MAX:
        raise BenchError(f"settling is not one exponential: residual {worst / 1e3:.1f} kHz")
    if abs(settled - last) > CORRECTION_MAX * settled:
        raise BenchError(f"settled frequency {abs(settled - last) / 1e6:.2f} MHz from the last cycle")
    # A time constant at the range's end leaves the extrapolation unknown, unless nothing is left to settle.
    if not TAU_RANGE[0] * 1.01 < tau < TAU_RANGE[1] * 0.99 and abs(settled - last) > RESIDUAL_MAX:
        raise BenchError(f"settling time constant {tau * 1e9:.2f} ns at the end of its range")
    return float(settled), tau, worst


def check_run(pair, values):
    name = f"coarse {pair[0]} fine {pair[1]}"
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{name}: a figure is not finite")
    if values["tank_max"] - values["tank_min"] < 0.3:
        raise BenchError(f"{name}: tank swing under 0.3 V")
    if not values["core_current"] < 0:
        raise BenchError(f"{name}: the core draws no current")
    return values


def parse_log(text, pairs):
    """Figures of each run in the deck's log, [values] in run order; a missing, repeated or failed run is an error."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        words = line.split()
        if len(words) != 4 + len(FIGURES):
            raise BenchError(f"unparsed result line: {line!r}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"unparsed result line: {line!r}") from None
        k, pair = int(numbers[0]), (int(numbers[1]), int(numbers[2]))
        if k in found:
            raise BenchError(f"run {k}: result repeated")
        if not (0 <= k < len(pairs) and pairs[k] == pair):
            raise BenchError(f"run {k}: coarse {pair[0]} fine {pair[1]} is not the pair asked for")
        found[k] = check_run(pair, dict(zip(FIGURES, numbers[3:])))
    for k, pair in enumerate(pairs):
        if k not in found:
            raise BenchError(f"coarse {pair[0]} fine {pair[1]}: no result")
    if not re.search(rf"^DONE {len(pairs)}$", text, re.M):
        raise BenchError("the deck did not finish its runs")
    return [found[k] for k in range(len(pairs))]


def write_run(setting, pairs, name, stop=STOP, settle=SETTLE, step=STEP):
    """Run folder of a list of code pairs, with its setup and its deck."""
    folder = os.path.join(setting["dir"], "dco_coarse", name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "dco_coarse.inc"), "w") as handle:
        handle.write(setup_text(setting))
    with open(os.path.join(folder, "dco_coarse.sp"), "w") as handle:
        handle.write(spice.with_core(setting, deck_text(pairs, stop, settle, step)))
    return folder


def run(setting, pairs, name, stop=STOP, settle=SETTLE, step=STEP):
    """One ngspice run of the deck over code pairs; returns {(coarse, fine): figures} and its CPU seconds."""
    pairs = [(int(coarse), int(fine)) for coarse, fine in pairs]
    if len(set(pairs)) != len(pairs):
        raise BenchError("a code pair is asked for twice")
    folder = write_run(setting, pairs, name, stop, settle, step)
    for stale in os.listdir(folder):
        if stale.startswith("dco_coarse_tank_"):
            os.remove(os.path.join(folder, stale))
    process = spice.start(os.path.join(folder, "dco_coarse.sp"))
    cpu = spice.finish(process, TIMEOUT * len(pairs))
    with open(process.log_path) as handle:
        try:
            runs = parse_log(handle.read(), pairs)
        except BenchError as error:
            raise BenchError(f"{error}, see {process.log_path}") from None
    found = {}
    for k, (pair, values) in enumerate(zip(pairs, runs)):
        try:
            waves = measure.read_wrdata(os.path.join(folder, f"dco_coarse_tank_{k}.txt"))
            values["freq"], values["tau"], values["residual"] = settled_frequency(waves["time"], waves["vd"], settle)
        except (BenchError, measure.MeasurementError) as error:
            raise BenchError(f"coarse {pair[0]} fine {pair[1]}: {error}, see {folder}") from None
        found[pair] = values
        spice.log(f"coarse {pair[0]:2d} fine {pair[1]:3d}  {values['freq'] / 1e9:.5f} GHz  "
                  f"tank {values['tank_min']:.3f} to {values['tank_max']:.3f} V  "
                  f"settling {values['tau'] * 1e9:.2f} ns, fit within {values['residual'] / 1e3:.1f} kHz")
    spice.log(f"{len(pairs)} runs in {cpu:.1f} CPU-s")
    return found, cpu


def frequencies(setting, codes, fine=128):
    """Frequency in Hz of each coarse code at one fine code."""
    codes = list(codes)
    found, _ = run(setting, [(code, fine) for code in codes], "c" + "_".join(map(str, codes)) + f"_f{fine}")
    return {code: found[(code, fine)]["freq"] for code in codes}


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
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--stop", type=float, default=STOP * 1e9, help="end of each run in ns")
    args = parser.parse_args()
    setting = spice.setting(args.corner, args.folder)
    if args.hand:
        coarse, fine = (int(value) for value in args.hand.split(","))
        folder = write_run(setting, [(coarse, fine)], f"c{coarse}_f{fine}", stop=args.stop * 1e-9,
                           step=args.step * 1e-12)
        init = os.environ.get("SPICE_USERINIT_DIR")
        prefix = f"SPICE_USERINIT_DIR={init} " if init else ""
        spice.log(f"run it with: cd {folder} && {prefix}ngspice -b dco_coarse.sp")
        return
    codes = CODES
    if args.codes:
        first, last = (int(value) for value in args.codes.split(","))
        codes = range(first, last + 1)
    spice.log(f"dco_coarse at corner {setting['corner']}, coarse {codes[0]} to {codes[-1]}, {args.step:g} ps step, "
              f"run folder {setting['dir']}")

    pairs = [(code, fine) for code in codes for fine in FINE_ENDS + ((128,) if code in MID_CODES else ())]
    found, cpu = run(setting, pairs, "sweep", stop=args.stop * 1e-9, step=args.step * 1e-12)
    bands = {code: {} for code in codes}
    for (code, fine), values in found.items():
        bands[code][fine] = values["freq"]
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

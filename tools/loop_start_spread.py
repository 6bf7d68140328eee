#!/usr/bin/env python3
"""Loop bench's lock error over target positions and start errors"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import spice  # noqa: E402
from model import compare, plant  # noqa: E402
from model import filter as logic_model  # noqa: E402
from model.blocks import F_TARGET_HZ, FINE_CODES  # noqa: E402

loop = spice.load_bench("loop")

CORNER = re.compile(r"^loop bench at corner (\w+)")
HELD = re.compile(r"^closed loop from fine (\d+) \+ (\d+)/256")
FINE = re.compile(r"^\s+fine (\d+): ([0-9.]+) GHz")
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
# The log gives the map to 1 kHz, so the printed held offset may differ from it by that much
HELD_AGREEMENT_HZ = 1.5e3
POSITIONS = 32
STARTS = 6
LIMIT_PS = 2.0
HELD_ERRORS = 5
# gear 2 of the runs that the logs come from; main() can set both for older logs
GEAR2 = list(loop.GEAR2)
SCHEME = {}


class Run:
    """What the loop bench printed about one run."""

    def __init__(self, path, corner, fine, fraction, freqs, step, threshold, start, held_hz, switch_delay_ps=0.0):
        self.path, self.corner = path, corner
        self.fine, self.fraction = fine, fraction
        self.freqs, self.step, self.threshold, self.start = freqs, step, threshold, start
        self.held_hz = held_hz
        self.switch_delay_ps = switch_delay_ps

    @property
    def held_error_hz(self):
        """Held frequency less the one that the search's fraction predicts."""
        return self.held_hz - F_TARGET_HZ + self.fraction / 256 * self.step

    @property
    def position(self):
        """Target's place past the held code, in fine steps, on the run's own map."""
        return self.fraction / 256 - self.held_error_hz / self.step


def read_log(path):
    """Held code and fraction, fine map, step, threshold, start error and held frequency that the loop bench printed."""
    corner, held, freqs, values, in_map = None, None, {}, {}, False
    with open(path) as handle:
        for line in handle:
            if match := CORNER.match(line):
                corner = match.group(1)
            elif match := HELD.match(line):
                held = (int(match.group(1)), int(match.group(2)))
            elif line.startswith("open loop"):
                in_map = "for the fine map" in line
            elif in_map and line.lstrip().startswith("fine "):
                if not (match := FINE.match(line)):
                    raise ValueError(f"{path}: garbled map line {line.strip()!r}")
                freqs[int(match.group(1))] = float(match.group(2)) * 1e9
            elif match := VALUE.match(line):
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("fine_step_khz", "threshold_ps", "start_error_ps") if name not in values]
    if held is None or len(freqs) < 2 or missing:
        raise ValueError(f"{path}: no held code, fine map or {', '.join(missing) or 'values'}")
    fine, fraction = held
    if fine not in freqs or fraction > 255:
        raise ValueError(f"{path}: held code {fine} + {fraction}/256 is not on the fine map")
    step = -values["fine_step_khz"] * 1e3
    if not step < 0 or not all(np.isfinite(list(values.values()))):
        raise ValueError(f"{path}: fine step {step / 1e3:g} kHz is not negative, or a value is not finite")
    # the bench anchors its map at the held frequency
    held_hz = freqs[fine]
    if "held_minus_target_khz" in values:
        printed = F_TARGET_HZ + values["held_minus_target_khz"] * 1e3
        if abs(printed - held_hz) > HELD_AGREEMENT_HZ:
            raise ValueError(f"{path}: held frequency {printed / 1e9:.6f} GHz, but fine {fine} "
                             f"on the map {held_hz / 1e9:.6f} GHz")
        held_hz = printed
    # logs of the bench before it measured the switch delay take none
    return Run(path, corner or "?", fine, fraction, freqs, step, values["threshold_ps"],
               values["start_error_ps"], held_hz, values.get("switch_delay_ns", 0.0) * 1e3)


def moved_map(freqs, step, code):
    """The map moved as a whole so that the target frequency falls at the fractional code."""
    every = plant.measured_plant(freqs, step).f_hz
    if not 0 <= code <= FINE_CODES - 1:
        raise ValueError(f"target at code {code:.3f} is outside the fine range")
    shift = F_TARGET_HZ - float(np.interp(code, np.arange(FINE_CODES), every))
    return {key: value + shift for key, value in freqs.items()}


def model_run(run, freqs, integ, start):
    registers = logic_model.Registers(start_gear=2, integ_load=integ, coarse=0, preset=loop.PRESET, **SCHEME)
    registers.kp[2], registers.ki[2] = GEAR2
    return compare.model_run(registers, integ, freqs, run.step, run.threshold, start, loop.CYCLES,
                             run.switch_delay_ps)


def mean_of_last(record):
    return abs(float(np.mean(record.phase[-loop.LAST:])))


def own_error(run):
    """Lock error of the model at the run's own start, map and load."""
    return mean_of_last(model_run(run, run.freqs, run.fine * 256 + run.fraction, run.start))


def start_run(run, position, start, held_error=0.0):
    """Model run with the target at position steps past the held code and the load on it.

    held_error, in steps, puts the target that much further past the load,
    as a search that reads the held code too slow would.
    """
    load = run.fine * 256 + int(round(position * 256))
    freqs = moved_map(run.freqs, run.step, run.fine + position + held_error)
    return model_run(run, freqs, load, start)


def lock_error(run, position, start, held_error=0.0):
    return mean_of_last(start_run(run, position, start, held_error))


def grid(run, positions, starts, held_errors=(0.0,)):
    """Lock error over every target position, start error and held error, with each start."""
    cases = [(position, start, held) for held in held_errors for position in positions for start in starts]
    return np.array([lock_error(run, *case) for case in cases]), cases


def summary(errors, cases):
    """Worst error, the start that gives it and the share over the limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or errors.size != len(cases) or not np.all(np.isfinite(errors)):
        raise ValueError("no lock errors, or not one for each start")
    worst = int(np.argmax(errors))
    return float(errors[worst]), cases[worst], float(np.mean(errors > LIMIT_PS))


def parse_range(text, name):
    try:
        low, high = (float(word) for word in text.split(","))
    except ValueError:
        raise ValueError(f"{name} must be two numbers, low,high: {text!r}") from None
    if not low <= high:
        raise ValueError(f"{name}: {low:g} is above {high:g}")
    return low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="+", help="command.log of a loop bench run")
    parser.add_argument("--starts", default="6.75,9.25", help="start errors scanned, ps")
    parser.add_argument("--held-error", type=float, default=30.0,
                        help="held frequency's error scanned either side, kHz")
    parser.add_argument("--gear2", type=int, nargs=2, default=GEAR2, metavar=("KP", "KI"),
                        help="gear 2 gains of the logged runs, 8.8 fixed point")
    parser.add_argument("--every-edge", action="store_true",
                        help="the logged runs stepped gear 2 on every edge, as before paired updates")
    args = parser.parse_args()
    GEAR2[:] = args.gear2
    if args.every_edge:
        SCHEME["pair_gears"] = ()
    low, high = parse_range(args.starts, "--starts")
    starts = np.linspace(low, high, STARTS)
    positions = np.arange(POSITIONS) / POSITIONS
    rows = []
    for path in args.log:
        run = read_log(path)
        spice.log(f"{path}: corner {run.corner}, fine {run.fine} + {run.fraction}/256, "
                  f"held {(run.held_hz - F_TARGET_HZ) / 1e3:+.1f} kHz from the target, "
                  f"{run.held_error_hz / 1e3:+.1f} kHz from the search's fraction, "
                  f"target {run.position:.3f} steps past the held code")
        own = own_error(run)
        errors, cases = grid(run, positions, starts)
        worst, (position, start, _), share = summary(errors, cases)
        held = args.held_error * 1e3 / abs(run.step)
        held_errors, held_cases = grid(run, positions, starts, np.linspace(-held, held, HELD_ERRORS))
        held_worst, (held_position, held_start, held_shift), held_share = summary(held_errors, held_cases)
        spice.log(f"  own start {own:.2f} ps; on the locked code: worst {worst:.2f} ps at {position:.3f} steps "
                  f"and {start:.2f} ps, {share * 100:.1f} % over {LIMIT_PS:g} ps; held {args.held_error:g} kHz "
                  f"off: worst {held_worst:.2f} ps at {held_position:.3f} steps, {held_start:.2f} ps and "
                  f"{held_shift * abs(run.step) / 1e3:+.0f} kHz, {held_share * 100:.1f} % over")
        rows.append((run.corner, own, worst, share, position, start, held_worst, held_share))
    print(f"{'corner':6} {'own ps':>7} {'worst ps':>9} {'over 2 ps':>10} {'at position':>12} {'at start ps':>12} "
          f"{'held worst':>11} {'held over':>10}")
    for corner, own, worst, share, position, start, held_worst, held_share in rows:
        print(f"{corner:6} {own:7.2f} {worst:9.2f} {share * 100:9.1f}% {position:12.3f} {start:12.2f} "
              f"{held_worst:11.2f} {held_share * 100:9.1f}%")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"loop start spread failed: {error}", file=sys.stderr)
        sys.exit(1)

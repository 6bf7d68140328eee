#!/usr/bin/env python3
"""Detector offset bench"""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bbpll import corners, spice  # noqa: E402
from bbpd_measure import (decisions_of, latency_from_decisions, offset_from_sweep, read_latency,  # noqa: E402
                          read_search, window_about_change)

DECK = os.path.join(ROOT, "benches", "bbpd.sp")
LATENCY_DECK = os.path.join(ROOT, "benches", "bbpd_latency.sp")
LATENCY = "bbpd_latency.txt"
SEARCH = "bbpd_search.txt"
EDGES = "bbpd_edges.txt"
# the deck's output under signoff
RUN_LOG = "run.log"
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
# ref rising edge to the retiming edge, ref falling
AVAILABLE = 5e-9
MINUTES = 10


def figures(path):
    """Signed offset, resolution time constant, metastability window and slowest decision, in seconds."""
    delays, decisions, resolves = read_search(path)
    offset = offset_from_sweep(delays, decisions)
    tau, window, _ = window_about_change(delays, decisions, resolves, AVAILABLE)
    return {"offset": offset, "tau": tau, "window": window, "resolve_max": resolves.max(), "runs": len(delays)}


def pin_edges(path):
    """Rise times of the ref and div pins, 10 to 90 %, from the deck's first run."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or lines[0] != ["ref_rise_s", "div_rise_s"]:
        raise ValueError(f"{path}: garbled")
    ref_rise, div_rise = (float(word) for word in lines[1])
    if not (0 < ref_rise < 1e-9 and 0 < div_rise < 1e-9):
        raise ValueError(f"{path}: rise times out of range")
    return {"ref_rise": ref_rise, "div_rise": div_rise}


def analysis_cpu(path, runs):
    """Analysis CPU seconds of the deck's runs, one line a run."""
    if not os.path.exists(path):
        raise ValueError(f"no deck output {path}")
    with open(path) as handle:
        times = [float(match.group(1)) for match in map(ANALYSIS_TIME.match, handle) if match]
    if len(times) != runs:
        raise ValueError(f"{path}: {len(times)} analysis times for {runs} runs")
    return sum(times)


def report(values):
    print(f"offset_ps = {abs(values['offset']) * 1e12:.3f}")
    print(f"offset_signed_ps = {values['offset'] * 1e12:.3f}")
    print(f"tau_ps = {values['tau'] * 1e12:.2f}")
    # The window is far below a femtosecond, so print its exponent.
    print(f"window_log10_ps = {math.log10(values['window'] * 1e12):.1f}")
    print(f"resolve_max_ps = {values['resolve_max'] * 1e12:.1f}")
    print(f"runs = {values['runs']}")


def deck_for(setting, params=None, deck=DECK):
    """The plain deck with the setting's models and cells in place of its own."""
    with open(deck) as handle:
        lines = handle.read().split("\n")
    kept = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|include)\s", line)]
    includes = [f".include {setting['header']}", f".include {setting['netlist']}", f".include {corners.kit_cells()}"]
    overrides = {"vdd": setting["vdd"], **(params or {})}
    control = next(k for k, line in enumerate(kept) if line.strip().lower() == ".control")
    # The last .param wins, as under signoff.
    kept[control:control] = [f".param {name}={value}" for name, value in overrides.items()] + [""]
    return "\n".join([lines[0], *includes, *kept])


def offset_and_window(setting, params=None):
    """Run the deck without mismatch; returns signed offset, metastability window and tau, in ps."""
    folder = os.path.join(setting["dir"], "bbpd")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "bbpd.sp")
    with open(path, "w") as handle:
        handle.write(deck_for(setting, params))
    search = os.path.join(folder, SEARCH)
    for name in (SEARCH, EDGES):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    spice.log(f"bbpd: {setting['corner']}, searching the change of decision")
    cpu = spice.finish(spice.start(path), MINUTES * 60)
    values = figures(search)
    values.update(pin_edges(os.path.join(folder, EDGES)))
    values["cpu"] = cpu
    setting["bbpd"] = values
    return values["offset"] * 1e12, values["window"] * 1e12, values["tau"] * 1e12


def latency(setting, params=None):
    """Run the latency deck; returns the logic edges from the deciding edge to the one that takes the decision."""
    folder = os.path.join(setting["dir"], "bbpd_latency")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "bbpd_latency.sp")
    with open(path, "w") as handle:
        handle.write(deck_for(setting, params, LATENCY_DECK))
    result = os.path.join(folder, LATENCY)
    if os.path.exists(result):
        os.remove(result)
    spice.log(f"bbpd: {setting['corner']}, reading dec at the logic's edges")
    cpu = spice.finish(spice.start(path), MINUTES * 60)
    delays, levels = read_latency(result)
    cycles = latency_from_decisions(delays, decisions_of(levels))
    setting["bbpd_latency"] = {"latency_cycles": cycles, "cpu": cpu}
    return cycles


def mismatch_setting(corner, seed, folder):
    """A setting whose header draws one mismatch sample, for runs outside signoff."""
    setting = spice.setting(corner, folder)
    header = os.path.join(folder, f"header_seed{seed}.spice")
    with open(header, "w") as handle:
        handle.write(corners.header(corner, mismatch=True, seed=seed))
    setting["header"] = header
    return setting


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--post", action="store_true", help="read the search that the deck wrote in SIGNOFF_DIR")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="deck parameter")
    parser.add_argument("--search", default=SEARCH, help="file that the deck wrote, in the run folder")
    parser.add_argument("--log", default=RUN_LOG, help="the deck's output, in the run folder")
    parser.add_argument("--latency", action="store_true", help="run the latency deck instead of the offset search")
    args = parser.parse_args()

    if args.post:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("bbpd: --post needs SIGNOFF_DIR or --dir")
        values = figures(os.path.join(folder, args.search))
        cpu = analysis_cpu(os.path.join(folder, args.log), values["runs"])
        report(values)
        print(f"cpu_s = {cpu:.1f}")
        return

    folder = os.path.abspath(args.dir or os.path.join(ROOT, "build", "runs", "bbpd", f"{args.corner}_seed{args.seed}"))
    os.makedirs(folder, exist_ok=True)
    setting = mismatch_setting(args.corner, args.seed, folder) if args.seed else spice.setting(args.corner, folder)
    params = dict(item.split("=", 1) for item in args.set)
    if args.latency:
        latency(setting, params)
        print(f"latency_cycles = {setting['bbpd_latency']['latency_cycles']}")
        print(f"cpu_s = {setting['bbpd_latency']['cpu']:.1f}")
        return
    offset_and_window(setting, params)
    report(setting["bbpd"])
    print(f"ref_rise_ps = {setting['bbpd']['ref_rise'] * 1e12:.1f}")
    print(f"div_rise_ps = {setting['bbpd']['div_rise'] * 1e12:.1f}")
    print(f"cpu_s = {setting['bbpd']['cpu']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, spice.SimulationError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

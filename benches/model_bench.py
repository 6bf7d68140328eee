#!/usr/bin/env python3
"""Phase-domain model bench"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import filter as logic_model  # noqa: E402
from bbpll import spice  # noqa: E402
from model import blocks as block_figures  # noqa: E402
from model import report  # noqa: E402

# Fine codes measured in the band: both ends and both sides of the bit 6 and bit 7 carries
FINE_CODES = [0, 63, 64, 127, 128, 191, 192, 255]
MID_FINE = 128
COARSE_FIRST = 19
COARSE_STEP_GUESS = 0.004
COARSE_TRIES = 4


def log(message):
    print(message, flush=True)


def cpu():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def find_band(coarse_bench, setting):
    """Coarse code nearest the target at mid-scale fine, by a short search.

    The frequency falls as the coarse code rises, so once two adjacent codes
    bracket the target no other code can be nearer, and only the neighbour on
    the target's side of the last code is measured.
    """
    target = block_figures.F_TARGET_HZ
    measured = {}

    def measure(code):
        if code not in measured:
            measured.update(coarse_bench.frequencies(setting, [code], fine=MID_FINE))
        return measured[code]

    code = COARSE_FIRST
    for _ in range(COARSE_TRIES):
        if code in measured:
            break
        move = round(math.log(measure(code) / target) / math.log(1 + COARSE_STEP_GUESS))
        code = min(max(code + move, 0), 31)
    # walk towards the target until it is bracketed or an end of the bank is reached
    while True:
        side = code + 1 if measure(code) > target else code - 1
        if not 0 <= side <= 31 or (measure(side) - target) * (measured[code] - target) <= 0:
            break
        code = side
    return nearest_band(measured, target), measured


def nearest_band(measured, target):
    """Measured code nearest the target; the codes must fall in frequency and bracket it, or pass an end of the bank."""
    codes = sorted(measured)
    for low, high in zip(codes, codes[1:]):
        if measured[high] >= measured[low]:
            raise ValueError(f"coarse {high} at {measured[high] / 1e9:.5f} GHz is not below coarse {low}")
    bracketed = any(high == low + 1 and measured[low] >= target >= measured[high] for low, high in zip(codes, codes[1:]))
    beyond = (codes[0] == 0 and measured[0] < target) or (codes[-1] == 31 and measured[31] > target)
    if not (bracketed or beyond):
        raise ValueError(f"no two adjacent measured coarse codes bracket {target / 1e9:.4f} GHz: {codes}")
    return min(measured, key=lambda c: abs(measured[c] - target))


def measure_blocks(setting):
    """Block figures of the setting's corner, from the block benches, and the CPU seconds of each part."""
    parts = {}
    mark = cpu()

    def part(name):
        nonlocal mark
        now = cpu()
        parts[f"cpu_{name}_s"] = now - mark
        mark = now
        log(f"{name.replace('_', ' ')} measured, {now:.0f} s of CPU so far")

    coarse_bench = spice.load_bench("dco_coarse")
    band, coarse = find_band(coarse_bench, setting)
    log(f"coarse band {band} of {sorted(coarse)}")
    part("coarse")

    fine_bench = spice.load_bench("dco_fine")
    fine = fine_bench.code_map(setting, band, FINE_CODES)
    kicks = block_figures.carry_kicks(fine_bench.carry_kicks(setting, band))
    part("fine")

    detector = spice.load_bench("bbpd")
    offset, window, tau = detector.offset_and_window(setting)
    part("detector_offset")

    latency = detector.latency(setting)
    log(f"detector latency {latency} reference cycles")
    part("detector_latency")

    noise = spice.load_bench("dco_noise").sources(setting, quick=True)
    part("dco_noise")

    jitter = spice.load_bench("jitter_sources").measure_all(setting)
    part("jitter_sources")

    blocks = block_figures.Blocks(
        corner=setting["corner"], coarse_hz={int(c): float(f) for c, f in coarse.items()}, band=band,
        fine_hz={int(c): float(f) for c, f in fine.items()}, carry_kicks_ps=kicks,
        offset_ps=float(offset), window_ps=float(window), tau_ps=float(tau), latency_cycles=int(latency),
        pn_1mhz_dbc=float(noise["pn_1mhz_dbc"]), flicker_corner_hz=float(noise["flicker_corner_hz"]),
        refbuf_jitter_ps=jitter["refbuf_jitter_ps"], divider_jitter_ps=jitter["divider_jitter_ps"],
        detector_jitter_ps=jitter["detector_jitter_ps"], source=f"block benches at {setting['corner']}")
    return blocks.check(), {**jitter, **parts}


def block_lines(blocks):
    f = block_figures.fine_map(blocks.fine_hz)
    return {
        "band": blocks.band,
        "band_mhz": blocks.coarse_hz[blocks.band] / 1e6,
        "fine_span_mhz": (f.max() - f.min()) / 1e6,
        "offset_ps": blocks.offset_ps,
        "window_ps": blocks.window_ps,
        "latency_cycles": blocks.latency_cycles,
        "pn_1mhz_dbc": blocks.pn_1mhz_dbc,
        "flicker_corner_khz": blocks.flicker_corner_hz / 1e3,
        "carry_kick_max_ps": max((abs(k) for k in blocks.carry_kicks_ps.values()), default=0.0),
        "refbuf_jitter_ps": blocks.refbuf_jitter_ps,
        "divider_jitter_ps": blocks.divider_jitter_ps,
        "detector_jitter_ps": blocks.detector_jitter_ps,
    }


def main():
    parser = argparse.ArgumentParser(description="Phase-domain model bench")
    parser.add_argument("--corner", default="tt", help="corner of a standalone run")
    parser.add_argument("--blocks", help="run the model from a TOML case of block figures instead of the benches")
    parser.add_argument("--starts", type=int, default=200, help="lock starts with gears")
    args = parser.parse_args()

    start = cpu()
    details = {}
    if args.blocks:
        if os.environ.get("SIGNOFF_HEADER"):
            raise RuntimeError("--blocks is for design runs, never under signoff")
        blocks = block_figures.load(args.blocks)
        log(f"block figures from {args.blocks}, not measured")
    else:
        folder = os.path.join(spice.ROOT, "build", "runs", "model", args.corner)
        setting = spice.setting(args.corner, folder)
        log(f"measuring the blocks at {setting['corner']} in {setting['dir']}")
        blocks, details = measure_blocks(setting)
        # keep the measured figures, so that design runs can replay them with --blocks
        block_figures.save(blocks, os.path.join(setting["dir"], "blocks.toml"))
    report.show(block_lines(blocks))
    report.show({name: value for name, value in details.items() if name not in block_lines(blocks)})

    regs = logic_model.Registers()
    log("model with the logic's reset gains")
    figures = report.figures(blocks, regs, starts=args.starts, relocks=max(args.starts // 2, 20),
                             fallback_starts=max(args.starts // 2, 20))
    report.show(figures)
    print(f"cpu_s = {cpu() - start:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

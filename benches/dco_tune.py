#!/usr/bin/env python3
"""DCO tuning at chosen codes"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import spice  # noqa: E402

dco_coarse = spice.load_bench("dco_coarse")

# Five cycles down to 2.85 GHz after the settling time
WINDOW = 2.1e-9


def main():
    parser = argparse.ArgumentParser(description="DCO frequency, swing and current at chosen codes")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--coarse", default="0,16,31")
    parser.add_argument("--fine", default="0,128,255")
    parser.add_argument("--stop", type=float, default=6.0, help="run length in ns")
    parser.add_argument("--folder", default=os.path.join(spice.ROOT, "build", "runs", "dco_tune"))
    args = parser.parse_args()
    stop = args.stop * 1e-9
    if stop - WINDOW < 1e-9:
        sys.exit(f"run length under {(WINDOW + 1e-9) * 1e9:.1f} ns")

    failed = []
    for corner in args.corners.split(","):
        setting = spice.setting(corner, os.path.join(args.folder, corner))
        pairs = [(int(coarse), int(fine)) for coarse in args.coarse.split(",") for fine in args.fine.split(",")]
        try:
            found, cpu = dco_coarse.run(setting, pairs, "tune", stop=stop, settle=stop - WINDOW)
        except (spice.SimulationError, dco_coarse.BenchError) as error:
            print(f"{corner} failed: {error}", flush=True)
            failed.append(corner)
            continue
        for (coarse, fine), values in found.items():
            middle = (values["tank_max"] + values["tank_min"]) / 2
            print(f"{corner} coarse {coarse} fine {fine}: {values['freq'] / 1e9:.5f} GHz, "
                  f"tankp {values['tank_min']:.3f} to {values['tank_max']:.3f} V (middle {middle:.3f} V), "
                  f"core and bias {-values['core_current'] * 1e3:.2f} mA", flush=True)
        print(f"{corner}: {len(pairs)} runs in {cpu:.0f} s CPU", flush=True)
    if failed:
        sys.exit(f"failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()

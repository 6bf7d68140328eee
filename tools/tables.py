#!/usr/bin/env python3
"""Sizing tables from the kit"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bbpll import corners  # noqa: E402

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
LENGTHS = [0.15, 0.5, 1.0, 2.0]
WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.025
GMID_POINTS = [5, 8, 10, 12, 15, 20]
MIN_ID_W = 0.05

# Wn, Wp in um at L = 0.15 um
INVERTERS = [(0.42, 0.84), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)]
DELAY_CORNERS = ["tt", "ss", "ff"]
PERIOD = 2e-9

INTERNAL = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth"]


def log(msg):
    print(f"tables: {msg}", flush=True)


def command_line():
    return " ".join(["python3 tools/tables.py"] + sys.argv[1:])


def run_deck(path):
    """Run one deck in batch mode and fail loudly on an ngspice error."""
    start = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path),
                            capture_output=True, text=True)
    out = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in out and "simulation(s) aborted" in out:
        raise RuntimeError(f"ngspice failed on {path}:\n{out[-3000:]}")
    return time.time() - start


def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise RuntimeError(f"garbled wrdata file {path}")
    return {n: data[:, i] for i, n in enumerate(names)}


# device sweep

def device_name(kind, length):
    return f"x{kind}_{str(length).replace('.', 'p')}"


def device_deck(corner, out_file):
    lines = ["* Device sweep for the sizing tables", corners.header(corner)]
    lines += [
        "vgn gn 0 0",
        "bgp gp 0 v=-v(gn)",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    saves = []
    for kind in DEVICES:
        pol = "p" if kind.startswith("p") else "n"
        for length in LENGTHS:
            name = device_name(kind, length)
            # Give the drain and source their usual diffusion, 0.29 um long
            lines.append(f"{name} d{pol} g{pol} 0 0 sky130_fd_pr__{kind} w={WIDTH} l={length} "
                         f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} "
                         f"pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}")
            for p in INTERNAL:
                saves.append(f"@m.{name}.msky130_fd_pr__{kind}[{p}]")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"dc vgn 0 1.8 {VGS_STEP}",
        f"wrdata {out_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_rows(data, kind, length):
    prefix = f"@m.{device_name(kind, length)}.msky130_fd_pr__{kind}"
    col = {p: data[f"{prefix}[{p}]"] for p in INTERNAL}
    vgs = np.abs(data["v-sweep"])
    ident = np.abs(col["id"])
    gm = np.abs(col["gm"])
    gds = np.abs(col["gds"])
    cgg = np.abs(col["cgg"]) + np.abs(col["cgso"]) + np.abs(col["cgdo"]) + np.abs(col["cgbo"])
    rows = []
    for i in range(len(vgs)):
        if ident[i] < 1e-9:
            continue
        rows.append([length, vgs[i], ident[i] * 1e6, gm[i] / ident[i],
                     ident[i] / WIDTH * 1e6, gm[i] / gds[i],
                     gm[i] / (2 * np.pi * cgg[i]) * 1e-9, cgg[i] / WIDTH * 1e15,
                     abs(col["vth"][i])])
    return rows


DEVICE_COLUMNS = ["l_um", "vgs_v", "id_ua", "gm_id_per_v", "id_w_ua_per_um", "gm_gds",
                  "ft_ghz", "cgg_w_ff_per_um", "vth_v"]


def at_gm_id(rows, target):
    """Interpolate one L's rows at a gm/ID value, on the strong-inversion side of the peak."""
    arr = np.array(rows)
    # Skip the leakage floor, where gm/ID is meaningless
    arr = arr[arr[:, 4] >= MIN_ID_W]
    gmid = arr[:, 3]
    peak = int(np.argmax(gmid))
    side = arr[peak:]
    # gm/ID falls with VGS above the peak; reverse for np.interp
    x = side[::-1, 3]
    if not x[0] <= target <= x[-1]:
        return None
    return [np.interp(target, x, side[::-1, j]) for j in range(arr.shape[1])]


# inverter delay

def delay_deck(corner, out_file):
    vdd = corners.CORNERS[corner]["vdd"]
    lines = ["* FO4 inverter delay for the sizing tables", corners.header(corner),
             f".include {corners.kit_cells()}",
             "",
             ".subckt inv a y vdd vss wn=1 wp=2",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
             "ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
             "ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
             ".ends",
             "",
             "vdd vdd 0 {vdd}",
             # Drive through 50 ohm with 100 ps edges
             f"vin src 0 pulse(0 {vdd} 0.2n 100p 100p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})",
             "rin src in 50",
             ]
    saves = []
    stages = [("kit_inv_2", None)] + [(f"inv_w{i}", sizes) for i, sizes in enumerate(INVERTERS)]
    for name, sizes in stages:
        nodes = ["in"] + [f"{name}_{k}" for k in range(1, 5)]
        for k in range(4):
            # Load each of the first three outputs with three more copies: fanout of four
            copies = 4 if k < 3 else 1
            for c in range(copies):
                if c == 0:
                    a, y = nodes[k], nodes[k + 1]
                else:
                    a, y = nodes[k + 1], f"{name}_{k + 1}_d{c}"
                inst = f"x{name}_{k}_{c}"
                if sizes is None:
                    lines.append(f"{inst} {a} 0 0 vdd vdd {y} sky130_fd_sc_hd__inv_2")
                else:
                    lines.append(f"{inst} {a} {y} vdd 0 inv wn={sizes[0]} wp={sizes[1]}")
        saves += [f"v({nodes[2]})", f"v({nodes[3]})"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "option method=trap",
        f"tran 1p {0.2e-9 + 2 * PERIOD:.4g} 0 1p",
        "linearize",
        f"wrdata {out_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stages


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linearly interpolated."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def stage_delay(t, vin, vout, vdd, out_rising):
    """Delay of an inverting stage from the crossings at half supply, second edge."""
    tin = crossings(t, vin, vdd / 2, not out_rising)
    tout = crossings(t, vout, vdd / 2, out_rising)
    if len(tin) < 2:
        raise RuntimeError("stage input has too few edges")
    start = tin[1]
    after = [x for x in tout if x > start]
    if not after:
        raise RuntimeError("stage output never switched")
    return after[0] - start


# main

def write_csv(path, generator, columns, rows, fmt):
    with open(path, "w") as f:
        f.write(f"# generated by {generator}\n")
        f.write(",".join(columns) + "\n")
        for r in rows:
            f.write(",".join(fmt(c, v) for c, v in zip(columns, r)) + "\n")


def number(_, v):
    if isinstance(v, str):
        return v
    return f"{v:.4g}"


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit for gm/ID and delay tables.")
    parser.add_argument("--corner", action="append", choices=sorted(corners.CORNERS),
                        help="corner of the device tables; repeat for more (default tt)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "tables"))
    parser.add_argument("--run-dir", default=None, help="ngspice run folder (default a new one under /tmp)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    device_corners = args.corner or ["tt"]
    run_dir = args.run_dir or tempfile.mkdtemp(prefix="tables-", dir="/tmp")
    os.makedirs(run_dir, exist_ok=True)
    os.makedirs(args.out, exist_ok=True)
    generator = command_line()
    start = time.time()

    # write decks
    jobs = {}
    for corner in device_corners:
        deck = os.path.join(run_dir, f"devices_{corner}.sp")
        data = os.path.join(run_dir, f"devices_{corner}.dat")
        with open(deck, "w") as f:
            f.write(device_deck(corner, data))
        jobs[("devices", corner)] = (deck, data)
    stages = None
    for corner in DELAY_CORNERS:
        deck = os.path.join(run_dir, f"delay_{corner}.sp")
        data = os.path.join(run_dir, f"delay_{corner}.dat")
        text, stages = delay_deck(corner, data)
        with open(deck, "w") as f:
            f.write(text)
        jobs[("delay", corner)] = (deck, data)

    # run decks
    log(f"running {len(jobs)} ngspice decks in {run_dir}, {args.jobs} at once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_deck, deck): key for key, (deck, _) in jobs.items()}
        for fut in concurrent.futures.as_completed(futures):
            key = futures[fut]
            log(f"{key[0]} at {key[1]} done in {fut.result():.1f} s")

    # device tables
    for corner in device_corners:
        data = read_wrdata(jobs[("devices", corner)][1])
        summary = []
        for kind in DEVICES:
            rows = []
            for length in LENGTHS:
                part = device_rows(data, kind, length)
                rows += part
                for target in GMID_POINTS:
                    point = at_gm_id(part, target)
                    if point is not None:
                        summary.append([kind, length, target] + point[1:])
            path = os.path.join(args.out, f"{kind}_{corner}.csv")
            write_csv(path, generator, DEVICE_COLUMNS, rows, number)
            log(f"wrote {os.path.relpath(path, ROOT)}")
        path = os.path.join(args.out, f"gm_id_{corner}.csv")
        write_csv(path, generator, ["device", "l_um", "gm_id_target"] + DEVICE_COLUMNS[1:],
                  summary, number)
        log(f"wrote {os.path.relpath(path, ROOT)}")

    # delay table
    rows = []
    for corner in DELAY_CORNERS:
        vdd = corners.CORNERS[corner]["vdd"]
        data = read_wrdata(jobs[("delay", corner)][1])
        t = data["time"]
        for name, sizes in stages:
            vin = data[f"v({name}_2)"]
            vout = data[f"v({name}_3)"]
            rise = stage_delay(t, vin, vout, vdd, True)
            fall = stage_delay(t, vin, vout, vdd, False)
            # inv_2 has two fingers of nfet_01v8 0.65 um and pfet_01v8_hvt 1 um
            cell = "sky130_fd_sc_hd__inv_2" if sizes is None else "nfet_01v8/pfet_01v8 L=0.15"
            wn, wp = (1.3, 2.0) if sizes is None else sizes
            rows.append([corner, cell, wn, wp, rise * 1e12, fall * 1e12, (rise + fall) / 2 * 1e12])
    path = os.path.join(args.out, "fo4_delay.csv")
    write_csv(path, generator, ["corner", "inverter", "wn_um", "wp_um", "rise_ps", "fall_ps", "mean_ps"],
              rows, number)
    log(f"wrote {os.path.relpath(path, ROOT)}")
    log(f"finished in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()

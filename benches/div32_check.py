#!/usr/bin/env python3
"""Divide-by-32 bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bbpll import corners, spice  # noqa: E402
from div32_measure import crossings, first_edge_count, flop_window, margins  # noqa: E402

RELEASE = 2e-9
# clk edges from the chain's wrap to the retimed edge: q4 on the next q1 rise, then on the next q0 rise
LATENCY = 6

DECK = """* Divide-by-32 bench
{header}
.include {kit_cells}
.include {repo}/circuits/cml2cmos.sp
.include {repo}/circuits/div32.sp

* tank stand-in, 100 ohm a side
vsp sp 0 dc 0.7 sin(0.7 {amp} {freq} 0 0 0)
vsn sn 0 dc 0.7 sin(0.7 {amp} {freq} 0 0 180)
rsp sp tankp 100
rsn sn tankn 100

vddb vddb 0 {{vdd}}
vddd vddd 0 {{vdd}}
vddl vddl 0 {{vdd}}

* divider clock buffer
xbufdiv tankp tankn clk vddb 0 cml2cmos

* logic stand-in and its kit reset buffer
vlogic logic 0 pwl(0 0 {release_start} 0 {release_end} {{vdd}})
rlogic logic logic_in 50
xrstbuf logic_in 0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2
{presets}
xdiv clk rst_n p4 p3 p2 p1 p0 div vddd 0 div32

* detector input estimate until circuits/bbpd.sp exists: 5 fF and a kit inverter
xcdet div 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xinvdet div 0 0 vddl vddl det sky130_fd_sc_hd__inv_1
.control
set num_threads=1
option method=trap
tran 1p {tstop} 0 {step}
meas tran idd_div avg i(vddd) from={t_avg0} to={t_avg1}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(rst_n) v(xdiv.q0) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.r1) v(xdiv.r0)
+ v(xdiv.xr1.c) v(xdiv.xr0.c) v(xdiv.xr1.a) v(xdiv.xr0.a) v(div)
.endc
.end
"""


WINDOW_DECK = """* Retiming flop window
{header}
.include {repo}/circuits/div32.sp

.param vdd={vdd} t_data=1n
vdd vdd 0 {{vdd}}
vrst rst 0 0
vrst_n rst_n 0 {{vdd}}
vp p 0 0

* clock: a 60 ps edge through 50 ohm into an inverter of its stage's output size
vck cks 0 pulse({{vdd}} 0 0.2n 60p 60p 0.3n 0.8n)
rck cks ckr 50
xnc cin ckr 0 0 sky130_fd_pr__nfet_01v8 w={clock_n:g} l=0.15
xpc cin ckr vdd vdd sky130_fd_pr__pfet_01v8 w={clock_p:g} l=0.15

* data the same way, from the output size of the stage or flop before
vd ds 0 pwl(0 {d_from} {{t_data}} {d_from} {{t_data+60p}} {d_to})
rd ds dr 50
xnd d dr 0 0 sky130_fd_pr__nfet_01v8 w={data_n:g} l=0.15
xpd d dr vdd vdd sky130_fd_pr__pfet_01v8 w={data_p:g} l=0.15

xf cin d rst rst_n p q vdd 0 div32_flop s={s}
* next stage, the output buffer's first inverter
xnl ql q 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xpl ql q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15

.control
set num_threads=1
option method=trap
let times = vector({count}) * {spacing} + {first}
let k = 0
while k < {count}
  let t_now = times[k]
  alterparam t_data = $&t_now
  reset
  tran 1p 1.7n 0 2p
  let tc = -1
  let td = -1
  let tq = -1
  meas tran tc when v(xf.c)={half} rise=2
  meas tran td when v(d)={half} cross=1
  meas tran tq when v(q)={half} cross=1 from=0.95n
  let after = v(q)[length(v(q)) - 1]
  meas tran q_low min v(q) from=0.95n to=1.7n
  meas tran q_high max v(q) from=0.95n to=1.7n
  echo $&t_now $&td $&tc $&tq $&after $&q_low $&q_high >> window_raw.txt
  destroy all
  let k = k + 1
end
echo done >> window_raw.txt
.endc
.end
"""


def window_deck(corner, scale, rising, first=0.75e-9, spacing=5e-12, count=101):
    vdd = corners.CORNERS[corner]["vdd"]
    levels = (vdd, 0.0) if rising else (0.0, vdd)
    # xr1: clock q1 from stage 1, data q4 from stage 4; xr0: clock q0 from stage 0, data from xr1
    clock_scale, data_scale = (1, 1) if scale == 2 else (4, 2)
    return WINDOW_DECK.format(header=corners.header(corner), repo=REPO, vdd=vdd, s=scale,
                              clock_n=0.84 * clock_scale, clock_p=1.26 * clock_scale,
                              data_n=0.84 * data_scale, data_p=1.26 * data_scale,
                              d_from=levels[0], d_to=levels[1], count=count, spacing=spacing,
                              first=first, half=vdd / 2)


def deck(corner, preset, freq, amp, periods, step):
    vdd = corners.CORNERS[corner]["vdd"]
    presets = "\n".join(
        f"vp{k} p{k} 0 {vdd if (preset >> k) & 1 else 0}" for k in range(5))
    tstop = RELEASE + (preset + 1 + LATENCY + 32 * periods + 4) / freq + 2e-9
    # average over whole divider periods after the first edge
    t_avg0 = RELEASE + (preset + 2 + LATENCY) / freq + 1e-9
    t_avg1 = t_avg0 + 32 * max(periods - 1, 1) / freq
    return DECK.format(
        header=corners.header(corner), kit_cells=corners.kit_cells(), repo=REPO,
        amp=amp, freq=freq, release_start=RELEASE - 0.05e-9, release_end=RELEASE + 0.05e-9,
        presets=presets, tstop=tstop, step=step, t_avg0=t_avg0, t_avg1=t_avg1)


ngspice = spice.run_batch


def read_waves(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError("garbled waveform file")
    return {name: data[:, i] for i, name in enumerate(names)}


def run(corner, preset, freq, amp, periods, step, label, base):
    folder = os.path.join(base, f"div32_{label}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = os.path.join(folder, "bench.sp")
    with open(path, "w") as f:
        f.write(deck(corner, preset, freq, amp, periods, step))
    waves = os.path.join(folder, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    print(f"running {label}", flush=True)
    stdout, cpu = ngspice(path, folder)
    m = re.search(r"^idd_div\s*=\s*([-+0-9.eE]+)", stdout, re.M)
    if m is None or not os.path.exists(waves):
        raise RuntimeError(f"{label}: simulation or measurement failed, see {folder}/bench.log")
    return figures(read_waves(waves), corner, preset, freq, float(m.group(1)), cpu)


def run_window(corner, scale, rising, base):
    """Setup and hold that one retiming flop needs, from a sweep of its data edge."""
    label = f"window_{corner}_s{scale}_{'rise' if rising else 'fall'}"
    folder = os.path.join(base, label)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = os.path.join(folder, "window.sp")
    with open(path, "w") as f:
        f.write(window_deck(corner, scale, rising))
    raw = os.path.join(folder, "window_raw.txt")
    if os.path.exists(raw):
        os.remove(raw)
    print(f"running {label}", flush=True)
    _, cpu = ngspice(path, folder)
    if not os.path.exists(raw):
        raise RuntimeError(f"{label}: no sweep written, see {folder}/bench.log")
    with open(raw) as f:
        lines = [line.split() for line in f if line.strip()]
    if not lines or lines[-1] != ["done"]:
        raise RuntimeError(f"{label}: the sweep did not finish")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[:-1]])
    except ValueError:
        raise RuntimeError(f"{label}: unparsed sweep row") from None
    vdd = corners.CORNERS[corner]["vdd"]
    found = flop_window(rows, vdd)
    found["cpu_s"] = cpu
    return found


def plateau_excursion(t, v, vdd, guard=100e-12):
    """Largest distance from its rail of a node inside its levels, guard away from its edges."""
    half = vdd / 2
    edges = np.sort(np.concatenate([crossings(t, v, half, rising=way) for way in (True, False)]))
    inside = np.ones(len(t), dtype=bool)
    for edge in edges:
        inside &= np.abs(t - edge) > guard
    inside &= t > edges[0] if len(edges) else True
    high = inside & (v > half)
    low = inside & (v <= half)
    return float(max(vdd - v[high].min() if high.any() else 0.0, v[low].max() if low.any() else 0.0))


def figures(w, corner, preset, freq, idd, cpu):
    vdd = corners.CORNERS[corner]["vdd"]
    t = w["time"]
    half = vdd / 2
    clk = crossings(t, w["v(clk)"], half)
    release = crossings(t, w["v(rst_n)"], half)[0]
    # the retimed edge goes back through r0 and q0 to its clk edge
    stages = [crossings(t, w[f"v(xdiv.{name})"], half) for name in ("r0", "q0")]
    div_rise = crossings(t, w["v(div)"], half)
    div_fall = crossings(t, w["v(div)"], half, rising=False)
    n, trigger = first_edge_count(release, div_rise, stages, clk)
    out = {"preset": preset, "first_edge_n": n}

    # setup and hold of each retiming flop at its internal clock, both data edges
    for flop, data in (("xr1", "q4"), ("xr0", "r1")):
        clock = crossings(t, w[f"v(xdiv.{flop}.c)"], half)
        clock = clock[clock > release]
        edges = np.sort(np.concatenate([crossings(t, w[f"v(xdiv.{data})"], half, rising=way)
                                        for way in (True, False)]))
        setup, hold = margins(edges[edges > release], clock)
        out[f"{flop[1:]}_setup_ps"] = setup * 1e12
        out[f"{flop[1:]}_hold_ps"] = hold * 1e12
        # setup left once the input latch has followed d
        latch = np.sort(np.concatenate([crossings(t, w[f"v(xdiv.{flop}.a)"], half, rising=way)
                                        for way in (True, False)]))
        out[f"{flop[1:]}_latch_setup_ps"] = margins(latch[latch > release], clock)[0] * 1e12
    out["div_delay_ps"] = (div_rise[div_rise > release][0] - trigger) * 1e12
    # division ratio from the clk edges between div rising edges
    after = div_rise[div_rise > release]
    ratios = [int(np.count_nonzero((clk > a) & (clk <= b))) for a, b in zip(after[:-1], after[1:])]
    out["div_periods"] = len(ratios)
    out["ratio_min"] = min(ratios) if ratios else 0
    out["ratio_max"] = max(ratios) if ratios else 0
    if len(after) >= 2:
        period = after[-1] - after[-2]
        fall = div_fall[div_fall > after[-2]][0]
        out["duty_pct"] = 100 * (fall - after[-2]) / period
        out["div_freq_mhz"] = 1e-6 / period
        low, high = 0.2 * vdd, 0.8 * vdd
        r20 = crossings(t, w["v(div)"], low)
        r80 = crossings(t, w["v(div)"], high)
        f80 = crossings(t, w["v(div)"], high, rising=False)
        f20 = crossings(t, w["v(div)"], low, rising=False)
        out["rise_ps"] = (r80[r80 > after[-2]][0] - r20[r20 > after[-2] - 0.2e-9][0]) * 1e12
        out["fall_ps"] = (f20[f20 > fall - 0.2e-9][0] - f80[f80 > fall - 0.2e-9][0]) * 1e12
    # largest excursion from the rail inside each level of r0 and div, edges excluded
    for name in ("r0", "div"):
        out[f"{name}_glitch_v"] = plateau_excursion(t, w[f"v(xdiv.{name})" if name == "r0" else "v(div)"], vdd)
    out["i_div_ma"] = -idd * 1e3
    out["p_div_mw"] = -idd * vdd * 1e3
    out["clk_ghz"] = 1e-9 * (len(clk) - 1) / (clk[-1] - clk[0])
    out["cpu_s"] = cpu
    return out


def window_main(args):
    """Setup and hold that xr1 and xr0 need at each corner, both data edges."""
    jobs = [(c, scale, rising) for c in args.corners for scale in (2, 4) for rising in (True, False)]
    base = os.path.abspath(args.dir)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda j: run_window(*j, base), jobs))
    for (corner, scale, rising), found in zip(jobs, results):
        flop = "xr1" if scale == 2 else "xr0"
        print(f"window {corner} {flop} data {'rising' if rising else 'falling'}")
        print(f"  setup_needed_ps = {found['setup_s'] * 1e12:.4g}")
        print(f"  hold_needed_ps = {found['hold_s'] * 1e12:.4g}")
        print(f"  clock_to_q_ps = {found['clock_to_q_s'] * 1e12:.4g}")
        print(f"  cpu_s = {found['cpu_s']:.4g}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=["tt"])
    parser.add_argument("--presets", nargs="*", type=int, default=[0, 1, 16, 31])
    parser.add_argument("--all-presets", action="store_true")
    parser.add_argument("--freq", type=float, default=3.2e9)
    parser.add_argument("--amp", type=float, default=0.6)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--step", type=float, default=4e-12)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", default=os.path.join(REPO, "build", "runs", "div32"))
    parser.add_argument("--window", action="store_true", help="sweep each retiming flop's data edge instead")
    args = parser.parse_args()
    if args.window:
        sys.exit(window_main(args))
    if args.all_presets:
        args.presets = list(range(32))
    jobs = [(c, p, args.freq, args.amp, args.periods, args.step,
             f"{c}_p{p}_{args.freq / 1e9:g}", os.path.abspath(args.dir)) for c in args.corners for p in args.presets]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda j: run(*j), jobs))
    failed = False
    for job, f in zip(jobs, results):
        print(f"run {job[-2]}")
        for key, value in f.items():
            print(f"  {key} = {value:.4g}")
        faults = []
        if f["first_edge_n"] != job[1] + 1 + LATENCY:
            faults.append("first edge count")
        if f["div_periods"] < args.periods or f["ratio_min"] != 32 or f["ratio_max"] != 32:
            faults.append("division ratio")
        if f["div_glitch_v"] > 0.1 * corners.CORNERS[job[0]]["vdd"]:
            faults.append("div glitch")
        if faults:
            failed = True
            print(f"  FAIL {', '.join(faults)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

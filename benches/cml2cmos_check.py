#!/usr/bin/env python3
"""CML to CMOS buffer bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
from bbpll import corners, spice  # noqa: E402

FREQ = 3.2e9
PERIODS = 10
SETTLE = 3e-9

DECK = """* CML to CMOS buffer bench
{header}
.include {kit_cells}
.include {repo}/circuits/cml2cmos.sp
{div_include}

* tank stand-in, 100 ohm a side
vsp sp 0 dc {vcm} sin({vcm} {amp} {freq} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {amp} {freq} 0 0 180)
rsp sp tankp 100
rsn sn tankn 100

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vddl vddl 0 {{vdd}}

* ADC clock buffer and its load
xbufout tankp tankn adc_clk vdda 0 cml2cmos
xadc adc_clk 0 0 vddl vddl adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* divider clock buffer and its load
xbufdiv tankp tankn dco_clk vddd 0 cml2cmos
{div_load}

.control
set num_threads=1
option method=trap
tran 0.5p {tstop} 0 1p
let vin_d = v(tankp) - v(tankn)
let w = 2*pi*{freq}
let ipc = -i(vsp)*cos(w*time)
let ips = -i(vsp)*sin(w*time)
let vpc = v(tankp)*cos(w*time)
let vps = v(tankp)*sin(w*time)
let inc = -i(vsn)*cos(w*time)
let ins = -i(vsn)*sin(w*time)
let vnc = v(tankn)*cos(w*time)
let vns = v(tankn)*sin(w*time)
meas tran a_ipc integ ipc from={t0} to={t1}
meas tran a_ips integ ips from={t0} to={t1}
meas tran a_vpc integ vpc from={t0} to={t1}
meas tran a_vps integ vps from={t0} to={t1}
meas tran a_inc integ inc from={t0} to={t1}
meas tran a_ins integ ins from={t0} to={t1}
meas tran a_vnc integ vnc from={t0} to={t1}
meas tran a_vns integ vns from={t0} to={t1}
meas tran idd_out avg i(vdda) from={t0} to={t1}
meas tran idd_div avg i(vddd) from={t0} to={t1}
meas tran t_in_rise when vin_d=0 rise=5
meas tran t_in_fall when vin_d=0 fall=5 td=$&t_in_rise
meas tran t_out_rise when v(adc_clk)={half} rise=1 td=$&t_in_rise
meas tran t_out_fall when v(adc_clk)={half} fall=1 td=$&t_out_rise
meas tran t_out_next when v(adc_clk)={half} rise=1 td=$&t_out_fall
meas tran t_out_fall2 when v(adc_clk)={half} fall=1 td=$&t_in_fall
meas tran t_rise trig v(adc_clk) val={v20} rise=1 td=$&t_in_rise targ v(adc_clk) val={v80} rise=1 td=$&t_in_rise
meas tran t_fall trig v(adc_clk) val={v80} fall=1 td=$&t_out_rise targ v(adc_clk) val={v20} fall=1 td=$&t_out_rise
meas tran out_max max v(adc_clk) from={t0} to={t1}
meas tran out_min min v(adc_clk) from={t0} to={t1}
meas tran t_div_rise when v(dco_clk)={half} rise=1 td=$&t_in_rise
meas tran t_div_fall when v(dco_clk)={half} fall=1 td=$&t_div_rise
meas tran t_div_next when v(dco_clk)={half} rise=1 td=$&t_div_fall
meas tran div_max max v(dco_clk) from={t0} to={t1}
meas tran div_min min v(dco_clk) from={t0} to={t1}
meas tran bias_in avg v(xbufout.gp) from={t0} to={t1}
.endc
.end
"""

DIV_LOAD = """xdiv dco_clk vddd_rst 0 0 0 0 0 div vddd 0 div32
vrst vddd_rst 0 0
"""

# div32's clk input until circuits/div32.sp exists: about 10 fF
DIV_ESTIMATE = "xcdiv dco_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09\n"

NAMES = ["a_ipc", "a_ips", "a_vpc", "a_vps", "a_inc", "a_ins", "a_vnc", "a_vns",
         "idd_out", "idd_div", "t_in_rise", "t_in_fall", "t_out_rise", "t_out_fall",
         "t_out_next", "t_out_fall2", "t_rise", "t_fall", "out_max", "out_min",
         "t_div_rise", "t_div_fall", "t_div_next", "div_max", "div_min", "bias_in"]


def deck(corner, amp, freq):
    c = corners.CORNERS[corner]
    vdd = c["vdd"]
    t0 = SETTLE
    t1 = SETTLE + PERIODS / freq
    have_div = os.path.exists(os.path.join(REPO, "circuits", "div32.sp"))
    return DECK.format(
        header=corners.header(corner), kit_cells=corners.kit_cells(), repo=REPO,
        div_include=f".include {REPO}/circuits/div32.sp" if have_div else "",
        div_load=DIV_LOAD if have_div else DIV_ESTIMATE,
        vcm=0.7, amp=amp, freq=freq, tstop=t1 + 0.1e-9, t0=t0, t1=t1,
        half=vdd / 2, v20=0.2 * vdd, v80=0.8 * vdd)


ngspice = spice.run_batch


def parse(text):
    values = {}
    for name in NAMES:
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if m is None:
            raise RuntimeError(f"measurement {name} failed")
        values[name] = float(m.group(1))
    return values


def run(corner, amp, freq, label, base="/tmp/div"):
    folder = os.path.join(base, f"cml2cmos_{label}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = os.path.join(folder, "bench.sp")
    with open(path, "w") as f:
        f.write(deck(corner, amp, freq))
    print(f"running {label}", flush=True)
    stdout, cpu = ngspice(path, folder)
    values = parse(stdout)
    values["cpu_s"] = cpu
    return figures(values, corner, freq)


def figures(v, corner, freq):
    w = 2 * 3.141592653589793 * freq
    out = {}
    # fundamental admittance of each input pin
    for side, (ic, is_, vc, vs) in {"p": ("a_ipc", "a_ips", "a_vpc", "a_vps"),
                                    "n": ("a_inc", "a_ins", "a_vnc", "a_vns")}.items():
        current = complex(v[ic], -v[is_])
        voltage = complex(v[vc], -v[vs])
        y = current / voltage
        out[f"cin_{side}_ff"] = y.imag / w * 1e15
        out[f"gin_{side}_us"] = y.real * 1e6
    vdd = corners.CORNERS[corner]["vdd"]
    out["delay_rise_ps"] = (v["t_out_rise"] - v["t_in_rise"]) * 1e12
    out["delay_fall_ps"] = (v["t_out_fall2"] - v["t_in_fall"]) * 1e12
    period = v["t_out_next"] - v["t_out_rise"]
    out["duty_pct"] = 100 * (v["t_out_fall"] - v["t_out_rise"]) / period
    out["freq_ghz"] = 1e-9 / period
    out["rise_ps"] = v["t_rise"] * 1e12
    out["fall_ps"] = v["t_fall"] * 1e12
    out["swing_v"] = v["out_max"] - v["out_min"]
    out["div_duty_pct"] = 100 * (v["t_div_fall"] - v["t_div_rise"]) / (v["t_div_next"] - v["t_div_rise"])
    out["div_delay_ps"] = (v["t_div_rise"] - v["t_in_rise"]) * 1e12
    out["div_swing_v"] = v["div_max"] - v["div_min"]
    out["i_out_ma"] = -v["idd_out"] * 1e3
    out["i_div_ma"] = -v["idd_div"] * 1e3
    out["p_out_mw"] = out["i_out_ma"] * vdd
    out["bias_v"] = v["bias_in"]
    out["cpu_s"] = v["cpu_s"]
    return out


def check(label, f, corner):
    vdd = corners.CORNERS[corner]["vdd"]
    faults = []
    if abs(f["freq_ghz"] - 3.2) > 0.01:
        faults.append("output frequency")
    if not 45 <= f["duty_pct"] <= 55:
        faults.append("duty cycle")
    if f["swing_v"] < 0.9 * vdd:
        faults.append("output swing")
    return faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--amp", type=float, default=0.6)
    parser.add_argument("--freq", type=float, default=FREQ)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", default="/tmp/div", help="folder of the run folders")
    args = parser.parse_args()
    jobs = [(c, args.amp, args.freq, f"{c}_{args.amp:g}_{args.freq / 1e9:g}", os.path.abspath(args.dir))
            for c in args.corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda j: run(*j), jobs))
    failed = False
    for (corner, _, _, label, _), f in zip(jobs, results):
        print(f"corner {label}")
        for key, value in f.items():
            print(f"  {key} = {value:.4g}")
        faults = check(label, f, corner)
        if faults:
            failed = True
            print(f"  FAIL {', '.join(faults)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

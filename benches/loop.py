#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import corners  # noqa: E402
from bbpll import filter as logic_model  # noqa: E402
from bbpll import measure, spice  # noqa: E402

ROOT = spice.ROOT
REF_PERIOD = 10e-9
F_TARGET = 3.2e9
STEP_ERROR = 8e-12
CYCLES = 20
LAST = 8
TIMEOUT = 3600

# Reference edge at which the closed loop starts; the DCO and divider settle before it
START_EDGE = 4
REF_DELAY = 5e-9
DIV_RELEASE = 3e-9
SETTLE = 28e-9
# Half the tank's steady differential kick: the coil then starts near its peak current
KICK = 0.065
PRESET = 4

# First coarse and fine codes tried at each corner
# Span of the fine codes whose frequencies give the step; short spans drown in the settling wander
SPAN = 16
# Integral gain of gear 2 in 8.8 fixed point, as the register is programmed for this run
GEAR2_KI = 128
GUESS = {"tt": (13, 166), "ss": (11, 166), "ff": (11, 166)}
COARSE_STEPS = 46

RTL = ["pll_regs.sv", "pi_filter.sv", "gear_ctrl.sv", "pll_core.sv", "pll_cosim.sv"]

DECK = """\
* PLL transistor loop, {title}
.include {header}
.include {netlist}
.include {kit_cells}
.include {root}/circuits/dco_core.sp
.include {root}/circuits/pll_top.sp

* loop supply, measured
vdd vdd 0 {vdd}
* load supply, not part of the loop
vload vload 0 {vdd}

* reference, 50 ohm and 100 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref ref_src ref_in 50

* divider release
vdivrst div_rst_src 0 pwl(0 0 {div_release} 0 {div_release_end} {vdd})
rdivrst div_rst_src div_rst_in 50

* logic reset and loop run
* Icarus applies the asynchronous reset only on a falling edge
vrst rst_src 0 pwl(0 {vdd} 1p {vdd} 2p 0 {logic_release} 0 {logic_release_end} {vdd})
vrun run_src 0 pwl(0 0 {run_at} 0 {run_end} {vdd_run})

xtop ref_in vdd div_rst_in preset4 preset3 preset2 preset1 preset0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ dec ref_clk div adc_clk vdd 0 pll_top

* clock pins of the logic's flops on the reference, about 20 fF (estimate)
xclogic ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* ADC clock driver stand-in
xadc adc_clk 0 0 vload vload adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

{logic}

.ic v(xtop.tankp)={kick_p} v(xtop.tankn)={kick_n}
.ic {coarse_levels}
* bias nodes from the bias block's own operating point, because the whole deck's can settle in its zero-current state
.ic {bias_levels}

.control
set num_threads=1
option method=trap
* bypass quiet devices; looser absolute tolerances cost no accuracy at 1 ps steps
option bypass=1 abstol=1e-10 vntol=1e-5
save time v(xtop.tankp) v(xtop.tankn) v(ref_clk) v(div) v(dec) i(vdd) {probes}
tran 1p {stop} 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {waves} v(xtop.tankp) v(xtop.tankn) v(ref_clk) v(div) v(dec) i(vdd) {probes}
quit 0
.endc
.end
"""

LOGIC = """\
* logic through d_cosim
abridge_in [ref_clk rst_src dec run_src] [clk_d rst_d dec_d run_d] bridge_in
* one threshold: a band between in_low and in_high gives an unknown state, and Verilog counts 0-x and x-1 as two rising edges
.model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
alogic [clk_d rst_d dec_d run_d]
+ [fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 cn4 cn3 cn2 cn1 cn0 p4 p3 p2 p1 p0 g1 g0 lk rail] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10e-12
abridge_out [fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 cn4 cn3 cn2 cn1 cn0 p4 p3 p2 p1 p0 g1 g0]
+ [fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0 preset4 preset3 preset2 preset1 preset0
+ gear1 gear0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p
"""

PROBES = "v(fine_n7) v(fine_n6) v(fine_n5) v(fine_n4) v(fine_n3) v(fine_n2) v(fine_n1) v(fine_n0) v(gear1) v(gear0)"


def compile_logic(folder, name, integrator, coarse, gear):
    """Compile the RTL with the run's start values."""
    vvp = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-s", "pll_cosim", "-o", vvp,
               f"-Ppll_cosim.INTEG_LOAD={integrator}",
               f"-Ppll_cosim.COARSE={coarse}",
               f"-Ppll_cosim.START_GEAR={gear}",
               f"-Ppll_cosim.PRESET={PRESET}",
               "-Ppll_cosim.FALLBACK=0",
               f"-Ppll_cosim.KI2={GEAR2_KI}"]
    command += [os.path.join(ROOT, "rtl", source) for source in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog failed: " + result.stderr.strip())
    return os.path.basename(vvp)


def write_deck(setting, name, integrator, coarse, ref_delay, closed, stop):
    folder = setting["dir"]
    vdd = setting["vdd"]
    vvp = compile_logic(folder, name, integrator, coarse, 2)
    run_at = ref_delay + START_EDGE * REF_PERIOD + 2e-9
    # release the logic before reference edge 0, so its reset synchroniser is clear by the start edge
    release = max(ref_delay - 2e-9, 0.05e-9)
    text = DECK.format(
        title=name, header=setting["header"], netlist=setting["netlist"],
        kit_cells=corners.kit_cells(), root=ROOT, vdd=vdd,
        ref_delay=f"{ref_delay:.15e}", div_release=f"{DIV_RELEASE:.4e}",
        div_release_end=f"{DIV_RELEASE + 100e-12:.4e}",
        logic_release=f"{release:.6e}", logic_release_end=f"{release + 100e-12:.6e}",
        run_at=f"{run_at:.6e}", run_end=f"{run_at + 100e-12:.6e}",
        vdd_run=vdd if closed else 0,
        logic=LOGIC.format(vvp=vvp, vdd=vdd,
                          half=vdd / 2),
        kick_p=0.65 + KICK, kick_n=0.65 - KICK, coarse_levels=coarse_levels(coarse, vdd), bias_levels=bias_levels(setting), probes=PROBES, stop=f"{stop:.6e}",
        waves=name + ".txt")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def coarse_levels(coarse, vdd):
    """Start levels of the coarse bank's switch nodes: ground for a bit on, the supply for a bit off.

    The logic's outputs are only defined after its reset, so the operating point sees
    every bank bit on. The switch nodes of an off bit then charge through their
    150 kohm bias paths over tens of nanoseconds, longer than the run.
    """
    levels = []
    for bit in range(5):
        level = 0 if (coarse >> bit) & 1 else vdd
        levels += [f"v(xtop.xcore.xcoarse.xbit{bit}.{node})={level}" for node in ("a", "b", "bias")]
    return " ".join(levels)


BIAS_NODES = ["vbp", "vref", "xbias.nb", "xbias.pg", "xbias.st"]


def bias_levels(setting):
    """Operating point of the bias block alone, as .ic terms for the loop deck."""
    folder = setting["dir"]
    path = os.path.join(folder, "bias_op.sp")
    nodes = " ".join(f"v({node})" for node in BIAS_NODES)
    with open(path, "w") as handle:
        handle.write(f"""* Bias operating point
.include {setting['header']}
.include {setting['netlist']}
vdd vdd 0 {setting['vdd']}
xbias vdd vbp vref vdd 0 bias
.control
set num_threads=1
op
print {nodes}
quit 0
.endc
.end
""")
    text, _ = spice.run_batch(path, folder)
    levels = []
    for node in BIAS_NODES:
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        if found is None:
            raise spice.SimulationError(f"bias operating point: no value for {node}")
        levels.append(f"v(xtop.{node})={float(found.group(1)):.6f}")
    return " ".join(levels)


def read_run(setting, name, vdd, ref_delay):
    waves = measure.read_wrdata(os.path.join(setting["dir"], name + ".txt"))
    t = waves["time"]
    half = vdd / 2
    tank = waves["v(xtop.tankp)"] - waves["v(xtop.tankn)"]
    ref_edges = measure.crossings(t, waves["v(ref_clk)"], half, "rise")
    div_edges = measure.crossings(t, waves["v(div)"], half, "rise")
    if ref_edges.size < START_EDGE + 1 or div_edges.size < 2:
        raise measure.MeasurementError(f"{name}: too few reference or divided edges")
    # Keep the reference edges from the start edge on
    first = ref_delay + (START_EDGE - 0.5) * REF_PERIOD
    ref_edges = ref_edges[ref_edges > first]
    return {"t": t, "tank": tank, "ref": ref_edges, "div": div_edges, "waves": waves}


def dco_frequency(run, start, stop):
    zeros = measure.crossings(run["t"], run["tank"], 0.0, "rise")
    zeros = zeros[(zeros > start) & (zeros < stop)]
    return measure.frequency(zeros)


def open_loop(setting, coarse, codes, ref_delay):
    """Open-loop runs held at each fine code; returns their frequencies and phases at the start edge."""
    # run past the start edge by more than half a period, so its divided edge is in, early or late
    stop = ref_delay + START_EDGE * REF_PERIOD + 6e-9
    names = [f"open_{coarse}_{code}" for code in codes]
    decks = [write_deck(setting, name, code * 256, coarse, ref_delay, False, stop)
             for name, code in zip(names, codes)]
    spice.log(f"open loop at coarse {coarse}, fine " + " and ".join(str(code) for code in codes))
    cpu = spice.run_all(decks, TIMEOUT)
    runs = [read_run(setting, name, setting["vdd"], ref_delay) for name in names]
    freqs = [dco_frequency(run, SETTLE, stop) for run in runs]
    phases = [measure.phase_errors(run["ref"], run["div"], REF_PERIOD)[0] for run in runs]
    return freqs, phases, cpu


def set_gear2_ki(value):
    global GEAR2_KI
    GEAR2_KI = value


def main():
    parser = argparse.ArgumentParser(description="closed PLL loop on transistors")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder, when run outside signoff")
    parser.add_argument("--ki2", type=int, default=GEAR2_KI, help="gear 2 integral gain, 8.8 fixed point")
    args = parser.parse_args()
    set_gear2_ki(args.ki2)
    setting = spice.setting(args.corner, args.folder)
    corner = setting["corner"]
    vdd = setting["vdd"]
    spice.log(f"loop bench at corner {corner}, run folder {setting['dir']}")
    coarse, fine = GUESS.get(corner, GUESS["tt"])
    cpu = 0.0

    # find the fine step over a span, then the code and fraction
    for attempt in range(3):
        (f_code, f_span), (phase, _), seconds = open_loop(setting, coarse, [fine, fine + SPAN], REF_DELAY)
        cpu += seconds
        step = (f_span - f_code) / SPAN
        spice.log(f"  fine {fine}: {f_code / 1e9:.6f} GHz, fine {fine + SPAN}: {f_span / 1e9:.6f} GHz, "
                  f"step {step / 1e3:.1f} kHz")
        if step >= 0:
            raise measure.MeasurementError("fine step is not negative")
        offset = (F_TARGET - f_code) / step
        if -SPAN <= offset < 2 * SPAN:
            break
        target = fine + offset
        if 16 <= target <= 239:
            fine = int(target) - SPAN // 2
        else:
            # move the band, one coarse step being about COARSE_STEPS fine steps
            coarse += int(round((target - 128) / COARSE_STEPS))
            fine = 128 - SPAN // 2
            if not 0 <= coarse <= 31:
                raise measure.MeasurementError("3.2 GHz is outside the coarse range")
    else:
        raise measure.MeasurementError("open-loop search did not bracket 3.2 GHz")

    # measure the held code itself, because the steps between codes are not equal
    for attempt in range(2):
        if 0 <= offset < 1:
            break
        fine += int(np.floor(offset))
        if not 0 <= fine <= 254:
            raise measure.MeasurementError(f"3.2 GHz is outside coarse band {coarse}")
        (f_code,), (phase,), seconds = open_loop(setting, coarse, [fine], REF_DELAY)
        cpu += seconds
        offset = (F_TARGET - f_code) / step
        spice.log(f"  fine {fine}: {f_code / 1e9:.6f} GHz, {offset:+.2f} steps from 3.2 GHz")
    offset = min(max(offset, 0.0), 1.0)
    fraction = min(int(round(offset * 256)), 255)
    integrator = fine * 256 + fraction
    start_offset_ppm = (f_code + fraction / 256 * step - F_TARGET) / F_TARGET * 1e6

    # move the reference so that the divided clock lags by the step
    ref_delay = REF_DELAY + phase - STEP_ERROR
    if ref_delay < 0.2e-9:
        raise measure.MeasurementError("divided clock too early for the reference; change the preset")
    spice.log(f"closed loop from fine {fine} + {fraction}/256, reference delay {ref_delay * 1e9:.6f} ns")
    stop = ref_delay + (START_EDGE + CYCLES) * REF_PERIOD - 1e-9
    deck = write_deck(setting, "closed", integrator, coarse, ref_delay, True, stop)
    cpu += spice.run_all([deck], TIMEOUT)
    run = read_run(setting, "closed", vdd, ref_delay)
    errors = measure.phase_errors(run["ref"], run["div"], REF_PERIOD)
    if errors.size < CYCLES:
        raise measure.MeasurementError(f"only {errors.size} reference cycles measured")
    errors = errors[:CYCLES]
    waves = run["waves"]
    samples = run["ref"][:CYCLES] - 1e-9
    decisions = measure.decisions(run["t"], waves["v(dec)"], samples[1:], vdd / 2)
    power = measure.supply_power(run["t"], waves["i(vdd)"], vdd, run["ref"][0], run["ref"][CYCLES - 1])
    lock_error = abs(measure.mean_of_last(errors, LAST))

    # model from the measured start phase and the open-loop frequencies
    registers = logic_model.Registers(start_gear=2, integ_load=integrator, coarse=coarse, preset=PRESET)
    registers.ki[2] = GEAR2_KI
    model = logic_model.LoopModel(logic_model.Logic(registers), phase_ps=errors[0] * 1e12,
                                  f0=f_code, c0=fine, step=step)
    model_errors = np.array([record["phase"] for record in model.run(CYCLES)]) * 1e-12
    difference, block = measure.largest_difference(measure.block_means(errors, 4),
                                                   measure.block_means(model_errors, 4))
    model_error = difference / STEP_ERROR * 100

    for index, (error, predicted) in enumerate(zip(errors, model_errors)):
        spice.log(f"  cycle {index:2d}: phase error {error * 1e12:+7.2f} ps, model {predicted * 1e12:+7.2f} ps")
    spice.log("  decisions " + "".join(str(bit) for bit in decisions))
    with open(os.path.join(setting["dir"], "phase_errors.csv"), "w") as handle:
        handle.write("cycle,phase_error_ps,model_ps\n")
        for index, (error, predicted) in enumerate(zip(errors, model_errors)):
            handle.write(f"{index},{error * 1e12:.4f},{predicted * 1e12:.4f}\n")
    print(f"lock_error_ps = {lock_error * 1e12:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"model_error_pct = {model_error:.2f}")
    spice.log(f"  largest model difference in 4-cycle block {block}")
    print(f"start_offset_ppm = {start_offset_ppm:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"fine_step_khz = {-step / 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)

#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import corners, measure, spice  # noqa: E402
from model import compare, gears, plant  # noqa: E402
from model import filter as logic_model  # noqa: E402

ROOT = spice.ROOT
REF_PERIOD = 10e-9
DIVIDE = 32
F_TARGET = 3.2e9
STEP_ERROR = 8e-12
CYCLES = 20
LAST = 8
TIMEOUT = 3600

# Reference edge at which the closed loop starts. The codes stay held through
# edge START_EDGE + 1, so edges FIRST_EDGE to START_EDGE + 1 give the held period.
# The divider's first edge after release comes about 2 ps late, so it is left out.
START_EDGE = 2
FIRST_EDGE = 1
REF_DELAY = 5e-9
DIV_RELEASE = 3e-9
# Open-loop runs of the search: frequency from SETTLE on, phase at edge 0. With the switch
# nodes started settled, 4 to 6.5 ns reads both codes within 2 kHz of 4 to 8 ns. The runs
# end no earlier, because divided edge 0 comes as late as 5.98 ns at ss.
SETTLE = 4e-9
OPEN_RUN = 6.5e-9
# Open-loop runs at the codes that the closed run visits, and their frequency window.
# The DCO still settles in the window, but the steps between codes agree within
# 2 kHz with those of a window from 4 to 12 ns.
MAP_RUN = 4e-9
MAP_WINDOW = (2e-9, 4e-9)
# ngspice runs at once, two unless LOOP_PARALLEL says otherwise
PARALLEL = int(os.environ.get("LOOP_PARALLEL", "2"))
# Runs that set the start levels of the coarse bank's switch nodes, and the window of their early mean
LEVEL_RUN = 5e-9
LEVEL_WINDOW = (2e-9, 5e-9)
# A first correction under this is kept as it is, since it gives no usable slope
LEVEL_LEAST = 2e-3
# Maximum time step; the reference edges stay on its grid. The trapezoidal rule reads
# the tank about 0.02 % low at 2.5 ps, alike in every run of the bench.
STEP = 2.5e-12
# Stop after the last divided edge; the deck moves the reference by under half of it
TAIL = 0.5e-9
# Half the tank's steady differential kick: the coil then starts near its peak current
KICK = 0.065
# Divider preset: the first divided edge on DCO edge 7 after release, about where preset 4 put it before retiming
PRESET = 0

# First coarse and fine codes tried at each corner
# Span of the fine codes whose frequencies give the step; short spans drown in the settling wander
SPAN = 16
GUESS = {"tt": (20, 96), "ss": (17, 54), "ff": (19, 126)}
COARSE_STEPS = 40
# Gear 2 gains of the run, 8.8 fixed point
GEAR2 = [0x00D0, 0x000E]
# Fallback: gear 3 alone at its reset gains, set by --fallback
FALLBACK = [0]

RTL = [os.path.join(ROOT, "rtl")]
# Windows of the simulator's frequency noise: one reference cycle, started every 8 DCO cycles
NOISE_WINDOW = 32
NOISE_HOP = 8
DECK = os.path.join(ROOT, "benches", "loop.sp")

PARAMS = """\
* Loop bench parameters, {name}
.include {header}
.include {netlist}
.include {kit_cells}
{core_include}
.include {circuits}/pll_top.sp

.param ref_delay={ref_delay:.6e} div_release={div_release:.4e} logic_release={logic_release:.6e}
.param run_at={run_at:.6e} closed={closed}
.csparam vdd={{vdd}} half={{vdd/2}} closed={closed} ref_delay={ref_delay:.6e} ref_period={ref_period:.4e}
.csparam step_error={step_error:.4e} t_stop={stop:.6e} t_align={align:.6e} t_back={back:.6e}
.csparam f_target={f_target:.4e} divide={divide}
.csparam max_shift={max_shift:.4e} t_step={step:.4e}

.ic v(xtop.tankp)={kick_p} v(xtop.tankn)={kick_n}
.ic {coarse_levels}
* bias nodes from the bias block's own operating point, because the whole deck's can settle in its zero-current state
.ic {bias_levels}
"""


def snapshot_circuits(setting):
    """Write the levels above the leaf cells into the run folder, so that every run of the bench simulates the same circuit."""
    target = os.path.join(setting["dir"], "circuits")
    os.makedirs(target, exist_ok=True)
    spice.core(setting)
    with open(os.path.join(ROOT, "circuits", "pll_top.sp")) as handle:
        text = spice.with_core(setting, handle.read())
    with open(os.path.join(target, "pll_top.sp"), "w") as handle:
        handle.write(text)
    return target


def compile_logic(folder, integrator, coarse, gear):
    """Compile the RTL with the run's start values."""
    command = ["iverilog", "-g2012", "-s", "pll_cosim", "-o", os.path.join(folder, "logic.vvp"),
               f"-Ppll_cosim.INTEG_LOAD={integrator}",
               f"-Ppll_cosim.COARSE={coarse}",
               f"-Ppll_cosim.START_GEAR={gear}",
               f"-Ppll_cosim.PRESET={PRESET}",
               f"-Ppll_cosim.FALLBACK={FALLBACK[0]}",
               f"-Ppll_cosim.KP2={GEAR2[0]}",
               f"-Ppll_cosim.KI2={GEAR2[1]}"]
    # packages first, since Icarus reads them before their users
    sources = sorted(glob.glob(os.path.join(RTL[0], "*.sv")), key=lambda path: (not path.endswith("_pkg.sv"), path))
    if not sources:
        raise spice.SimulationError(f"no RTL in {RTL[0]}")
    command += sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog failed: " + result.stderr.strip())


def write_run(setting, name, integrator, coarse, ref_delay, closed, stop, levels=None):
    """Fill a run folder with the deck, its parameters and the compiled logic."""
    folder = os.path.join(setting["dir"], name)
    os.makedirs(folder, exist_ok=True)
    compile_logic(folder, integrator, coarse, 2)
    with open(DECK) as handle:
        deck = spice.core_nodes(setting, handle.read())
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(deck)
    # release the logic before reference edge 0, so its reset synchroniser is clear by the start edge
    release = max(ref_delay - 2e-9, 0.05e-9)
    text = PARAMS.format(
        name=name, header=setting["header"], netlist=setting["netlist"],
        kit_cells=corners.kit_cells(), circuits=setting["circuits"], core_include=spice.core_include(setting),
        ref_delay=ref_delay, div_release=DIV_RELEASE, logic_release=release,
        run_at=ref_delay + START_EDGE * REF_PERIOD + 2e-9, closed=int(closed),
        ref_period=REF_PERIOD, step_error=STEP_ERROR, stop=stop,
        align=ref_delay + (START_EDGE - 1) * REF_PERIOD + 7.5e-9,
        back=ref_delay + (FIRST_EDGE - 0.5) * REF_PERIOD, f_target=F_TARGET, divide=DIVIDE, max_shift=TAIL / 2,
        step=STEP, kick_p=f"{0.65 + KICK:.4f}", kick_n=f"{0.65 - KICK:.4f}",
        coarse_levels=coarse_levels(coarse, setting["vdd"], levels), bias_levels=bias_levels(setting))
    with open(os.path.join(folder, "loop_params.inc"), "w") as handle:
        handle.write(spice.core_nodes(setting, text))
    return os.path.join(folder, "loop.sp")


SWITCH_NODES = [f"xtop.xcore.xcoarse.xbit{bit}.{node}" for bit in range(5) for node in ("a", "b")]


def switch_bias(coarse, vdd):
    """Bias level of each coarse switch node: ground for a bit on, the supply for a bit off."""
    return {name: 0.0 if (coarse >> int(name.split("xbit")[1][0])) & 1 else vdd for name in SWITCH_NODES}


def coarse_levels(coarse, vdd, levels=None):
    """Start levels of the coarse bank's switch nodes, as .ic terms; the bias levels unless levels gives them.

    The logic's outputs are only defined after its reset, so the operating point sees
    every bank bit on, and the levels are set here.
    """
    bias = switch_bias(coarse, vdd)
    levels = levels or bias
    terms = [f"v({name})={levels[name]:.4f}" for name in SWITCH_NODES]
    terms += [f"v(xtop.xcore.xcoarse.xbit{bit}.bias)={bias[f'xtop.xcore.xcoarse.xbit{bit}.a']}" for bit in range(5)]
    return " ".join(terms)


def early_means(run):
    """Mean of each coarse switch node over the whole tank cycles of LEVEL_WINDOW."""
    # whole tank cycles only, since the switch nodes swing with the tank
    zeros = measure.tank_crossings(run["t"], run["tank"], "rise")
    zeros = zeros[(zeros > LEVEL_WINDOW[0]) & (zeros < LEVEL_WINDOW[1])]
    if zeros.size < 2:
        raise measure.MeasurementError("the tank does not swing in the level window")
    return {name: float(measure.time_mean(run["t"], run["waves"][f"v({name})"], zeros[0], zeros[-1]))
            for name in SWITCH_NODES}


def secant_levels(bias, first, first_means, second, second_means):
    """Start level of each node whose early mean lands on its bias level, one secant step from two runs.

    The early mean moves by less than the start level, because the tank's swing
    through the switch's junctions takes part of any extra charge at once.
    """
    levels = {}
    for name, target in bias.items():
        values = [first.get(name), first_means.get(name), second.get(name), second_means.get(name)]
        if any(value is None or not np.isfinite(value) for value in values):
            raise measure.MeasurementError(f"no start level or early mean for {name}")
        moved = second[name] - first[name]
        if abs(moved) < LEVEL_LEAST:
            levels[name] = second[name]
            continue
        slope = (second_means[name] - first_means[name]) / moved
        if not 0.2 <= slope <= 1.5:
            raise measure.MeasurementError(f"{name}: early mean moves {slope:.2f} of its start level")
        levels[name] = second[name] + (target - second_means[name]) / slope
    return levels


def switch_start_error(means, bias):
    """Largest distance of a switch node's early mean from its bias level."""
    if set(means) != set(bias) or not bias:
        raise measure.MeasurementError("early means and bias levels name different nodes")
    errors = [abs(means[name] - bias[name]) for name in bias]
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("non-finite early mean")
    return float(max(errors))


def switch_means(setting, name, coarse, levels):
    deck = write_run(setting, name, 128 * 256, coarse, REF_DELAY, False, LEVEL_RUN, levels)
    cpu = spice.run_all([deck], TIMEOUT)
    return early_means(read_run(setting, name, setting["vdd"], least=0)), cpu


def start_levels(setting, coarse):
    """Start levels of the coarse switch nodes: one run from the bias levels, one from its correction, a secant step."""
    bias = switch_bias(coarse, setting["vdd"])
    spice.log(f"switch nodes of coarse {coarse} from their bias levels and from the first correction")
    first_means, cpu = switch_means(setting, f"levels_{coarse}_bias", coarse, bias)
    corrected = {name: 2 * bias[name] - first_means[name] for name in SWITCH_NODES}
    second_means, seconds = switch_means(setting, f"levels_{coarse}_corrected", coarse, corrected)
    levels = secant_levels(bias, bias, first_means, corrected, second_means)
    for bit in range(5):
        name = f"xtop.xcore.xcoarse.xbit{bit}.a"
        spice.log(f"  bit {bit} a: early mean {(first_means[name] - bias[name]) * 1e3:+.0f} mV from its bias level, "
                  f"{(second_means[name] - bias[name]) * 1e3:+.1f} mV from {(corrected[name] - bias[name]) * 1e3:+.0f} mV, "
                  f"start {(levels[name] - bias[name]) * 1e3:+.0f} mV")
    return levels, cpu + seconds


BIAS_NODES = ["vbp", "vref", "xbias.nb", "xbias.pg", "xbias.st"]


def bias_levels(setting):
    """Operating point of the bias block alone, as .ic terms for the loop deck."""
    if "bias_levels" in setting:
        return setting["bias_levels"]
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
    setting["bias_levels"] = " ".join(levels)
    return setting["bias_levels"]


def read_run(setting, name, vdd, least=2):
    waves = measure.read_wrdata(os.path.join(setting["dir"], name, "waves.txt"))
    # switch nodes under their schematic names, whatever the core's netlist calls them
    for node in SWITCH_NODES:
        waves.setdefault(f"v({node})", waves[f"v({spice.core_name(setting, node)})"])
    t = waves["time"]
    half = vdd / 2
    tank = waves["v(xtop.tankp)"] - waves["v(xtop.tankn)"]
    ref_edges = measure.crossings(t, waves["v(ref_clk)"], half, "rise")
    div_edges = measure.crossings(t, waves["v(div)"], half, "rise")
    if ref_edges.size < least or div_edges.size < least:
        raise measure.MeasurementError(f"{name}: too few reference or divided edges")
    return {"t": t, "tank": tank, "ref": ref_edges, "div": div_edges, "waves": waves}


def dco_frequency(run, start, stop):
    zeros = measure.tank_crossings(run["t"], run["tank"], "rise")
    zeros = zeros[(zeros > start) & (zeros < stop)]
    return measure.frequency(zeros)


def open_loop(setting, coarse, codes, levels):
    """Open-loop runs held at each fine code; returns their frequencies and their phases at the start edge."""
    stop = OPEN_RUN
    names = [f"open_{coarse}_{code}" for code in codes]
    decks = [write_run(setting, name, code * 256, coarse, REF_DELAY, False, stop, levels)
             for name, code in zip(names, codes)]
    spice.log(f"open loop at coarse {coarse}, fine " + " and ".join(str(code) for code in codes))
    cpu = run_in_pairs(decks)
    freqs, phases = [], []
    for name in names:
        run = read_run(setting, name, setting["vdd"], least=1)
        frequency = dco_frequency(run, SETTLE, stop)
        edges = run["ref"][run["ref"] > REF_DELAY - 0.5 * REF_PERIOD]
        phase = measure.phase_errors(edges[:1], run["div"], REF_PERIOD)[0]
        # carry the phase to the start edge at the held frequency
        phase += START_EDGE * (DIVIDE / frequency - REF_PERIOD)
        freqs.append(frequency)
        phases.append(phase)
    return freqs, phases, cpu


def run_in_pairs(decks):
    cpu = 0.0
    for first in range(0, len(decks), PARALLEL):
        cpu += spice.run_all(decks[first:first + PARALLEL], TIMEOUT)
    return cpu


def fine_map(setting, coarse, codes, levels):
    """Open-loop frequency of each code over the same short window."""
    names = {code: f"map_{coarse}_{code}" for code in codes}
    decks = [write_run(setting, names[code], code * 256, coarse, REF_DELAY, False, MAP_RUN, levels)
             for code in codes]
    spice.log(f"open loop at coarse {coarse} for the fine map, fine " + ", ".join(str(code) for code in codes))
    cpu = run_in_pairs(decks)
    freqs = {}
    for code in codes:
        run = read_run(setting, names[code], setting["vdd"], least=0)
        freqs[code] = dco_frequency(run, *MAP_WINDOW)
    return freqs, cpu


def search(setting, cpu):
    """Open-loop runs at two fine codes a span apart, moved until the span brackets 3.2 GHz."""
    coarse, fine = GUESS.get(setting["corner"], GUESS["tt"])
    levels, cpu["levels"] = start_levels(setting, coarse)
    for attempt in range(3):
        (f_code, f_span), (phase, phase_span), seconds = open_loop(setting, coarse, [fine, fine + SPAN], levels)
        cpu["search"] += seconds
        step = (f_span - f_code) / SPAN
        spice.log(f"  fine {fine}: {f_code / 1e9:.6f} GHz, fine {fine + SPAN}: {f_span / 1e9:.6f} GHz, "
                  f"step {step / 1e3:.1f} kHz")
        if step >= 0:
            raise measure.MeasurementError("fine step is not negative")
        offset = (F_TARGET - f_code) / step
        if -SPAN / 4 <= offset <= 1.25 * SPAN:
            break
        target = fine + offset
        if SPAN <= target <= 255 - 2 * SPAN:
            fine = int(target) - SPAN // 2
        else:
            # move the band, one coarse step being about COARSE_STEPS fine steps
            coarse += int(round((target - 128) / COARSE_STEPS))
            fine = 128 - SPAN // 2
            if not 0 <= coarse <= 31:
                raise measure.MeasurementError("3.2 GHz is outside the coarse range")
            levels, seconds = start_levels(setting, coarse)
            cpu["levels"] += seconds
    else:
        raise measure.MeasurementError("open-loop search did not bracket 3.2 GHz")

    held = fine + int(np.floor(offset))
    if not 0 <= held <= 254:
        raise measure.MeasurementError(f"3.2 GHz is outside coarse band {coarse}")
    fraction = min(int(round((offset - np.floor(offset)) * 256)), 255)
    # the held code's divided edge lands within about a DCO cycle of this
    phase_held = phase + (phase_span - phase) * offset / SPAN
    return coarse, held, fraction, step, phase_held, levels


def main():
    parser = argparse.ArgumentParser(description="closed PLL loop on transistors")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None, help="run folder, when run outside signoff")
    parser.add_argument("--rtl", default=RTL[0], help="folder of the logic's SystemVerilog")
    parser.add_argument("--gear2", type=int, nargs=2, default=GEAR2, metavar=("KP", "KI"),
                        help="gear 2 gains in 8.8 fixed point")
    parser.add_argument("--fallback", action="store_true",
                        help="run the logic in its fallback, gear 3 alone, as the mode register's bit sets it")
    args = parser.parse_args()
    GEAR2[:] = args.gear2
    FALLBACK[0] = int(args.fallback)
    RTL[0] = os.path.abspath(args.rtl)
    # ngspice runs in the run folder, so every path in it must be absolute
    setting = spice.setting(args.corner, args.folder and os.path.abspath(args.folder))
    setting["circuits"] = snapshot_circuits(setting)
    corner = setting["corner"]
    vdd = setting["vdd"]
    spice.log(f"loop bench at corner {corner}, run folder {setting['dir']}, at most {PARALLEL} ngspice runs at once"
              + (", logic in its fallback" if FALLBACK[0] else ""))
    # ngspice CPU seconds of each part
    cpu = {"levels": 0.0, "search": 0.0, "closed": 0.0, "map": 0.0}
    coarse, fine, fraction, step, phase, levels = search(setting, cpu)
    integrator = fine * 256 + fraction

    # close the loop; the deck itself moves the reference to the exact start error
    ref_delay = round((REF_DELAY + phase - STEP_ERROR) / STEP) * STEP
    if ref_delay < 0.2e-9:
        raise measure.MeasurementError("divided clock too early for the reference; change the preset")
    spice.log(f"closed loop from fine {fine} + {fraction}/256, reference delay {ref_delay * 1e9:.6f} ns")
    # stop just after the divided edge of the last cycle
    stop = ref_delay + (START_EDGE + CYCLES - 1) * REF_PERIOD + TAIL
    deck = write_run(setting, "closed", integrator, coarse, ref_delay, True, stop, levels)
    cpu["closed"] = spice.run_all([deck], TIMEOUT)
    run = read_run(setting, "closed", vdd)

    # held cycles before the start edge give the start frequency
    ref_edges = run["ref"][run["ref"] > ref_delay - 0.5 * REF_PERIOD]
    if ref_edges.size < START_EDGE + CYCLES:
        raise measure.MeasurementError(f"only {ref_edges.size} reference edges in the closed run")
    # Take the held frequency from the tank, as the map is. The divider's delay still
    # settles over the first held edges, which the divided edges would read as frequency.
    held_edges = measure.nearest_edges(ref_edges[FIRST_EDGE:START_EDGE + 2], run["div"], REF_PERIOD)
    f_held = dco_frequency(run, held_edges[0], held_edges[-1])
    f_held_divided = DIVIDE * (held_edges.size - 1) / (held_edges[-1] - held_edges[0])
    start_offset_ppm = (f_held - F_TARGET) / F_TARGET * 1e6

    errors = measure.phase_errors(ref_edges[START_EDGE:START_EDGE + CYCLES], run["div"], REF_PERIOD)
    waves = run["waves"]
    samples = ref_edges[START_EDGE:START_EDGE + CYCLES] - 1e-9
    decisions = measure.decisions(run["t"], waves["v(dec)"], samples[1:], vdd / 2)
    power = measure.supply_power(run["t"], waves["i(vdd)"], vdd, ref_edges[START_EDGE],
                                 ref_edges[START_EDGE + CYCLES - 1])
    lock_error = abs(measure.mean_of_last(errors, LAST))

    # detector threshold in the loop, from every decision since the first held edge
    edges_all = ref_edges[FIRST_EDGE:START_EDGE + CYCLES]
    phases_all = measure.phase_errors(edges_all[:-1], run["div"], REF_PERIOD)
    decided = measure.decisions(run["t"], waves["v(dec)"], edges_all[1:] - 1e-9, vdd / 2)
    threshold = measure.decision_threshold(phases_all, decided)

    # simulator's frequency noise at the held code, over one reference cycle
    zeros = measure.tank_crossings(run["t"], run["tank"], "rise")
    zeros = zeros[(zeros > SETTLE) & (zeros < ref_edges[START_EDGE + 1])]
    sim_noise, drift = measure.window_frequency_noise(zeros, NOISE_WINDOW, NOISE_HOP)

    # frequency of the held cycles, one reference cycle a window
    bounds = np.concatenate(([LEVEL_WINDOW[0]], ref_edges[:START_EDGE + 2]))
    with open(os.path.join(setting["dir"], "held_frequency.csv"), "w") as handle:
        handle.write("start_ns,stop_ns,frequency_ghz\n")
        for begin, end in zip(bounds[:-1], bounds[1:]):
            frequency = dco_frequency(run, begin, end)
            spice.log(f"  held {begin * 1e9:5.1f} to {end * 1e9:5.1f} ns: {frequency / 1e9:.6f} GHz")
            handle.write(f"{begin * 1e9:.3f},{end * 1e9:.3f},{frequency / 1e9:.7f}\n")

    # early mean of the coarse switch nodes against their bias levels, in the closed run itself
    switch_error = switch_start_error(early_means(run), switch_bias(coarse, vdd))
    swing = float(np.ptp(errors[-LAST:]))

    # codes of the closed run in the middle of each cycle; the last cycle's code moves no measured edge
    middles = ref_edges[START_EDGE:START_EDGE + CYCLES - 1] + REF_PERIOD / 2
    codes = measure.fine_codes(run["t"], [waves[f"v(fcell_n{cell})"] for cell in range(15)],
                               [waves[f"v(fine_n{bit})"] for bit in range(4)], middles, vdd)
    registers = logic_model.Registers(start_gear=2, integ_load=integrator, coarse=coarse, preset=PRESET)
    registers.kp[2], registers.ki[2] = GEAR2
    registers.fallback = FALLBACK[0]
    replayed = compare.replay_codes(registers, integrator, decisions)
    mismatches = int(np.sum(np.array(replayed[:-1]) != codes))
    if codes[0] != fine:
        raise measure.MeasurementError(f"closed run held fine {codes[0]}, not {fine}")

    # fine map at every code visited, from open-loop runs of the same deck
    visited = sorted(set(int(code) for code in codes))
    open_freqs, cpu["map"] = fine_map(setting, coarse, visited, levels)
    freqs = compare.anchored_map(open_freqs, fine, f_held)
    for code in visited:
        spice.log(f"  fine {code}: {freqs[code] / 1e9:.6f} GHz"
                  + (f", step from {code - 1} {(freqs[code] - freqs[code - 1]) / 1e3:+.1f} kHz"
                     if code - 1 in freqs else ""))

    # Delay of a code change as the model's phase sees it: the tank's frequency steps a little after the
    # logic's edge, and the divided edge that ends the cycle lags the tank edges that it counts. Each
    # code change of the closed run gives it from its phase step against the map's, as the threshold is
    # found from the run's own decisions. The tank's own step time is printed beside it.
    all_zeros = measure.tank_crossings(run["t"], run["tank"], "rise")
    changes = [n for n in range(1, codes.size) if codes[n] != codes[n - 1]]
    tank_steps, delays = [], []
    for n in changes:
        edge = ref_edges[START_EDGE + n]
        tank_steps.append(measure.switch_time(all_zeros, edge))
        old, new = DIVIDE / freqs[int(codes[n - 1])], DIVIDE / freqs[int(codes[n])]
        step_error = (errors[n + 1] - errors[n]) - (new - (ref_edges[START_EDGE + n + 1] - edge))
        delays.append(step_error / (old - new) * REF_PERIOD)
    switch_delay = float(np.median(delays)) if delays else 0.0
    if switch_delay < 0:
        spice.log(f"  switch delay {switch_delay * 1e9:.3f} ns from the phase steps is below zero; the model takes 0")
        switch_delay = 0.0
    spice.log(f"  code changes at cycles {changes}: tank steps "
              + ", ".join(f"{d * 1e9:.2f}" for d in tank_steps) + " ns after the edge, phase steps as if "
              + ", ".join(f"{d * 1e9:.2f}" for d in delays) + " ns")

    # model from the start phase, held frequency, threshold and switch delay of the same run
    record = compare.model_run(registers, integrator, freqs, step, threshold * 1e12, errors[0] * 1e12, CYCLES,
                               switch_delay * 1e12)
    model_errors = record.phase * 1e-12
    unmeasured = int(np.sum(~np.isin(record.code[:-1], visited)))
    difference, block = measure.largest_difference(measure.block_means(errors, 4),
                                                   measure.block_means(model_errors, 4))
    model_error = difference / STEP_ERROR * 100

    # the same run in the model over target positions and start errors, on this run's map and threshold
    spread = gears.start_spread(plant.measured_plant(freqs, step, offset_ps=threshold * 1e12,
                                                     switch_delay_ps=switch_delay * 1e12),
                                registers, cycles=CYCLES)
    spice.log(f"  model over {gears.POSITIONS} target positions and start errors of "
              f"{gears.START_ERRORS_PS[0]:g} to {gears.START_ERRORS_PS[-1]:g} ps: worst {spread.worst_ps:.2f} ps "
              f"at {spread.position:.3f} steps and {spread.start_ps:.2f} ps, "
              f"{spread.share_over * 100:.1f} % of starts over 2 ps")

    for index in range(CYCLES):
        code = f"{codes[index]:3d}" if index < codes.size else "  -"
        spice.log(f"  cycle {index:2d}: phase error {errors[index] * 1e12:+7.2f} ps, fine {code}, "
                  f"model {model_errors[index] * 1e12:+7.2f} ps, fine {record.code[index]:3d}")
    spice.log("  decisions " + "".join(str(bit) for bit in decisions))
    spice.log(f"  largest model difference in 4-cycle block {block}")
    if mismatches:
        spice.log(f"  the logic's copy gives other codes for the loop's decisions in {mismatches} cycles")
    if unmeasured:
        spice.log(f"  the model ran {unmeasured} cycles at codes outside the measured map")
    with open(os.path.join(setting["dir"], "phase_errors.csv"), "w") as handle:
        handle.write("cycle,phase_error_ps,model_ps,code,model_code\n")
        for index in range(CYCLES):
            code = codes[index] if index < codes.size else ""
            handle.write(f"{index},{errors[index] * 1e12:.4f},{model_errors[index] * 1e12:.4f},"
                         f"{code},{record.code[index]}\n")
    print(f"lock_error_ps = {lock_error * 1e12:.4f}")
    print(f"lock_swing_ps = {swing * 1e12:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"start_spread_ps = {spread.worst_ps:.4f}")
    print(f"start_offset_ppm = {start_offset_ppm:.3f}")
    print(f"held_minus_target_khz = {(f_held - F_TARGET) / 1e3:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"fine_step_khz = {-step / 1e3:.2f}")
    print(f"threshold_ps = {threshold * 1e12:.3f}")
    print(f"switch_delay_ns = {switch_delay * 1e9:.4f}")
    print(f"tank_step_ns = {float(np.median(tank_steps)) * 1e9 if tank_steps else 0.0:.4f}")
    print(f"code_changes = {len(changes)}")
    print(f"sim_frequency_noise_khz = {sim_noise / 1e3:.3f}")
    print(f"sim_frequency_noise_limit_khz = {-step / 10e3:.3f}")
    print(f"held_drift_khz_per_ns = {abs(drift) * 1e-12:.3f}")
    print(f"switch_start_error_mv = {switch_error * 1e3:.2f}")
    print(f"held_divided_offset_khz = {(f_held_divided - f_held) / 1e3:.2f}")
    print(f"map_codes = {len(visited)}")
    print(f"model_unmeasured_cycles = {unmeasured}")
    print(f"logic_code_mismatches = {mismatches}")
    spice.log(f"  ngspice CPU {sum(cpu.values()):.1f} s")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    # whole bench: Python, iverilog and every ngspice run
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    spice.main_guard(main)

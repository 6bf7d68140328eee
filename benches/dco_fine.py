#!/usr/bin/env python3
"""DCO fine bank bench"""

import argparse
import itertools
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bbpll import corners, measure, spice  # noqa: E402


ROOT = spice.ROOT
DECK = os.path.join(ROOT, "benches", "dco_fine.sp")
BANK_DECK = os.path.join(ROOT, "benches", "dco_fine_bank.sp")

SLOTS = 27
# Codes of the runs of a band, one run for each end, so that no run jumps across the band
# A code after a cell carry is held for two slots, since a carry settles over more than one slot,
# and so is 15 after the jump from 8, whose kick a single slot left to the fit's time constant
CHAINS = {"low": [0, 1, 2, 3, 4, 7, 8, 15, 15, 16, 16], "high": [239, 240, 240, 241, 242, 243, 244, 247, 248]}
# The start band also checks the middle of the band directly
MIDDLE_CHAIN = [126, 127, 128, 128, 129]
SETTLE = 2.0e-9
T_SWITCH = 3.7e-9
# A probe of a band's mid-scale frequency needs about 0.2 MHz, so it starts its window earlier
PROBE_SETTLE = 1.5e-9
PROBE_STOP = 2.5e-9
T_HOLD = 1.08e-9
GUARD = 0.25e-9
JUMP_GUARD = 0.25e-9
# a window starts this long after the last line of its step crosses mid-supply
LINE_TAIL = 0.1e-9
# Settling time constants tried by the fit; a lone step settles with about 0.5 ns, and longer
# ones trade against the frequency of a short window
TAUS = [0.4e-9, 0.5e-9, 0.6e-9]
# The first window still follows the tank's start, whose frequency settles with a time
# constant of its own, near 0.6 ns at tt; the fit chooses it apart from the carries' one.
START_TAUS = list(np.arange(0.30, 0.91, 0.05) * 1e-9)
TIMEOUT = 600
# Largest time step of trap and the sources' edge; every edge lies on the step grid
STEP = 2e-12
EDGE = 100e-12

# Carry types by the trailing ones of k mod 16, and the code of each type at the two ends of a band
CARRIES = ["bit0", "bit1", "bit2", "bit3", "cell"]
LOW_END = {"bit0": 0, "bit1": 1, "bit2": 3, "bit3": 7, "cell": 15}
HIGH_END = {"bit0": 240, "bit1": 241, "bit2": 243, "bit3": 247, "cell": 239}
MIDDLE = 127

TARGET = (3.12e9, 3.28e9)
START_BAND = {"tt": 19, "ss": 16, "ff": 19}
# coarse step guessed before two bands are measured, as a fraction of the frequency
GUESS_STEP = 0.004
# A half-way point between bands nearer an end of the range than this is measured on both sides;
# the line through three measured bands predicts the others within about 0.2 MHz
MARGIN = 1.5e6
SEEDS = range(1, 11)
# cycles of each state of the bank run; the first is dropped
BANK_CYCLES = 3
LINES = [f"fcell{k}" for k in range(14, -1, -1)] + [f"fine{k}" for k in range(3, -1, -1)]
UNITS = {**{f"fcell{k}": 16 for k in range(15)}, "fine3": 8, "fine2": 4, "fine1": 2, "fine0": 1}


def carry_type(k):
    """Carry type of the step from k to k+1."""
    if not 0 <= k < 255:
        raise ValueError(f"no step from code {k}")
    ones = 0
    while ones < 4 and (k >> ones) & 1:
        ones += 1
    return CARRIES[ones]


def lines_on(code):
    """Bank lines that are on at a fine code."""
    if not 0 <= code <= 255:
        raise ValueError(f"fine code {code} out of range")
    on = {f"fcell{k}" for k in range(code >> 4)}
    on |= {f"fine{j}" for j in range(4) if (code >> j) & 1}
    return on


def set_params(text, values):
    """Replace .param settings of a deck; every name must be there exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.M)
        found = pattern.findall(text)
        if len(found) != 1:
            raise spice.SimulationError(f"deck has {len(found)} settings of {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", text)
    return text


def header_file(setting, seed=None):
    """Corner header, with the kit's mismatch switched on for a seed."""
    if seed is None:
        return setting["header"]
    path = os.path.join(setting["dir"], f"header_mm{seed}.spice")
    if os.environ.get("SIGNOFF_HEADER"):
        with open(setting["header"]) as handle:
            text = handle.read()
        if not re.search(r"MC_MM_SWITCH\s*=\s*0", text):
            raise spice.SimulationError("sign-off header has no mismatch switch to set")
        text = re.sub(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", text)
        text, count = re.subn(r"^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed}", text, flags=re.M | re.I)
        if count == 0:
            text += f"\n.option seed={seed}\n"
    else:
        text = corners.header(setting["corner"], mismatch=True, seed=seed)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(source, folder, setup, values, core_setting=None):
    """Copy a deck into its run folder with its settings and run it; returns CPU seconds.

    With core_setting, the deck's dco_core instance and inner nodes follow that setting's core.
    """
    os.makedirs(folder, exist_ok=True)
    with open(source) as handle:
        text = set_params(handle.read(), values)
    if core_setting is not None:
        text = spice.with_core(core_setting, text)
    name = os.path.basename(source)
    with open(os.path.join(folder, name.replace(".sp", "_setup.inc")), "w") as handle:
        handle.write(setup)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return spice.finish(spice.start(path), TIMEOUT)


def oscillator_setup(setting):
    return (f".include {setting['header']}\n.include {setting['netlist']}\n"
            f".include {corners.kit_cells()}\n{spice.core_include(setting)}\n")


# oscillator runs

def fit_slots(t, tank, edges, guards, settling=None):
    """Phase line of every window from the tank's zero crossings.

    Window s is fitted over (edges[s] + guards[s], edges[s + 1]), in half
    cycles, as n = a_s + 2 f_s (t - edges[s]), plus c_s exp(-(t - edges[s]) / tau)
    where settling[s] is set: a carry or a jump kicks the amplitude, and the
    frequency settles with one time constant tau of the run. The first window
    settles from the tank's start with a time constant of its own. Both are
    chosen for the least residual. One offset between rising and falling
    crossings is shared by the run.
    """
    windows = len(edges) - 1
    settling = [True] * windows if settling is None else settling
    rises = measure.tank_crossings(t, tank, "rise")
    falls = measure.tank_crossings(t, tank, "fall")
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    count = np.arange(times.size, dtype=float)
    picked, window_of = [], []
    for s in range(windows):
        inside = np.nonzero((times > edges[s] + guards[s]) & (times < edges[s + 1]))[0]
        if inside.size < (5 if settling[s] else 4):
            raise measure.MeasurementError(f"window {s}: {inside.size} crossings, too few")
        picked.append(inside)
        window_of += [s] * inside.size
    picked = np.concatenate(picked)
    window_of = np.array(window_of)
    since = times[picked] - np.array(edges[:-1])[window_of]
    rows = np.arange(picked.size)
    best = None
    for tau, start_tau in itertools.product(TAUS, START_TAUS):
        matrix = np.zeros((picked.size, 3 * windows + 1))
        matrix[rows, 3 * window_of] = 1.0
        matrix[rows, 3 * window_of + 1] = since * 1e9
        taus = np.where(window_of == 0, start_tau, tau)
        decay = np.exp(-since / taus) * np.array(settling, dtype=float)[window_of]
        matrix[rows, 3 * window_of + 2] = decay
        matrix[:, -1] = falling[picked]
        # drop the settling columns of windows without one
        used = np.ones(3 * windows + 1, dtype=bool)
        used[3 * np.nonzero(~np.array(settling, dtype=bool))[0] + 2] = False
        solution = np.zeros(3 * windows + 1)
        solution[used], *_ = np.linalg.lstsq(matrix[:, used], count[picked], rcond=None)
        residual = float(np.sqrt(np.mean((count[picked] - matrix @ solution) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    residual, tau, solution = best
    offsets = solution[0:3 * windows:3]
    # half cycles per ns to Hz
    freqs = solution[1:3 * windows:3] * 1e9 / 2
    return offsets, freqs, residual, tau


def landing(t, waves, line, edge, vdd):
    """Time after a logic edge at which a bank line crosses mid-supply."""
    inside = (t > edge) & (t < edge + 0.9 * T_HOLD)
    times = np.concatenate([measure.crossings(t[inside], waves[f"v({line})"][inside], vdd / 2, way)
                            for way in ("rise", "fall")])
    if times.size != 1:
        raise measure.MeasurementError(f"line {line} crosses mid-supply {times.size} times after {edge:.3e} s")
    return float(times[0]) - edge


def analyse_band(waves, codes, vdd, settle=SETTLE, switch=T_SWITCH):
    """Frequencies, steps, kicks and landing times of one chain run."""
    t = waves["time"]
    tank = waves["v(tankp)"] - waves["v(tankn)"]
    slot_edges = [settle] + [switch + s * T_HOLD for s in range(len(codes) - 1)] + [switch + (len(codes) - 1) * T_HOLD]
    # one window for every run of equal codes
    held, edges, guards, lands, settling = [codes[0]], [slot_edges[0]], [0.0], [], [True]
    for s in range(1, len(codes)):
        if codes[s] == codes[s - 1]:
            settling[-1] = True
            continue
        changed = sorted(lines_on(codes[s - 1]) ^ lines_on(codes[s]))
        times = [landing(t, waves, line, slot_edges[s], vdd) for line in changed]
        lands.append((min(times), max(times)))
        guard = GUARD if abs(codes[s] - codes[s - 1]) == 1 else JUMP_GUARD
        held.append(codes[s])
        settling.append(True)
        edges.append(slot_edges[s])
        guards.append(max(guard, max(times) + LINE_TAIL))
    edges.append(slot_edges[-1])
    offsets, freqs, residual, tau = fit_slots(t, tank, edges, guards, settling)
    result = {"freq": {}, "steps": {}, "kicks": {}, "landing": {}, "residual": residual, "tau": tau}
    for code, freq in zip(held, freqs):
        result["freq"][code] = float(freq)
    for s in range(1, len(held)):
        before, after = held[s - 1], held[s]
        if after != before + 1:
            continue
        # both lines at the logic's edge, in half cycles, then as a phase advance in seconds
        span = edges[s] - edges[s - 1]
        jump = offsets[s] - (offsets[s - 1] + 2 * freqs[s - 1] * span)
        # a step is the fall in frequency, positive for a monotonic bank
        result["steps"][before] = float(freqs[s - 1] - freqs[s])
        result["kicks"][before] = float(jump / (2 * freqs[s - 1]))
        result["landing"][before] = lands[s - 1]
    last = max(edges[-2] + guards[-1], edges[-1] - T_HOLD)
    result["swing"] = tank_swing(t, waves["v(tankp)"], waves["v(tankn)"], freqs[-1], last, edges[-1])
    result["vcm"], result["amp"] = result["swing"]["vcm"], result["swing"]["amp"]
    return result


def tank_swing(t, tankp, tankn, freq, start, stop):
    """Common mode, swing a side and the common mode's second harmonic over a window.

    The sides are fitted as vcm + amp sin(theta) + cm2 sin(2 theta + phase) and
    vcm - amp sin(theta) + cm2 sin(2 theta + phase), with theta = 2 pi freq t + theta0;
    phase is in degrees.
    """
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20 or (stop - start) * freq < 2:
        raise measure.MeasurementError(f"window of {(stop - start) * 1e9:.2f} ns too short for the tank's swing")
    ts = t[inside]
    omega = 2 * np.pi * freq * ts
    difference = 0.5 * (tankp[inside] - tankn[inside])
    common = 0.5 * (tankp[inside] + tankn[inside])
    first = np.linalg.lstsq(np.column_stack([np.sin(omega), np.cos(omega)]), difference, rcond=None)[0]
    second = np.linalg.lstsq(np.column_stack([np.ones(ts.size), np.sin(2 * omega), np.cos(2 * omega)]),
                             common, rcond=None)[0]
    amp, theta0 = float(np.hypot(*first)), float(np.arctan2(first[1], first[0]))
    cm2, cm2_angle = float(np.hypot(second[1], second[2])), float(np.arctan2(second[2], second[1]))
    phase = np.degrees(cm2_angle - 2 * theta0)
    return {"vcm": float(second[0]), "amp": amp, "freq": float(freq), "cm2": cm2,
            "phase": float((phase + 180.0) % 360.0 - 180.0)}


def whole_cycles(t, tank, span):
    """The last whole tank cycles of a run within span, rising crossing to rising crossing.

    The buffers' inputs carry the tank's swing, so a mean over part of a cycle moved
    their level by up to 80 mV from run to run.
    """
    rises = measure.tank_crossings(t, tank, "rise")
    inside = rises[rises >= rises[-1] - span] if rises.size else rises
    if inside.size < 2:
        raise measure.MeasurementError(f"no whole tank cycle in the last {span * 1e9:.2f} ns")
    return float(inside[0]), float(inside[-1])


def chain_run(setting, coarse, codes, name, settle=SETTLE, switch=T_SWITCH):
    """One oscillator run through a chain of codes.

    The buffers' input level measured at the end of a run starts the next one,
    unless the run is a short probe, too short to settle it.
    """
    if len(codes) > SLOTS:
        raise ValueError(f"{len(codes)} codes for {SLOTS} slots")
    step = setting.get("fine_step", STEP)
    for time in (switch, T_HOLD, EDGE / 2):
        if abs(time / step - round(time / step)) > 1e-6:
            raise ValueError(f"edge at {time * 1e12:g} ps is off the {step * 1e12:g} ps step grid")
    levels = setting.setdefault("fine_levels", {"bias_in": 0.478 * setting["vdd"], "drop_off": 0.06, "drop_on": 0.009})
    folder = os.path.join(setting["dir"], f"fine_band{coarse}_{name}")
    stop = switch + (len(codes) - 1) * T_HOLD
    padded = codes + [codes[-1]] * (SLOTS - len(codes))
    values = {"coarse": coarse, **{f"fine{s}": code for s, code in enumerate(padded)},
              "t_switch": f"{switch:.4e}", "t_hold": f"{T_HOLD:.4e}", "t_stop": f"{stop:.4e}",
              "t_step": f"{step:.4e}", "t_edge": f"{EDGE:.4e}",
              **{key: f"{value:.5f}" for key, value in levels.items()}}
    cpu = run_deck(DECK, folder, oscillator_setup(setting), values, setting)
    waves = measure.read_wrdata(os.path.join(folder, "waves.txt"))
    result = analyse_band(waves, codes, setting["vdd"], settle, switch)
    t = waves["time"]
    window = whole_cycles(t, waves["v(tankp)"] - waves["v(tankn)"], T_HOLD)
    if switch >= T_SWITCH:
        levels["bias_in"] = 0.5 * (measure.time_mean(t, waves["v(xbufadc.gp)"], *window)
                                   + measure.time_mean(t, waves["v(xbufdiv.gp)"], *window))
    setting["fine_cpu"] = setting.get("fine_cpu", 0.0) + cpu
    spice.log(f"coarse {coarse} {name}: {result['freq'][codes[0]] / 1e9:.5f} to {result['freq'][codes[-1]] / 1e9:.5f} GHz, "
              f"fit residual {result['residual'] * 1e6:.2f} u half cycles, settling {result['tau'] * 1e9:.1f} ns, {cpu:.0f} s CPU")
    return result


def band_run(setting, coarse, chains=("low", "high")):
    """Oscillator runs of a band, merged; each chain is cached in the setting."""
    if not 0 <= coarse <= 31:
        raise ValueError(f"coarse code {coarse} out of range")
    cache = setting.setdefault("fine_bands", {}).setdefault(coarse, {})
    codes = dict(CHAINS, middle=MIDDLE_CHAIN)
    for name in chains:
        if name not in cache:
            cache[name] = chain_run(setting, coarse, codes[name], name)
    merged = {"freq": {}, "steps": {}, "kicks": {}, "landing": {}}
    for name in chains:
        for key in merged:
            merged[key].update(cache[name][key])
    merged["swing"] = cache[chains[0]]["swing"]
    return merged


def probe(setting, coarse):
    """Frequency at mid-scale fine from a short run; cached in the setting."""
    if not 0 <= coarse <= 31:
        raise ValueError(f"coarse code {coarse} out of range")
    cache = setting.setdefault("fine_probes", {})
    if coarse not in cache:
        cache[coarse] = chain_run(setting, coarse, [MIDDLE], "probe", PROBE_SETTLE, PROBE_STOP)["freq"][MIDDLE]
    return cache[coarse]


def mid_scale(result):
    """Frequency at code 128, from the two ends of a band."""
    steps = derived_steps(result)
    return result["freq"][0] - sum(steps[k] for k in range(128))


# maps derived from a band run

def derived_steps(result):
    """Every step k to k+1 of a band, interpolated in code between its type's two measured ends."""
    steps = {}
    for k in range(255):
        kind = carry_type(k)
        low, high = LOW_END[kind], HIGH_END[kind]
        s_low, s_high = result["steps"][low], result["steps"][high]
        steps[k] = s_low + (s_high - s_low) * (k - low) / (high - low)
    return steps


def code_map(setting, coarse, codes):
    """Frequency of fine codes within one band, from its carry map."""
    result = band_run(setting, coarse)
    steps = derived_steps(result)
    # anchor at code 0 and take off the derived steps
    table = np.concatenate([[result["freq"][0]], result["freq"][0] - np.cumsum([steps[k] for k in range(255)])])
    return {int(code): float(table[code]) for code in codes}


def carry_kicks(setting, coarse):
    """Phase kick in ps of every carry type, the larger of the band's two ends."""
    result = band_run(setting, coarse)
    kicks = {}
    for kind in CARRIES:
        pair = [result["kicks"][LOW_END[kind]], result["kicks"][HIGH_END[kind]]]
        kicks[kind] = float(max(pair, key=abs) * 1e12)
    return kicks


def predicted_mids(measured):
    """Mid-scale frequency of every band, from a straight line of 1 / f^2 against the coarse code.

    The coarse bank adds equal units, so 1 / f^2 grows nearly in proportion to
    the code; one measured band takes the slope from GUESS_STEP.
    """
    codes = np.array(sorted(measured), dtype=float)
    inverse = np.array([measured[int(code)] ** -2 for code in codes])
    if codes.size == 1:
        slope, offset = 2 * GUESS_STEP * inverse[0], inverse[0] - 2 * GUESS_STEP * inverse[0] * codes[0]
    else:
        slope, offset = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise measure.MeasurementError("mid-scale frequency does not fall with the coarse code")
    return {code: float((offset + slope * code) ** -0.5) for code in range(32)}


def picked_bands(mids):
    """Bands that the band search can pick for a target in 3.12 to 3.28 GHz.

    The search keeps the band whose mid-scale frequency is nearest the target,
    so a band is picked when the half-way points to its neighbours enclose part
    of the range.
    """
    picked = []
    for code in range(32):
        top = (mids[code] + mids[code - 1]) / 2 if code > 0 else float("inf")
        bottom = (mids[code] + mids[code + 1]) / 2 if code < 31 else 0.0
        if bottom <= TARGET[1] and top >= TARGET[0]:
            picked.append(code)
    if not picked:
        raise measure.MeasurementError("no band covers the output range")
    if picked != list(range(picked[0], picked[-1] + 1)):
        raise measure.MeasurementError(f"covering bands {picked} are not adjacent")
    return picked


def covering_bands(setting, start, start_mid):
    """Covering bands, from measured mid-scale frequencies and the line through them.

    The start band and the predicted top and bottom bands are measured; a band
    whose half-way point to a neighbour lies within MARGIN of either end of the
    range is measured too, with that neighbour, until no such point is left.
    Bands between the two ends are predicted only, since the steps follow f^3
    and the rows lie at the top and bottom bands.
    """
    measured = {start: start_mid}
    while True:
        mids = {**predicted_mids(measured), **measured}
        picked = picked_bands(mids)
        needed = [code for code in (picked[0], picked[-1]) if code not in measured]
        for code in range(31):
            half_way = (mids[code] + mids[code + 1]) / 2
            if min(abs(half_way - edge) for edge in TARGET) < MARGIN:
                needed += [c for c in (code, code + 1) if c not in measured]
        if not needed:
            if any(measured[a] <= measured[b] for a in measured for b in measured if a < b):
                raise measure.MeasurementError("measured mid-scale frequencies do not fall with the coarse code")
            return picked, measured
        for code in sorted(set(needed)):
            measured[code] = probe(setting, code)


# bank elements under a driven swing

def bank_elements(setting, swing, seed=None):
    """Capacitance change a side of every bank line, in farads, from the bank alone."""
    tag = "nominal" if seed is None else f"seed{seed}"
    folder = os.path.join(setting["dir"], f"fine_bank_{tag}")
    setup = f".include {header_file(setting, seed)}\n.include {setting['netlist']}\n.include {corners.kit_cells()}\n"
    # The drawn core's extraction is flat, so the bank alone comes from its schematic there
    if "fine_bank" not in spice.netlist_parts(setting):
        setup += f".include {os.path.join(ROOT, 'circuits', 'fine_bank.sp')}\n"
    values = {"vcm": f"{swing['vcm']:.4f}", "amp": f"{swing['amp']:.4f}", "freq": f"{swing['freq']:.6e}",
              "cm2": f"{swing['cm2']:.4f}", "phase": f"{swing['phase']:.2f}", "cycles": BANK_CYCLES}
    cpu = run_deck(BANK_DECK, folder, setup, values)
    waves = measure.read_wrdata(os.path.join(folder, "bank.txt"))
    caps = state_capacitance(waves["time"], waves["i(vtankp)"], waves["i(vtankn)"], waves["v(tankp)"],
                             waves["v(tankn)"], swing["freq"], len(LINES) + 2, BANK_CYCLES)
    # Take the lines against the last state, all off: the first still carries the start, which
    # moved every line alike by up to 0.06 fF and a carry, which swaps five lines, by 0.3 of a step
    return {line: caps[j + 1] - caps[-1] for j, line in enumerate(LINES)}, cpu


def state_capacitance(t, current_p, current_n, volt_p, volt_n, freq, states, cycles=4, dropped=1):
    """Capacitance a side of each state, from the fundamentals of current and voltage over its last whole cycles."""
    period = 1 / freq
    caps = []
    for state in range(states):
        start, stop = (state * cycles + dropped) * period, (state + 1) * cycles * period
        if stop > t[-1] + 1e-15:
            raise measure.MeasurementError(f"state {state} runs past the end of the run")
        grid = np.linspace(start, stop, 64 * (cycles - dropped) + 1)
        turn = np.exp(-2j * np.pi * freq * grid)
        sides = []
        for current, volt in ((current_p, volt_p), (current_n, volt_n)):
            # a source's current flows into its positive node, so the bank draws -i
            drawn = np.trapezoid(-np.interp(grid, t, current) * turn, grid)
            across = np.trapezoid(np.interp(grid, t, volt) * turn, grid)
            if abs(across) < 1e-12 * (stop - start):
                raise measure.MeasurementError(f"state {state}: no swing on a side")
            sides.append((drawn / across).imag / (2 * np.pi * freq))
        caps.append(0.5 * (sides[0] + sides[1]))
    return np.array(caps)


def step_capacitance(elements, k):
    """Capacitance change a side of the step from k to k+1."""
    on, off = lines_on(k + 1) - lines_on(k), lines_on(k) - lines_on(k + 1)
    return sum(elements[line] for line in on) - sum(elements[line] for line in off)


def mismatch_steps(result, nominal, elements):
    """Every step of a band with one seed's elements, moved from the nominal by the band's df/dC."""
    steps = derived_steps(result)
    # df/dC at each end from the widest measured span there
    low = (result["freq"][0] - result["freq"][16]) / span_capacitance(nominal, 0, 16)
    high = (result["freq"][239] - result["freq"][248]) / span_capacitance(nominal, 239, 248)
    moved = {}
    for k in range(255):
        slope = low + (high - low) * k / 248
        moved[k] = steps[k] + slope * (step_capacitance(elements, k) - step_capacitance(nominal, k))
    return moved


def span_capacitance(elements, first, last):
    return sum(step_capacitance(elements, k) for k in range(first, last))


# bench

def middle_prediction(top, bottom, middle):
    """Steps 126 to 129 of the start band, from the top and bottom bands' maps.

    Each step is interpolated between the two bands in f^3 at the start band's
    frequency, which is how the steps of the bands between them follow.
    """
    found = {}
    for k in (126, 127, 128):
        f_top, f_bottom = mid_scale(top), mid_scale(bottom)
        s_top, s_bottom = derived_steps(top)[k], derived_steps(bottom)[k]
        weight = (middle["freq"][k] ** 3 - f_bottom ** 3) / (f_top ** 3 - f_bottom ** 3)
        found[k] = s_bottom + (s_top - s_bottom) * weight
    return found


def log_band(code, result):
    spice.log(f"  coarse {code}: steps " + ", ".join(
        f"{k}>{k + 1} {result['steps'][k] / 1e3:.1f}" for k in sorted(result["steps"]))
        + " kHz; kicks " + ", ".join(f"{k}>{k + 1} {result['kicks'][k] * 1e15:+.0f}" for k in sorted(result["kicks"]))
        + " fs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bands", default=None, help="top and bottom coarse codes instead of the covering bands")
    parser.add_argument("--start", type=int, default=None, help="start band, whose middle is checked directly")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step of the oscillator runs in ps")
    args = parser.parse_args()
    folder = args.folder or os.path.join(ROOT, "build", "runs", "fine", args.corner)
    setting = spice.setting(args.corner, folder)
    if not 0 < args.step <= 2:
        raise ValueError(f"time step of {args.step:g} ps, above the 2 ps that the steps allow")
    setting["fine_step"] = args.step * 1e-12
    spice.log(f"fine bench at corner {setting['corner']}, {args.step:g} ps step, run folder {setting['dir']}")

    # the start band's middle, measured directly
    start = START_BAND.get(setting["corner"], 16) if args.start is None else args.start
    middle = band_run(setting, start, chains=("middle",))
    if args.bands:
        top, bottom = sorted(int(code) for code in args.bands.split(","))
        bands = list(range(top, bottom + 1))
    else:
        bands, mids = covering_bands(setting, start, middle["freq"][MIDDLE])
        top, bottom = bands[0], bands[-1]
        spice.log("mid-scale frequencies: " + ", ".join(f"{code}: {mids[code] / 1e9:.4f}" for code in sorted(mids)))
    spice.log(f"covering bands {top} to {bottom}")

    # every carry type at both ends of the top and bottom bands
    ends = {code: band_run(setting, code) for code in sorted({top, bottom})}
    predicted = middle_prediction(ends[top], ends[bottom], middle)
    check_max = max(abs(predicted[k] - middle["steps"][k]) for k in (126, 127, 128))
    spice.log(f"coarse {start} middle: measured " + ", ".join(
        f"{k}>{k + 1} {middle['steps'][k] / 1e3:.1f}" for k in (126, 127, 128)) + " kHz, from the end bands " + ", ".join(
        f"{k}>{k + 1} {predicted[k] / 1e3:.1f}" for k in (126, 127, 128)) + " kHz")

    all_steps, kick_max, skew_max = list(middle["steps"].values()), 0.0, 0.0
    for code, result in list(ends.items()) + [(start, middle)]:
        if code in ends:
            all_steps += list(derived_steps(result).values())
        kick_max = max([kick_max] + [abs(kick) for kick in result["kicks"].values()])
        skew_max = max([skew_max] + [late - early for early, late in result["landing"].values()])
        log_band(code, result)

    # mismatch from the bank alone, under the start band's swing and common mode
    swing = middle["swing"]
    spice.log(f"tank swing: common mode {swing['vcm']:.3f} V, {swing['amp']:.3f} V a side, second harmonic "
              f"{swing['cm2'] * 1e3:.1f} mV at {swing['phase']:+.0f} deg")
    nominal, cpu = bank_elements(setting, swing)
    setting["fine_cpu"] = setting.get("fine_cpu", 0.0) + cpu
    spice.log("bank elements, nominal: cell " + " ".join(f"{nominal[f'fcell{k}'] * 1e15:.3f}" for k in range(15))
              + " fF; bits " + " ".join(f"{nominal[f'fine{j}'] * 1e15:.3f}" for j in range(3, -1, -1)) + " fF")
    carries, every = [], []
    for seed in list(SEEDS)[:args.seeds]:
        elements, cpu = bank_elements(setting, swing, seed=seed)
        setting["fine_cpu"] += cpu
        seed_carries = []
        for result in ends.values():
            moved = mismatch_steps(result, nominal, elements)
            every += list(moved.values())
            seed_carries += [moved[k] for k in range(15, 255, 16)]
        carries += seed_carries
        spice.log(f"  seed {seed}: major carries {min(seed_carries) / 1e3:.1f} to {max(seed_carries) / 1e3:.1f} kHz")

    print(f"bands = {len(bands)}")
    print(f"band_top = {top}")
    print(f"band_bottom = {bottom}")
    print(f"step_min_khz = {min(all_steps) / 1e3:.2f}")
    print(f"step_max_khz = {max(all_steps) / 1e3:.2f}")
    print(f"carry_kick_max_ps = {kick_max * 1e12:.4f}")
    print(f"landing_skew_max_ps = {skew_max * 1e12:.2f}")
    print(f"middle_check_khz = {check_max / 1e3:.2f}")
    print(f"tank_cm2_mv = {swing['cm2'] * 1e3:.1f}")
    print(f"cell_units = {nominal['fcell0'] / nominal['fine0']:.3f}")
    if carries:
        print(f"carry_mismatch_min_khz = {min(carries) / 1e3:.2f}")
        print(f"carry_mismatch_max_khz = {max(carries) / 1e3:.2f}")
        print(f"mismatch_step_min_khz = {min(every) / 1e3:.2f}")
        print(f"mismatch_step_max_khz = {max(every) / 1e3:.2f}")
    print(f"cpu_s = {setting['fine_cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"fine bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

#!/usr/bin/env python3
"""DCO start-up gain and phase noise bench"""

import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bbpll import corners  # noqa: E402
from bbpll import measure, spice  # noqa: E402
from bbpll.measure import MeasurementError  # noqa: E402

ROOT = spice.ROOT
DECK = os.path.join(ROOT, "benches", "dco_noise.sp")
BIAS_DECK = os.path.join(ROOT, "benches", "dco_noise_bias.sp")
# wall seconds of one deck; the run with kicks took 900 s on a loaded machine
TIMEOUT = 2400

# Codes of the noise and pushing runs, and the start-up codes
CODE = (16, 128)
STARTUP_CODES = (0, 31)

# Offset of the phase noise figure
OFFSET = 1e6

# Maximum time step of the nominal run and the run with kicks, and of the pushing runs
# The dc part of the ISF falls with a coarser step: by 2% at 2.5 ps and 13% at 4 ps against 2 ps, at tt.
# Pushing, a difference of two runs, moves by 0.2% at 4 ps.
STEP_PS = 2.5
PUSH_STEP_PS = 4

# Charge kicks: triangles of 5 fC, about 0.5% of the tank's peak charge
# Each edge lasts one maximum step and sits on its grid, which keeps every step of the run at the maximum step
KICK_NODES = ("tankp", "tankn", "ct")
KICK_SOURCES = {"tankp": "ikp", "tankn": "ikn", "ct": "ikct"}
# Kicks: the nodes in this order, repeated; the k-th of n kicks falls at k/n of the cycle
# Each tank kick follows a tail kick and each tail kick a tank kick, because a kick's slow settling
# reaches into the next kick's window, and a tail kick after a tail kick read up to 6% of the ISF's peak off.
KICK_PATTERN = ("tankp", "ct", "tankn", "ct")
KICK_REPEATS = 8
# Harmonics of each node's ISF
# Above the third harmonic the tank nodes' ISFs hold about 2% of their first or less, so their 8 kicks fit 3
# harmonics; the tail node's holds 8% of its peak at the sixth and takes 16 kicks.
HARMONICS = {"tankp": 3, "tankn": 3, "ct": 6}
KICK_CHARGE = 5e-15
KICK_SPACING_PS = 2193
FIRST_KICK_PS = 6000
# The bias points come from the last whole cycle that starts this long before the first kick
BIAS_CYCLE_BEFORE = 0.75e-9
# Crossings used on each side of a kick
FIT_BEFORE = 1.2e-9
SETTLE_AFTER = 1.0e-9
GUARD = 0.05e-9

# Bias points over one cycle for .noise
BIAS_POINTS = 16

# Pushing: tail trim sink on vbp (40 tail units per unit of it) and supply factors
TRIM = (-10e-6, 10e-6)
SUPPLY = (0.95, 1.05)
# Each pushing run's settled frequency comes from a fit of its cycles between these times
PUSH_START = 0.6e-9
PUSH_STOP = 2.2e-9

SOURCE_GROUPS = [
    ("coil", r"\.xcoil\."),
    ("pair", r"\.xcore\.xpair"),
    ("tail", r"\.xcore\.xtail"),
    ("bias", r"\.xbias\.|\.xcore\.xrfilt|\.xcore\.xcfilt"),
    ("banks", r"\.xcore\.xcoarse\.|\.xcore\.xfine\.|\.xcore\.xfix|\.xcore\.xbank\.|\.xcore\.xwires\.|\.xdrivers\."),
    ("buffers", r"\.xbufadc\.|\.xbufdiv\.|\.xadc\.|\.xcadc\.|\.xdiv\."),
]
GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal")


def log(message):
    print(message, flush=True)


# Run folders and decks

def setup_text(setting, kicks=(), ramp_ps=STEP_PS):
    lines = [f"* DCO noise bench setup, {setting['corner']}",
             f".include {setting['header']}",
             f".include {setting['netlist']}",
             f".include {corners.kit_cells()}",
             spice.core_include(setting),
             ".ic v(tankp)=0.72 v(tankn)=0.58"]
    for node in KICK_NODES:
        times = [start for start, where in kicks if where == node]
        lines.append(kick_source(KICK_SOURCES[node], node, times, ramp_ps=ramp_ps))
    return "\n".join(lines) + "\n"


def snapshot_core(setting):
    """Write the core once per bench run, so that every deck of the run sees the same core."""
    os.makedirs(os.path.join(setting["dir"], "dco_noise"), exist_ok=True)
    spice.core(setting)


# Schematic instances of the core's devices, whose names the probes and source groups use
ROLES = ("xpairp", "xpairn", "xtail", "xrfilt", "xcfilt")


def device_roles(body):
    """{extracted device: schematic instance} of the core, from each device's model and nets; the rest are xbank."""
    roles = {}
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] not in "xXmMrR" or len(words) < 4:
            continue
        name, nets, model = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
        role = "xbank"
        if model.endswith("nfet_01v8_lvt") and len(nets) == 4:
            drain, gate, source = nets[:3]
            for side, other in (("p", "n"), ("n", "p")):
                if gate == f"tank{other}" and {drain, source} == {f"tank{side}", "vss"}:
                    role = f"xpair{side}"
        elif model.endswith("pfet_01v8") and len(nets) == 4 and "vbpf" in nets:
            if nets[1] == "vbpf" and {nets[0], nets[2]} == {"ct", "vdd"}:
                role = "xtail"
            elif set(nets) == {"vbpf", "vdd"}:
                role = "xcfilt"
        roles[name] = role
    for name in filter_chain(body):
        roles[name] = "xrfilt"
    found = set(roles.values())
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise MeasurementError(f"the extracted dco_core has no device of {', '.join(missing)}")
    return roles


def filter_chain(body):
    """Names of the poly resistors in series from vbp to vbpf; the layout may draw the filter resistor in segments."""
    resistors = {}
    for line in body:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) >= 4 and words[0][0] in "xr" and "res_xhigh_po" in words[-1]:
            resistors[words[0]] = words[1:3]
    chain, node = [], "vbp"
    while node != "vbpf":
        step = [name for name, ends in resistors.items() if node in ends and name not in chain]
        if len(step) != 1:
            return []
        chain.append(step[0])
        node = next(end for end in resistors[step[0]] if end != node)
        if node.startswith("x") or node in ("vss", "vdd"):
            return []
    return chain


def core_probes(setting, text):
    """The deck with the pair's and tail's operating-point probes summed over the extracted core's devices."""
    found = spice.core(setting)
    if found["kind"] == "schematic":
        return text
    roles = device_roles(found["body"])
    models = {}
    for line in found["body"]:
        words = [word for word in line.split() if "=" not in word]
        models[words[0].lower()] = words[-1]

    def total(match):
        role, model, quantity = match.group(1), match.group(2), match.group(3)
        terms = [f"@m.xcore.{name}.m{models[name]}[{quantity}]" for name, where in sorted(roles.items())
                 if where == role and models[name].lower() == model.lower()]
        if not terms:
            raise MeasurementError(f"no {model} in the extracted dco_core's {role}")
        return "(" + " + ".join(terms) + ")"

    probe = re.compile(r"@m\.xcore\.(xpairp|xpairn|xtail)\.m(\w+)\[(\w+)\]")
    lines = []
    for line in text.split("\n"):
        match = re.match(r"(\s*)echo RESULT (\w+) \$&(@m\.xcore\.\S+)$", line)
        if match and probe.fullmatch(match.group(3)):
            lines.append(f"{match.group(1)}let probe_{match.group(2)} = {probe.sub(total, match.group(3))}")
            lines.append(f"{match.group(1)}echo RESULT {match.group(2)} $&probe_{match.group(2)}")
        elif "@m.xcore." in line:
            raise MeasurementError(f"no extracted form of the probe in: {line.strip()}")
        else:
            lines.append(line)
    return "\n".join(lines)


def canonical(device, roles):
    """A noise source's device name with an extracted device put under its schematic instance."""
    match = re.match(r"(\w\.xcore\.)(\w+)(\..*)?$", device)
    if not roles or not match or match.group(2) not in roles:
        return device
    return match.group(1) + roles[match.group(2)] + (match.group(3) or "")


def kick_source(name, node, starts_ps, charge=KICK_CHARGE, ramp_ps=STEP_PS):
    """Current triangles into node, ramp_ps up and ramp_ps down."""
    if not starts_ps:
        return f"{name} 0 {node} dc 0"
    level = charge / (ramp_ps * 1e-12)
    points = ["0 0"]
    for start in sorted(starts_ps):
        for offset, value in ((0, 0), (ramp_ps, level), (2 * ramp_ps, 0)):
            points.append(f"{(start + offset) * 1e-12:.6e} {value:.6e}")
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def kick_centre(start_ps, ramp_ps=STEP_PS):
    return (start_ps + ramp_ps) * 1e-12


def step_of(setting):
    return setting.get("step_ps", STEP_PS)


def push_step_of(setting):
    return setting.get("push_step_ps", PUSH_STEP_PS)


def per_node(value, nodes=KICK_NODES):
    """A figure of each node, from one figure for all or a figure of each."""
    if isinstance(value, dict):
        if set(value) != set(nodes):
            raise MeasurementError(f"expected a figure for each of {', '.join(nodes)}")
        return dict(value)
    return {node: value for node in nodes}


def plan_kicks(rise, period, pattern=KICK_PATTERN, repeats=KICK_REPEATS, first=None, spacing=None,
               step_ps=STEP_PS, ramp_ps=None):
    """Kick start times in ps on the kick grid and their nodes, the pattern's nodes in turn.

    The k-th of n kicks falls k/n of a period after a whole number of periods from a rising crossing, so
    each node's kicks spread evenly over the cycle and the nodes' places interleave. The places are
    measured again from the run with kicks; the quick plan's few kicks at `ct` alias its sixth harmonic
    onto its dc part, so they are kept at these places, where that was checked against the full plan.
    """
    first = FIRST_KICK_PS * 1e-12 if first is None else first
    spacing = KICK_SPACING_PS * 1e-12 if spacing is None else spacing
    ramp_ps = step_ps if ramp_ps is None else ramp_ps
    if set(pattern) != set(KICK_NODES) or repeats < 1:
        raise MeasurementError(f"a kick pattern must hold each of {', '.join(KICK_NODES)}")
    if step_ps <= 0 or abs(ramp_ps / step_ps - round(ramp_ps / step_ps)) > 1e-9:
        raise MeasurementError(f"a {ramp_ps} ps kick ramp is off the {step_ps} ps step grid")
    sequence = list(pattern) * repeats
    kicks = []
    for k, node in enumerate(sequence):
        place = k / len(sequence)
        nominal = first + k * spacing
        cycles = math.floor((nominal - rise) / period)
        centre = rise + (cycles + place) * period
        kicks.append((ramp_ps * round((centre * 1e12 - ramp_ps) / ramp_ps), node))
    return kicks


def with_points(text, blocks):
    """Put control blocks in place of the deck's lines from "* points" to "* end of points"."""
    lines = text.splitlines()
    try:
        first = lines.index("* points")
        last = lines.index("* end of points")
    except ValueError:
        raise spice.SimulationError("deck has no point lines") from None
    if last < first:
        raise spice.SimulationError("deck's point lines are out of order")
    body = [line for block in blocks for line in block]
    return "\n".join(lines[:first] + body + lines[last + 1:]) + "\n"


def run_deck(setting, name, deck, values, kicks=(), points=None, ramp_ps=STEP_PS):
    """Write a run folder, run its deck and return the RESULT figures, the folder and the CPU seconds."""
    folder = os.path.join(setting["dir"], "dco_noise", name)
    os.makedirs(folder, exist_ok=True)
    for stale in os.listdir(folder):
        if stale.endswith((".txt", ".log")):
            os.remove(os.path.join(folder, stale))
    snapshot_core(setting)
    with open(os.path.join(folder, "dco_noise_setup.inc"), "w") as handle:
        handle.write(setup_text(setting, kicks, ramp_ps))
    with open(deck) as handle:
        text = spice.with_params(handle.read(), values, digits=6)
    text = core_probes(setting, spice.with_core(setting, text))
    if points is not None:
        text = with_points(text, points)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        try:
            _, status, usage = wait_for(process)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise spice.SimulationError(f"{name}: time-out after {TIMEOUT} s")
    with open(log_path) as handle:
        text = handle.read()
    spice.check_log(name, text, os.waitstatus_to_exitcode(status), failed_measures=True)
    return parse_results(text), folder, usage.ru_utime + usage.ru_stime


def wait_for(process):
    deadline = time.time() + TIMEOUT
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return pid, status, usage
        if time.time() > deadline:
            os.kill(process.pid, signal.SIGKILL)
            raise subprocess.TimeoutExpired(process.args, TIMEOUT)
        time.sleep(0.2)


parse_results = measure.result_lines


def need(values, names, name):
    missing = [key for key in names if key not in values or not math.isfinite(values[key])]
    if missing:
        raise MeasurementError(f"{name}: no result for {' '.join(missing)}")


# Start-up gain

def resonance_admittance(freq, z_real, z_imag):
    """Differential admittance where its susceptance crosses zero, interpolated."""
    freq = np.asarray(freq, dtype=float)
    y = 1 / (np.asarray(z_real, dtype=float) + 1j * np.asarray(z_imag, dtype=float))
    sign = np.sign(y.imag)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if index.size != 1:
        raise MeasurementError(f"{index.size} resonances in the sweep, expected one")
    k = index[0]
    share = y.imag[k] / (y.imag[k] - y.imag[k + 1])
    return freq[k] + share * (freq[k + 1] - freq[k]), y.real[k] + share * (y.real[k + 1] - y.real[k])


def startup_gain(gm, conductance_diff):
    """Loop gain gm / G a side, from the pair's gm and the tank's differential conductance with the pair in.

    The differential conductance is (G - gm) / 2, with G every loss a side including the pair's gds.
    """
    if gm <= 0:
        raise MeasurementError("pair gm is not positive")
    loss = gm + 2 * conductance_diff
    if loss <= 0:
        raise MeasurementError("tank loss is not positive")
    return gm / loss, loss


def worst_gain(gains):
    """The entry with the lowest start-up gain of {code: entry}."""
    if not gains:
        raise MeasurementError("no start-up gains")
    return gains[min(gains, key=lambda code: gains[code]["gain"])]


def startup(setting, coarse, fine=CODE[1]):
    name = f"startup_c{coarse}"
    values, folder, cpu = run_deck(setting, name, DECK, {"coarse": coarse, "fine": fine, "smallsignal": 1})
    need(values, ("gm", "gds", "itail", "vtank", "vct"), name)
    sweep = read_table(os.path.join(folder, "dco_noise_ac.txt"))
    if len(sweep) != 3 or sweep["frequency"].size < 10:
        raise MeasurementError(f"{name}: impedance sweep has {len(sweep)} columns")
    real, imag = list(sweep.values())[1:]
    freq, conductance = resonance_admittance(sweep["frequency"], real, imag)
    gain, loss = startup_gain(values["gm"], conductance)
    log(f"start-up coarse {coarse}: gm {values['gm']*1e3:.2f} mS, loss {loss*1e3:.2f} mS a side "
        f"(pair gds {values['gds']*1e3:.2f} mS), resonance {freq/1e9:.3f} GHz, "
        f"tail {abs(values['itail'])*1e3:.2f} mA, tank {values['vtank']:.3f} V, gain {gain:.2f}, {cpu:.0f} CPU-s")
    return {"gain": gain, "gm": values["gm"], "loss": loss, "freq": freq}, cpu


# Phase from zero crossings

def crossing_times(t, v):
    """Rising and falling zero crossings, in time order, with +1 for rising."""
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(times)
    return times[order], kinds[order]


def phase_steps(t, vd, kick_centres, charge, settle_after=SETTLE_AFTER, fit_before=FIT_BEFORE):
    """Phase step per unit charge (rad/C) of each kick and its place in the cycle (rad from the rising crossing).

    The crossings before a kick and those after its settling share one fit, a + b n + e n^2 + c kind + s after,
    so that the slow drift of the tank is not taken for a step.
    """
    times, kinds = crossing_times(t, vd)
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError("crossings do not alternate")
    count = np.arange(times.size)
    kick_centres = np.asarray(kick_centres, dtype=float)
    ends = np.append(kick_centres[1:], t[-1])
    places, steps = [], []
    for centre, end in zip(kick_centres, ends):
        before = (times > centre - fit_before) & (times < centre - GUARD)
        after = (times > centre + settle_after) & (times < end - GUARD)
        if before.sum() < 4 or after.sum() < 4:
            raise MeasurementError(f"too few crossings around the kick at {centre*1e9:.3f} ns")
        chosen = before | after
        n = count[chosen] - count[before][-1]
        design = np.column_stack([np.ones(n.size), n, n ** 2, kinds[chosen], after[chosen].astype(float)])
        (a, b, _, c, shift), *_ = np.linalg.lstsq(design, times[chosen], rcond=None)
        period = 2 * b
        steps.append(-2 * math.pi * shift / period / charge)
        # last rising crossing before the kick, from the fit
        last = np.max(count[before & (kinds > 0)]) - count[before][-1]
        rise = a + b * last + c
        places.append(2 * math.pi * ((centre - rise) / period % 1.0))
    return np.array(places), np.array(steps)


def fit_isf(places, steps, harmonics):
    """Fourier coefficients of the ISF from scattered samples: [c0, a1, b1, a2, b2, ...]."""
    places = np.asarray(places, dtype=float)
    columns = [np.ones_like(places)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * places), np.sin(k * places)]
    design = np.column_stack(columns)
    if design.shape[0] < design.shape[1]:
        raise MeasurementError(f"{design.shape[0]} kicks for {design.shape[1]} ISF terms")
    coef, *_ = np.linalg.lstsq(design, np.asarray(steps, dtype=float), rcond=None)
    return coef


def isf_at(coef, places):
    places = np.asarray(places, dtype=float)
    value = np.full_like(places, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        value += coef[2 * k - 1] * np.cos(k * places) + coef[2 * k] * np.sin(k * places)
    return value


def cycle_samples(t, vd, waves, start, count):
    """Node voltages at count evenly spaced places of the first whole cycle after start."""
    rises = measure.crossings(t, vd, 0.0, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise MeasurementError("no whole cycle after the start")
    places = 2 * math.pi * np.arange(count) / count
    instants = rises[0] + (rises[1] - rises[0]) * places / (2 * math.pi)
    return places, {node: np.interp(instants, t, wave) for node, wave in waves.items()}, 1 / (rises[1] - rises[0])


# Noise by source

def read_table(path):
    """A wrdata table with its vector names, frequency first: {name: array}."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "frequency" or not rows:
        raise MeasurementError(f"{path}: no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[-1]} columns under {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def device_name(vector):
    match = re.match(r"onoise[._](.+)$", vector)
    if not match or vector == "onoise_spectrum":
        return None, None
    name = match.group(1)
    for generator in GENERATORS:
        for joint in (".", "_"):
            if name.endswith(joint + generator):
                return name[:-len(generator) - 1], generator
    return name, None


def group_of(device):
    for group, pattern in SOURCE_GROUPS:
        if re.search(pattern, "." + device):
            return group
    return "other"


def device_noise(low, high, offset):
    """Per device: flicker density at the offset and total white density at the carrier, both V/sqrt(Hz)."""
    low_index = int(np.argmin(np.abs(low["frequency"] - offset)))
    if abs(low["frequency"][low_index] / offset - 1) > 1e-3:
        raise MeasurementError(f"no noise point at {offset:g} Hz")
    found = {}
    for vector in high:
        device, generator = device_name(vector)
        if device is None:
            continue
        entry = found.setdefault(device, {"flicker": 0.0, "white": 0.0, "slope": 1.0})
        if generator is None:
            entry["white"] = float(high[vector][0])
        elif generator == "1overf":
            entry["white_flicker"] = float(high[vector][0])
            entry["flicker"] = float(low[vector][low_index])
            lower = low[vector][low["frequency"] < offset * 0.99]
            if lower.size and entry["flicker"] > 0 and lower[-1] > 0:
                decade = math.log10(offset / low["frequency"][low["frequency"] < offset * 0.99][-1])
                entry["slope"] = 2 * math.log10(lower[-1] / entry["flicker"]) / decade
    for entry in found.values():
        entry["white"] = math.sqrt(max(entry["white"] ** 2 - entry.pop("white_flicker", 0.0) ** 2, 0.0))
    return found


def dbc(value):
    return 10 * math.log10(value) if value > 0 else -400.0


def level_at(parts, offset, base=OFFSET):
    """Total L(f) at an offset from the parts at base: white as 1/f^2, each flicker with its own slope."""
    total = 0.0
    for entry in parts.values():
        total += entry["white"] * (base / offset) ** 2
        total += entry["flicker"] * (base / offset) ** (2 + entry.get("slope", 1.0))
    return total


def flicker_corner(parts, base=OFFSET):
    """Offset where the flicker parts together equal the white parts together, by bisection in log f."""
    white = {group: dict(entry, flicker=0.0) for group, entry in parts.items()}
    flicker = {group: dict(entry, white=0.0) for group, entry in parts.items()}
    if level_at(white, base) <= 0 or level_at(flicker, base) <= 0:
        return 0.0
    low, high = 1.0, 1e11
    if level_at(flicker, low) < level_at(white, low):
        return low
    if level_at(flicker, high) > level_at(white, high):
        return high
    for _ in range(100):
        middle = math.sqrt(low * high)
        if level_at(flicker, middle) > level_at(white, middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def settled_frequency(folder, name):
    """Settled frequency of a run from its first PUSH_STOP, as the coarse bench measures it."""
    waves = measure.read_wrdata(os.path.join(folder, "dco_noise_wave.txt"))
    vd = waves["v(tankp)"] - waves["v(tankn)"]
    early = waves["time"] <= PUSH_STOP + 1e-13
    try:
        freq, _, _ = spice.load_bench("dco_coarse").settled_frequency(waves["time"][early], vd[early], PUSH_START)
    except RuntimeError as error:
        raise MeasurementError(f"{name}: {error}") from None
    return freq, waves, vd


def nominal_run(setting, coarse, fine):
    """A run without kicks: pushing's reference, and the settled period and last rising crossing that place the kicks."""
    values = {"coarse": coarse, "fine": fine, "tstop": PUSH_STOP, "tstart": PUSH_START, "smallsignal": 0,
              "itrim": 0.0, "supply": 1.0, "tmax": step_of(setting) * 1e-12}
    result, folder, cpu = run_deck(setting, "push_nominal", DECK, values)
    need(result, ("isup", "vdmax", "itail"), "push_nominal")
    result["freq"], waves, vd = settled_frequency(folder, "push_nominal")
    result["period"] = 1 / result["freq"]
    # The rest of the settling moves the phase at the first kick by about 0.002 of a cycle.
    rises = measure.crossings(waves["time"], vd, 0.0, "rise")
    rises = rises[rises > PUSH_START]
    if rises.size == 0:
        raise MeasurementError("push_nominal: no rising crossing")
    result["rise"] = float(rises[-1])
    log(f"nominal run: {result['freq']/1e9:.5f} GHz, tail {result['itail']*1e3:.3f} mA, "
        f"swing {result['vdmax']:.3f} V, {cpu:.0f} CPU-s")
    return result, cpu


def isf_run(setting, coarse, fine, nominal, pattern=KICK_PATTERN, repeats=KICK_REPEATS, harmonics=HARMONICS,
            points=BIAS_POINTS):
    """One transient with charge kicks; returns the ISF coefficients, cycle samples and frequency."""
    step = step_of(setting)
    kicks = plan_kicks(nominal["rise"], nominal["period"], pattern, repeats, step_ps=step)
    stop = (kicks[-1][0] + KICK_SPACING_PS) * 1e-12
    values, folder, cpu = run_deck(setting, "isf", DECK, {"coarse": coarse, "fine": fine, "tstop": stop,
                                                         "tstart": FIRST_KICK_PS * 1e-12 - BIAS_CYCLE_BEFORE,
                                                         "smallsignal": 0, "tmax": step * 1e-12}, kicks,
                                ramp_ps=step)
    need(values, ("isup", "vdmax"), "isf")
    result = isf_analyse(folder, kicks, harmonics, points, step)
    result.update({"isup": values["isup"], "vdmax": values["vdmax"]})
    log(f"ISF run: {result['f0']/1e9:.4f} GHz, {len(kicks)} kicks, {cpu:.0f} CPU-s")
    return result, cpu


def isf_analyse(folder, kicks, harmonics=HARMONICS, points=BIAS_POINTS, step_ps=STEP_PS):
    """ISF of each kicked node and the node voltages at the bias points, from the run's waveform."""
    waves = measure.read_wrdata(os.path.join(folder, "dco_noise_wave.txt"))
    t = waves["time"]
    vd = waves["v(tankp)"] - waves["v(tankn)"]
    steps_ps = np.diff(t[t > 1e-9])
    if steps_ps.max() > 1.0001e-12 * step_ps:
        raise MeasurementError(f"time step reached {steps_ps.max()*1e12:.3f} ps")
    centres = [kick_centre(start, step_ps) for start, _ in kicks]
    places, steps = phase_steps(t, vd, centres, KICK_CHARGE)
    isf = {}
    for node in KICK_NODES:
        chosen = np.array([where == node for _, where in kicks])
        isf[node] = fit_isf(places[chosen], steps[chosen], per_node(harmonics)[node])
        residual = steps[chosen] - isf_at(isf[node], places[chosen])
        log(f"ISF {node}: peak {np.max(np.abs(steps[chosen])):.3e} rad/C, dc {isf[node][0]:.3e} rad/C, "
            f"fit residual {np.sqrt(np.mean(residual**2)):.2e} rad/C over {chosen.sum()} kicks")
    bias_places, held, f0 = cycle_samples(
        t, vd, {"tankp": waves["v(tankp)"], "tankn": waves["v(tankn)"], "ct": waves["v(ct)"]},
        FIRST_KICK_PS * 1e-12 - BIAS_CYCLE_BEFORE, points)
    return {"isf": isf, "places": places, "steps": steps, "kicks": kicks, "bias_places": bias_places,
            "held": held, "f0": f0}


# Held sources and weight sources of the bias deck, by node
HELD_SOURCES = {"tankp": ("vtp",), "tankn": ("vtn",), "ct": ("vtct",)}
WEIGHT_SOURCES = {"tankp": ("hwtp", "hwcp"), "tankn": ("hwtn", "hwcn"), "ct": ("hwtct", "hwcct")}


def point_block(k, held, weight):
    """Control lines of one bias point: held voltages and weights, both noise runs and their tables."""
    lines = [f"* bias point {k}"]
    for node in KICK_NODES:
        lines += [f"alter {source} dc = {held[node]:.9g}" for source in HELD_SOURCES[node]]
        lines += [f"alter {source} gain = {weight[node]:.9g}" for source in WEIGHT_SOURCES[node]]
    lines += ["noise v(out) vin dec 1 $&flow10 $&flow 1",
              "setplot noise1",
              f"wrdata dco_noise_low_{k:02d}.txt all",
              "noise v(out) vin lin 1 $&f0 $&f0 1",
              "setplot noise3",
              f"wrdata dco_noise_high_{k:02d}.txt all",
              "destroy all",
              f"echo RESULT done{k:02d} 1"]
    return lines


def check_table(table, frequencies, name):
    if table["frequency"].size != len(frequencies) or not np.allclose(table["frequency"], frequencies, rtol=1e-5):
        raise MeasurementError(f"{name}: noise at the wrong frequencies")
    return table


def bias_noise(setting, coarse, fine, isf_result):
    """.noise at every bias point in one deck; returns the per-device weighted densities and the CPU seconds."""
    weights = {node: isf_at(isf_result["isf"][node], isf_result["bias_places"]) for node in KICK_NODES}
    count = len(isf_result["bias_places"])
    blocks = []
    for k in range(count):
        held = {node: float(isf_result["held"][node][k]) for node in KICK_NODES}
        blocks.append(point_block(k, held, {node: float(weights[node][k]) for node in KICK_NODES}))
    values = {"coarse": coarse, "fine": fine, "f0": float(isf_result["f0"]), "flow": OFFSET}
    result, folder, cpu = run_deck(setting, "bias", BIAS_DECK, values, points=blocks)
    need(result, [f"done{k:02d}" for k in range(count)], "bias points")
    points = []
    for k in range(count):
        low = check_table(read_table(os.path.join(folder, f"dco_noise_low_{k:02d}.txt")), (OFFSET / 10, OFFSET),
                          f"bias point {k}")
        high = check_table(read_table(os.path.join(folder, f"dco_noise_high_{k:02d}.txt")), (isf_result["f0"],),
                           f"bias point {k}")
        points.append(device_noise(low, high, OFFSET))
    log(f"noise at {count} bias points, {cpu:.0f} CPU-s")
    return points, weights, cpu


def noise_parts(points, weights, roles=None):
    """Phase noise parts by source at the offset (rad^2/Hz, single sideband)."""
    signs_ct = np.sign(weights["ct"])
    signs_p = np.sign(weights["tankp"])
    signs_n = np.sign(weights["tankn"])
    parts = {}
    omega = 2 * math.pi * OFFSET
    devices = sorted(set().union(*[set(point) for point in points]))
    for device in devices:
        named = canonical(device, roles)
        group = group_of(named)
        white = np.array([point.get(device, {}).get("white", 0.0) for point in points])
        flicker = np.array([point.get(device, {}).get("flicker", 0.0) for point in points])
        slope = float(np.mean([point.get(device, {}).get("slope", 1.0) for point in points]))
        if group in ("tail", "bias"):
            sign = signs_ct
        elif re.search(r"\.xpairp\.", "." + named):
            sign = signs_p
        elif re.search(r"\.xpairn\.", "." + named):
            sign = signs_n
        else:
            # no single node: the magnitude bounds the cycle mean from above
            sign = np.ones(len(points))
        entry = parts.setdefault(group, {"white": 0.0, "flicker": 0.0, "slope_weight": 0.0})
        entry["white"] += float(np.mean(white ** 2)) / (2 * omega ** 2)
        upconverted = float(np.mean(flicker * sign)) ** 2 / (2 * omega ** 2)
        entry["flicker"] += upconverted
        entry["slope_weight"] += upconverted * slope
    for entry in parts.values():
        weight = entry.pop("slope_weight")
        entry["slope"] = weight / entry["flicker"] if entry["flicker"] > 0 else 1.0
    return parts


# Fewer kicks, harmonics and bias points for the model bench, which needs the level, not the breakdown
QUICK = {"pattern": KICK_NODES, "repeats": 6, "harmonics": 2, "points": 8}


def sources(setting, coarse=CODE[0], fine=CODE[1], nominal=None, quick=False):
    """Phase noise at 1 MHz by source, for the model bench."""
    cpu_nominal = 0.0
    if nominal is None:
        snapshot_core(setting)
        nominal, cpu_nominal = nominal_run(setting, coarse, fine)
    isf_result, cpu_isf = isf_run(setting, coarse, fine, nominal, **(QUICK if quick else {}))
    points, weights, cpu_noise = bias_noise(setting, coarse, fine, isf_result)
    found = spice.core(setting)
    parts = noise_parts(points, weights, device_roles(found["body"]) if found["kind"] == "extracted" else None)
    by_source = {group: dbc(entry["white"] + entry["flicker"]) for group, entry in parts.items()}
    return {"pn_1mhz_dbc": dbc(level_at(parts, OFFSET)),
            "flicker_corner_hz": flicker_corner(parts),
            "by_source": by_source,
            "parts": parts,
            "f0_hz": isf_result["f0"],
            "isf": isf_result,
            "weights": weights,
            "cpu_s": cpu_nominal + cpu_isf + cpu_noise}


# Pushing

def pushed_total(parts, isf_dc_ct, tail_hz_per_a):
    """Total with the tail and bias flicker rescaled from the ISF's dc part at the tail node to the measured pushing.

    Flicker at 1 MHz moves the tail current slowly, so the frequency follows it as in the pushing run;
    the dc part of the ISF from kicks read over a few nanoseconds can miss slower settling.
    """
    if isf_dc_ct == 0:
        raise MeasurementError("tail ISF has no dc part")
    scale = (2 * math.pi * tail_hz_per_a / isf_dc_ct) ** 2
    total = 0.0
    for group, entry in parts.items():
        total += entry["white"] + entry["flicker"] * (scale if group in ("tail", "bias") else 1.0)
    return total


def pushing(setting, nominal, coarse=CODE[0], fine=CODE[1]):
    runs = {f"trim{k}": {"itrim": value} for k, value in enumerate(TRIM)}
    runs.update({f"supply{k}": {"supply": value} for k, value in enumerate(SUPPLY)})
    found = {"nominal": nominal}
    cpu = 0.0
    for name, change in runs.items():
        values = {"coarse": coarse, "fine": fine, "tstop": PUSH_STOP, "tstart": PUSH_START, "smallsignal": 0,
                  "itrim": 0.0, "supply": 1.0, "tmax": push_step_of(setting) * 1e-12}
        values.update(change)
        result, folder, seconds = run_deck(setting, f"push_{name}", DECK, values)
        need(result, ("isup", "vdmax", "itail"), f"push_{name}")
        result["freq"], _, _ = settled_frequency(folder, f"push_{name}")
        cpu += seconds
        found[name] = result
        log(f"pushing {name}: {result['freq']/1e9:.5f} GHz, tail {result['itail']*1e3:.3f} mA, "
            f"swing {result['vdmax']:.3f} V, {seconds:.0f} CPU-s")
    tail = (found["trim1"]["freq"] - found["trim0"]["freq"]) / (found["trim1"]["itail"] - found["trim0"]["itail"])
    vdd = setting["vdd"]
    supply = (found["supply1"]["freq"] - found["supply0"]["freq"]) / ((SUPPLY[1] - SUPPLY[0]) * vdd)
    return {"tail_hz_per_a": tail, "supply_hz_per_v": supply, "runs": found}, cpu


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--skip-pushing", action="store_true")
    parser.add_argument("--startup-only", action="store_true", help="measure the start-up gain and stop")
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help="maximum time step of the nominal run and the run with kicks")
    parser.add_argument("--push-step-ps", type=float, default=PUSH_STEP_PS, help="maximum time step of the pushing runs")
    args = parser.parse_args()
    folder = args.folder or os.path.join(ROOT, "build", "runs", "noise", args.corner)
    setting = spice.setting(args.corner, folder)
    if min(args.step_ps, args.push_step_ps) < 1:
        raise MeasurementError("a maximum step under 1 ps")
    setting["step_ps"] = args.step_ps
    setting["push_step_ps"] = args.push_step_ps
    log(f"dco_noise at {setting['corner']}, {args.step_ps:g} ps maximum step, {args.push_step_ps:g} ps in the pushing "
        f"runs, run folder {setting['dir']}")
    snapshot_core(setting)
    cpu = 0.0
    gains = {}
    for coarse in STARTUP_CODES:
        gains[coarse], seconds = startup(setting, coarse)
        cpu += seconds
    worst = worst_gain(gains)
    if args.startup_only:
        print(f"startup_gain = {worst['gain']:.6g}")
        for coarse in STARTUP_CODES:
            print(f"startup_gain_c{coarse} = {gains[coarse]['gain']:.6g}")
        print(f"cpu_s = {cpu:.6g}", flush=True)
        return
    nominal, seconds = nominal_run(setting, *CODE)
    cpu += seconds
    found = sources(setting, nominal=nominal)
    cpu += found["cpu_s"]
    lines = [("startup_gain", worst["gain"])]
    lines += [(f"startup_gain_c{coarse}", gains[coarse]["gain"]) for coarse in STARTUP_CODES]
    lines += [("pn_1mhz_dbc", found["pn_1mhz_dbc"]), ("flicker_corner_hz", found["flicker_corner_hz"]),
              ("f0_hz", found["f0_hz"])]
    for group, entry in sorted(found["parts"].items()):
        if entry["white"] + entry["flicker"] <= 0:
            continue
        lines.append((f"pn_{group}_white_dbc", dbc(entry["white"])))
        lines.append((f"pn_{group}_flicker_dbc", dbc(entry["flicker"])))
        lines.append((f"pn_{group}_dbc", dbc(entry["white"] + entry["flicker"])))
    if not args.skip_pushing:
        push, seconds = pushing(setting, nominal)
        cpu += seconds
        lines += [("push_tail_mhz_per_ma", push["tail_hz_per_a"] / 1e9),
                  ("push_supply_mhz_per_v", push["supply_hz_per_v"] / 1e6)]
        quasi_static = pushed_total(found["parts"], found["isf"]["isf"]["ct"][0], push["tail_hz_per_a"])
        lines.append(("pn_1mhz_push_dbc", dbc(quasi_static)))
    lines.append(("cpu_s", cpu))
    summary = {"corner": setting["corner"], "code": CODE, "offset_hz": OFFSET, "f0_hz": found["f0_hz"],
               "parts": found["parts"],
               "isf": {node: list(map(float, coef)) for node, coef in found["isf"]["isf"].items()},
               "figures": dict(lines)}
    with open(os.path.join(setting["dir"], "dco_noise", "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    for name, value in lines:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"dco_noise bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

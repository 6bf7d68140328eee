#!/usr/bin/env python3
"""Jitter of the reference buffer, divider and detector"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bbpll import corners, measure, spice  # noqa: E402
from bbpll.measure import MeasurementError  # noqa: E402

HOLD = "jitter_hold.inc"
WAVE = "jitter_wave.txt"
CURRENTS = "jitter_currents.txt"
NOISE = "jitter_noise.txt"
KICKS = "jitter_kicks.txt"
TIMEOUT = 600

# Band of the loop's jitter figures, for the flicker part
LOW_HZ = 10e3
HIGH_HZ = 50e6
# Offset at which .noise splits each device's flicker from its white part
FNOISE = 1e6
# Part of the swing a node leaves its rail by when its edge window opens
WINDOW_START = 0.1
# Spacing of the held instants
GRID_S = 2e-12
# Largest step of the kick runs, and the start of a restarted kick run before its first kick
KICK_STEP = 2e-12
RESTART_LEAD = 100e-12
# Least time from the edge that enters a segment to a kick that shares its run with that edge's segment
KICK_GUARD = 12e-12

# Nodes that the benches drive through their own B sources, held by those sources
DRIVEN = {"ref_src", "div_src", "tank_p", "tank_n", "rst_src", "shift", "kick"}
QUIET = {"vdd", "0", "point", "in", "out", "time"}

# Paths: deck, and each weighted node with the node whose edge bounds its own from above,
# the direction of its edge where it matters, and the node whose edge bounds it from below
REFBUF = {
    "deck": "jitter_refbuf.sp",
    "nodes": [("ref", None, "rise", None), ("xrefbuf.a_27_47#", "ref", None, None)],
    "driven": ["ref_src"],
    "t_stop": 0.9e-9,
    "spacing": 2e-12,
    # kicked nodes and the edge that measures them, in the order of the path
    "segments": [(["xrefbuf.a_27_47#"], "ref"), (["ref"], "ref")],
    "edges": [("ref", None, "rise", None)],
}


def divider_nodes():
    """Weighted nodes of the divider's edge, from the output back to the buffer's inputs.

    The retimed edge comes from xr0, clocked by q0, which stage 0 toggles on the
    rising edge of the DCO clock; the later ripple stages set no edge of div.
    """
    nodes = [("div", None, "rise", None), ("xdivbuf.a_27_47#", "div", None, None),
             ("div_raw", "xdivbuf.a_27_47#", None, None), ("xdiv.qb", "div_raw", None, None),
             ("xdiv.r0", "xdiv.qb", None, None)]
    nodes.append(("xdiv.q0", "xdiv.r0", "rise", None))
    nodes += [(f"xdiv.xr0.{name}", "xdiv.r0", None, "xdiv.q0") for name in STAGE_NODES]
    nodes.append(("dco_clk", "xdiv.q0", "rise", None))
    nodes += [(f"xdiv.x0.{name}", "xdiv.q0", None, "dco_clk") for name in STAGE_NODES]
    nodes += [("xbufdiv.cp", "dco_clk", None, None), ("xbufdiv.bp", "xbufdiv.cp", None, None),
              ("xbufdiv.bn", "xbufdiv.cp", None, None), ("xbufdiv.ap", "xbufdiv.bp", None, None),
              ("xbufdiv.an", "xbufdiv.bn", None, None)]
    return nodes


STAGE_NODES = ["nck", "c", "gm", "x1", "a", "b", "y", "z"]


def divider_segments():
    """Kicked nodes of each stage with the stage's output edge, which measures them."""
    segments = [([f"xbufdiv.{name}" for name in ("ap", "an", "bp", "bn", "cp")], "dco_clk")]
    segments.append((["dco_clk"] + [f"xdiv.x0.{name}" for name in STAGE_NODES], "xdiv.q0"))
    segments.append((["xdiv.q0"] + [f"xdiv.xr0.{name}" for name in STAGE_NODES], "xdiv.r0"))
    segments.append((["xdiv.r0", "xdiv.qb", "div_raw", "xdivbuf.a_27_47#"], "div"))
    segments.append((["div"], "div"))
    return segments


DIVIDER = {
    "deck": "jitter_divider.sp",
    "nodes": divider_nodes(),
    "driven": ["tank_p", "tank_n", "rst_src"],
    "t_stop": 4.5e-9,
    "spacing": 8e-12,
    "restart": True,
    "segments": divider_segments(),
    "edges": [("div", None, "rise", None), ("xdiv.r0", "div", "rise", None),
              ("xdiv.q0", "xdiv.r0", "rise", None), ("dco_clk", "xdiv.q0", "rise", None)],
}
# Inputs of the buffer, AC coupled from the tank: their noise is slow, so it is taken from
# .noise at the operating point and divided by their slope where the next stage switches
COUPLED = {"xbufdiv.gp": ("gp_noise_v", "xbufdiv.ap"), "xbufdiv.gn": ("gn_noise_v", "xbufdiv.an")}

# Detector: nodes kicked on the div side, their mirrors on the ref side, and common nodes.
# At the balance point the two sides are mirror images, so a ref-side node's weight is
# minus its div-side mirror's.
DETECTOR = {
    "deck": "jitter_detector.sp",
    "sides": {"xdet.db": "xdet.rb", "xdet.di": "xdet.ri", "xdet.x1": "xdet.x2", "xdet.op": "xdet.on"},
    "common": ["xdet.clk", "xdet.tail"],
    "index": {"xdet.rb": 0, "xdet.db": 1, "xdet.ri": 2, "xdet.di": 3, "xdet.clk": 4, "xdet.tail": 5,
              "xdet.x1": 6, "xdet.x2": 7, "xdet.op": 8, "xdet.on": 9},
    "driven": ["ref_src", "div_src"],
    "spacing": 4e-12,
}
SIDE_KICKS = 5
COMMON_KICKS = 3
KICK_CHARGE = 0.2e-15
SHIFT_S = 0.25e-12
# Sample times of the balance, after the latch's common mode falls through 60 % of the supply
SAMPLE_OFFSETS = [0.0, 25e-12, 50e-12, 75e-12, 100e-12, 125e-12]
SAMPLE_AFTER = 10e-12
# Largest balance at which the latch is taken as linear, part of the supply
LINEAR = 0.15


def log(message):
    print(message, flush=True)


# Decks and runs

def deck_text(setting, deck, params):
    """The plain deck with the setting's models and cells, and its parameters set."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().split("\n")
    kept = [line for line in lines[1:]
            if not re.match(r"(?i)\s*\.lib\s", line)
            and not re.match(r"(?i)\s*\.include\s+(\$PDK_ROOT|\.\./circuits)", line)]
    includes = [f".include {setting['header']}", f".include {setting['netlist']}",
                f".include {corners.kit_cells()}"]
    text = "\n".join([lines[0], *includes, *kept])
    try:
        return spice.with_params(text, {"vdd": setting["vdd"], **params})
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{deck}: {error}") from None


def run(setting, name, deck, params, hold_text):
    """Run one mode of a deck in its folder; returns the folder, the RESULT lines and the CPU seconds."""
    folder = os.path.join(setting["dir"], "jitter", name)
    os.makedirs(folder, exist_ok=True)
    for stale in (WAVE, CURRENTS, NOISE, KICKS):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(os.path.join(folder, HOLD), "w") as handle:
        handle.write(hold_text)
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write(deck_text(setting, deck, params))
    log_path = os.path.join(folder, f"hold{params.get('hold', 0)}.log")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        deadline = time.time() + TIMEOUT
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() > deadline:
                process.kill()
                process.wait()
                raise spice.SimulationError(f"{name}: time-out after {TIMEOUT} s")
            time.sleep(0.05)
    with open(log_path) as handle:
        text = handle.read()
    check_log(name, text, os.waitstatus_to_exitcode(status))
    cpu = usage.ru_utime + usage.ru_stime
    log(f"{name}: hold {params.get('hold', 0)} run, {cpu:.1f} CPU-s")
    return folder, results(text), cpu


def check_log(name, text, code):
    spice.check_log(name, text, code, marks=("no such vector", "singular matrix"))
    if "RESULT done 1" not in text:
        raise spice.SimulationError(f"{name}: the deck did not finish")


results = measure.result_lines


# Edges

def circuit_nodes(waves):
    """Node voltages of a wave that a held run must hold: no device-internal nodes, supplies or drives."""
    nodes = []
    for name in waves:
        if name in QUIET or name in DRIVEN or name.startswith("m.") or "#branch" in name:
            continue
        nodes.append(name)
    return nodes


def edge(t, v, vdd, before, after=-math.inf, direction=None):
    """Last crossing of half the supply in (after, before]: time, direction, window start and slew.

    The window opens where the node last sat within WINDOW_START of the supply from its rail,
    and never before after: a node that stays off its rail from there opens its window at after.
    """
    half = vdd / 2
    found = []
    for way in (direction,) if direction else ("rise", "fall"):
        for time in measure.crossings(t, v, half, way):
            if after < time <= before:
                found.append((time, way))
    if not found:
        return None
    crossing, direction = max(found)
    index = int(np.searchsorted(t, crossing))
    if direction == "rise":
        quiet = np.nonzero((v[:index] <= v[:index].min() + WINDOW_START * vdd) & (t[:index] > after))[0]
    else:
        quiet = np.nonzero((v[:index] >= v[:index].max() - WINDOW_START * vdd) & (t[:index] > after))[0]
    start = t[quiet[-1]] if quiet.size else max(t[0], after)
    slew = float(np.interp(crossing, t[1:], np.diff(v) / np.diff(t)))
    return {"time": float(crossing), "direction": direction, "start": float(start), "slew": slew}


def path_edges(waves, nodes, vdd):
    """Edge of each weighted node that leads to the output's last edge.

    nodes lists (name, upper, direction, lower): the node's edge is its last
    crossing, in the given direction if any, before the edge of upper (the end
    of the run for the output) and after the edge of lower, when given.
    """
    t = waves["time"]
    edges = {}
    for name, upper, direction, lower in nodes:
        if name not in waves:
            raise MeasurementError(f"no wave of {name}")
        before = t[-1] if upper is None else edges[upper]["time"]
        after = -math.inf if lower is None else edges[lower]["time"] - 5e-12
        found = edge(t, waves[name], vdd, before, after, direction)
        if found is None:
            if lower is not None:
                continue
            raise MeasurementError(f"{name} has no edge before {before * 1e9:.3f} ns")
        edges[name] = found
    return edges


def grid(windows, spacing=GRID_S):
    """Held instants: the union of the windows at a fixed spacing, each window's ends included."""
    points = set()
    for start, stop in windows:
        count = max(1, int(math.ceil((stop - start) / spacing)))
        points.update(np.round(np.linspace(start, stop, count + 1) * 1e15) / 1e15)
    return np.array(sorted(points))


def trapezoid_weights(times, inside):
    """Integration weights over the instants, each window integrated on its own."""
    weights = np.zeros(len(times))
    for k in range(len(times) - 1):
        if inside[k] and inside[k + 1]:
            step = times[k + 1] - times[k]
            weights[k] += step / 2
            weights[k + 1] += step / 2
    return weights


# Kick weights of edge nodes

def kick_plan(segments, edges, place, charge, guard=KICK_GUARD):
    """Kick runs of the edge nodes, each node kicked once at place in its window.

    A node is free when it is no segment's measuring edge and its kick comes
    guard after the edge that enters its segment. Run r kicks the r-th free
    node of every segment, and a segment's own effect is the shift of its edge
    less the shift of the edge that enters it. The other nodes are kicked in
    runs of segments of one parity, which never neighbour, so their effect is
    the shift of the segment's edge less that of the edge two segments before;
    free nodes fill those runs where a segment has no other node left.
    """
    measuring = {edge_name for _, edge_name in segments}
    free, bound = [], []
    for k, (names, _) in enumerate(segments):
        free.append([])
        bound.append([])
        for node in (n for n in names if n in edges):
            e = edges[node]
            kick = {"node": node, "segment": k, "charge": charge,
                    "time": e["start"] + place * (e["time"] - e["start"])}
            entering = edges.get(segments[k - 1][1]) if k >= 1 else None
            if node not in measuring and (k == 0 or (entering is not None
                                                      and kick["time"] >= entering["time"] + guard)):
                free[k].append(dict(kick, reference=k - 1 if k >= 1 else None))
            else:
                bound[k].append(dict(kick, reference=k - 2 if k >= 2 else None))
    runs = []
    for parity in (0, 1):
        chosen = range(parity, len(segments), 2)
        for r in range(max((len(bound[k]) for k in chosen), default=0)):
            kicks = []
            for k in chosen:
                if r < len(bound[k]):
                    kicks.append(bound[k][r])
                elif free[k]:
                    # a free node fills the run's gap, and takes off the edge two segments before
                    kicks.append(dict(free[k].pop(), reference=k - 2 if k >= 2 else None))
            runs.append(kicks)
    for r in range(max(len(nodes) for nodes in free)):
        runs.append([nodes[r] for nodes in free if r < len(nodes)])
    return runs


def kick_sources(runs, begin=0.0):
    """B sources of the kicks, each on in its own run only, in the time of runs that start at begin."""
    lines = [".func kick_pulse(t) {exp(-(t / 4p) ** 2) / (sqrt(pi) * 4p)}"]
    count = 0
    for r, kicks in enumerate(runs, start=1):
        for kick in kicks:
            lines.append(f"bkick{count} 0 {kick['node']} i = (abs(v(kick) - {r}) < 0.5) * {kick['charge']:.6g}"
                         f" * kick_pulse(time - {kick['time'] - begin:.6g})")
            count += 1
    return "\n".join(lines) + "\n"


def restart_time(plan, lead=RESTART_LEAD, step=KICK_STEP):
    """Start of the kick runs: lead before the first kick, on the kick runs' step grid."""
    first = min(kick["time"] for kicks in plan for kick in kicks)
    return max(0.0, math.floor((first - lead) / step + 1e-9) * step)


def initial_text(waves, when):
    """Initial conditions of every circuit node at its voltage in the edge transient at when."""
    t = waves["time"]
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"restart at {when * 1e9:.3f} ns is outside the edge transient")
    lines = ["* node voltages of the edge transient at the kick runs' start"]
    lines += [f".ic v({name})={float(np.interp(when, t, waves[name])):.9g}" for name in circuit_nodes(waves)]
    return "\n".join(lines) + "\n"


def wrdata_blocks(path, first):
    """Blocks of a wrdata file, each under its own header line, as (names, rows)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    blocks = []
    for fields in lines:
        if fields[0] == first:
            blocks.append((fields, []))
        elif not blocks:
            raise MeasurementError(f"{path}: rows before a header")
        elif len(fields) != len(blocks[-1][0]):
            raise MeasurementError(f"{path}: row of {len(fields)} columns under {len(blocks[-1][0])} names")
        else:
            try:
                blocks[-1][1].append([float(x) for x in fields])
            except ValueError:
                raise MeasurementError(f"{path}: unparsed row") from None
    return blocks


def split_runs(path, count):
    """Waves of each run from a wrdata file that every run appended to."""
    blocks = wrdata_blocks(path, "time")
    if len(blocks) != count:
        raise MeasurementError(f"{path}: {len(blocks)} runs of {count}")
    waves = []
    for names, rows in blocks:
        if not rows:
            raise MeasurementError(f"{path}: a run without rows")
        data = np.array(rows)
        waves.append({(name[2:-1] if name.startswith("v(") else name): data[:, k] for k, name in enumerate(names)})
    return waves


def local_shifts(plan, shifts, segments):
    """Shift of each kicked node's own segment per unit charge, from the measured edge shifts of each run.

    A kick's reference names the segment whose edge it takes off, or None for none.
    """
    found = {}
    for kicks, shift in zip(plan, shifts):
        for kick in kicks:
            edge_name = segments[kick["segment"]][1]
            reference = kick["reference"]
            before = shift[segments[reference][1]] if reference is not None else 0.0
            found[kick["node"]] = (shift[edge_name] - before) / kick["charge"]
    return found


def kick_ratios(setting, name, path, params, edges, held_current, waves, place=0.6, charge=0.5e-15):
    """Kick weight of every edge node over its window weight -1/I; returns ratios and CPU seconds.

    With the path's restart set, every kick run starts shortly before the first kick from the
    node voltages of the edge transient, since the runs agree until then.
    """
    plan = kick_plan(path["segments"], edges, place, charge)
    runs = len(plan) + 1
    values = dict(params, hold=3, kicks=runs, points=1)
    text = idle_text(path["driven"])
    begin = 0.0
    if path.get("restart"):
        begin = restart_time(plan)
        values["t_begin"] = begin
        text += initial_text(waves, begin)
    text += kick_sources(plan, begin)
    folder, _, cpu = run(setting, name, path["deck"], values, text)
    waves = split_runs(os.path.join(folder, KICKS), runs)
    times = []
    for wave in waves:
        measure.check_wave(wave["time"], wave["time"])
        times.append({n: e["time"] for n, e in path_edges(wave, path["edges"], setting["vdd"]).items()})
    shifts = [{n: t[n] - times[0][n] for n in t} for t in times[1:]]
    local = local_shifts(plan, shifts, path["segments"])
    ratios = {node: local[node] / (-1.0 / held_current[node]) for node in local}
    # a node off the edge's path can take no part (a ratio near 0), but none takes twice its window weight
    for node, ratio in ratios.items():
        if not abs(ratio) < 2:
            raise MeasurementError(f"{name}: kick weight of {node} is {ratio:.2f} of its window weight")
    log(f"{name}: {len(plan)} kick runs, kick over window weight {min(ratios.values()):.2f} "
        f"to {max(ratios.values()):.2f}")
    return ratios, cpu


# Held runs

def pwl_func(values, argument="v(point)"):
    return f"pwl({argument}, " + ", ".join(f"{k}, {value:.9g}" for k, value in enumerate(values)) + ")"


def hold_text(waves, times, weights=None, driven=()):
    """Hold sources for every circuit node at each instant, and the weighted output.

    weights maps a node to its weight at each instant (s/C); without it the output is zero.
    """
    t = waves["time"]
    lines = ["* generated by benches/jitter_sources.py: node voltages at the held instants"]
    for name in driven:
        lines.append(f".func held_{name}(x) {{{pwl_func(np.interp(times, t, waves[name]), 'x')}}}")
    names = circuit_nodes(waves)
    for k, name in enumerate(names):
        lines.append(f"vh{k} {name} hh{k} 0")
        lines.append(f"bh{k} hh{k} 0 v = {pwl_func(np.interp(times, t, waves[name]))}")
    terms = []
    for name, values in (weights or {}).items():
        k = names.index(name)
        terms.append(f"{pwl_func(values)} * i(vh{k})")
    lines.append("bout out 0 v = " + (" + ".join(terms) if terms else "0"))
    return "\n".join(lines) + "\n", names


def idle_text(driven=()):
    """Hold include of a transient run: the drives' held values are never used."""
    lines = ["* generated by benches/jitter_sources.py: nothing held"]
    lines += [f".func held_{name}(x) {{0}}" for name in driven]
    return "\n".join(lines) + "\n"


def read_table(path, first):
    """Rows of a wrdata file whose header may repeat, as {name: array}."""
    blocks = wrdata_blocks(path, first)
    if not blocks:
        raise MeasurementError(f"{path}: no table")
    names = blocks[0][0]
    if any(found != names for found, _ in blocks):
        raise MeasurementError(f"{path}: the columns change between rows")
    rows = [row for _, block in blocks for row in block]
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def split_noise(table):
    """White and flicker density of every device at each held instant, from the per-generator rows.

    Returns white power (1/Hz) and {device: flicker amplitude} (1/sqrt(Hz)) at FNOISE.
    """
    devices = {}
    for name in table:
        match = re.match(r"onoise\.(.+)$", name)
        if not match:
            continue
        rest = match.group(1)
        if rest.endswith(".1overf"):
            devices.setdefault(rest[:-len(".1overf")], {})["flicker"] = table[name]
        elif re.search(r"\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal|shot)$", rest):
            continue
        else:
            devices.setdefault(rest, {})["total"] = table[name]
    if not devices:
        raise MeasurementError("the noise table has no device rows")
    white = 0.0
    flicker = {}
    for device, parts in devices.items():
        if "total" not in parts:
            raise MeasurementError(f"no total noise of {device}")
        f = parts.get("flicker", np.zeros_like(parts["total"]))
        white = white + np.maximum(parts["total"] ** 2 - f ** 2, 0.0)
        if np.any(f > 0):
            flicker[device] = f
    return white, flicker


def jitter_from_noise(step_weights, white, flicker, fnoise=FNOISE, low=LOW_HZ, high=HIGH_HZ):
    """Rms white jitter of one edge and rms flicker jitter in the band, in seconds.

    white is the weighted output's white density (1/Hz, one-sided) at each instant, so the
    edge's variance is the sum of its half over the instants. Flicker moves slowly, so each
    device's weighted amplitude adds over the instants before the devices add in power.
    """
    step_weights = np.asarray(step_weights, dtype=float)
    white_var = float(np.sum(step_weights * np.asarray(white) / 2))
    flicker_var = 0.0
    for amplitude in flicker.values():
        k = float(np.sum(step_weights * amplitude)) ** 2 * fnoise
        flicker_var += k * math.log(high / low)
    return math.sqrt(white_var), math.sqrt(flicker_var)


# Paths

def held_noise(setting, name, deck, params, text, times, step):
    """White and flicker jitter of the weighted output over the held instants, and the run's CPU seconds."""
    params = dict(params, hold=2, points=len(times))
    folder, _, cpu = run(setting, name, deck, params, text)
    table = read_table(os.path.join(folder, NOISE), "frequency")
    if len(table["frequency"]) != len(times) or np.any(np.abs(table["frequency"] / FNOISE - 1) > 1e-6):
        raise MeasurementError(f"{name}: {len(table['frequency'])} noise rows for {len(times)} instants at {FNOISE:g} Hz")
    white_s, flicker_s = jitter_from_noise(step, *split_noise(table))
    return white_s, flicker_s, cpu


def edge_path(setting, name, path):
    """Jitter of a buffer or divider edge from held .noise along the edge; returns figures and CPU seconds."""
    vdd = setting["vdd"]
    driven = path["driven"]
    params = {"hold": 0, "points": 1, "t_stop": path["t_stop"], "fnoise": FNOISE}
    folder, values, cpu = run(setting, name, path["deck"], params, idle_text(driven))
    waves = measure.read_wrdata(os.path.join(folder, WAVE))
    edges = path_edges(waves, path["nodes"], vdd)
    times = grid([(e["start"], e["time"]) for e in edges.values()]
                 + [(e["time"], e["time"]) for e in edges.values()], path["spacing"])

    # held currents at every instant
    text, names = hold_text(waves, times, driven=driven)
    params.update(hold=1, points=len(times) - 1)
    folder, _, seconds = run(setting, name, path["deck"], params, text)
    cpu += seconds
    held = read_table(os.path.join(folder, CURRENTS), "v-sweep")
    check_held(held, waves, names, times)

    # weights: a charge q into a node before its crossing moves the crossing by about -q / I,
    # scaled by the kick of each node against that weight
    currents = {}
    for node, found in edges.items():
        k = names.index(node)
        current = float(np.interp(found["time"], times, held[f"vh{k}#branch"]))
        if current == 0 or np.sign(current) != (1 if found["direction"] == "rise" else -1):
            raise MeasurementError(f"{node}: held current {current:.3e} A against a {found['direction']} edge")
        currents[node] = current
        found["current"] = current
    ratios, seconds = kick_ratios(setting, name, path, params, edges, currents, waves)
    cpu += seconds
    weights = {}
    inside_any = np.zeros(len(times), dtype=bool)
    for node, found in edges.items():
        if node not in ratios:
            raise MeasurementError(f"{name}: {node} was not kicked")
        inside = (times >= found["start"] - 1e-16) & (times <= found["time"] + 1e-16)
        weights[node] = np.where(inside, -ratios[node] / currents[node], 0.0)
        inside_any |= inside
        found["ratio"] = ratios[node]
    step = trapezoid_weights(times, inside_any)

    text, names = hold_text(waves, times, weights, driven=driven)
    white_s, flicker_s, seconds = held_noise(setting, name, path["deck"], params, text, times, step)
    cpu += seconds
    log(f"{name}: {len(edges)} nodes on the edge, {len(times)} held instants, "
        f"white {white_s * 1e12:.4f} ps, flicker {flicker_s * 1e12:.4f} ps, {cpu:.1f} CPU-s")
    return {"white_ps": white_s * 1e12, "flicker_ps": flicker_s * 1e12, "edges": edges,
            "values": values, "waves": waves, "cpu": cpu}


def check_held(held, waves, names, times):
    """The held run must put every node at its transient voltage."""
    t = waves["time"]
    if len(held["v-sweep"]) != len(times):
        raise MeasurementError(f"held run has {len(held['v-sweep'])} instants for {len(times)}")
    for k, name in enumerate(names):
        column = f"v({name})" if f"v({name})" in held else name
        if column not in held:
            continue
        wanted = np.interp(times, t, waves[name])
        if np.max(np.abs(held[column] - wanted)) > 1e-6:
            raise MeasurementError(f"held run leaves {name} off its transient voltage")


# Detector

def kick_text(runs, waves=None, times=None, weights=None, driven=()):
    """Include of the detector deck: the table of shift and kick runs, and the holds when given."""
    index = [-1] + list(range(len(runs)))
    table = [(0.0, -1, 0.0, 0.0)] + [(r.get("shift", 0.0), r.get("node", -1), r.get("time", 0.0),
                                      r.get("charge", 0.0)) for r in runs]

    def func(name, column):
        points = ", ".join(f"{k}, {row[column]:.9g}" for k, row in zip(index, table))
        return f".func {name}(x) {{pwl(x, {points})}}" if len(table) > 1 else f".func {name}(x) {{{table[0][column]}}}"

    lines = [func("kick_shift", 0), func("kick_node", 1), func("kick_time", 2), func("kick_charge", 3)]
    if waves is None:
        return idle_text(driven) + "\n".join(lines) + "\n"
    text, names = hold_text(waves, times, weights, driven)
    return text + "\n".join(lines) + "\n", names


def latch_samples(waves, vdd):
    """Sample times of the balance: after the latch's common mode falls through 60 % of the supply."""
    t = waves["time"]
    common = (waves["xdet.op"] + waves["xdet.on"]) / 2
    falls = measure.crossings(t, common, 0.6 * vdd, "fall")
    if falls.size == 0:
        raise MeasurementError("the latch never evaluates")
    return [float(falls[0] + offset) for offset in SAMPLE_OFFSETS]


def read_kicks(path, runs):
    """Balance at each sample time of each run, as an array runs x samples."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0][0] != "run":
        raise MeasurementError(f"{path}: no table")
    rows = lines[1:]
    if len(rows) != runs:
        raise MeasurementError(f"{path}: {len(rows)} runs of {runs}")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path}: unparsed row") from None
    if data.shape[1] != 2 * len(SAMPLE_OFFSETS) + 1 or not np.array_equal(data[:, 0], np.arange(runs)):
        raise MeasurementError(f"{path}: garbled rows")
    return data[:, 1::2] - data[:, 2::2]


def linear_sample(balance, early, late, shift, vdd):
    """Latest sample at which the latch is still linear, and the balance's slope against div's delay (V/s).

    balance holds the nominal run and the runs with div early and late by shift.
    """
    nominal, minus, plus = balance[0], balance[early], balance[late]
    chosen = None
    for s in range(len(nominal)):
        spread = (plus[s] - minus[s]) / 2
        bend = (plus[s] + minus[s]) / 2 - nominal[s]
        if max(abs(nominal[s]), abs(plus[s]), abs(minus[s])) > LINEAR * vdd or spread == 0:
            break
        if abs(bend) > 0.2 * abs(spread):
            break
        chosen = s
    if chosen is None:
        raise MeasurementError("the latch is not linear at any sample time")
    return chosen, (plus[chosen] - minus[chosen]) / (2 * shift)


def kick_weights(kick_rows, balance, sample, slope, charge):
    """Weight of each kicked node at each kick time (s/C): the div delay that a charge into it equals."""
    found = {}
    for row, run in zip(balance[len(balance) - len(kick_rows):], kick_rows):
        weight = (row[sample] - balance[0][sample]) / charge / slope
        found.setdefault(run["name"], []).append((run["time"], weight))
    return {name: sorted(points) for name, points in found.items()}


def detector(setting):
    """Input-referred jitter of the detector; returns figures and CPU seconds."""
    vdd = setting["vdd"]
    path = DETECTOR
    driven = path["driven"]
    name = "detector"
    params = {"hold": 0, "points": 1, "kicks": 1, "t_stop": 0.8e-9, "fnoise": FNOISE}
    folder, _, cpu = run(setting, name, path["deck"], params, kick_text([], driven=driven))
    waves = measure.read_wrdata(os.path.join(folder, WAVE))
    samples = latch_samples(waves, vdd)

    # kick windows: the input stages from their own edges, the latch from the clock's edge
    t = waves["time"]
    windows = {}
    for node in list(path["sides"]) + path["common"]:
        anchor = node if node in ("xdet.db", "xdet.di", "xdet.clk") else "xdet.clk"
        found = edge(t, waves[anchor], vdd, samples[-1])
        if found is None:
            raise MeasurementError(f"{anchor} has no edge")
        windows[node] = found["start"]

    runs = [{}, {"shift": -SHIFT_S}, {"shift": SHIFT_S}]
    kick_rows = []
    for node, begin in windows.items():
        count = COMMON_KICKS if node in path["common"] else SIDE_KICKS
        for when in np.linspace(begin, samples[-1] - SAMPLE_AFTER, count):
            kick_rows.append({"name": node, "node": path["index"][node], "time": float(when),
                              "charge": KICK_CHARGE})
    runs += kick_rows
    params.update(hold=3, kicks=len(runs), t_stop=samples[-1] + 5e-12,
                  **{f"t_s{k}": when for k, when in enumerate(samples)})
    folder, _, seconds = run(setting, name, path["deck"], params, kick_text(runs, driven=driven))
    cpu += seconds
    balance = read_kicks(os.path.join(folder, KICKS), len(runs))
    sample, slope = linear_sample(balance, 1, 2, SHIFT_S, vdd)
    points = kick_weights(kick_rows, balance, sample, slope, KICK_CHARGE)

    # weights on the held instants, each node's mirror with the opposite sign
    stop = samples[sample]
    times = grid([(min(windows.values()), stop)], path["spacing"])
    weights = {}
    for node, series in points.items():
        when = np.array([p[0] for p in series])
        value = np.array([p[1] for p in series])
        inside = (times >= windows[node]) & (times <= stop)
        weights[node] = np.where(inside, np.interp(times, when, value), 0.0)
        if node in path["sides"]:
            weights[path["sides"][node]] = -weights[node]
    step = trapezoid_weights(times, np.ones(len(times), dtype=bool))

    text, names = kick_text([], waves, times, None, driven)
    params.update(hold=1, points=len(times) - 1, kicks=1)
    folder, _, seconds = run(setting, name, path["deck"], params, text)
    cpu += seconds
    held = read_table(os.path.join(folder, CURRENTS), "v-sweep")
    check_held(held, waves, names, times)

    text, names = kick_text([], waves, times, weights, driven)
    white_s, flicker_s, seconds = held_noise(setting, name, path["deck"], params, text, times, step)
    cpu += seconds
    log(f"{name}: balance slope {slope * 1e-12 * 1e3:.2f} mV/ps at {(samples[sample]) * 1e9:.3f} ns, "
        f"{len(kick_rows)} kicks, {len(times)} held instants, white {white_s * 1e12:.4f} ps, "
        f"flicker {flicker_s * 1e12:.4f} ps, {cpu:.1f} CPU-s")
    return {"white_ps": white_s * 1e12, "flicker_ps": flicker_s * 1e12, "slope_v_per_ps": slope * 1e-12,
            "weights": points, "cpu": cpu}


# Whole bench

def coupled_inputs(values, waves, vdd):
    """Jitter from the slow noise of the buffer's AC-coupled inputs: rms noise over the slope where the next stage switches."""
    t = waves["time"]
    parts = []
    for node, (figure, stage) in COUPLED.items():
        if figure not in values or not values[figure] > 0:
            raise MeasurementError(f"no noise figure {figure}")
        found = edge(t, waves[stage], vdd, t[-1])
        if found is None:
            raise MeasurementError(f"{stage} has no edge")
        slope = float(np.interp(found["time"], t[1:], np.diff(waves[node]) / np.diff(t)))
        if slope == 0:
            raise MeasurementError(f"{node} has no slope at {stage}'s edge")
        parts.append(values[figure] / abs(slope))
    return math.sqrt(sum(p * p for p in parts))


def total_ps(white_ps, flicker_ps):
    return math.hypot(white_ps, flicker_ps)


def measure_all(setting):
    """Every source's jitter at the setting's corner, in ps, with the CPU seconds of each."""
    figures = {}
    reference = edge_path(setting, "refbuf", REFBUF)
    figures.update(refbuf_white_ps=reference["white_ps"], refbuf_flicker_ps=reference["flicker_ps"],
                   refbuf_jitter_ps=total_ps(reference["white_ps"], reference["flicker_ps"]),
                   cpu_refbuf_jitter_s=reference["cpu"])

    figures.update(divider_jitter(setting))

    found = detector(setting)
    figures.update(detector_white_ps=found["white_ps"], detector_flicker_ps=found["flicker_ps"],
                   detector_jitter_ps=total_ps(found["white_ps"], found["flicker_ps"]),
                   detector_slope_mv_per_ps=found["slope_v_per_ps"] * 1e3,
                   cpu_detector_jitter_s=found["cpu"])
    return figures


def divider_jitter(setting):
    """The divider path's jitter, in ps, with its CPU seconds."""
    divider = edge_path(setting, "divider", DIVIDER)
    coupled = coupled_inputs(divider["values"], divider["waves"], setting["vdd"]) * 1e12
    # the coupled inputs' noise lies below about 30 MHz, so it counts with the flicker as slow noise
    slow = math.hypot(divider["flicker_ps"], coupled)
    log(f"divider: AC-coupled inputs {coupled:.4f} ps")
    return dict(divider_white_ps=divider["white_ps"], divider_flicker_ps=divider["flicker_ps"],
                divider_coupled_ps=coupled, divider_jitter_ps=total_ps(divider["white_ps"], slow),
                cpu_divider_jitter_s=divider["cpu"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--divider-only", action="store_true")
    args = parser.parse_args()
    folder = os.path.abspath(args.dir or os.path.join(ROOT, "build", "runs", "jitter", args.corner))
    setting = spice.setting(args.corner, folder)
    log(f"jitter sources at {setting['corner']} in {setting['dir']}")
    found = divider_jitter(setting) if args.divider_only else measure_all(setting)
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    spice.main_guard(main)


# Check of the edge weights with charge kicks, for design runs

def kicked_edge(setting, name, path, node, when, charge, driven):
    """Output edge of a transient with a 2 ps Gaussian charge kick into node at when."""
    kick = (f"bkick 0 {node} i = {charge:.6g} * exp(-((time - {when:.6g}) / 2p) ** 2) / (sqrt(pi) * 2p)\n"
            if charge else "")
    params = {"hold": 0, "points": 1, "t_stop": path["t_stop"]}
    folder, _, cpu = run(setting, name, path["deck"], params, idle_text(driven) + kick)
    waves = measure.read_wrdata(os.path.join(folder, WAVE))
    output = path["nodes"][0][0]
    found = edge(waves["time"], waves[output], setting["vdd"], waves["time"][-1], direction="rise")
    if found is None:
        raise MeasurementError(f"{output} has no edge")
    return found["time"], waves, cpu


def check_kicks(setting, path, nodes, places=(0.25, 0.6, 0.95), charge=1e-15):
    """Output shift per charge from kicks, against -1/I at the node's crossing; returns rows."""
    driven = path["driven"]
    base, waves, _ = kicked_edge(setting, "check", path, nodes[0], 0.0, 0.0, driven)
    edges = path_edges(waves, path["nodes"], setting["vdd"])
    times = np.array(sorted({e["time"] for e in edges.values()}))
    text, names = hold_text(waves, times, driven=driven)
    folder, _, _ = run(setting, "check", path["deck"], {"hold": 1, "points": len(times) - 1, "t_stop": path["t_stop"]}, text)
    held = read_table(os.path.join(folder, CURRENTS), "v-sweep")
    rows = []
    for node in nodes:
        found = edges[node]
        current = float(np.interp(found["time"], times, held[f"vh{names.index(node)}#branch"]))
        for place in places:
            when = found["start"] + place * (found["time"] - found["start"])
            shifted, _, _ = kicked_edge(setting, "check", path, node, when, charge, driven)
            rows.append((node, place, (shifted - base) / charge, -1.0 / current))
            log(f"{node} at {place:.2f} of its window: {(shifted - base) / charge * 1e-3:.4f} ps/fC "
                f"against {-1e-3 / current:.4f} ps/fC")
    return rows

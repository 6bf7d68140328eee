"""ngspice runs"""

import importlib.util
import os
import re
import subprocess
import sys
import time

from bbpll import corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Start-up lines of every standalone run
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Leaf cells in the order that signoff lists them
LEAF_CELLS = ["coarse_bank", "fine_bank", "bank_drivers", "coil", "bias", "cml2cmos", "div32", "bbpd"]
EXTRACTED_CORE = os.path.join(ROOT, "build", "extracted", "dco_core_merged.spice")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


# Log lines that void a run, in lower case
FAILURE_MARKS = ("fatal", "could not find a valid modelname", "simulation(s) aborted", "timestep too small")


def check_log(name, text, code, marks=(), failed_measures=False):
    """Fail a run that exited non-zero or printed an error, any of marks, or with failed_measures a failed measure."""
    marks = FAILURE_MARKS + tuple(marks)
    problems = [line for line in text.splitlines()
                if line.lower().startswith("error") or any(mark in line.lower() for mark in marks)
                or failed_measures and re.match(r"^\w+\s*=?\s*failed", line, re.I)]
    if code != 0 or problems:
        detail = problems[0] if problems else f"exit code {code}"
        raise SimulationError(f"{name}: {detail}")


def with_params(text, values, digits=9):
    """Set .param values of a deck's text; every name must already be there."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.M)
        if not pattern.search(text):
            raise SimulationError(f"deck has no parameter {name}")
        shown = f"{value:.{digits}g}" if isinstance(value, float) else str(value)
        text = pattern.sub(lambda match: match.group(1) + shown, text, count=1)
    return text


def log(message):
    print(message, flush=True)


def setting(corner=None, folder=None):
    """Header, netlist, run folder and corner figures, from signoff or made here."""
    if os.environ.get("SIGNOFF_HEADER"):
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    corner = corner or "tt"
    folder = folder or os.path.join(ROOT, "build", "runs", corner)
    os.makedirs(folder, exist_ok=True)
    # start ngspice as sign-off does, in the kit's HSPICE compatibility mode, which moves the ss and ff results
    init = os.path.join(folder, "spiceinit")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = init
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corners.header(corner))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in LEAF_CELLS:
            with open(os.path.join(ROOT, "circuits", cell + ".sp")) as source:
                handle.write(source.read() + "\n")
        # the drawn core's merged extraction, where make extract has written it
        if os.path.exists(EXTRACTED_CORE):
            log(f"dco_core from {os.path.relpath(EXTRACTED_CORE, ROOT)}")
            with open(EXTRACTED_CORE) as source:
                handle.write(source.read() + "\n")
    figures = corners.CORNERS[corner]
    return {"header": header, "netlist": netlist, "dir": folder, "corner": corner,
            "vdd": figures["vdd"], "temp": figures["temp"]}


def load_bench(name):
    """Import a bench script from benches/ by path, so that no bench shadows a package."""
    path = os.path.join(ROOT, "benches", name + ".py")
    if not os.path.exists(path):
        raise FileNotFoundError(f"no bench script {path}")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start(deck_path):
    """Start ngspice in batch mode on a deck; returns the process."""
    folder = os.path.dirname(deck_path)
    log_path = deck_path.rsplit(".", 1)[0] + ".log"
    handle = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    process.log_path = log_path
    process.log_handle = handle
    process.started = time.time()
    return process


def finish(process, timeout):
    """Wait for a run and check its log; returns the CPU seconds of the child."""
    before = os.times()
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise SimulationError(f"time-out after {timeout} s, see {process.log_path}")
    finally:
        process.log_handle.close()
    after = os.times()
    with open(process.log_path) as handle:
        text = handle.read()
    check_log(os.path.basename(process.log_path), text, code)
    return (after.children_user + after.children_system) - (before.children_user + before.children_system)


def run_batch(path, folder):
    """Run one batch simulation; returns its log and its own CPU seconds."""
    log_path = os.path.join(folder, "bench.log")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as handle:
        return handle.read(), usage.ru_utime + usage.ru_stime


def run_all(deck_paths, timeout):
    """Run decks at once, one thread each; returns the total CPU seconds."""
    processes = [start(path) for path in deck_paths]
    cpu = 0.0
    failure = None
    for process in processes:
        try:
            cpu += finish(process, timeout)
        except SimulationError as error:
            failure = failure or error
    if failure:
        raise failure
    return cpu


def main_guard(function):
    try:
        function()
    except Exception as error:
        print(f"{os.path.basename(sys.argv[0])} failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


# DCO core: the wired schematic or the sign-off extraction

CORE = "dco_core"
WIRES = os.path.join(ROOT, "circuits", "dco_wires.sp")
# Subcircuits of the core's schematic and the names of their copies with wire estimates. ngspice keeps
# the first of two subcircuits of one name, so the copies never reuse a name that the sign-off netlist holds.
WIRED = {"dco_core": "dco_core_wired", "coarse_bank": "coarse_bank_wired", "coarse_bit": "coarse_bit_wired"}
SCHEMATIC_FILES = {"dco_core": "dco_core.sp", "coarse_bank": "coarse_bank.sp", "coarse_bit": "coarse_bank.sp"}
# Estimate subcircuit of each wired copy and its instance, in the copy's own nets
WIRE_INSTANCES = {
    "dco_core": "xwires tankp tankn ct vbpf " + " ".join(f"fcell{k}" for k in range(14, -1, -1))
                + " fine3 fine2 fine1 fine0 vss dco_core_wires",
    "coarse_bit": "xwires a b vss coarse_bit_wires units={units}",
}


def subcircuits(text):
    """{lower-case name: (name, ports, [logical lines of the body])} of a netlist's text."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    found, inside = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise SimulationError(f"nested .subckt {words[1]} in {inside[0]}")
            inside = (words[1], [word for word in words[2:] if "=" not in word], [], line)
        elif head == ".ends":
            if inside is None:
                raise SimulationError(".ends without .subckt")
            found[inside[0].lower()] = inside
            inside = None
        elif inside is not None:
            inside[2].append(line)
    if inside is not None:
        raise SimulationError(f".subckt {inside[0]} has no .ends")
    return found


def instance_model(line):
    """Subcircuit name of an X line, the last word before its parameters."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if words[0][0] in "xX" and len(words) > 2 else None


def nets_of(body):
    """Nets named on the element lines of a subcircuit body."""
    nets = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX":
            nets.update(word.lower() for word in words[1:-1])
        elif words[0][0] in "rRcClLvViImMdD":
            nets.update(word.lower() for word in words[1:3 if words[0][0] in "rRcClLvViI" else 5])
    return nets


def wired_text(parts, wires_text):
    """The core's schematic hierarchy renamed after WIRED, with the estimate subcircuits attached."""
    estimates = subcircuits(wires_text)
    out = ["* DCO core schematic with wire estimates, written by bbpll/spice.py", wires_text.strip(), ""]
    for key, copy in WIRED.items():
        if key not in parts:
            raise SimulationError(f"the core's schematic has no .subckt {key}")
        name, ports, body, head = parts[key]
        lines = [re.sub(rf"^\.subckt\s+{name}\b", f".subckt {copy}", head, flags=re.I)]
        for line in body:
            model = instance_model(line)
            if model and model.lower() in WIRED:
                line = re.sub(rf"\s{re.escape(model)}(?=(\s|$))", f" {WIRED[model.lower()]}", line, count=1)
            lines.append(line)
        if key in WIRE_INSTANCES:
            instance = WIRE_INSTANCES[key]
            wanted = {word.lower() for word in instance.split()[1:-2 if "=" in instance else -1]}
            known = {port.lower() for port in ports} | nets_of(body)
            missing = sorted(wanted - known)
            if missing:
                raise SimulationError(f"{name} has no net {', '.join(missing)} for its wire estimates")
            estimate = instance.split()[-2 if "=" in instance else -1]
            if estimate not in estimates:
                raise SimulationError(f"{WIRES} has no .subckt {estimate}")
            lines.append(instance)
        lines.append(f".ends {copy}")
        out += lines + [""]
    return "\n".join(out)


def netlist_parts(setting):
    """Subcircuits of the setting's netlist, read once a setting."""
    if "parts" not in setting:
        with open(setting["netlist"]) as handle:
            setting["parts"] = subcircuits(handle.read())
    return setting["parts"]


def core(setting):
    """Where the benches take dco_core from, decided once a setting from what the sign-off netlist holds.

    Without dco_core in the netlist, or with its schematic there (signoff sim --schematic), the benches
    simulate a copy of the schematic hierarchy with the wire estimates of circuits/dco_wires.sp, written
    in the run folder. With an extraction there, they take it as it is. Returns kind ("schematic" or
    "extracted"), the subcircuit name to instantiate, the file to include after the netlist ("" for
    none), and the nets and element lines of an extracted core.
    """
    if "core" in setting:
        return setting["core"]
    given = netlist_parts(setting)
    if CORE in given and not any(instance_model(line) and instance_model(line).lower() == "coarse_bank"
                                 for line in given[CORE][2]):
        found = {"kind": "extracted", "name": given[CORE][0], "include": "", "nets": nets_of(given[CORE][2])
                 | {port.lower() for port in given[CORE][1]}, "body": given[CORE][2]}
    else:
        parts = dict(given)
        for key, source in SCHEMATIC_FILES.items():
            if key not in parts:
                with open(os.path.join(ROOT, "circuits", source)) as handle:
                    parts.update({name: part for name, part in subcircuits(handle.read()).items() if name not in parts})
        with open(WIRES) as handle:
            text = wired_text(parts, handle.read())
        path = os.path.join(setting["dir"], "dco_core_wired.sp")
        with open(path, "w") as handle:
            handle.write(text + "\n")
        found = {"kind": "schematic", "name": WIRED[CORE], "include": path, "nets": set(), "body": []}
    setting["core"] = found
    return found


def core_include(setting):
    """The .include line of the core's file, or nothing when the sign-off netlist holds the core."""
    found = core(setting)
    return f".include {found['include']}" if found["include"] else ""


def core_node(setting, path):
    """Simulator name of a node inside the core, from its schematic path below the core's instance.

    An extraction is flat, so xcoarse.xbit0.a there is the net xcoarse_xbit0_a.
    """
    found = core(setting)
    if found["kind"] == "schematic":
        return path
    flat = path.replace(".", "_")
    if flat.lower() not in found["nets"]:
        raise SimulationError(f"the extracted dco_core has no net {flat} for {path}")
    return flat


def with_core(setting, text, instance="xcore"):
    """A deck's text with the core's subcircuit on its instance and its inner nodes named for the simulator.

    Every v(...xcore.PATH) term is mapped by core_node; a missing net fails.
    """
    found = core(setting)
    lines = text.split("\n")
    count = 0
    for first, line in enumerate(lines):
        if not re.match(rf"{instance}\s", line, re.I):
            continue
        last = first
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        lines[last], done = re.subn(rf"\s{CORE}(\s*)$", rf" {found['name']}\1", lines[last])
        count += done
    if count != 1:
        raise SimulationError(f"the deck has {count} instances {instance} of {CORE}, expected one")

    return core_nodes(setting, "\n".join(lines), instance)


def core_nodes(setting, text, instance="xcore"):
    """Text with every v(...INSTANCE.PATH) inside the core named for the simulator; a missing net fails."""

    def rename(match):
        return f"{match.group(1)}{instance}.{core_node(setting, match.group(2))}"

    return re.sub(rf"(\b[vV]\((?:\w+\.)*){instance}\.([\w.]+)(?=\))", rename, text)


def core_name(setting, name, instance="xcore"):
    """Simulator name of a full node name such as xtop.xcore.xcoarse.xbit0.a."""
    return core_nodes(setting, f"v({name})", instance)[2:-1]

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

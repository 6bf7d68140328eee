#!/usr/bin/env python3
"""Self-checking bench of the PLL logic: cocotb on Icarus around the phase-domain plant"""

import argparse
import json
import os
import re
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
PACKAGE = ROOT / "rtl" / "bbpll_pkg.sv"


class BenchError(Exception):
    pass


def sources():
    rtl = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != PACKAGE)
    files = [PACKAGE, *rtl, BENCH / "tb_logic.sv"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    return files


def cases(results):
    """Return (name, message) for every case in a cocotb results file, message None if it passed."""
    if not results.is_file():
        raise BenchError(f"the simulator wrote no results ({results})")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results {results}: {error}") from error
    found = []
    for case in tree.iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = None
        if problem is not None:
            message = problem.get("message") or problem.text or "failed"
        found.append((case.get("name"), message))
    if not found:
        raise BenchError(f"no case in {results}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic" / "bench")))
    parser.add_argument("--case", help="run one case by name")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    print("building tb_logic with iverilog -g2012", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tb_logic", build_dir=folder / "sim",
                 always=True, log_file=folder / "build.log")

    print("running the cases", flush=True)
    unknowns_file = folder / "unknowns.json"
    unknowns_file.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # the runner passes sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT)]
    runner.test(test_module="test_logic", hdl_toplevel="tb_logic", build_dir=folder / "sim",
                test_dir=folder, results_xml=str(results), testcase=args.case,
                extra_env={"LOGIC_RESULTS": str(unknowns_file)},
                log_file=folder / "sim.log")

    found = cases(results)
    missed = [(name, message) for name, message in found if message is not None]
    if not unknowns_file.is_file():
        raise BenchError("the reset case wrote no count of unknown bits")
    unknown_bits = int(json.loads(unknowns_file.read_text())["bits"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes = {}
    current = None
    for line in (folder / "sim.log").read_text().splitlines():
        started = re.search(r"running test_logic\.(\w+)", line)
        if started:
            current = started.group(1)
        elif "cocotb.tb_logic" in line and current:
            notes.setdefault(current, []).append(line.split("cocotb.tb_logic", 1)[1].strip())
    for name, message in found:
        print(f"case {name} {'passed' if message is None else 'missed'}")
        for note in notes.get(name, []):
            print("  " + note.replace("=", " "))
    for name, message in missed:
        text = re.sub(r"\s+", " ", message.replace("=", " is ")).strip()
        print(f"missed case {name}: {text[:300]}")
    print(f"cases = {len(found)}")
    print(f"failures = {len(missed)}")
    print(f"reset_unknowns = {unknown_bits}")
    print(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

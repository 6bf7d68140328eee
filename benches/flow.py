#!/usr/bin/env python3
"""Logic through OpenROAD-flow-scripts, judged at the slow and fast corners"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
DESIGN = "pll_ctrl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBRARY = KIT / "lib"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
TESTBENCH = ROOT / "benches" / "flow" / "tb_power.sv"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE = 0.05
ACTIVITY = 0.1
# Vectorless locked: host port and run idle, the detector's decision toggling on half the edges
LOCKED_DEC_ACTIVITY = 0.5
# Simulated lock: window of reference edges in the testbench, and the least share of pins it must annotate
CLOCK_NS = 10.0
WINDOW_EDGES = 2000
MIN_ANNOTATED = 0.99


class BenchError(Exception):
    pass


# Report parsers

def sections(text):
    """Split a session log at its '@@ name' markers."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^@@ (\w+)\s*$", line)
        if marker:
            name = marker.group(1)
            found[name] = []
        elif name:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise BenchError(f"the timing log has no section {name}")
    return parts[name]


def number(text):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"not a number: {text!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r}")
    return value


def worst_slack(text, kind):
    """Slack in ns from OpenSTA's 'worst slack max|min X'."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one worst {kind} slack, found {len(found)}")
    return number(found[0])


def derate_pct(text):
    """Smallest derate in percent, from the arrival of one path with and without the derate."""
    found = {}
    for kind, derated, plain in re.findall(r"^derate (early|late) (\S+) (\S+)\s*$", text, re.MULTILINE):
        derated, plain = number(derated), number(plain)
        if plain <= 0:
            raise BenchError(f"the {kind} path has no delay to derate")
        found[kind] = abs(derated / plain - 1) * 100
    for kind in ("early", "late"):
        if kind not in found:
            raise BenchError(f"no {kind} derate was read back")
    return min(found.values())


def route_violations(log):
    """Detailed router's violation count after its last iteration."""
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise BenchError("the detailed router's log has no violation count")
    if not re.search(r"Complete detail routing", log):
        raise BenchError("the detailed router did not finish")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BenchError("check_antennas gave no count of net and pin violations")
    return int(nets[0])


def total_power_mw(text):
    """Total of report_power, in mW."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("report_power has no total")
    internal, switching, leakage, total = (number(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-9:
        raise BenchError("report_power's total is not the sum of its parts")
    return total * 1e3


def power_groups_mw(text):
    """Sequential, combinational and clock parts of report_power, in mW."""
    total = total_power_mw(text)
    groups = {}
    for name in ("Sequential", "Combinational", "Clock"):
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"report_power has no {name.lower()} row")
        groups[name.lower()] = number(found[0]) * 1e3
    if abs(sum(groups.values()) - total) > 0.02 * abs(total) + 1e-6:
        raise BenchError("report_power's groups do not add up to its total")
    return groups


def annotated_share(text):
    """Share of pins with activity from the VCD, from report_activity_annotation; too small a share fails."""
    counts = {}
    for origin, count in re.findall(r"^(\w+)\s+(\d+)\s*$", text, re.MULTILINE):
        if origin in counts:
            raise BenchError(f"the annotation report has two rows {origin}")
        counts[origin] = int(count)
    if "vcd" not in counts or "unannotated" not in counts:
        raise BenchError("the annotation report has no vcd or unannotated count")
    total = sum(counts.values())
    if total == 0:
        raise BenchError("the annotation report counts no pins")
    share = counts["vcd"] / total
    if share < MIN_ANNOTATED:
        raise BenchError(f"the VCD annotates {share * 100:.1f} % of the pins, under {MIN_ANNOTATED * 100:.0f} %")
    return share


def lock_window(log):
    """Lock and window of the power testbench, from its log."""
    if re.search(r"^(FATAL|ERROR|tb_power: no lock)", log, re.MULTILINE):
        raise BenchError("the power testbench did not reach or hold lock")
    patterns = {
        "lock": r"^tb_power: locked (\d+) edges after run$",
        "window": r"^tb_power: window (\d+) edges from (\S+) ns to (\S+) ns$",
        "outside": r"^tb_power: edges out of lock (\d+), out of gear 3 (\d+)$",
        "activity": r"^tb_power: dec changed on (\d+) edges, fine code (\d+) to (\d+)$",
    }
    found = {}
    for key, pattern in patterns.items():
        matches = re.findall(pattern, log, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"the power testbench's log has no single {key} line")
        found[key] = matches[0] if isinstance(matches[0], tuple) else (matches[0],)
    edges, start, end = int(found["window"][0]), number(found["window"][1]), number(found["window"][2])
    if edges != WINDOW_EDGES or abs(end - start - WINDOW_EDGES * CLOCK_NS) > 1e-3:
        raise BenchError(f"the window holds {edges} edges over {end - start} ns")
    unlocked, wrong_gear = (int(value) for value in found["outside"])
    if unlocked or wrong_gear:
        raise BenchError(f"the window left lock on {unlocked} edges and gear 3 on {wrong_gear}")
    dec_changes, code_low, code_high = (int(value) for value in found["activity"])
    return {"lock_edges": int(found["lock"][0]), "start_ns": start, "end_ns": end,
            "dec_activity": dec_changes / edges, "code_low": code_low, "code_high": code_high}


def vcd_span_ns(lines):
    """First and last time of a VCD, in ns; an unknown or floating value fails."""
    units = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    scale, first, last, header, timescale = None, None, None, True, False
    for line in lines:
        line = line.strip()
        if header:
            if line.startswith("$timescale"):
                timescale = True
                line = line[len("$timescale"):].strip()
            if timescale and line:
                unit = re.match(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)\b", line)
                if unit:
                    scale = int(unit.group(1)) * units[unit.group(2)]
                if "$end" in line:
                    timescale = False
            if line.startswith("$enddefinitions"):
                header = False
        elif line.startswith("#"):
            time = number(line[1:])
            first = time if first is None else first
            last = time
        elif re.match(r"^([xz]|b[01]*[xz])", line, re.IGNORECASE):
            raise BenchError(f"the VCD holds an unknown value at {last}: {line}")
    if scale is None:
        raise BenchError("the VCD has no timescale")
    if first is None or last <= first:
        raise BenchError("the VCD holds no time span")
    return first * scale, last * scale


def cell_area_um2(text):
    found = re.findall(r"^cell area (\S+) um2 in (\d+) cells\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("no cell area")
    area, count = number(found[0][0]), int(found[0][1])
    if area <= 0 or count <= 0:
        raise BenchError("the design has no cells")
    return area


def worst_of(values):
    """Worst slack over corners; every corner must have one."""
    if not values:
        raise BenchError("no corner was timed")
    return min(values.values())


# Sessions

TIMING = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay {early}
set_timing_derate -late -cell_delay -net_delay {late}

proc register_path {{min_max}} {{
  set ends [find_timing_paths -path_delay $min_max -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {{[llength $ends] == 0}} {{ error "no register path" }}
  return [lindex $ends 0]
}}

puts "@@ setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_checks -path_delay max -group_path_count 40 -endpoint_path_count 1 -format end -digits 3

puts "@@ hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 3

# Derate read back from one register path each way.
# A later search frees the path ends of the one before, so each is read at once.
set ends [register_path max]
set late_derated [$ends data_arrival_time]
set late_from [[[$ends path] start_path] pin]
set late_to [[$ends path] pin]
set ends [register_path min]
set early_derated [$ends data_arrival_time]
set early_from [[[$ends path] start_path] pin]
set early_to [[$ends path] pin]
unset_timing_derate
set late_plain [[lindex [find_timing_paths -path_delay max -from $late_from -to $late_to] 0] data_arrival_time]
set early_plain [[lindex [find_timing_paths -path_delay min -from $early_from -to $early_to] 0] data_arrival_time]
puts "@@ derate"
puts "derate late $late_derated $late_plain"
puts "derate early $early_derated $early_plain"
"""

TYPICAL_SESSION = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

puts "@@ power"
set_power_activity -input -activity {activity}
report_power -digits 6

puts "@@ power_locked"
set_power_activity -input -activity 0.0
set_power_activity -input_ports dec -activity {dec_activity}
report_power -digits 6

puts "@@ area"
set block [ord::get_db_block]
set per_um [$block getDbUnitsPerMicron]
set area 0.0
set count 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[lsearch -exact {{CORE_WELLTAP CORE_SPACER}} [$master getType]] >= 0}} {{ continue }}
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $per_um / $per_um}}]
  incr count
}}
puts "cell area $area um2 in $count cells"

puts "@@ antenna"
check_antennas
"""


LOCKED_SESSION = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope tb_power/dut {vcd}

puts "@@ annotation"
report_activity_annotation

puts "@@ power_simulated"
report_power -digits 6
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log, cwd):
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd).returncode


def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    log = folder / f"{name}.log"
    path.write_text(script)
    returncode = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)], log, folder)
    text = log.read_text()
    if returncode != 0 or re.search(r"^(\[ERROR|Error:)", text, re.MULTILINE):
        raise BenchError(f"openroad session {name} failed, see {log}")
    return sections(text)


def run_flow(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    log = folder / "flow.log"
    print(f"running the flow into {work}", flush=True)
    if run_logged([str(FLOW_SCRIPT), str(work), "finish"], log, ROOT) != 0:
        raise BenchError(f"the flow failed, see {log}")
    return work


def simulate_locked(netlist, folder):
    """Gate-level simulation of the routed netlist into lock; returns the window and the VCD."""
    sim = folder / "power"
    if sim.exists():
        shutil.rmtree(sim)
    sim.mkdir()
    for path in [netlist, TESTBENCH, *CELL_MODELS]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # Zero delay in the gates and one unit in the flops, so glitches are not simulated
    compile_log = sim / "compile.log"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb_power", "-o", "tb_power.vvp",
               *map(str, CELL_MODELS), str(netlist), str(TESTBENCH)]
    if run_logged(command, compile_log, sim) != 0:
        raise BenchError(f"the power testbench did not compile, see {compile_log}")

    sim_log = sim / "sim.log"
    if run_logged(["vvp", "-n", "tb_power.vvp"], sim_log, sim) != 0:
        raise BenchError(f"the power simulation failed, see {sim_log}")
    window = lock_window(sim_log.read_text())

    vcd = sim / "locked.vcd"
    if not vcd.is_file():
        raise BenchError(f"the power simulation wrote no {vcd}")
    with open(vcd) as lines:
        start, end = vcd_span_ns(lines)
    if abs(start - window["start_ns"]) > 1e-3 or abs(end - window["end_ns"]) > 1e-3:
        raise BenchError(f"the VCD spans {start} to {end} ns, not the window")
    return window, vcd


def judge(work, folder):
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    odb, spef, netlist = results / "6_final.odb", results / "6_final.spef", results / "6_final.v"
    for path in (odb, spef, netlist, SDC):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    figures = {}

    setup, hold, derate = {}, {}, {}
    for corner, liberty in CORNERS.items():
        print(f"timing the {corner} corner", flush=True)
        parts = openroad(TIMING.format(odb=odb, liberty=LIBRARY / liberty, sdc=SDC, spef=spef,
                                       early=1 - DERATE, late=1 + DERATE), folder, f"timing_{corner}")
        setup[corner] = worst_slack(section(parts, "setup"), "max")
        hold[corner] = worst_slack(section(parts, "hold"), "min")
        derate[corner] = derate_pct(section(parts, "derate"))
        print(f"  {corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns, "
              f"derate {derate[corner]:.2f} %", flush=True)
    figures["setup_slack_ns"] = worst_of(setup)
    figures["hold_slack_ns"] = worst_of(hold)
    figures["derate_pct"] = min(derate.values())

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise BenchError(f"missing {route_log}")
    figures["route_violations"] = route_violations(route_log.read_text())

    print("measuring power, area and antennas at the typical corner", flush=True)
    parts = openroad(TYPICAL_SESSION.format(odb=odb, liberty=LIBRARY / TYPICAL, sdc=SDC, spef=spef,
                                            activity=ACTIVITY, dec_activity=LOCKED_DEC_ACTIVITY),
                     folder, "typical")
    figures["antenna_violations"] = antenna_violations(section(parts, "antenna"))
    figures["area_um2"] = cell_area_um2(section(parts, "area"))
    figures["power_mw"] = total_power_mw(section(parts, "power"))
    vectorless_locked = total_power_mw(section(parts, "power_locked"))

    print("simulating the routed netlist into lock", flush=True)
    window, vcd = simulate_locked(netlist, folder)
    print(f"  locked {window['lock_edges']} edges after run, window {window['start_ns']:.1f} to "
          f"{window['end_ns']:.1f} ns, dec changed on {window['dec_activity']:.2f} of the edges, "
          f"fine code {window['code_low']} to {window['code_high']}", flush=True)
    print("measuring the locked power from the simulated activity", flush=True)
    parts = openroad(LOCKED_SESSION.format(odb=odb, liberty=LIBRARY / TYPICAL, sdc=SDC, spef=spef, vcd=vcd),
                     folder, "locked")
    share = annotated_share(section(parts, "annotation"))
    print(f"  {share * 100:.2f} % of the pins annotated from the VCD", flush=True)
    simulated = section(parts, "power_simulated")
    figures["power_locked_mw"] = total_power_mw(simulated)
    for name, value in power_groups_mw(simulated).items():
        figures[f"power_locked_{name}_mw"] = value
    figures["power_locked_vectorless_mw"] = vectorless_locked
    figures["locked_dec_activity"] = window["dec_activity"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--judge-only", action="store_true", help="judge the flow already in the folder")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("openroad", "yosys", "make", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    start = cpu_seconds()
    work = folder / "orfs" if args.judge_only else run_flow(folder)
    flow_cpu = cpu_seconds() - start
    figures = judge(work, folder)
    timing_cpu = cpu_seconds() - start - flow_cpu

    print("power from the typical Liberty at 100 MHz with the extracted parasitics")
    print(f"  power_mw: vectorless, every input toggling on {ACTIVITY} of the clock edges; OpenSTA's "
          f"propagation does not converge on this design, so its combinational part is not resolved")
    print(f"  power_locked_mw and its parts: activity of a zero-delay gate-level simulation of the routed netlist "
          f"in lock over {WINDOW_EDGES} edges, without glitches")
    print(f"  power_locked_vectorless_mw: vectorless, host port and run idle, dec on {LOCKED_DEC_ACTIVITY}, "
          f"for comparison only")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if not args.judge_only:
        print(f"flow_cpu_min = {flow_cpu / 60:.2f}")
    print(f"timing_cpu_min = {timing_cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)

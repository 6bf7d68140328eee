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
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE = 0.05
ACTIVITY = 0.1
# Locked: host port and run idle, the detector's decision toggling on half the edges
LOCKED_DEC_ACTIVITY = 0.5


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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    log = folder / f"{name}.log"
    path.write_text(script)
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                                stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error:)", text, re.MULTILINE):
        raise BenchError(f"openroad session {name} failed, see {log}")
    return sections(text)


def run_flow(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    log = folder / "flow.log"
    print(f"running the flow into {work}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run([str(FLOW_SCRIPT), str(work), "finish"], stdout=out, stderr=subprocess.STDOUT,
                                cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"the flow failed, see {log}")
    return work


def judge(work, folder):
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, SDC):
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
    figures["power_locked_mw"] = total_power_mw(section(parts, "power_locked"))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--judge-only", action="store_true", help="judge the flow already in the folder")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    start = cpu_seconds()
    work = folder / "orfs" if args.judge_only else run_flow(folder)
    flow_cpu = cpu_seconds() - start
    figures = judge(work, folder)
    timing_cpu = cpu_seconds() - start - flow_cpu

    print(f"power from the typical Liberty at 100 MHz: power_mw with every input toggling on {ACTIVITY} "
          f"of the clock edges, power_locked_mw with the host port and run idle and dec on {LOCKED_DEC_ACTIVITY}")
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

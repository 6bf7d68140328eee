#!/usr/bin/env python3
"""DCO tank tally and start-up gain"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bbpll import corners, spice  # noqa: E402

REPO = spice.ROOT
dco_coarse = spice.load_bench("dco_coarse")
CIRCUITS = os.path.join(REPO, "circuits")


def core_lines(prefix):
    """Return the lines of dco_core.sp that start with prefix, one logical line each."""
    with open(os.path.join(CIRCUITS, "dco_core.sp")) as handle:
        return [line.strip() for line in handle if line.startswith(prefix)]


def renamed(line, suffix, gate_tie=None):
    fields = line.split()
    nodes = {"tankp": f"p{suffix}", "tankn": f"n{suffix}", "vss": "0"}
    out = [fields[0] + suffix] + [nodes.get(field, field) for field in fields[1:5]] + fields[5:]
    if gate_tie:
        out[2] = gate_tie
    return " ".join(out)


def drivers(coarse, fine):
    """One bank_drivers instance for both banks, inputs from sources at the codes."""
    cells = fine >> 4
    inputs = [(f"coarse_n{k}", (coarse >> k) & 1) for k in reversed(range(5))]
    inputs += [(f"fcell_n{k}", int(k < cells)) for k in reversed(range(15))]
    inputs += [(f"fine_n{k}", (fine >> k) & 1) for k in reversed(range(4))]
    lines = [f"v{name} {name} 0 {'0' if on else '{vdd}'}" for name, on in inputs]
    lines.append("xdrivers " + " ".join(name for name, _ in inputs) + " "
                 + " ".join(name.replace("_n", "") for name, _ in inputs) + " vdd 0 bank_drivers")
    return lines


def buffer_groups():
    return {"coil": ["xcoil_coil p_coil n_coil vcm_ac0 0 coil"],
            "buffers": ["xb1 p_buffers n_buffers o1 vdd 0 cml2cmos", "xb2 p_buffers n_buffers o2 vdd 0 cml2cmos",
                        "xl1 o1 0 0 vdd vdd l1 sky130_fd_sc_hd__clkbuf_8", "xl2 o2 0 vdd 0 q2 vdd 0 div32_stage s=4",
                        "xcl1 o1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]}


def groups(coarse, fine, kind="schematic"):
    """Each tank element on its own differential source pair; an extracted core is one element."""
    found = {}
    if kind == "extracted":
        found["core"] = drivers(coarse, fine) + [
            "xcore p_core n_core vcm_ac0 vdd " + " ".join(f"coarse{k}" for k in reversed(range(5))) + " "
            + " ".join(f"fcell{k}" for k in reversed(range(15))) + " "
            + " ".join(f"fine{k}" for k in reversed(range(4))) + f" vdd 0 {spice.CORE}"]
        found.update(buffer_groups())
        return found
    found["pair"] = [renamed(line, "_pair") for line in core_lines("xpair")]
    found["pair_gds"] = [renamed(line, "_pair_gds", gate_tie="vcm_ac0") for line in core_lines("xpair")]
    found["fixed_mos"] = [renamed(line, "_fixed_mos") for line in core_lines("xfix")]
    found["wire"] = ["xwires_wire p_wire n_wire 0 0 " + " ".join(["0"] * 19) + " 0 dco_core_wires"]
    found.update(buffer_groups())
    found["coarse_bank"] = drivers(coarse, fine) + [
        "xcb p_coarse_bank n_coarse_bank " + " ".join(f"coarse{k}" for k in reversed(range(5))) + " vdd 0 coarse_bank_wired"]
    found["fine_bank"] = [
        "xfb p_fine_bank n_fine_bank " + " ".join(f"fcell{k}" for k in reversed(range(15))) + " "
        + " ".join(f"fine{k}" for k in reversed(range(4))) + " vdd 0 fine_bank"]
    return found


def deck(setting, coarse, fine, vcm, freq):
    lines = ["* DCO tank tally", f".include {setting['header']}", f".include {setting['netlist']}",
             f".include {corners.kit_cells()}", spice.core_include(setting)]
    lines += ["vaux vdd 0 {vdd}", f"vcm0 vcm_ac0 0 {vcm}"]
    found = groups(coarse, fine, spice.core(setting)["kind"])
    for name, body in found.items():
        lines.append(f"* {name}")
        lines.append(f"vp_{name} p_{name} 0 dc {vcm} ac 0.5")
        lines.append(f"vn_{name} n_{name} 0 dc {vcm} ac 0.5 180")
        lines += body
    lines += [".control", "set num_threads=1", f"ac lin 1 {freq} {freq}"]
    for name in found:
        lines.append(f"let yr_{name} = real(-i(vp_{name}))")
        lines.append(f"let yi_{name} = imag(-i(vp_{name}))")
        lines.append(f"echo TALLY {name} $&yr_{name} $&yi_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def op_deck(setting, coarse, fine, folder):
    """The coarse bench's deck at the codes, with its transient swapped for an operating point."""
    with open(os.path.join(folder, "dco_coarse.inc"), "w") as handle:
        handle.write(dco_coarse.setup_text(setting))
    text = spice.with_core(setting, dco_coarse.deck_text([(coarse, fine)]))
    control = ".control\nset num_threads=1\nop\nlet vc = (v(tankp)+v(tankn))/2\necho OP vcm $&vc\n.endc\n.end\n"
    return text[:text.index(".control")] + control


def coil_inductance():
    with open(os.path.join(CIRCUITS, "coil.sp")) as handle:
        match = re.search(r"ldiff=([0-9.]+)n", handle.read())
    if not match:
        raise RuntimeError("coil inductance not found")
    return float(match.group(1)) * 1e-9


def ngspice(text, path):
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=os.path.dirname(path))
    return done.stdout + done.stderr


def tally(corner, coarse, fine, freq, folder):
    tag = f"{corner}_c{coarse}_f{fine}"
    setting = spice.setting(corner, folder)
    text = ngspice(op_deck(setting, coarse, fine, folder), os.path.join(folder, tag + "_op.sp"))
    match = re.search(r"^OP vcm (\S+)", text, re.M)
    if not match:
        raise RuntimeError(f"{tag}: operating point failed")
    vcm = float(match.group(1))
    text = ngspice(deck(setting, coarse, fine, vcm, freq), os.path.join(folder, tag + "_tally.sp"))
    omega = 2 * math.pi * freq
    table = {}
    for name, real, imag in re.findall(r"^TALLY (\w+) (\S+) (\S+)", text, re.M):
        # differential admittance to per-side capacitance and conductance
        table[name] = (2 * float(imag) / omega, 2 * float(real))
    # take the winding's susceptance out of the coil row, leaving its shunts
    cap, cond = table["coil"]
    table["coil"] = (cap + 2 / (omega ** 2 * coil_inductance()), cond)
    if len(table) != len(groups(coarse, fine, spice.core(setting)["kind"])):
        raise RuntimeError(f"{tag}: tally incomplete")
    return vcm, table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--coarse", type=int, default=0)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--freq", type=float, default=3.2e9)
    parser.add_argument("--folder", default=os.path.join(REPO, "build", "runs", "dco_tally"))
    args = parser.parse_args()
    # the decks include files by path from their own folder
    args.folder = os.path.abspath(args.folder)
    os.makedirs(args.folder, exist_ok=True)
    print(f"tally {args.corner} coarse {args.coarse} fine {args.fine} at {args.freq/1e9:.3f} GHz", flush=True)
    vcm, table = tally(args.corner, args.coarse, args.fine, args.freq, args.folder)
    print(f"operating point common mode {vcm:.3f} V")
    print(f"{'element':12s} {'C/side fF':>10s} {'G/side mS':>10s}")
    total_c = 0.0
    loss = 0.0
    for name, (cap, cond) in table.items():
        print(f"{name:12s} {cap*1e15:10.1f} {cond*1e3:10.3f}")
        if name != "pair_gds":
            total_c += cap
        if name != "pair":
            loss += cond
    print(f"total C per side {total_c*1e15:.1f} fF, small signal at the operating point")
    # An extracted core is one element, whose pair cannot be held apart: its row is net of the pair's gm.
    if "pair" not in table:
        return
    gm = table["pair_gds"][1] - table["pair"][1]
    print(f"pair gm {gm*1e3:.2f} mS, loss per side {loss*1e3:.3f} mS, start-up gain {gm/loss:.2f}")


if __name__ == "__main__":
    main()

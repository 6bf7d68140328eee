"""Corner headers for standalone ngspice runs"""

import os
import sys

# Same corners as the specification's limits file
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "coil_q": 11, "rescap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "coil_q": 10, "rescap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "coil_q": 12, "rescap": "low"},
}

# Crossings of the specification's ranges, for standalone runs only; the coil's Q follows the temperature
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "coil_q": 12, "rescap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "coil_q": 10, "rescap": "low"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "coil_q": 10, "rescap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "coil_q": 12, "rescap": "high"},
}
CORNERS.update(CROSSINGS)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.join(root, os.environ.get("PDK", "sky130A"))


def kit_cells():
    return os.path.join(pdk_root(), "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def header(corner, vdd=None, temp=None, coil_q=None, mismatch=False, seed=1):
    """Return header lines equal to the sign-off header of a corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    vdd = c["vdd"] if vdd is None else vdd
    temp = c["temp"] if temp is None else temp
    coil_q = c["coil_q"] if coil_q is None else coil_q
    combined = os.path.join(pdk_root(), "libs.tech", "combined")
    process, rescap = c["process"], c["rescap"]
    spread = "nom" if rescap == "typical" else rescap
    lines = [f"* corner {corner}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{spread}.spice",
             f"continuous/parameters_cap_{spread}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice",
              f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {os.path.join(combined, name)}" for name in files]
    lines += [f".option seed={seed}",
              f".temp {temp}",
              f".param vdd={vdd}",
              f".param coil_q={coil_q}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args:
        sys.exit("usage: python3 -m bbpll.corners CORNER [mm]")
    sys.stdout.write(header(args[0], mismatch="mm" in args[1:]))
